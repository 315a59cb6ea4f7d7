import itertools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "studies" / "tsense"))

import pull_up  # noqa: E402
import sizing  # noqa: E402

DESIGN = json.loads((ROOT / "model" / "design.json").read_text())
LENGTHS = (DESIGN["ptat_length_um"], 50.0)
WIDTH = DESIGN["ptat_width_um"]
STEP_A = 5e-9
LIMIT_V = sizing.HEADROOM_V + sizing.MARGIN_V

# The open-loop run forces the branch current that branch_at gives with the
# typical resistor, while the bench at ss carries the lower current of the high
# resistor, and M2's source sits at rtop, about 1 mV below VBE. The two tables
# differed by at most 7 mV (M5) when this was written. The bound is twice that
# and stays under the 29 mV between the closest distinct entries (M1 and M6, M2
# and M5), so a swapped or wrong entry fails.
HEADROOM_TOLERANCE_V = 0.015


@pytest.fixture(scope="module")
def simulator():
    return sizing.Simulator()


def simulated_resistance(simulator, length, celsius):
    values = simulator.run(f"Vr top 0 0.05\nXR 0 top 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}",
                           "tt", celsius, "op\nprint i(Vr)")
    return 0.05 / abs(values["i(vr)"])


# RESISTOR

@pytest.mark.parametrize("celsius", (25.0, 45.0))
@pytest.mark.parametrize("length", LENGTHS)
def test_resistance_matches_ngspice(simulator, length, celsius):
    computed = sizing.resistance(length, WIDTH, celsius)
    assert computed == pytest.approx(simulated_resistance(simulator, length, celsius), rel=0.01)


@pytest.mark.parametrize("length", LENGTHS)
def test_card_coefficient_departs_from_ngspice(simulator, length):
    # the body's own coefficient takes about 5 % off at 45 °C, and nothing at 25 °C
    assert sizing.resistance(length, WIDTH, 25.0, card=True) == sizing.resistance(length, WIDTH, 25.0)
    departure = sizing.resistance(length, WIDTH, 45.0, card=True) / simulated_resistance(simulator, length, 45.0) - 1
    assert -0.07 < departure < -0.03


@pytest.mark.parametrize("length", LENGTHS)
def test_segment_length_inverts_resistance(length):
    assert sizing.segment_length(sizing.resistance(length, WIDTH, 25.0), WIDTH) == pytest.approx(length, abs=1e-9)
    ohms = sizing.resistance(length, WIDTH, 25.0)
    assert sizing.resistance(sizing.segment_length(ohms, WIDTH), WIDTH, 25.0) == pytest.approx(ohms, rel=1e-12)


# HEADROOM

@pytest.fixture(scope="module")
def bench_headroom():
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "op", "--schematic", "--corner", "ss",
                           "--at", "temp=25", "--at", "vdd=1.6"], cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"^op ss temp=25\.0 vdd=1\.6: (.*)$", done.stdout, re.M)
    assert match, f"signoff sim printed no op line:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}"
    figures = dict(item.split("=") for item in match[1].split(", "))
    return {f"M{n}": float(figures[f"headroom_m{n}"]) for n in range(1, 7)}


@pytest.fixture(scope="module")
def sized_headroom(simulator):
    current = sizing.branch_at(DESIGN["branch_current_a"], 25.0)
    return sizing.headroom(sizing.open_loop(simulator, current, "ss", 25.0, 1.6))


def worst_difference(sized, bench):
    return max(abs(sized[device] - bench[device]) for device in bench)


def test_headroom_matches_op_bench(sized_headroom, bench_headroom):
    assert sized_headroom.keys() == bench_headroom.keys()
    differences = {device: round(1e3 * (sized_headroom[device] - bench_headroom[device]), 2) for device in bench_headroom}
    assert worst_difference(sized_headroom, bench_headroom) <= HEADROOM_TOLERANCE_V, f"sized minus bench (mV): {differences}"


def test_headroom_tolerance_catches_a_swap(sized_headroom, bench_headroom):
    # M3 and M4 are the matched mirror pair, equal within a millivolt
    for first, second in itertools.combinations(sorted(sized_headroom), 2):
        if {first, second} == {"M3", "M4"}:
            continue
        swapped = {**sized_headroom, first: sized_headroom[second], second: sized_headroom[first]}
        assert worst_difference(swapped, bench_headroom) > HEADROOM_TOLERANCE_V, (first, second)


def test_sized_current_keeps_stretch_headroom(simulator):
    current = sizing.branch_at(DESIGN["branch_current_a"], sizing.STRETCH_C)
    stretch = sizing.headroom(sizing.open_loop(simulator, current, "ss", sizing.STRETCH_C, sizing.VDD_LOW))["M2"]
    assert stretch >= LIMIT_V


# START-UP PULL-UP

# The open-loop core carries the typical resistor's current, about 93 nA at
# 55 °C, while the bench at ff carries 113 nA on the low resistor. Its NMOS gate
# then sits about 9 mV lower and M12 takes about 11 % more than in the bench.
PULL_UP_TOLERANCE = 0.2


@pytest.fixture(scope="module")
def bench_pull_up(tmp_path_factory):
    """M12's current and the NMOS gate in the op bench at ff, 55 °C and 2.0 V, by the study of make pull-up."""
    return pull_up.bench(tmp_path_factory.mktemp("op_ff"))


def test_pull_up_deck_matches_the_schematic(simulator, bench_pull_up):
    assert sizing.pull_up_current(simulator, "ff", 55.0, 2.0, bench_pull_up["ngate"]) == pytest.approx(
        bench_pull_up["pull_up_a"], rel=0.01)


def test_sized_pull_up_is_near_the_bench(simulator, bench_pull_up):
    assert pull_up.sized(simulator)["pull_up_a"] == pytest.approx(bench_pull_up["pull_up_a"], rel=PULL_UP_TOLERANCE)


def test_pull_up_falls_as_the_gate_rises(simulator):
    assert sizing.pull_up_current(simulator, "ff", 55.0, 2.0, 1.0) > sizing.pull_up_current(simulator, "ff", 55.0, 2.0, 1.1)


@pytest.mark.parametrize("ngate", (1e-3, 2.0 - 1e-3))
def test_pull_up_runs_with_the_gate_inside_the_supply(simulator, ngate):
    assert sizing.pull_up_current(simulator, "ff", 55.0, 2.0, ngate) > 0


@pytest.mark.parametrize("ngate", (-1e-3, 2.0 + 1e-3, float("nan")))
def test_pull_up_refuses_a_gate_outside_the_supply(simulator, ngate):
    with pytest.raises(SystemExit, match="outside the 2 V supply"):
        sizing.pull_up_current(simulator, "ff", 55.0, 2.0, ngate)


# BRANCH CURRENT AND OFFSET LIMITS

class Chosen(Exception):
    pass


def choose(monkeypatch, stretch, offset_mv=0.5):
    """Runs size() as far as the branch current and returns the chosen 5 nA step.

    stretch maps a step to M2's stretch headroom; steps left out get none.
    """
    calls = set()

    def open_loop(simulator, current, corner, celsius, vdd):
        calls.add((corner, celsius, vdd))
        return {"step": round(current / sizing.branch_at(STEP_A, celsius))}

    def segment_length(ohms, width_um=sizing.RESISTOR_WIDTH_UM):
        raise Chosen(ohms)

    # the mirror's share of the offset is fixed at 0.6 mV, 3 sigma
    mirror = 0.6e-3 / 3
    pnp = math.sqrt(offset_mv ** 2 - 0.6 ** 2) * 1e-3 / 3 if offset_mv > 0.6 else 0.0
    monkeypatch.setattr(sizing, "offset_spread", lambda simulator, current, units: (mirror, pnp))
    monkeypatch.setattr(sizing, "open_loop", open_loop)
    monkeypatch.setattr(sizing, "headroom", lambda v: {"M2": stretch.get(v["step"], 0.0)})
    monkeypatch.setattr(sizing, "segment_length", segment_length)
    with pytest.raises(Chosen) as stopped:
        sizing.size(None)
    assert calls == {("ss", sizing.STRETCH_C, sizing.VDD_LOW)}
    dvbe = sizing.thermal_voltage(sizing.NOMINAL_C) * math.log(sizing.RATIO)
    return round(dvbe / (stopped.value.args[0] * sizing.SEGMENTS) / STEP_A)


def test_choice_takes_the_step_above_the_limit(monkeypatch):
    assert choose(monkeypatch, {18: LIMIT_V + 1e-4, 19: LIMIT_V - 1e-4}) == 18


def test_choice_takes_the_largest_step_above_the_limit(monkeypatch):
    assert choose(monkeypatch, {18: LIMIT_V - 1e-4, 19: LIMIT_V + 1e-4}) == 19


def test_choice_takes_a_step_at_the_limit(monkeypatch):
    assert choose(monkeypatch, {18: LIMIT_V, 19: LIMIT_V - 1e-4}) == 18


def test_choice_reaches_both_ends(monkeypatch):
    assert choose(monkeypatch, {30: LIMIT_V + 1e-4}) == 30
    assert choose(monkeypatch, {1: LIMIT_V + 1e-4}) == 1


def test_no_step_above_the_limit_fails(monkeypatch):
    with pytest.raises(SystemExit, match="no branch current"):
        choose(monkeypatch, {step: LIMIT_V - 1e-4 for step in range(1, 31)})


def test_offset_just_under_the_target_passes(monkeypatch):
    assert choose(monkeypatch, {18: LIMIT_V + 1e-4}, offset_mv=sizing.OFFSET_TARGET_3SIGMA_MV - 1e-3) == 18


def test_offset_just_over_the_target_fails(monkeypatch):
    with pytest.raises(SystemExit, match="3σ ΔVBE offset"):
        choose(monkeypatch, {18: LIMIT_V + 1e-4}, offset_mv=sizing.OFFSET_TARGET_3SIGMA_MV + 1e-3)


# SIMULATOR FAILURES

def test_run_fails_on_an_aborted_analysis(simulator):
    with pytest.raises(SystemExit, match="ngspice failed"):
        simulator.run("Vr top 0 0.05\nR1 top 0 1k", "tt", 25.0, "dc Vmissing 0 1 0.1\nprint i(Vr)")


def test_run_fails_on_an_unknown_device(simulator):
    with pytest.raises(SystemExit, match="ngspice failed"):
        simulator.run("Vr top 0 0.05\nXR 0 top 0 sky130_fd_pr__res_nothing l=5", "tt", 25.0, "op\nprint i(Vr)")


def test_run_fails_on_an_error_in_the_control_block(simulator):
    with pytest.raises(SystemExit):
        simulator.run("Vr top 0 0.05\nR1 top 0 1k", "tt", 25.0, "op\nlet current = i(Vmissing)\nprint i(Vr)")


def test_missing_kit_library_fails(monkeypatch):
    library = sizing.KIT_LIBRARY
    monkeypatch.setattr(sizing, "KIT_LIBRARY", library.parents[3] / "nokit" / library.relative_to(library.parents[2]))
    with pytest.raises(SystemExit, match="no kit library at .*/nokit/"):
        sizing.Simulator().models("tt")


def test_library_without_the_corner_fails(monkeypatch, tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include \"models.spice\"\n")
    monkeypatch.setattr(sizing, "KIT_LIBRARY", library)
    with pytest.raises(SystemExit, match="no section tt"):
        sizing.Simulator().models("tt")


def test_library_with_a_missing_include_fails(monkeypatch, tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include \"missing.spice\"\n.endl\n")
    monkeypatch.setattr(sizing, "KIT_LIBRARY", library)
    with pytest.raises(SystemExit, match="ngspice failed"):
        sizing.Simulator().run("Vr top 0 0.05\nR1 top 0 1k", "tt", 25.0, "op\nprint i(Vr)")
