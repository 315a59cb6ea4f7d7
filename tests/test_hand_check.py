import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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
