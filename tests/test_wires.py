# ==============================================================================
# test_wires.py
# Tests of the core schematic's wire loads
# ==============================================================================

import re
from pathlib import Path

import pytest

from tally import MeasurementError, wires

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "wires_extracted.spice").read_text()


def loads_of(text):
    """Loads in fF by element name, from the estimated core for this netlist."""
    estimate = wires.core_estimate(text)
    found = re.findall(r"(?m)^(Cw_\S+)\s+(\S+)\s+(\S+)\s+([\d.]+)f$", estimate)
    return estimate, {name: (node, other, float(value)) for name, node, other, value in found}


# Known answers

def test_int_keeps_vrst_and_sends_the_rest_to_vss():
    _, found = loads_of(EXTRACTED)
    assert found["Cw_int_vrst"] == ("int", "vrst", 10.0)
    # 4 fF to VSS and 1 fF to the one-shot, not the 4 fF to the plates
    assert found["Cw_int_vss"] == ("int", "vss", 5.0)


def test_plates_take_their_group_mean():
    _, found = loads_of(EXTRACTED)
    for unit in (0, 1):
        assert found[f"Cw_xcapdac_plate1_{unit}_int"] == (f"xcapdac.plate1_{unit}", "int", 2.0)
        assert found[f"Cw_xcapdac_plate1_{unit}_vss"] == (f"xcapdac.plate1_{unit}", "vss", 0.25)
    assert found["Cw_xcapdac_plate4_15_int"][2] == 0.0


def test_inner_nets_take_all_of_their_wiring():
    _, found = loads_of(EXTRACTED)
    assert found["Cw_xreset_wr_vss"] == ("xreset.wr", "vss", 3.0)
    assert found["Cw_trig_vss"] == ("trig", "vss", 2.0)


def test_no_load_on_ports_or_a_net_with_itself():
    _, found = loads_of(EXTRACTED)
    assert not [name for name, (node, _, _) in found.items() if node in ("vrst", "vss", "in")]
    assert sum(1 for name in found if name.startswith("Cw_int_")) == 2


def test_estimate_copies_the_core_under_its_own_name():
    estimate, _ = loads_of(EXTRACTED)
    assert ".subckt tally_core_est in vbdi vrst" in estimate
    assert re.search(r"(?m)^Xcapdac int  vrst .* tally_capdac$", estimate)
    assert re.search(r"(?m)^\.include tally_reset\.spice$", estimate)
    assert estimate.rstrip().endswith(".ends tally_core_est")


def test_committed_view_names_only_nets_of_the_schematic():
    text = (wires.ROOT / "cells" / "tally_core_est.spice").read_text()
    _, nets, _ = wires.read_core(wires.CORE)
    nodes = re.findall(r"(?m)^Cw_\S+\s+(\S+)\s+\S+\s+[\d.]+f$", text)
    assert len(nodes) > 31
    assert set(nodes) <= nets


# Missing or garbled input

def test_garbled_capacitance_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        wires.read_extracted(EXTRACTED.replace("C0 int vrst 10e-15", "C0 int vrst 10fF"))


def test_capacitor_without_value_fails():
    with pytest.raises(MeasurementError, match="no value"):
        wires.read_extracted(EXTRACTED.replace("C6 xreset_wr trig 2e-15", "C6 xreset_wr trig"))


def test_netlist_without_wiring_fails():
    text = re.sub(r"(?m)^C\d+ .*\n", "", EXTRACTED)
    with pytest.raises(MeasurementError, match="no wiring"):
        wires.read_extracted(text)


def test_missing_unit_fails():
    text = re.sub(r"(?m)^X30 .*\n", "", EXTRACTED)
    couplings, devices = wires.read_extracted(text)
    with pytest.raises(MeasurementError, match="expected 1, 2, 4, 8 and 16"):
        wires.plate_groups(devices)


def test_net_without_schematic_name_fails():
    with pytest.raises(MeasurementError, match="net_9_9 is not in the core schematic"):
        loads_of(EXTRACTED.replace("C6 xreset_wr trig", "C6 net_9_9 trig"))


def test_unknown_element_fails():
    with pytest.raises(MeasurementError, match="does not write"):
        wires.read_extracted(EXTRACTED.replace("C7 int int 9e-15", "R7 int vss 1k"))


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "EXTRACTED", tmp_path / "none.spice")
    assert wires.main([str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
