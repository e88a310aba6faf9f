# ==============================================================================
# test_wrdata.py
# Tests of the wrdata reader
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from tally import MeasurementError, wrdata

CASES = Path(__file__).parent / "cases"


def test_columns_in_order(write_wrdata):
    path = write_wrdata("run.dat", {"time": [0, 1e-9, 2e-9], "v(a)": [0.0, 0.9, 1.8],
                                    "v(b)": [1.8, 0.9, 0.0]})
    data = wrdata.read(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.allclose(data["v(a)"], [0.0, 0.9, 1.8])
    assert np.allclose(data["time"], [0, 1e-9, 2e-9], rtol=1e-8, atol=0)


def test_ngspice_file_with_complex_vector():
    data = wrdata.read(CASES / "ngspice_ac.dat")
    assert list(data) == ["frequency", "gain", "v(b)"]
    assert data["v(b)"].dtype == complex
    assert np.allclose(np.abs(data["v(b)"]), data["gain"], rtol=1e-6)
    corner = np.flatnonzero(np.isclose(data["frequency"], 1e3))[0]
    assert data["gain"][corner] == pytest.approx(2 ** -0.5, rel=1e-5)


def test_requested_names(write_wrdata):
    path = write_wrdata("run.dat", {"time": [0, 1], "v(pulse)": [0, 1], "v(x)": [2, 3]})
    data = wrdata.read(path, ["time", "V(PULSE)"])
    assert list(data) == ["time", "V(PULSE)"]
    assert np.allclose(data["V(PULSE)"], [0, 1])
    with pytest.raises(MeasurementError, match="no vector v\\(clk\\)"):
        wrdata.read(path, ["time", "v(clk)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "header only"),
    (" time v(a)\n 0 1\n 1 x\n", "line 3: non-numeric"),
    (" time v(a)\n 0 1\n 1 2 3\n", "line 3: 3 fields"),
    (" time v(a)\n 0 1\n 1\n", "line 3: 1 fields"),
    (" time v(a)\n 0 1 2\n 1 2 3\n", "3 columns"),
    (" 0 1\n 1 2\n", "wr_vecnames"),
    (" time v(a)\n 0 nan\n", "non-finite"),
    (" time v(a) V(A)\n 0 1 2\n", "twice"),
])
def test_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        wrdata.read(tmp_path / "absent.dat")
