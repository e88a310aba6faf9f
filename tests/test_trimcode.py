# ==============================================================================
# test_trimcode.py
# Typical trim code taken from the tester log
# ==============================================================================

import pytest

from tally import MeasurementError, trimcode

LOG = """trim typical: code=13, search_q_fc=79.8, code_pd200=13, q_fc=80.1
trim typical temp=0 vdd=1.75: code=13, search_q_fc=79.8, code_pd200=13, q_fc=81.0
trim typical temp=70 vdd=1.85: code=12, search_q_fc=79.8, code_pd200=12, q_fc=79.0
"""


def test_reads_typical_point_only():
    assert trimcode.read_code(LOG) == 13


def test_hold_point_lines_are_not_the_code():
    log = LOG.replace("trim typical: code=13", "trim typical: code=21")
    assert trimcode.read_code(log) == 21


@pytest.mark.parametrize("log", ["", "trim typical: search_q_fc=79.8\n",
                                 "trim typical: code=40, q_fc=80\n",
                                 LOG + "trim typical: code=14, q_fc=80\n"])
def test_bad_logs_fail(log):
    with pytest.raises(MeasurementError):
        trimcode.read_code(log)


def test_writes_include(tmp_path):
    log = tmp_path / "tester.log"
    log.write_text(LOG)
    target = tmp_path / "trim_code.inc"
    assert trimcode.main([str(log), str(target)]) == 0
    assert ".param trim_code=13\n" in target.read_text()


def test_missing_log_fails(tmp_path):
    assert trimcode.main([str(tmp_path / "none.log"), str(tmp_path / "x.inc")]) == 1
