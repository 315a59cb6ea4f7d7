import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import figures
from readout import Readout, ReadoutError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "benches" / "tsense" / "figures.py"
NOISE_DECK = ROOT / "build" / "bench" / "tsense_noise.spice"
DESIGN = json.loads((ROOT / "model" / "design.json").read_text())
BOLTZMANN = 1.380649e-23
IDEAL_SLOPE = 8.617333262e-5 * math.log(8)

# hand point: dT/dVBE = -200 °C/V and dT/dΔVBE = 2000 °C/V at VBE 0.6 V, ΔVBE 0.06 V
HAND = Readout(15.0, 500.0, -270.0)


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(FIGURES), *map(str, arguments)],
                          capture_output=True, text=True, env=env, timeout=60)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def refused(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("figures: ") and message in result.stderr


# real ngspice output

# tsense_temp.dat is a 56-point run of the earlier 1 °C deck, cut down to the present deck's 28 points. Its
# slope, trim and dvbe figures are those of the full run, and its wide error stays at 0 °C.
@pytest.mark.parametrize("bench, expected", [
    ("temp", "slope_err_pct = 0.766436\ntrim_error_c = -0.000411469\nwide_error_c = -0.00786925\n"
             "dvbe_mv = 56.4272\n"),
    ("supply", "shift_c = 0.0986619\n"),
    ("noise", "resolution_c = 0.371534\n"),
    ("settle_zero", "live_branch_na = 74.4506\nvbe_error_pct = 2.92924e-05\ndvbe_error_pct = 0.00128374\n"),
    ("off", "idd_off_pa = 84.032\n"),
    ("adc", "vbe_first_c = 0.0195546\nvbe8_first_c = -0.0176766\nerror_c = 0.0195546\n"),
    ("recovery", "vbe_on_vbe_mv = -0.8413\nvbe8_on_vbe_mv = -0.1198\nvbe_on_vbe8_mv = 0.1192\n"
                 "vbe8_on_vbe8_mv = 0.2049\nrecovery_mv = 0.8413\n"),
])
def test_real_data(tmp_path, bench, expected):
    shutil.copy(CASES / f"tsense_{bench}.dat", tmp_path / f"{bench.split('_')[0]}.dat")
    result = run(bench.split("_")[0], tmp_path, CASES / "tsense_coefficients.json")
    assert (result.returncode, result.stdout, result.stderr) == (0, expected, "")


def test_folder_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "tsense_noise.dat", tmp_path / "noise.dat")
    result = run("noise", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert set(printed(result)) == {"resolution_c"}


# command line refusals

@pytest.mark.parametrize("arguments", [(), ("op",), ("temp", ".", "coefficients.json", "extra")])
def test_usage(arguments):
    result = run(*arguments)
    assert result.returncode == 2 and "usage" in result.stderr


@pytest.mark.parametrize("bench", sorted(figures.BENCHES))
def test_missing_data_file(tmp_path, bench):
    refused(run(bench, tmp_path), f"{bench}.dat: no such data file")


def test_missing_coefficients(tmp_path):
    shutil.copy(CASES / "tsense_noise.dat", tmp_path / "noise.dat")
    refused(run("noise", tmp_path, tmp_path / "coefficients.json"), "no coefficients")


RECORD_10 = "temperature = 1.0000000000e+01\nv(vbe) = 6.5068319164e-01\nv(vbe8) = 5.9912648779e-01\n"
RECORD_37 = "temperature = 3.7000000000e+01\nv(vbe) = 5.9595969633e-01\nv(vbe8) = 5.3953249437e-01\n"


@pytest.mark.parametrize("old, new, message", [
    ("v(vbe8) = 5.3953249437e-01", "v(vbe8) 5.3953249437e-01", "temp.dat:4: unparsed line"),
    ("v(vbe8) = 5.3953249437e-01", "v(vbe8) = 5.39532494.37e-01", "temp.dat:4: '5.39532494.37e-01' is not a"),
    ("v(vbe8) = 5.3953249437e-01", "v(vbe8) = nan", "temp.dat:4: v(vbe8) is nan"),
    ("v(vbe8) = 5.3953249437e-01", "v(vbe8) = inf", "temp.dat:4: v(vbe8) is inf"),
    ("v(vbe) = 5.9595969633e-01\nv(vbe8) = 5.3953249437e-01",
     "v(vbe8) = 5.3953249437e-01\nv(vbe) = 5.9595969633e-01", "record 1 holds temperature v(vbe8) v(vbe)"),
    (RECORD_10, "", "0 to 55 °C once each"),
    (RECORD_37, RECORD_37 * 2, "0 to 55 °C once each"),
])
def test_temp_refuses_bad_file(tmp_path, old, new, message):
    text = (CASES / "tsense_temp.dat").read_text()
    assert old in text
    (tmp_path / "temp.dat").write_text(text.replace(old, new, 1))
    refused(run("temp", tmp_path, CASES / "tsense_coefficients.json"), message)


# temp

POINTS = [0, 5, 10, 15, 20, *range(25, 46), 50, 55]


def temp_points(readout, outputs, error=lambda celsius: 0.0, temperatures=POINTS, scale=1.0):
    pairs = []

    # every reading also carries 0.4 °C of offset, which the trim takes off
    for celsius in temperatures:
        vbe, vbe8 = outputs(readout, celsius + error(celsius) + 0.4, celsius, scale)
        pairs += [("temperature", celsius), ("v(vbe)", vbe), ("v(vbe8)", vbe8)]
    return pairs


def test_deck_steps_through_the_points():
    deck = (ROOT / "benches" / "tsense" / "temp.sch").read_text()
    lines = [line for line in deck.splitlines() if line.startswith("compose points values ")]
    assert len(lines) == 1
    order = [int(word) for word in lines[0].split()[3:]]
    turn = order.index(0) + 1
    assert order[:turn] == sorted(order[:turn], reverse=True) and order[0] == 37
    assert order[turn:] == sorted(order[turn:]) and order[turn] == 38
    assert sorted(order) == POINTS == figures.TEMPERATURES_C


def test_temp_by_hand(tmp_path, write, outputs):
    # ΔVBE 1 % steeper than kT/q ln 8; at 37 °C it is 1.01 * 8.617333e-5 * 2.0794415 * 310.15 = 56.1323 mV
    readout = Readout.load()
    write(tmp_path / "temp.dat", temp_points(readout, outputs, lambda celsius: 0.01 * (celsius - 37), scale=1.01))
    result = figures.temp(tmp_path, readout)
    assert result["slope_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["dvbe_mv"] == pytest.approx(1.01e3 * IDEAL_SLOPE * 310.15, rel=1e-9)
    assert result["dvbe_mv"] == pytest.approx(56.1323, rel=1e-5)
    assert result["trim_error_c"] == pytest.approx(-0.12, abs=1e-9)
    assert result["wide_error_c"] == pytest.approx(-0.37, abs=1e-9)


def test_temp_slope_of_a_straight_line(tmp_path, write):
    # ΔVBE = 54 mV + 0.17 mV/K (T - 25) over 25 to 45 °C, and 1 mV off that line at every 5 °C point outside;
    # 0.17e-3 / (8.617333e-5 * ln 8) = 0.17e-3 / 1.7919241e-4 = 0.948701, so -5.1299 %
    pairs = []
    for celsius in POINTS:
        dvbe = 0.054 + 0.17e-3 * (celsius - 25) + (0.0 if 25 <= celsius <= 45 else 1e-3)
        vbe = 0.7 - 2e-3 * celsius
        pairs += [("temperature", celsius), ("v(vbe)", vbe), ("v(vbe8)", vbe - dvbe)]
    write(tmp_path / "temp.dat", pairs)
    assert figures.temp(tmp_path, HAND)["slope_err_pct"] == pytest.approx(-5.1299, abs=1e-4)


def test_temp_worst_at_45_and_inside_fit_range(tmp_path, write, outputs):
    # error 0.001 (T - 37) below 37 °C and 0.02 (T - 37) above: -0.012 at 25, +0.16 at 45, +0.36 at 55
    readout = Readout.load()
    write(tmp_path / "temp.dat",
          temp_points(readout, outputs, lambda celsius: (0.02 if celsius > 37 else 0.001) * (celsius - 37)))
    result = figures.temp(tmp_path, readout)
    assert result["trim_error_c"] == pytest.approx(0.16, abs=1e-9)
    assert result["wide_error_c"] == pytest.approx(0.36, abs=1e-9)
    assert result["slope_err_pct"] == pytest.approx(0.0, abs=1e-6)


# errors run linearly from low at 0 °C through zero at 37 °C to high at 55 °C
@pytest.mark.parametrize("low, high, wide", [
    (-0.3, 0.2, -0.3), (0.3, -0.2, 0.3), (-0.2, 0.3, 0.3), (0.2, -0.3, -0.3),
])
def test_temp_wide_error_is_worst_end(tmp_path, write, outputs, low, high, wide):
    readout = Readout.load()

    def error(celsius):
        return low * (37 - celsius) / 37 if celsius < 37 else high * (celsius - 37) / 18

    write(tmp_path / "temp.dat", temp_points(readout, outputs, error))
    result = figures.temp(tmp_path, readout)
    assert result["wide_error_c"] == pytest.approx(wide, abs=1e-9)
    assert result["trim_error_c"] == pytest.approx(max(low * 12 / 37, high * 8 / 18, key=abs), abs=1e-9)


def test_temp_wide_error_reads_inner_coarse_point(tmp_path, write, outputs):
    readout = Readout.load()
    write(tmp_path / "temp.dat", temp_points(readout, outputs, lambda celsius: -0.25 * (celsius == 15)))
    assert figures.temp(tmp_path, readout)["wide_error_c"] == pytest.approx(-0.25, abs=1e-9)


@pytest.mark.parametrize("temperatures", [
    [t for t in POINTS if t != 30], [t for t in POINTS if t != 10], POINTS[1:], POINTS[:-1],
    [*POINTS, 60], [-5, *POINTS], [*POINTS, 47.5],
    [*POINTS, 24], [*POINTS, 46], [*POINTS, 12], [*POINTS, 52], list(range(56)),
    [*POINTS, 20], [*POINTS, 37], [10.5 if t == 10 else t for t in POINTS],
], ids=["missing 30", "missing 10", "missing 0", "missing 55", "extra 60", "extra -5", "extra 47.5",
        "1 C point at 24", "1 C point at 46", "1 C point at 12", "1 C point at 52", "every degree",
        "repeated 20", "repeated 37", "10.5 for 10"])
def test_temp_needs_each_point_once(tmp_path, write, outputs, temperatures):
    write(tmp_path / "temp.dat", temp_points(Readout.load(), outputs, temperatures=temperatures))
    with pytest.raises(ReadoutError, match="0 to 55 °C once each"):
        figures.temp(tmp_path, Readout.load())


def test_temp_refuses_dead_point(tmp_path, write, outputs):
    pairs = temp_points(Readout.load(), outputs)
    at_10 = 3 * POINTS.index(10)
    pairs[at_10 + 2] = ("v(vbe8)", pairs[at_10 + 1][1])
    write(tmp_path / "temp.dat", pairs)
    with pytest.raises(ReadoutError, match="temp.dat at 10 °C"):
        figures.temp(tmp_path, Readout.load())


# supply

def supply_points(readout, outputs, changes):
    pairs = []
    for volts, change in changes.items():
        vbe, vbe8 = outputs(readout, 37 + change, 37)
        pairs += [("const.supply", volts), ("op1.v(vbe)", vbe), ("op1.v(vbe8)", vbe8)]
    return pairs


@pytest.mark.parametrize("changes, shift", [
    ({1.8: 0, 1.6: -0.2, 2.0: 0.1}, 0.2),
    ({1.8: 0, 1.6: 0.1, 2.0: -0.2}, 0.2),
    ({1.8: 0, 1.6: -0.1, 2.0: 0.2}, 0.2),
    ({1.8: 0, 1.6: 0.2, 2.0: -0.1}, 0.2),
    ({1.8: 0, 1.6: 0.05, 1.7: -0.3, 2.0: 0.1}, 0.3),
])
def test_supply_shift_is_largest_change(tmp_path, write, outputs, changes, shift):
    write(tmp_path / "supply.dat", supply_points(Readout.load(), outputs, changes))
    assert figures.supply(tmp_path, Readout.load())["shift_c"] == pytest.approx(shift, abs=1e-9)


@pytest.mark.parametrize("volts, accepted", [
    ((1.6, 1.8, 2.0), True), ((1.5, 1.8, 2.1), True),
    ((1.60001, 1.8, 2.0), False), ((1.6, 1.8, 1.99999), False), ((1.6, 1.80001, 2.0), False),
])
def test_supply_range(tmp_path, write, outputs, volts, accepted):
    write(tmp_path / "supply.dat", supply_points(Readout.load(), outputs, dict.fromkeys(volts, 0.1)))
    if accepted:
        assert figures.supply(tmp_path, Readout.load())["shift_c"] == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(ReadoutError, match="reach 1.6 and 2.0 V and hold 1.8 V"):
            figures.supply(tmp_path, Readout.load())


def test_supply_refuses_repeated_point(tmp_path, write, outputs):
    pairs = supply_points(Readout.load(), outputs, {1.8: 0, 1.6: 0, 2.0: 0})
    write(tmp_path / "supply.dat", pairs + pairs[3:6])
    with pytest.raises(ReadoutError, match="1.6 V twice"):
        figures.supply(tmp_path, Readout.load())


def test_supply_refuses_dead_point(tmp_path, write, outputs):
    pairs = supply_points(Readout.load(), outputs, {1.8: 0, 1.6: 0, 2.0: 0})
    pairs[4] = ("op1.v(vbe)", 0.2)
    write(tmp_path / "supply.dat", pairs)
    with pytest.raises(ReadoutError, match="supply.dat at 1.6 V"):
        figures.supply(tmp_path, Readout.load())


# noise

def noise_pairs(noise_vbe, noise_vbe8, noise_difference):
    return [("v(vbe)", 0.6), ("v(vbe8)", 0.54), ("noise_vbe", noise_vbe), ("noise_vbe8", noise_vbe8),
            ("noise_difference", noise_difference)]


def test_noise_by_hand(tmp_path, write):
    # T moves by -200 + 2000 = 1800 °C per volt of VBE and by -2000 per volt of VBE8.
    # 20 µV, 10 µV and 15 µV rms give a covariance of (400 + 100 - 225) / 2 = 137.5e-12 V², so
    # variance = 1800² 400e-12 + 2000² 100e-12 - 2 * 1800 * 2000 * 137.5e-12 = 7.06e-4 K²
    write(tmp_path / "noise.dat", noise_pairs(20e-6, 10e-6, 15e-6))
    assert figures.noise(tmp_path, HAND)["resolution_c"] == pytest.approx(3 * math.sqrt(7.06e-4), rel=1e-9)


@pytest.mark.parametrize("side", [-1, 1])
def test_noise_variance_sign(tmp_path, write, side):
    # variance = 1800² 400e-12 + 2000² 100e-12 - 1800 * 2000 (500e-12 - d²), zero at d² = 28.89e-12 V²
    power = (500 - (1800 ** 2 * 400 + 2000 ** 2 * 100) / (1800 * 2000)) * 1e-12
    write(tmp_path / "noise.dat", noise_pairs(20e-6, 10e-6, math.sqrt(power * (1 + side * 1e-6))))
    if side > 0:
        resolution = 3 * math.sqrt(1800 * 2000 * power * 1e-6)
        assert figures.noise(tmp_path, HAND)["resolution_c"] == pytest.approx(resolution, rel=1e-6)
    else:
        with pytest.raises(ReadoutError, match="negative reading variance"):
            figures.noise(tmp_path, HAND)


def test_noise_refuses_head_out_of_order(tmp_path, write):
    pairs = noise_pairs(20e-6, 10e-6, 15e-6)
    write(tmp_path / "noise.dat", [pairs[1], pairs[0], *pairs[2:]])
    with pytest.raises(ReadoutError, match="does not start with v"):
        figures.noise(tmp_path, HAND)


def test_noise_refuses_second_record(tmp_path, write):
    pairs = noise_pairs(20e-6, 10e-6, 15e-6)
    write(tmp_path / "noise.dat", pairs + pairs[2:])
    with pytest.raises(ReadoutError):
        figures.noise(tmp_path, HAND)


STAND_IN = """.subckt tsense VDD VSS EN VBE VBE8
Vvbe vbe_source VSS 0.59
Rvbe vbe_source VBE 300k
Cvbe VBE VSS 2p
Vvbe8 vbe8_source VSS 0.53
Rvbe8 vbe8_source VBE8 300k
Cvbe8 VBE8 VSS 10p
.ends"""


def test_noise_against_ideal_stand_in(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert NOISE_DECK.is_file(), f"{NOISE_DECK} is missing; run make schematic"
    title, _, body = NOISE_DECK.read_text().partition("\n")
    head, found, rest = body.partition(".subckt tsense ")
    assert found, "the noise deck holds no subcircuit tsense"
    (tmp_path / "noise.spice").write_text(f"{title}\n.param vdd=1.8\n.temp 37\n{head}{STAND_IN}"
                                          f"{rest.partition('.ends')[2]}")

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    simulation = subprocess.run(["ngspice", "-b", "noise.spice"], cwd=tmp_path, capture_output=True, text=True,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    # each RC output integrates to kT/C
    readout = Readout.load()
    by_vbe, by_dvbe = readout.sensitivities(0.59, 0.06)
    thermal = BOLTZMANN * 310.15
    expected = 3 * math.sqrt((by_vbe + by_dvbe) ** 2 * thermal / 2e-12 + by_dvbe ** 2 * thermal / 10e-12)
    assert figures.noise(tmp_path, readout)["resolution_c"] == pytest.approx(expected, rel=0.02)


# settle

def zero_pairs(supply=60e-12):
    """The zero state of an off core at 1.8 V, as the settle and ready benches print it."""
    return [("zero_supply", supply), ("zero_vdd", 1.8)] + [
        (name, 1.8 if name in ("zero_pgate", "zero_cascode", "zero_en_b") else 1e-7)
        for name in figures.ZERO_FIELDS[3:]]


def settle_pairs(branch, vbe_settled=0.6, vbe8_settled=0.54, supply=60e-12):
    segment = 60e3
    rtop = 0.54 + branch * DESIGN["ptat_segments"] * segment
    return [("v(vbe)", 0.6), ("v(vbe8)", 0.54), ("v(xdut.rtop)", rtop), ("segment", segment),
            ("vbe_settled", vbe_settled), ("vbe8_settled", vbe8_settled)] + zero_pairs(supply)


def test_ready_real_data(tmp_path):
    # a run at tt, 37 °C and 1.8 V with its waveform cut after 160 us but for its last points
    shutil.copy(CASES / "tsense_ready.dat", tmp_path / "ready.dat")
    shutil.copy(CASES / "tsense_ready_wave.dat", tmp_path / "ready_wave.dat")
    result = run("ready", tmp_path, CASES / "tsense_coefficients.json")
    assert (result.returncode, result.stdout, result.stderr) == (0, "ready_us = 35.2045\nenergy_nj = 0.0468152\n", "")


def test_settle_refuses_a_record_without_its_zero_state(tmp_path):
    # a run of the settle deck from before the zero state was printed
    shutil.copy(CASES / "tsense_settle.dat", tmp_path / "settle.dat")
    refused(run("settle", tmp_path, CASES / "tsense_coefficients.json"), "expected")


@pytest.mark.parametrize("supply, accepted", [(10e-9 * (1 - 1e-6), True), (10e-9 * (1 + 1e-6), False)])
def test_settle_refuses_a_zero_state_no_off_core_gives(tmp_path, write, supply, accepted):
    write(tmp_path / "settle.dat", settle_pairs(80e-9, supply=supply))
    if accepted:
        figures.settle(tmp_path, HAND)
    else:
        with pytest.raises(ReadoutError, match="zero state before EN rises"):
            figures.settle(tmp_path, HAND)


def test_settle_by_hand(tmp_path, write):
    # VBE settles 0.1 % high at 0.6006 V and ΔVBE 2 % low at 0.0588 V
    write(tmp_path / "settle.dat", settle_pairs(80e-9, 0.6006, 0.6006 - 0.0588))
    result = figures.settle(tmp_path, HAND)
    assert result["live_branch_na"] == pytest.approx(80.0, rel=1e-9)
    assert result["vbe_error_pct"] == pytest.approx(0.1, rel=1e-6)
    assert result["dvbe_error_pct"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("side", [-1, 1])
def test_settle_liveness_threshold(tmp_path, write, side):
    branch = DESIGN["branch_current_a"] / 2 * (1 + side * 1e-6)
    write(tmp_path / "settle.dat", settle_pairs(branch))
    if side > 0:
        assert figures.settle(tmp_path, HAND)["live_branch_na"] == pytest.approx(branch * 1e9, rel=1e-9)
    else:
        with pytest.raises(ReadoutError, match="not the live one"):
            figures.settle(tmp_path, HAND)


def test_settle_refuses_second_record(tmp_path, write):
    pairs = settle_pairs(80e-9)
    write(tmp_path / "settle.dat", pairs + pairs[4:])
    with pytest.raises(ReadoutError):
        figures.settle(tmp_path, HAND)


def test_settle_refuses_zero_segment(tmp_path, write):
    pairs = settle_pairs(80e-9)
    pairs[3] = ("segment", 0.0)
    write(tmp_path / "settle.dat", pairs)
    with pytest.raises(ReadoutError):
        figures.settle(tmp_path, HAND)


def test_settle_dead_transient_gives_a_figure(tmp_path, write):
    # a core that never starts must fail the row through its figure, not crash
    write(tmp_path / "settle.dat", settle_pairs(80e-9, 1e-4, 2e-4))
    result = figures.settle(tmp_path, HAND)
    assert result["vbe_error_pct"] == pytest.approx(100 * (1 - 1e-4 / 0.6), rel=1e-9)


def test_settle_refuses_dead_reference(tmp_path, write):
    pairs = settle_pairs(80e-9)
    pairs[0] = ("v(vbe)", 0.05)
    write(tmp_path / "settle.dat", pairs)
    with pytest.raises(ReadoutError, match="not a live core"):
        figures.settle(tmp_path, HAND)


@pytest.mark.parametrize("text", ['{"ptat_segments": 10}', '{"branch_current_a": 9e-8, "ptat_segments": "10"}',
                                  '{"branch_current_a": 0, "ptat_segments": 10}', "{"])
def test_settle_refuses_bad_design(tmp_path, write, monkeypatch, text):
    design = tmp_path / "design.json"
    design.write_text(text)
    monkeypatch.setattr(figures, "DESIGN", design)
    write(tmp_path / "settle.dat", settle_pairs(80e-9))
    with pytest.raises(ReadoutError, match="unreadable sized design"):
        figures.settle(tmp_path, HAND)


# adc

def adc_pairs(readout, outputs, errors, orders=(0, 1)):
    pairs = list(zip(("v(vbe)", "v(vbe8)"), outputs(readout, 37, 37)))
    for order in orders:
        vbe, vbe8 = outputs(readout, 37 + errors[order], 37)
        first, second = (vbe, vbe8) if order == 0 else (vbe8, vbe)
        pairs += [("order", order), ("sample_first", first), ("sample_second", second)]
    return pairs


@pytest.mark.parametrize("errors, worst", [((0.05, -0.08), 0.08), ((-0.08, 0.05), 0.08),
                                           ((0.08, -0.05), 0.08), ((-0.05, 0.08), 0.08)])
def test_adc_error_is_larger_order(tmp_path, write, outputs, errors, worst):
    write(tmp_path / "adc.dat", adc_pairs(Readout.load(), outputs, dict(enumerate(errors))))
    result = figures.adc(tmp_path, Readout.load())
    assert result["vbe_first_c"] == pytest.approx(errors[0], abs=1e-9)
    assert result["vbe8_first_c"] == pytest.approx(errors[1], abs=1e-9)
    assert result["error_c"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("orders", [(0,), (1,), (0, 0), (1, 0, 1), (0, 2)])
def test_adc_needs_both_orders_once(tmp_path, write, outputs, orders):
    write(tmp_path / "adc.dat", adc_pairs(Readout.load(), outputs, {0: 0.0, 1: 0.0, 2: 0.0}, orders))
    with pytest.raises(ReadoutError, match="orders 0 and 1 once each"):
        figures.adc(tmp_path, Readout.load())


def test_adc_refuses_record_out_of_order(tmp_path, write, outputs):
    pairs = adc_pairs(Readout.load(), outputs, {0: 0.0, 1: 0.0})
    pairs[2], pairs[3] = pairs[3], pairs[2]
    write(tmp_path / "adc.dat", pairs)
    with pytest.raises(ReadoutError, match="record 1 holds sample_first order"):
        figures.adc(tmp_path, Readout.load())


# recovery

def recovery_pairs(differences, sampled=(0, 1), start=(0.0, 0.0)):
    """Records whose model minus netlist changes are the given mV, by sampled output and then VBE, VBE8."""
    pairs = []
    for index in sampled:
        drop = [-0.08, -0.001] if index == 0 else [-0.001, -0.07]
        move = [1e-3 * value for value in differences.get(index, (0.0, 0.0))]
        pairs += [("sampled", index), ("vbe_before", 0.595), ("vbe8_before", 0.539),
                  ("model_vbe_before", 0.595 + 1e-3 * start[0]), ("model_vbe8_before", 0.539 + 1e-3 * start[1]),
                  ("vbe_after", 0.595 + drop[0]), ("vbe8_after", 0.539 + drop[1]),
                  ("model_vbe_after", 0.595 + 1e-3 * start[0] + drop[0] + move[0]),
                  ("model_vbe8_after", 0.539 + 1e-3 * start[1] + drop[1] + move[1])]
    return pairs


def test_recovery_by_hand(tmp_path, write):
    write(tmp_path / "recovery.dat", recovery_pairs({0: (-0.8, 0.1), 1: (0.2, -0.3)}, start=(0.5, -0.4)))
    result = figures.recovery(tmp_path, HAND)
    assert result == pytest.approx({"vbe_on_vbe_mv": -0.8, "vbe8_on_vbe_mv": 0.1, "vbe_on_vbe8_mv": 0.2,
                                    "vbe8_on_vbe8_mv": -0.3, "recovery_mv": 0.8}, abs=1e-9)


@pytest.mark.parametrize("differences, worst", [
    ({0: (0.3, -0.5), 1: (0.1, 0.1)}, 0.5), ({0: (-0.5, 0.3), 1: (0.1, 0.1)}, 0.5),
    ({0: (0.1, 0.1), 1: (0.4, -0.6)}, 0.6), ({0: (0.1, 0.1), 1: (-0.6, 0.4)}, 0.6),
    ({0: (0.7, 0.1), 1: (0.1, -0.2)}, 0.7), ({0: (0.1, -0.2), 1: (0.7, 0.1)}, 0.7),
])
def test_recovery_takes_the_largest_difference(tmp_path, write, differences, worst):
    write(tmp_path / "recovery.dat", recovery_pairs(differences))
    assert figures.recovery(tmp_path, HAND)["recovery_mv"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("sampled", [(0,), (1,), (0, 0), (0, 1, 1), (0, 2)])
def test_recovery_needs_both_samples_once(tmp_path, write, sampled):
    write(tmp_path / "recovery.dat", recovery_pairs({}, sampled))
    with pytest.raises(ReadoutError, match="sampled 0 and 1 once each"):
        figures.recovery(tmp_path, HAND)


@pytest.mark.parametrize("start, passes", [((1.999, 0.0), True), ((0.0, -1.999), True),
                                           ((2.001, 0.0), False), ((0.0, -2.001), False)])
def test_recovery_start_limit(tmp_path, write, start, passes):
    write(tmp_path / "recovery.dat", recovery_pairs({}, start=start))
    if passes:
        assert figures.recovery(tmp_path, HAND)["recovery_mv"] == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(ReadoutError, match="starts 2 mV from the netlist's"):
            figures.recovery(tmp_path, HAND)


@pytest.mark.parametrize("name", ["vbe8_before", "model_vbe_before"])
def test_recovery_refuses_a_dead_start(tmp_path, write, name):
    pairs = [(field, 0.7 if field == name and index < 9 else value)
             for index, (field, value) in enumerate(recovery_pairs({}))]
    write(tmp_path / "recovery.dat", pairs)
    with pytest.raises(ReadoutError, match="not a live core's outputs"):
        figures.recovery(tmp_path, HAND)


def test_recovery_refuses_record_out_of_order(tmp_path, write):
    pairs = recovery_pairs({})
    pairs[5], pairs[6] = pairs[6], pairs[5]
    write(tmp_path / "recovery.dat", pairs)
    with pytest.raises(ReadoutError, match="record 1 holds sampled"):
        figures.recovery(tmp_path, HAND)


def test_recovery_refuses_garbled_value(tmp_path, write):
    pairs = recovery_pairs({})
    pairs[7] = ("model_vbe_after", "0.51.5")
    write(tmp_path / "recovery.dat", pairs)
    with pytest.raises(ReadoutError, match="is not a number"):
        figures.recovery(tmp_path, HAND)
# off bench

OFF_NODES = [("v(vbe)", 1e-12), ("v(vbe8)", 5e-9), ("v(xdut.ngate)", 4e-7), ("v(xdut.nbias)", 3e-7),
             ("v(xdut.rtop)", 2e-7), ("v(xdut.kick)", 3e-8), ("v(xdut.pullup)", 0.88),
             *((f"v(xdut.ptat{index})", 1e-7) for index in range(1, 10)),
             ("v(xdut.pgate)", 2.0), ("v(xdut.cascode)", 2.0), ("v(xdut.mirror_in)", 1.54),
             ("v(xdut.mirror_out)", 1.53), ("v(xdut.en_b)", 2.0)]


def off_pairs(supply=84e-12, **nodes):
    return [("supply", supply), ("v(vdd)", 2.0)] + [(name, nodes.get(name, value)) for name, value in OFF_NODES]


def test_off_current_in_pa(tmp_path, write):
    write(tmp_path / "off.dat", off_pairs(84e-12))
    assert figures.off(tmp_path, HAND)["idd_off_pa"] == pytest.approx(84.0, rel=1e-9)


@pytest.mark.parametrize("supply, accepted", [(10e-9 * (1 - 1e-6), True), (10e-9 * (1 + 1e-6), False),
                                              (0.0, True), (-1e-15, False), (2e-6, False)])
def test_off_refuses_a_current_no_off_core_draws(tmp_path, write, supply, accepted):
    write(tmp_path / "off.dat", off_pairs(supply))
    if accepted:
        figures.off(tmp_path, HAND)
    else:
        with pytest.raises(ReadoutError, match="not the current of an off core"):
            figures.off(tmp_path, HAND)


@pytest.mark.parametrize("node, volts, accepted", [
    ("v(xdut.ptat2)", 0.0499, True), ("v(xdut.ptat2)", 0.0501, False), ("v(xdut.ptat2)", 663.0, False),
    ("v(xdut.ptat1)", -85.0, False), ("v(vbe)", 0.0501, False),
    ("v(xdut.pgate)", 1.9501, True), ("v(xdut.pgate)", 1.9499, False), ("v(xdut.en_b)", 2.0501, False),
])
def test_off_refuses_node_voltages_no_off_core_gives(tmp_path, write, node, volts, accepted):
    write(tmp_path / "off.dat", off_pairs(**{node: volts}))
    if accepted:
        figures.off(tmp_path, HAND)
    else:
        with pytest.raises(ReadoutError, match="off core holds it"):
            figures.off(tmp_path, HAND)


def test_off_refuses_missing_or_garbled_record(tmp_path, write):
    with pytest.raises(ReadoutError):
        figures.off(tmp_path, HAND)
    pairs = off_pairs()
    write(tmp_path / "off.dat", pairs[:5] + [(pairs[6][0], pairs[6][1]), (pairs[5][0], pairs[5][1])] + pairs[7:])
    with pytest.raises(ReadoutError, match="expected"):
        figures.off(tmp_path, HAND)
    write(tmp_path / "off.dat", [(name, "2.0x" if name == "supply" else value) for name, value in off_pairs()])
    with pytest.raises(ReadoutError):
        figures.off(tmp_path, HAND)


# ready bench

EN_RISES = 10e-6


def ready_head(branch=80e-9, supply=60e-12):
    segment = 60e3
    rtop = 0.54 + branch * DESIGN["ptat_segments"] * segment
    return ([("v(vbe)", 0.6), ("v(vbe8)", 0.54), ("v(xdut.rtop)", rtop), ("segment", segment),
             ("en_rises", EN_RISES)] + zero_pairs(supply))


def write_wave(path, points):
    """A waveform as ngspice's wrdata writes it with one scale and the vectors' names."""
    lines = [" time              v(vbe)            v(vbe8)           supply           "]
    lines += [" ".join(f"{value: .10e}" for value in point) for point in points]
    path.write_text("\n".join(lines) + "\n")


def reading_points(readout, errors, current=200e-9, window=figures.WINDOW_S):
    """Points 1 us apart from EN rising, each reading the live point's reading plus its error, or dead (None).
    The last error holds on to the end of the window."""
    live = readout.celsius(0.6, 0.06)
    points = [(EN_RISES - 1e-6, 0.0, 0.0, 60e-12)]
    for index, error in enumerate(errors):
        time = EN_RISES + index * 1e-6
        if error is None:
            vbe, vbe8 = 1e-12, 1e-12
        else:
            vbe, vbe8 = ideal_point(readout, live + error)
        points.append((time, vbe, vbe8, current))
    points.append((EN_RISES + window, vbe, vbe8, current))
    return points


def ideal_point(readout, reading):
    """VBE and VBE8 with ΔVBE at 0.06 V that the readout reads as reading."""
    mu = (reading - readout.offset) / readout.gain
    vbe = readout.alpha * 0.06 * (1 - mu) / mu
    return vbe, vbe - 0.06


def ready_folder(tmp_path, write, points, head=None):
    write(tmp_path / "ready.dat", head or ready_head())
    write_wave(tmp_path / "ready_wave.dat", points)
    return tmp_path


def test_ready_is_the_last_point_off_the_live_reading(tmp_path, write):
    points = reading_points(HAND, [None, 0.5, -0.3, 0.05, 0.2, 0.0, 0.0, 0.0])
    assert figures.ready(ready_folder(tmp_path, write, points), HAND)["ready_us"] == pytest.approx(4.0)


@pytest.mark.parametrize("errors, ready", [([None, 0.3, 0.0, 0.2, 0.0, 0.0], 3.0),
                                           ([None, 0.2, 0.0, 0.3, 0.0, 0.0], 3.0),
                                           ([None, 0.0, 0.0, 0.0, 0.0, 0.0], 0.0)])
def test_ready_takes_the_last_time_whatever_the_sizes(tmp_path, write, errors, ready):
    points = reading_points(HAND, errors)
    assert figures.ready(ready_folder(tmp_path, write, points), HAND)["ready_us"] == pytest.approx(ready)


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("margin, late", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_ready_limit_is_a_tenth_of_a_degree(tmp_path, write, sign, margin, late):
    points = reading_points(HAND, [None, 0.0, sign * figures.READY_C * margin, 0.0])
    assert figures.ready(ready_folder(tmp_path, write, points), HAND)["ready_us"] == pytest.approx(2.0 if late else 0.0)


def test_an_unreadable_point_is_not_ready(tmp_path, write):
    points = reading_points(HAND, [None, 0.0, None, 0.0, 0.0])
    assert figures.ready(ready_folder(tmp_path, write, points), HAND)["ready_us"] == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [[None] * 6, [None, 0.0, 0.0, 0.5], [None, 0.0, 0.0, None]])
def test_a_dead_core_or_a_late_reading_gives_the_window(tmp_path, write, errors):
    # the figure, not an error, must fail the row: signoff takes a run without a value as no catch
    points = reading_points(HAND, errors)
    result = figures.ready(ready_folder(tmp_path, write, points), HAND)
    assert result["ready_us"] == pytest.approx(1e6 * figures.WINDOW_S)
    assert result["ready_us"] > 100


@pytest.mark.parametrize("window, accepted", [(figures.WINDOW_S * (1 - 1e-6), False), (figures.WINDOW_S, True)])
def test_ready_refuses_a_window_shorter_than_500_us(tmp_path, write, window, accepted):
    folder = ready_folder(tmp_path, write, reading_points(HAND, [None] * 3, window=window))
    if accepted:
        figures.ready(folder, HAND)
    else:
        with pytest.raises(ReadoutError, match="short of 500 us"):
            figures.ready(folder, HAND)


def test_energy_by_hand(tmp_path, write):
    # 200 nA for 4 us at 1.8 V is 1.44 pJ; the points before EN rises and after ready are left out
    points = reading_points(HAND, [None, 0.5, 0.5, 0.5, 0.5, 0.0, 0.0], current=200e-9)
    result = figures.ready(ready_folder(tmp_path, write, points), HAND)
    assert result["energy_nj"] == pytest.approx(1.8 * 200e-9 * 4e-6 * 1e9, rel=1e-9)


def test_energy_follows_a_changing_current(tmp_path, write):
    points = reading_points(HAND, [None, 0.5, 0.0, 0.0])
    points[1:3] = [(time, vbe, vbe8, current) for (time, vbe, vbe8, _), current in zip(points[1:3], (100e-9, 300e-9))]
    result = figures.ready(ready_folder(tmp_path, write, points), HAND)
    assert result["energy_nj"] == pytest.approx(1.8 * 200e-9 * 1e-6 * 1e9, rel=1e-9)


@pytest.mark.parametrize("supply, accepted", [(10e-9 * (1 - 1e-6), True), (10e-9 * (1 + 1e-6), False)])
def test_ready_refuses_a_zero_state_no_off_core_gives(tmp_path, write, supply, accepted):
    points = reading_points(HAND, [None, 0.0, 0.0])
    folder = ready_folder(tmp_path, write, points, ready_head(supply=supply))
    if accepted:
        figures.ready(folder, HAND)
    else:
        with pytest.raises(ReadoutError, match="zero state before EN rises"):
            figures.ready(folder, HAND)


def test_ready_refuses_a_false_zero_state(tmp_path, write):
    head = [(name, 663.0 if name == "zero_ptat2" else value) for name, value in ready_head()]
    with pytest.raises(ReadoutError, match="ptat2"):
        figures.ready(ready_folder(tmp_path, write, reading_points(HAND, [None, 0.0]), head), HAND)


def test_ready_refuses_a_dead_reference(tmp_path, write):
    with pytest.raises(ReadoutError, match="not the live one"):
        figures.ready(ready_folder(tmp_path, write, reading_points(HAND, [None, 0.0]), ready_head(branch=1e-9)), HAND)


@pytest.mark.parametrize("text, message", [
    ("", "header"), ("time v(vbe) v(vbe8)\n1e-5 0 0\n", "header"),
    (" time v(vbe) v(vbe8) supply\n", "no points"),
    (" time v(vbe) v(vbe8) supply\n1e-5 0.6 0.54\n", "line 2"),
    (" time v(vbe) v(vbe8) supply\n1e-5 0.6 0.54 abc\n", "line 2"),
    (" time v(vbe) v(vbe8) supply\n1e-5 0.6 0.54 nan\n", "line 2"),
    (" time v(vbe) v(vbe8) supply\n2e-5 0.6 0.54 1e-7\n1e-5 0.6 0.54 1e-7\n", "advance"),
    (" time v(vbe) v(vbe8) supply\n1e-6 0.6 0.54 1e-7\n", "before EN rises"),
    (" time v(vbe) v(vbe8) supply\n1e-5 0.6 0.54 1e-7\n1e-4 0.6 0.54 1e-7\n", "short of 500 us"),
])
def test_ready_refuses_a_garbled_waveform(tmp_path, write, text, message):
    write(tmp_path / "ready.dat", ready_head())
    (tmp_path / "ready_wave.dat").write_text(text)
    with pytest.raises(ReadoutError, match=message):
        figures.ready(tmp_path, HAND)


def test_ready_refuses_a_missing_waveform(tmp_path, write):
    write(tmp_path / "ready.dat", ready_head())
    with pytest.raises(ReadoutError, match="ready_wave.dat"):
        figures.ready(tmp_path, HAND)
