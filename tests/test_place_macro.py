import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "check"))

import place_macro  # noqa: E402
from place_macro import PlaceError  # noqa: E402

SIZE = (Decimal("10.000"), Decimal("10.000"))


def ports():
    return place_macro.datasheet_ports(CASES / "place_datasheet.md")


def failures(tmp_path, old=None, new=None, size=SIZE, overflow=0, routed=2):
    """The check of the good report case, with one line changed."""
    text = (CASES / "place_report.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    report = tmp_path / "report.txt"
    report.write_text(text)
    return place_macro.check(place_macro.read_report(report), size, ports(), overflow, routed)


def test_good_case_passes(tmp_path):
    assert failures(tmp_path) == []


def test_case_inputs_read_back():
    assert ports() == {"VDD": ("inout", "power"), "EN": ("input", "digital"), "VBE": ("output", "signal")}
    assert place_macro.lef_size(CASES / "ports.lef") == SIZE
    assert place_macro.congestion(CASES / "place_congestion.txt") == (0, 2)
    assert place_macro.top_module(CASES / "place_top.v") == "sensor_top"


# SIZE AND PLACEMENT

@pytest.mark.parametrize("old, new", (
    ("master tsense 10000 10000", "master tsense 10001 10000"),
    ("master tsense 10000 10000", "master tsense 10000 9999"),
    ("master tsense 10000 10000", "master other 10000 10000"),
    ("sensor tsense LOCKED 20000 20000 30000 30000", "sensor tsense LOCKED 20000 20000 30001 30000"),
    ("sensor tsense LOCKED", "sensor tsense UNPLACED"),
    ("core 5000 5000 100000 100000", "core 20001 5000 100000 100000"),
    ("core 5000 5000 100000 100000", "core 5000 5000 100000 29999"),
))
def test_a_size_or_placement_just_off_fails(tmp_path, old, new):
    assert len(failures(tmp_path, old, new)) == 1


def test_a_lef_size_off_the_grid_fails(tmp_path):
    assert failures(tmp_path, size=(Decimal("10.0005"), Decimal("10.000")))


# PINS

@pytest.mark.parametrize("old, new", (
    ("lef_pin EN INPUT SIGNAL", "lef_pin EN OUTPUT SIGNAL"),
    ("lef_pin VDD INOUT POWER", "lef_pin VDD INOUT GROUND"),
    ("lef_pin VDD INOUT POWER", "lef_pin VDD INOUT SIGNAL"),
    ("lef_pin VDD INOUT POWER VDD 1", "lef_pin VDD INOUT POWER VDD 0"),
    ("lef_pin EN INPUT SIGNAL EN 0", "lef_pin EN INPUT SIGNAL - 0"),
    ("liberty_pin EN input", "liberty_pin EN output"),
    ("liberty_pin VDD power", "liberty_pin VDD ground"),
    ("liberty_pin VBE output", "liberty_pin VBE bidirect"),
))
def test_a_pin_against_its_datasheet_row_fails(tmp_path, old, new):
    assert len(failures(tmp_path, old, new)) == 1


@pytest.mark.parametrize("old, new", (
    ("lef_pin VBE OUTPUT SIGNAL VBE 0\n", ""),
    ("lef_pin VBE OUTPUT SIGNAL VBE 0\n", "lef_pin VBE OUTPUT SIGNAL VBE 0\nlef_pin VSS INOUT GROUND VSS 1\n"),
    ("lef_pin VBE OUTPUT SIGNAL VBE 0\n", "lef_pin VBE OUTPUT SIGNAL VBE 0\nlef_pin VBE OUTPUT SIGNAL VBE 0\n"),
    ("liberty_pin VBE output\n", ""),
    ("liberty_pin VBE output\n", "liberty_pin VBE output\nliberty_pin VBE8 output\n"),
))
def test_a_missing_or_extra_pin_fails(tmp_path, old, new):
    assert failures(tmp_path, old, new)


# ROUTES

@pytest.mark.parametrize("old, new", (
    ("violations 0", "violations 1"),
    ("vertex EN met4 29500 25500", "vertex EN met4 28999 25500"),
    ("vertex EN met4 29500 25500", "vertex EN met4 29500 26001"),
    ("vertex EN met4 29500 25500", "vertex EN met3 29500 25500"),
    ("vertex VBE met2 20470 99540", "vertex VBE met2 20541 99540"),
    ("vertex VBE met2 20470 99540", "vertex VBE met3 20470 99540"),
    ("pin_box VBE met4 20000 25000 21000 26000\n", ""),
    ("port_box EN met2 29500 99515 29640 100000\n", ""),
))
def test_a_route_that_misses_a_pin_fails(tmp_path, old, new):
    assert len(failures(tmp_path, old, new)) == 1


def test_a_vertex_on_the_pin_edge_counts(tmp_path):
    assert failures(tmp_path, "vertex EN met4 29500 25500", "vertex EN met4 29000 26000") == []


@pytest.mark.parametrize("overflow, routed", ((1, 2), (0, 1), (0, 3)))
def test_an_overflow_or_another_net_count_fails(tmp_path, overflow, routed):
    assert len(failures(tmp_path, overflow=overflow, routed=routed)) == 1


# GARBLED OR MISSING INPUTS

@pytest.mark.parametrize("old, new", (
    ("violations 0", "violations none"),
    ("violations 0", "violations 0 0"),
    ("violations 0", "overflow 0"),
    ("violations 0\n", ""),
    ("dbu 1000", "dbu 1000\ndbu 1000"),
    ("vertex EN met4 29500 25500", "vertex EN met4 29500.5 25500"),
))
def test_a_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(PlaceError):
        failures(tmp_path, old, new)


def test_missing_inputs_fail(tmp_path):
    for reader in (place_macro.read_report, place_macro.congestion, place_macro.datasheet_ports,
                   place_macro.lef_size, place_macro.top_module):
        with pytest.raises(PlaceError):
            reader(tmp_path / "none")


@pytest.mark.parametrize("old, new", (
    ("Final congestion report", "Congestion report"),
    ("Total            77218            37            0.05%             0 /  0 /  0", "Total 77218 37"),
    ("[INFO GRT-0014] Routed nets: 2", "[INFO GRT-0014] Routed nets: two"),
))
def test_a_log_without_its_congestion_figures_fails(tmp_path, old, new):
    log = tmp_path / "openroad.log"
    log.write_text((CASES / "place_congestion.txt").read_text().replace(old, new))
    with pytest.raises(PlaceError):
        place_macro.congestion(log)


@pytest.mark.parametrize("old, new", (
    ("## Ports", "## Pins"),
    ("| port | direction | type | description |", "| pin | direction | type | description |"),
    ("| EN | input | digital | enable |", "| EN | in | digital | enable |"),
    ("| EN | input | digital | enable |", "| EN | input | logic | enable |"),
    ("| EN | input | digital | enable |", "| EN | input | digital |"),
    ("| VDD | inout | power | supply |", "| VDD | input | power | supply |"),
    ("| VBE | output | signal | emitter voltage |", "| EN | output | signal | emitter voltage |"),
))
def test_a_garbled_datasheet_table_fails(tmp_path, old, new):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text((CASES / "place_datasheet.md").read_text().replace(old, new))
    with pytest.raises(PlaceError):
        place_macro.datasheet_ports(datasheet)


def test_a_netlist_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text((CASES / "place_top.v").read_text().replace("tsense sensor", "other sensor"))
    with pytest.raises(PlaceError):
        place_macro.top_module(netlist)


# OPENROAD ON THE FRONT END'S VIEWS

def test_openroad_places_and_routes_the_front_end(tmp_path, capsys):
    status = place_macro.main(["--folder", str(tmp_path)])
    assert status == 0, capsys.readouterr().out


def test_a_lef_pin_that_differs_from_the_datasheet_fails_in_openroad(tmp_path, capsys):
    lef = tmp_path / "tsense.lef"
    text = (ROOT / "views" / "tsense.lef").read_text()
    assert text.count("DIRECTION INPUT ;") == 1
    lef.write_text(text.replace("DIRECTION INPUT ;", "DIRECTION OUTPUT ;"))
    assert place_macro.main(["--lef", str(lef), "--folder", str(tmp_path / "run")]) == 1
    assert "LEF pin EN is OUTPUT SIGNAL" in capsys.readouterr().out


def test_a_failed_openroad_run_or_a_missing_view_fails(tmp_path, capsys):
    assert place_macro.main(["--liberty", str(CASES / "ports_garbled.lib"), "--folder", str(tmp_path / "run")]) == 1
    assert "OpenROAD failed" in capsys.readouterr().out
    for option in ("--lef", "--liberty", "--netlist", "--datasheet"):
        assert place_macro.main([option, str(tmp_path / "none"), "--folder", str(tmp_path / "run")]) == 1
