import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "check"))

import view_ports  # noqa: E402


def test_cases_agree():
    assert view_ports.main([str(CASES / "ports_symbol.sym"), str(CASES / "ports.lef"),
                            str(CASES / "ports_netlist.spice")]) == 0


@pytest.mark.parametrize("lef", ("ports_order.lef", "ports_direction.lef"))
def test_a_lef_in_another_order_or_direction_fails(lef):
    views = {"symbol": view_ports.symbol_ports(CASES / "ports_symbol.sym"),
             "LEF": view_ports.lef_ports(CASES / lef, "tsense")}
    assert len(view_ports.differences(views)) == 1


def test_differences_are_found_in_either_order():
    good = [("VDD", "inout"), ("EN", "in")]
    bad = [("VDD", "inout"), ("EN", "out")]
    assert len(view_ports.differences({"a": good, "b": bad})) == 1
    assert len(view_ports.differences({"a": bad, "b": good})) == 1
    assert len(view_ports.differences({"a": good, "b": good, "c": bad})) == 1
    assert len(view_ports.differences({"a": bad, "b": good, "c": good})) == 1
    assert view_ports.differences({"a": good, "b": good}) == []


@pytest.mark.parametrize("arguments", (
    ["ports_symbol_garbled.sym", "ports.lef", "ports_netlist.spice"],
    ["no_such.sym", "ports.lef", "ports_netlist.spice"],
    ["ports_symbol.sym", "no_such.lef", "ports_netlist.spice"],
    ["ports_symbol.sym", "ports.lef", "lengths_clean.spice"],
    ["ports_symbol.sym", "lengths_clean.spice", "ports_netlist.spice"],
))
def test_missing_or_garbled_views_fail(arguments):
    assert view_ports.main([str(CASES / name) for name in arguments]) == 1


def test_front_end_views_share_their_ports():
    netlist = ROOT / "build" / "spice" / "tsense.spice"
    assert netlist.is_file(), "the front end's netlist is not built; run make"
    assert view_ports.main([str(ROOT / "schematic" / "tsense.sym"), str(ROOT / "views" / "tsense.lef"),
                            str(netlist)]) == 0
