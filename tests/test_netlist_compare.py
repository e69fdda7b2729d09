import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_compare  # noqa: E402

CASES = ROOT / "tests/cases/netlist_compare"


def _devices(name):
    return netlist_compare.devices(CASES / f"{name}.spice", "buffer")


# DEVICE SETS
def test_hierarchy_flattens_to_the_same_devices():
    flat, hier = _devices("flat"), _devices("hier")
    assert sum(flat.values()) == 5
    assert netlist_compare.device_difference(flat, hier) == []


@pytest.mark.parametrize("first, second", [("flat", "narrow"), ("narrow", "flat")])
def test_changed_width_is_named_in_both_orders(first, second):
    lines = netlist_compare.device_difference(_devices(first), _devices(second))
    assert len(lines) == 2
    assert any("w=1.68" in line for line in lines)
    assert any("w=0.84" in line and "ad=0.4872" in line for line in lines)


def test_changed_drain_area_is_found():
    lines = netlist_compare.device_difference(_devices("flat"), _devices("drain_area"))
    assert any("ad=0.3 " in line and "0 before, 1 after" in line for line in lines)


def test_instance_multiplier_counts(tmp_path):
    text = (CASES / "hier.spice").read_text().replace("inverter_large", "inverter_large m=2", 1)
    (tmp_path / "double.spice").write_text(text)
    counted = netlist_compare.devices(tmp_path / "double.spice", "buffer")
    assert sum(counted.values()) == 7


# GARBLED INPUT
def test_missing_ends_fails():
    with pytest.raises(netlist_compare.CompareError):
        _devices("no_ends")


def test_missing_cell_fails():
    with pytest.raises(netlist_compare.CompareError):
        netlist_compare.devices(CASES / "flat.spice", "nocell")


def test_unknown_subcircuit_fails(tmp_path):
    text = (CASES / "hier.spice").read_text().replace("inverter_small\n", "inverter_missing\n", 1)
    (tmp_path / "unknown.spice").write_text(text)
    with pytest.raises(netlist_compare.CompareError):
        netlist_compare.devices(tmp_path / "unknown.spice", "buffer")


# NETGEN VERDICT
def test_verdict_of_a_match():
    report = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
    assert netlist_compare.netgen_verdict(report) == "equal"


def test_verdict_of_property_errors():
    report = "Cell pin lists are equivalent.\nThere were property errors.\nFinal result: Circuits match uniquely.\n"
    assert netlist_compare.netgen_verdict(report) == "property errors"


def test_verdict_of_a_mismatch_and_of_no_result():
    assert netlist_compare.netgen_verdict("Final result: Netlists do not match.\n") == "Netlists do not match."
    assert netlist_compare.netgen_verdict("") == "no final result in the Netgen report"


@pytest.mark.parametrize("other, verdict", [("hier", "equal"), ("rewired", "Netlists do not match."),
                                            ("narrow", "property errors"), ("drain_area", "equal")])
def test_netgen_runs(tmp_path, other, verdict):
    assert netlist_compare.run_netgen(CASES / "flat.spice", CASES / f"{other}.spice", "buffer", tmp_path) == verdict
