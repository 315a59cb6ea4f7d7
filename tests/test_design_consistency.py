import json
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "model" / "design.json").read_text())
INSTANCE = re.compile(r"^X(\w+) (.*?) sky130_fd_pr__(\S+) (.*)$")


def instances(path):
    assert path.is_file(), f"{path} is not built; run make schematic"
    text = path.read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", match[4]))
            found[match[1]] = (match[3], {key.lower(): value for key, value in parameters.items()})
    return found


def test_schematic_devices_are_the_sized_ones():
    netlist = instances(ROOT / "build" / "spice" / "tsense.spice")
    for name, size in DESIGN["devices"].items():
        _, parameters = netlist[name]
        assert (float(parameters["w"]), float(parameters["l"]), int(parameters["m"])) == \
            (size["w"], size["l"], size["units"]), name


def test_schematic_resistor_and_capacitors_are_the_sized_ones():
    netlist = instances(ROOT / "build" / "spice" / "tsense.spice")
    segments = [parameters for model, parameters in netlist.values() if model.startswith("res_xhigh_po")]
    assert len(segments) == DESIGN["ptat_segments"]
    assert {float(parameters["l"]) for parameters in segments} == {DESIGN["ptat_length_um"]}
    for name in ("C1", "C2"):
        _, parameters = netlist[name]
        assert float(parameters["w"]) == float(parameters["l"]) == DESIGN["hold_side_um"]
        assert int(parameters["m"]) == DESIGN["hold_units"]


@pytest.mark.parametrize("bench", ("op", "settle"))
def test_replica_segment_is_the_sized_one(bench):
    deck = instances(ROOT / "build" / "bench" / f"tsense_{bench}.spice")
    assert float(deck["Rreplica"][1]["l"]) == DESIGN["ptat_length_um"]


def test_op_bench_divides_by_the_segment_count():
    deck = (ROOT / "build" / "bench" / "tsense_op.spice").read_text()
    assert f"({DESIGN['ptat_segments']} * segment)" in deck


def test_own_rows_follow_the_sized_currents():
    configuration = tomllib.loads((ROOT / "signoff" / "tsense.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}
    assert rows["live"]["min"] == pytest.approx(DESIGN["branch_current_a"] / 2 * 1e9, abs=0.01)
    assert rows["sized_current"]["max"] == pytest.approx(DESIGN["supply_current_a"] * 1.5 * 1e9, abs=1.0)


def cell_parameters(list_name, cell):
    """The key value pairs of one cell list line, with braced values kept whole."""
    for line in (ROOT / "cells" / list_name).read_text().splitlines():
        words = re.findall(r"\{[^}]*\}|\S+", line)
        if words and words[0] == cell:
            pairs = words[1:]
            return {key: value.strip("{}") for key, value in zip(pairs[::2], pairs[1::2])}
    raise AssertionError(f"{cell} is not in cells/{list_name}")


def test_front_end_resistor_cell_is_the_sized_string():
    cell = cell_parameters("res_array.txt", "res_ptat")
    assert cell["groups"].split() == ["A", str(DESIGN["ptat_segments"])]
    assert float(cell["l"]) == DESIGN["ptat_length_um"]
    assert float(cell["w"]) == DESIGN["ptat_width_um"]


def test_front_end_hold_cell_is_the_sized_pair():
    cell = cell_parameters("cap_array.txt", "cap_hold")
    assert float(cell["w"]) == float(cell["l"]) == DESIGN["hold_side_um"]
    letters = "".join(cell["pattern"].split())
    assert sorted(letters.count(letter) for letter in set(letters)) == [DESIGN["hold_units"]] * 2


def mos_cells():
    """The parameters of every cell in cells/mirror.txt, by name."""
    cells = {}
    for line in (ROOT / "cells" / "mirror.txt").read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            cells[words[0]] = cell_parameters("mirror.txt", words[0])
    return cells


def test_every_single_front_end_device_has_a_device_cell():
    netlist = instances(ROOT / "build" / "spice" / "tsense.spice")
    sized = {(cell["polarity"], float(cell["w"]), float(cell["l"]))
             for cell in mos_cells().values() if cell["generator"] == "device" and cell.get("fingers", "1") == "1"}
    single = set()
    for model, parameters in netlist.values():
        if model in ("nfet_01v8", "pfet_01v8") and int(parameters.get("m", "1")) == 1:
            single.add((model[0], float(parameters["w"]), float(parameters["l"])))
    assert single, "no single device found in the front end"
    assert single <= sized, sorted(single - sized)


def test_front_end_pair_cell_is_the_sized_pair():
    cell = mos_cells()["pair_n_abba"]
    size = DESIGN["devices"]["M1"]
    assert cell["polarity"] == "n" and cell["pattern"] == "abba"
    assert 2 * float(cell["w"]) == size["w"] * size["units"]
    assert float(cell["l"]) == size["l"]
    assert float(cell["w"]) / int(cell["fingers"]) == size["w"]


def test_mirror_unit_is_the_front_end_mirror_unit():
    """The ratio sweep and the blocks use the front end's unit; the smallest-size cells do not"""
    size = DESIGN["devices"]["M3"]
    checked = 0
    for name, cell in mos_cells().items():
        if cell["generator"] == "mirror" and re.fullmatch(r"mirror_[np]_(simple|cascode)_(1to[1-4]|\d+_\d+_\d+)", name):
            assert (float(cell["w"]), float(cell["l"])) == (size["w"], size["l"]), name
            checked += 1
    assert checked == 18


def test_front_end_split_pair_cell_is_the_sized_pair():
    cell = mos_cells()["pair_n_abba_split"]
    assert cell["polarity"] == "n" and cell["pattern"] == "abba" and cell["source"] == "split"
    for name in ("M1", "M2"):
        size = DESIGN["devices"][name]
        assert 2 * float(cell["w"]) == size["w"] * size["units"], name
        assert float(cell["w"]) / int(cell["fingers"]) == size["w"], name
        assert float(cell["l"]) == size["l"], name


def test_front_end_mirror_block_is_the_sized_mirror():
    cell = mos_cells()["mirror_p_cascode_24_24_6"]
    devices = DESIGN["devices"]
    assert cell["polarity"] == "p" and cell["type"] == "cascode"
    assert [int(count) for count in cell["units"].split()] == \
        [devices[name]["units"] for name in ("M4", "M3", "M7")]
    assert [int(count) for count in cell["cascode_units"].split()] == \
        [devices["M6"]["units"], devices["M5"]["units"], 0]
    for name in ("M3", "M4", "M5", "M6", "M7"):
        assert (float(cell["w"]) / int(cell.get("fingers", "1")), float(cell["l"])) == \
            (devices[name]["w"], devices[name]["l"]), name
