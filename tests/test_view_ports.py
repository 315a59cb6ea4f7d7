import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "check"))

import view_ports  # noqa: E402

GOOD = ["ports_symbol.sym", "ports.lef", "ports_netlist.spice", "ports.v", "ports.lib"]


def views(**changed):
    """The good case's five files, with some replaced by name."""
    names = dict(zip(("symbol", "lef", "netlist", "verilog", "liberty"), GOOD))
    names.update(changed)
    return [str(CASES / name) for name in names.values()]


def test_cases_agree():
    assert view_ports.main(views()) == 0


@pytest.mark.parametrize("lef", ("ports_order.lef", "ports_direction.lef"))
def test_a_lef_in_another_order_or_direction_fails(lef):
    found = {"symbol": view_ports.symbol_ports(CASES / "ports_symbol.sym"),
             "LEF": view_ports.lef_ports(CASES / lef, "tsense")}
    assert len(view_ports.differences(found)) == 1


def test_differences_are_found_in_either_order():
    good = [("VDD", "inout"), ("EN", "in")]
    bad = [("VDD", "inout"), ("EN", "out")]
    assert len(view_ports.differences({"a": good, "b": bad})) == 1
    assert len(view_ports.differences({"a": bad, "b": good})) == 1
    assert len(view_ports.differences({"a": good, "b": good, "c": bad})) == 1
    assert len(view_ports.differences({"a": bad, "b": good, "c": good})) == 1
    assert view_ports.differences({"a": good, "b": good}) == []


@pytest.mark.parametrize("arguments", (
    views(symbol="ports_symbol_garbled.sym"),
    views(symbol="no_such.sym"),
    views(lef="no_such.lef"),
    views(netlist="lengths_clean.spice"),
    views(lef="lengths_clean.spice"),
))
def test_missing_or_garbled_views_fail(arguments):
    assert view_ports.main(arguments) == 1


# BLACK BOX AND LIBERTY STUB

def test_black_box_reads_its_power_pins_in_place():
    assert view_ports.verilog_ports(CASES / "ports.v", "tsense") == [("VDD", "inout"), ("EN", "in"), ("VBE", "out")]


def test_stub_reads_its_power_pins_in_place():
    assert view_ports.liberty_ports(CASES / "ports.lib", "tsense") == [("VDD", "inout"), ("EN", "in"), ("VBE", "out")]


@pytest.mark.parametrize("view", ("verilog", "liberty"))
@pytest.mark.parametrize("case", ("missing", "renamed", "order", "direction"))
def test_a_black_box_or_stub_that_differs_fails(view, case):
    suffix = {"verilog": "v", "liberty": "lib"}[view]
    assert view_ports.main(views(**{view: f"ports_{case}.{suffix}"})) == 1


@pytest.mark.parametrize("view, name", (
    ("verilog", "ports_garbled.v"), ("liberty", "ports_garbled.lib"),
    ("verilog", "no_such.v"), ("liberty", "no_such.lib"),
    ("verilog", "ports.lib"), ("liberty", "ports.v"),
))
def test_a_missing_or_garbled_black_box_or_stub_fails(view, name):
    assert view_ports.main(views(**{view: name})) == 1


def test_a_black_box_with_a_body_or_another_directive_fails(tmp_path):
    text = (CASES / "ports.v").read_text()
    body = tmp_path / "body.v"
    body.write_text(text.replace(");\nendmodule", ");\n  assign VBE = EN;\nendmodule"))
    directive = tmp_path / "directive.v"
    directive.write_text(text.replace("`ifdef USE_POWER_PINS", "`ifdef OTHER_PINS"))
    for path in (body, directive):
        with pytest.raises(view_ports.PortError):
            view_ports.verilog_ports(path, "tsense")


def test_a_stub_with_a_bus_or_without_a_direction_fails(tmp_path):
    text = (CASES / "ports.lib").read_text()
    bus = tmp_path / "bus.lib"
    bus.write_text(text.replace("    pin (VBE) {", "    bus (VBE) {"))
    undirected = tmp_path / "undirected.lib"
    undirected.write_text(text.replace("      direction : output ;\n", ""))
    for path in (bus, undirected):
        with pytest.raises(view_ports.PortError):
            view_ports.liberty_ports(path, "tsense")


def test_front_end_views_share_their_ports():
    netlist = ROOT / "build" / "spice" / "tsense.spice"
    assert netlist.is_file(), "the front end's netlist is not built; run make"
    assert view_ports.main([str(ROOT / "schematic" / "tsense.sym"), str(ROOT / "views" / "tsense.lef"), str(netlist),
                            str(ROOT / "views" / "tsense.v"), str(ROOT / "views" / "tsense.lib")]) == 0


def test_lef_size_and_its_refusals(tmp_path):
    assert view_ports.lef_size(CASES / "ports.lef", "tsense") == (Decimal("10.000"), Decimal("10.000"))
    garbled = tmp_path / "garbled.lef"
    garbled.write_text((CASES / "ports.lef").read_text().replace("SIZE 10.000 BY", "SIZE 10.0x0 BY"))
    unsized = tmp_path / "unsized.lef"
    unsized.write_text((CASES / "ports.lef").read_text().replace("  SIZE 10.000 BY 10.000 ;\n", ""))
    for path in (garbled, unsized, tmp_path / "none.lef"):
        with pytest.raises(view_ports.PortError):
            view_ports.lef_size(path, "tsense")
