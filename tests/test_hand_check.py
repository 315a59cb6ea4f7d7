import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import hand_check  # noqa: E402


def test_resistor_equation_by_hand():
    # 10 segments of 2000 * (20.01 - 0.0592) / (0.69 - 0.056), with two heads of
    # 188.2 / (0.634 + 1.41) each, derated by the head coefficient at 27 °C
    head = 188.2 / (0.634 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    segment = 2000 * (20.01 - 0.0592) / 0.634 + 2 * head
    assert hand_check.kit_resistor(10, 20.01, 0.69) == pytest.approx(10 * segment, rel=1e-9)


def test_capacitor_equation_by_hand():
    assert hand_check.kit_capacitor(4, 27.0, 27.0) == pytest.approx(4 * 2e-15 * 27.15 * 27.15, rel=1e-12)


def test_capacitor_sides_in_both_orders():
    assert hand_check.kit_capacitor(1, 10.0, 20.0) == pytest.approx(hand_check.kit_capacitor(1, 20.0, 10.0), rel=1e-12)


@pytest.mark.parametrize("simulated, expected", ((102.0, 2.0), (98.0, -2.0), (100.0, 0.0)))
def test_error_sign(simulated, expected):
    assert hand_check.error_pct(100.0, simulated) == pytest.approx(expected)


def test_just_past_the_limit_is_over():
    assert abs(hand_check.error_pct(100.0, 102.01)) > hand_check.LIMIT_PCT
    assert abs(hand_check.error_pct(100.0, 101.99)) < hand_check.LIMIT_PCT


@pytest.mark.parametrize("kit, simulated", ((0.0, 1.0), (1.0, -1.0), (1.0, math.nan), (math.inf, 1.0)))
def test_garbled_values_fail(kit, simulated):
    with pytest.raises(ValueError):
        hand_check.error_pct(kit, simulated)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        hand_check.read_netlist(tmp_path / "res_ptat.spice")


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "res_ptat.spice"
    path.write_text("* nothing here\nR1 a b 1k\n")
    with pytest.raises(SystemExit):
        hand_check.read_netlist(path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        hand_check.main([str(tmp_path / "none")])


# 1:4 MIRROR

def test_mirror_limit_either_side():
    assert abs(hand_check.error_pct(400.0, 402.04)) > hand_check.MIRROR_LIMIT_PCT
    assert abs(hand_check.error_pct(400.0, 401.96)) < hand_check.MIRROR_LIMIT_PCT
    assert abs(hand_check.error_pct(402.04, 400.0)) > hand_check.MIRROR_LIMIT_PCT
    assert abs(hand_check.error_pct(401.96, 400.0)) < hand_check.MIRROR_LIMIT_PCT


def test_missing_output_unit_is_caught():
    assert hand_check.error_pct(400.0, 300.0) == pytest.approx(-25.0)


def test_mirror_unit_from_the_sweep():
    assert hand_check.mirror_unit(ROOT / "cells" / "mirror.txt", hand_check.MIRROR_CELL) == (20.0, 1.0, 2)


def test_separate_mirror_has_five_units():
    lines = hand_check.separate_mirror("separate", 20.0, 1.0, 2).splitlines()
    assert lines[0] == ".subckt separate IN OUT SOURCE BODY"
    assert lines[1] == "XIN IN IN SOURCE BODY sky130_fd_pr__nfet_01v8 w=10.00 l=1.00 m=2"
    assert [line.split()[1:4] for line in lines[2:6]] == [["OUT", "IN", "SOURCE"]] * 4
    assert lines[-1] == ".ends separate"


def test_missing_cell_list_fails(tmp_path):
    with pytest.raises(SystemExit):
        hand_check.mirror_unit(tmp_path / "mirror.txt", hand_check.MIRROR_CELL)


@pytest.mark.parametrize("line", (
    "mirror_n_simple_1to4 generator mirror type simple polarity n ratio 4 w 20 l",
    "mirror_n_simple_1to4 generator mirror type simple polarity n ratio 4 w wide l 1",
    "mirror_n_simple_1to4 generator mirror type simple polarity n ratio 3 w 20 l 1",
    "mirror_n_simple_1to4 generator mirror type cascode polarity n ratio 4 w 20 l 1",
    "mirror_n_simple_1to4 generator mirror type simple polarity p ratio 4 w 20 l 1",
    "other_cell generator mirror type simple polarity n ratio 4 w 20 l 1",
))
def test_garbled_or_wrong_mirror_line_fails(tmp_path, line):
    path = tmp_path / "mirror.txt"
    path.write_text(line + "\n")
    with pytest.raises(SystemExit):
        hand_check.mirror_unit(path, hand_check.MIRROR_CELL)


@pytest.mark.parametrize("reference, value, limit, over", (
    (400.0, 402.04, 0.5, True), (402.04, 400.0, 0.5, True),
    (400.0, 401.96, 0.5, False), (401.96, 400.0, 0.5, False),
    (100.0, 102.01, 2.0, True), (100.0, 97.99, 2.0, True),
    (100.0, 105.1, None, False),
))
def test_over_limit_either_side(reference, value, limit, over):
    assert hand_check.over_limit(reference, value, limit) is over


def test_over_limit_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        hand_check.over_limit(400.0, math.nan, 0.5)


def test_tapped_string_instance_leaves_every_junction_open():
    netlist = ".subckt res_ptat A1 A_1 A_2 A2 VSS\nR1 A1 A_1 1k\n.ends\n"
    assert hand_check.resistor_instance(netlist, "res_ptat") == "Xcell high tap_a_1 tap_a_2 low 0 res_ptat"


def test_plain_string_instance():
    netlist = ".subckt res_ptat A1 A2 VSS\n.ends\n"
    assert hand_check.resistor_instance(netlist, "res_ptat") == "Xcell high low 0 res_ptat"


@pytest.mark.parametrize("netlist", (".subckt res_ptat A1 VSS\n.ends\n", ".subckt res_other A1 A2 VSS\n.ends\n"))
def test_string_without_its_ports_fails(netlist):
    with pytest.raises(SystemExit):
        hand_check.resistor_instance(netlist, "res_ptat")
