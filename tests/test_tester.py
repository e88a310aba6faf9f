# ==============================================================================
# test_tester.py
# Trim search and header rewriting
# ==============================================================================

import pytest

from tally import MeasurementError, spice
from tally.tester import pick_code, pick_code_near


def linear_charge(base, step):
    return lambda code: (base + step * code) * 1e-15


def test_pick_code_nearest():
    # 70 fC plus 1.3 fC a code: 80 fC lies between 7 (79.1) and 8 (80.4), nearer 8
    code, measured = pick_code(linear_charge(70.0, 1.3))
    assert code == 8
    assert sorted(measured) == [0, 7, 8, 31]


def test_pick_code_nearest_below():
    # 79.9 at code 7 and 81.2 at code 8
    code, _ = pick_code(linear_charge(70.8, 1.3))
    assert code == 7


def test_pick_code_bent_array():
    # Step of 0.53 fC at code 0 rising to 2.33 fC at code 31: 80 fC lies
    # between 14 (78.88) and 15 (80.25), nearer 15
    code, measured = pick_code(lambda code: (66.0 + 0.5 * code + 0.03 * code ** 2) * 1e-15)
    assert code == 15
    assert len(measured) <= 7


def test_pick_code_small_dip():
    # The smallest group steps down by 0.16 fC from code 18 (79.79 fC) to
    # code 19 (79.63 fC), as at fast, and 18 is nearer 80 fC than 20 (83.41)
    points = {0: 58.47, 18: 79.79, 19: 79.63, 20: 83.41, 21: 83.84, 31: 90.54}

    def charge(code):
        below = max(point for point in points if point <= code)
        above = min(point for point in points if point >= code)
        if below == above:
            return points[code] * 1e-15
        share = (code - below) / (above - below)
        return (points[below] + share * (points[above] - points[below])) * 1e-15

    code, measured = pick_code(charge)
    assert code == 18
    assert 19 in measured


def test_pick_code_ends():
    assert pick_code(linear_charge(81.0, 1.0))[0] == 0
    assert pick_code(linear_charge(40.0, 1.0))[0] == 31


def test_pick_code_falling_charge_fails():
    with pytest.raises(MeasurementError):
        pick_code(lambda code: [60, 90, 85, 84, 83, 82, 81, 79.5, 79.0, 78.5, 78, 77, 76, 75,
                                74, 73, 72, 71, 70, 69, 68, 67, 66, 65, 64, 63, 62, 61, 60,
                                59, 58, 91][code] * 1e-15)


HEADER = "* run\n.temp 70\n.param vdd=1.85\n.include models.spice\n"


def test_header_at_replaces_both():
    text = spice.header_at(HEADER, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 70" not in text and "vdd=1.85" not in text


def test_header_at_missing_line_fails():
    with pytest.raises(MeasurementError):
        spice.header_at("* run\n.param vdd=1.8\n", 27, 1.8)


def test_channel_deck_rejects_bad_code():
    with pytest.raises(MeasurementError):
        spice.channel_deck("h", "n", "w.dat", 32, "1u")


def test_trim_inputs_writes_trim_point_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    from tally.tester import trim_inputs
    found_header, found_netlist, trim_header = trim_inputs(tmp_path)
    assert (found_header, found_netlist) == (header, netlist)
    assert ".temp 27\n" in trim_header.read_text() and ".param vdd=1.8\n" in trim_header.read_text()


def test_trim_inputs_missing_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    from tally.tester import trim_inputs
    with pytest.raises(MeasurementError):
        trim_inputs(tmp_path)


def test_pick_code_near_agrees():
    # On a rising array the walk from any guess ends at the code that the
    # bracketing search picks.
    charge = linear_charge(70.0, 1.3)
    expected, _ = pick_code(charge)
    for guess in (0, 5, 8, 9, 20, 31):
        code, _ = pick_code_near(charge, guess)
        assert code == expected


def test_pick_code_near_runs():
    # A guess one code off takes two or three runs
    code, measured = pick_code_near(linear_charge(70.0, 1.3), 7)
    assert code == 8
    assert sorted(measured) == [7, 8]
    code, measured = pick_code_near(linear_charge(70.0, 1.3), 10)
    assert code == 8
    assert sorted(measured) == [7, 8, 9, 10]


def test_pick_code_near_ends():
    # Targets outside the range give the end codes, from either side
    assert pick_code_near(linear_charge(85.0, 1.0), 12)[0] == 0
    assert pick_code_near(linear_charge(20.0, 1.0), 12)[0] == 31
