import json
import math
import shutil
import subprocess

import numpy
import pytest

import va_fit
from va_fit import FitError

VBE = [1.105, 0.595, 4.68, 1.9e-3, -5.7e-4, -1.3e-3]
DVBE = [0.05643, -4.9e-4, 2.7e-6, -1.9e-6, 2.8e-5]
IDD = [228e-9, 1.13, 0.098, 0.099, 2.4e-11, 28.7, 1.77]

CONDUCTANCE = numpy.array([[1.74e-6, 1.58e-6], [-1.57e-6, 4.86e-6]])
EXTRA = numpy.array([[2.57e-6, -2.14e-6], [1.06e-6, -0.79e-6]])
CAPACITANCE = va_fit.capacitance_matrix(numpy.diag([6.50e-12, 6.34e-12]), 2.7e-14)
TAU_LOOP = 2.3e-6
OUTPUT_NAMES = ("vbe", "vbe8")


def grid_points(bump=None):
    points = []
    for celsius in va_fit.TEMPERATURES_C:
        for volts in va_fit.SUPPLIES_V:
            vbe = float(va_fit.vbe_equation(VBE, celsius, volts))
            vbe8 = vbe - float(va_fit.dvbe_equation(DVBE, celsius, volts))
            idd = float(va_fit.idd_equation(IDD, celsius, volts))
            if bump and bump[0] == (celsius, volts):
                vbe += bump[1]
            points.append((celsius, volts, vbe, vbe8, idd))
    return points


def write_grid(path, points):
    lines = ["* grid"]
    for celsius, volts, vbe, vbe8, idd in points:
        lines += [f"celsius = {celsius}", f"supply = {volts}", f"v(vbe) = {vbe:.10e}", f"v(vbe8) = {vbe8:.10e}",
                  f"i(vdd) = {-idd:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(tau, final=0.6, start=0.0, step=0.1e-6, stop=200e-6):
    times = numpy.arange(0, stop, step)
    return times, final + (start - final) * numpy.exp(-times / tau)


def network_values(**recovery):
    """The test network as the model's parameters, with a recovery term."""
    values = {"g11": CONDUCTANCE[0, 0], "g12": CONDUCTANCE[0, 1], "g21": CONDUCTANCE[1, 0], "g22": CONDUCTANCE[1, 1],
              "h11": EXTRA[0, 0], "h12": EXTRA[0, 1], "h21": EXTRA[1, 0], "h22": EXTRA[1, 1], "tau_loop": TAU_LOOP,
              "c_vbe": 6.50e-12, "c_vbe8": 6.34e-12, "c_between": 2.7e-14, "recovery_current_vbe": 22e-9,
              "recovery_current_vbe8": 20e-9, "recovery_scale": 0.37, "recovery_temperature": 0.34}
    return {**values, **recovery}


BEFORE = {25: [0.6195, 0.5652], 37: [0.5950, 0.5386], 45: [0.5786, 0.5207]}


def recovery_run(values, celsius, sampled, bump=0.0):
    """A run as read_recovery returns it, from the fit's own solution, with a bump added around 10 µs."""
    after = numpy.linspace(0, 101e-6, 2021)
    changes = va_fit.recovery_solution(values, celsius, sampled, numpy.array(BEFORE[celsius]), after)
    changes = changes + bump * numpy.exp(-((after[:, None] - 10e-6) / 2e-6) ** 2)
    return after, changes, numpy.array(BEFORE[celsius])


def write_recovery(path, rows):
    numpy.savetxt(path, rows)
    return path


def recovery_rows(stop=112e-6):
    times = numpy.linspace(0, stop, 1121)
    return [[time, 0.595 - (0.05 if time > 10e-6 else 0), 0.539] for time in times]


def tail(count, tau=4.5e-6, wobble=0.0):
    """A waveform whose tail holds exactly count points between 1 mV and 1 µV of the final value."""
    errors = [5e-3, 2e-3] + list(numpy.geomspace(0.9e-3, 1.1e-6, count)) + [5e-7, 1e-7]
    # the pattern + - - + leaves the line through ln|error| where it was, so the
    # largest departure from it is the wobble itself
    pattern = [1, -1, -1, 1]
    signs = [1.0] * 2 + [math.exp(wobble * pattern[index % 4]) for index in range(count)] + [1.0] * 2
    values = numpy.array([0.6 - error * sign for error, sign in zip(errors, signs)] + [0.6])
    times = numpy.array([-tau * math.log(error / 0.1) for error in errors] + [1e-3])
    return times, values


# DECKS

RUN = """* run at tt, 1.8 V, 37 C
.temp 37
.include cells.spice
xdut vdd 0 en vbe vbe8 tsense
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126
.control
op
tran 0.5u 610u
.endc
"""


def test_header_ends_at_the_cells():
    assert va_fit.bench_header(RUN).splitlines()[-1] == ".include cells.spice"


@pytest.mark.parametrize("run", [RUN.replace(".include cells.spice\n", ""),
                                 RUN.replace(".include cells.spice\n", ".include cells.spice\n" * 2)])
def test_header_refuses_missing_or_repeated_cells(run):
    with pytest.raises(FitError, match="cells.spice"):
        va_fit.bench_header(run)


def test_nodesets_read_in_order():
    assert va_fit.sized_nodesets(RUN) == {"vbe": 0.595, "vbe8": 0.539, "xdut.ngate": 1.126}


@pytest.mark.parametrize("line", [".nodeset v(xdut.ngate)=1.1", ".nodeset v(vbe)=0.5x9"])
def test_nodesets_refuse_garbled_or_repeated(line):
    with pytest.raises(FitError, match="nodeset"):
        va_fit.sized_nodesets(RUN.replace(".control", line + "\n.control"))


def test_nodesets_refuse_a_deck_without_outputs():
    with pytest.raises(FitError, match="no nodesets"):
        va_fit.sized_nodesets(RUN.replace("v(vbe8)=0.539 ", ""))


def test_grid_deck_visits_every_point():
    deck = va_fit.grid_deck(va_fit.bench_header(RUN), va_fit.sized_nodesets(RUN))
    temperatures = deck.split("foreach celsius ")[1].split("\n")[0].split()
    assert sorted(map(float, temperatures)) == sorted(map(float, va_fit.TEMPERATURES_C))
    assert temperatures[0] == "37"
    supplies = [line.split()[2:] for line in deck.splitlines() if line.startswith("foreach supply")]
    assert sorted([float(volts) for group in supplies for volts in group] + [1.8]) == sorted(va_fit.SUPPLIES_V)
    assert deck.count("print celsius supply") == 3


def test_settle_deck_writes_the_waveform_after_the_transient():
    lines = va_fit.settle_deck(RUN).splitlines()
    assert lines[lines.index("tran 0.5u 610u") + 1].startswith("wrdata settle_wave.txt")


@pytest.mark.parametrize("osdi", [None, "tsense.osdi"])
def test_recovery_deck_samples_each_output_at_each_temperature(osdi):
    deck = va_fit.recovery_deck(va_fit.bench_header(RUN), va_fit.sized_nodesets(RUN), osdi)
    name = "netlist" if osdi is None else "model"
    written = [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")]
    assert written == [f"{name}_{celsius}_{output}.txt" for celsius in (25, 37, 45) for output in ("vbe", "vbe8")]
    assert deck.count("\nreset\nset temp = ") == 6 and deck.count("\ntran 10n 0.000111\n") == 6
    assert ("xdut vdd 0 vdd vbe vbe8 tsense" in deck) == (osdi is None)
    assert (".nodeset v(vbe)=0.595" in deck) == (osdi is None)
    assert ("pre_osdi tsense.osdi" in deck) == (osdi is not None)


def test_settle_deck_refuses_a_deck_without_one_transient():
    with pytest.raises(FitError, match="tran"):
        va_fit.settle_deck(RUN.replace("tran 0.5u 610u\n", ""))


# READING

def test_printed_values():
    text = "Doing analysis\nr_discharge_vbe = 2.07e+04\nidd_off = 5.2e-11\n"
    assert va_fit.printed_values(text, ["r_discharge_vbe", "idd_off"]) == {"r_discharge_vbe": 2.07e4,
                                                                          "idd_off": 5.2e-11}


@pytest.mark.parametrize("text", ["idd_off = 5.2e-11\n", "r_discharge_vbe = nan\nidd_off = 1\n",
                                  "r_discharge_vbe = 1\nr_discharge_vbe = 1\nidd_off = 1\n"])
def test_printed_values_refuse_missing_garbled_or_repeated(text):
    with pytest.raises(FitError, match="printed"):
        va_fit.printed_values(text, ["r_discharge_vbe", "idd_off"])


def test_grid_reads_every_point(tmp_path):
    points = va_fit.read_grid(write_grid(tmp_path / "grid.dat", grid_points()))
    assert len(points) == len(va_fit.TEMPERATURES_C) * len(va_fit.SUPPLIES_V)


def test_grid_refuses_a_missing_file(tmp_path):
    with pytest.raises(FitError, match="no such data file"):
        va_fit.read_grid(tmp_path / "grid.dat")


def test_grid_refuses_a_missing_point(tmp_path):
    with pytest.raises(FitError, match="lacks 1 points"):
        va_fit.read_grid(write_grid(tmp_path / "grid.dat", grid_points()[1:]))


def test_grid_refuses_a_repeated_point(tmp_path):
    points = grid_points()
    with pytest.raises(FitError, match="twice"):
        va_fit.read_grid(write_grid(tmp_path / "grid.dat", points + points[:1]))


def test_grid_refuses_a_garbled_line(tmp_path):
    path = write_grid(tmp_path / "grid.dat", grid_points())
    path.write_text(path.read_text().replace("supply = 1.6\n", "supply = 1.6 V\n", 1))
    with pytest.raises(FitError, match="not a number|unparsed"):
        va_fit.read_grid(path)


def test_grid_refuses_a_false_solution(tmp_path):
    points = grid_points()
    points[5] = (*points[5][:2], 0.743, 0.814, points[5][4])
    with pytest.raises(FitError, match="not a live core's outputs"):
        va_fit.read_grid(write_grid(tmp_path / "grid.dat", points))


@pytest.mark.parametrize("idd, passes", [(0.99e-6, True), (1.01e-6, False), (0.0, False), (-1e-9, False)])
def test_live_supply_current_limit(idd, passes):
    if passes:
        va_fit.check_live(0.595, 0.539, idd, "here")
    else:
        with pytest.raises(FitError, match="not a live core's"):
            va_fit.check_live(0.595, 0.539, idd, "here")


def write_sweep(path, frequencies, impedance, column):
    rows = [[frequency, value[0, column].real, value[0, column].imag, value[1, column].real, value[1, column].imag]
            for frequency, value in zip(frequencies, impedance)]
    numpy.savetxt(path, rows)
    return path


def sweep():
    frequencies = numpy.logspace(0, 8, 81)
    return frequencies, va_fit.loop_impedance(frequencies, CONDUCTANCE, CAPACITANCE, EXTRA, TAU_LOOP)


def test_impedance_reads_both_sweeps(tmp_path):
    frequencies, impedance = sweep()
    read_frequencies, read = va_fit.read_impedance(write_sweep(tmp_path / "a.txt", frequencies, impedance, 0),
                                                   write_sweep(tmp_path / "b.txt", frequencies, impedance, 1))
    assert numpy.allclose(read_frequencies, frequencies) and numpy.allclose(read, impedance, rtol=1e-12)


def test_impedance_refuses_a_missing_or_garbled_sweep(tmp_path):
    frequencies, impedance = sweep()
    good = write_sweep(tmp_path / "a.txt", frequencies, impedance, 0)
    with pytest.raises(FitError, match="unreadable"):
        va_fit.read_impedance(good, tmp_path / "missing.txt")
    (tmp_path / "b.txt").write_text(good.read_text().replace("e+00", "e+00 x", 1))
    with pytest.raises(FitError, match="unreadable|five finite columns"):
        va_fit.read_impedance(good, tmp_path / "b.txt")


def test_impedance_refuses_sweeps_at_other_frequencies(tmp_path):
    frequencies, impedance = sweep()
    with pytest.raises(FitError, match="same frequencies"):
        va_fit.read_impedance(write_sweep(tmp_path / "a.txt", frequencies, impedance, 0),
                              write_sweep(tmp_path / "b.txt", frequencies * 1.01, impedance, 1))


def test_wave_refuses_garbled_input(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.1 0 0.2\n1e-6 nan 1e-6 0.3\n")
    with pytest.raises(FitError, match="four finite columns"):
        va_fit.read_wave(tmp_path / "wave.txt")


def test_recovery_reads_changes_from_before_the_sample(tmp_path):
    after, changes, before = va_fit.read_recovery(write_recovery(tmp_path / "run.txt", recovery_rows()))
    assert after[0] == pytest.approx(-10e-6) and before == pytest.approx([0.595, 0.539])
    assert va_fit.changes_at((after, changes, before), [5e-6])[0] == pytest.approx([-0.05, 0.0])


@pytest.mark.parametrize("rows, message", [
    (recovery_rows(stop=109e-6), "does not span"),
    ([row[:2] for row in recovery_rows()], "three finite columns"),
    ([[*row[:2], float("nan")] for row in recovery_rows()], "three finite columns"),
    (recovery_rows()[::-1], "does not span|does not rise"),
    (recovery_rows()[:3] + recovery_rows()[2:], "does not rise"),
])
def test_recovery_refuses_a_short_garbled_or_disordered_run(tmp_path, rows, message):
    with pytest.raises(FitError, match=message):
        va_fit.read_recovery(write_recovery(tmp_path / "run.txt", rows))


def test_recovery_refuses_an_unreadable_run(tmp_path):
    with pytest.raises(FitError, match="unreadable"):
        va_fit.read_recovery(tmp_path / "missing.txt")
    (tmp_path / "run.txt").write_text("0 0.595 0.539\n1e-6 0.595 x\n")
    with pytest.raises(FitError, match="unreadable"):
        va_fit.read_recovery(tmp_path / "run.txt")


def test_runs_need_every_temperature_and_output(tmp_path):
    for celsius in (25, 37, 45):
        for output in ("vbe", "vbe8"):
            write_recovery(tmp_path / f"netlist_{celsius}_{output}.txt", recovery_rows())
    assert len(va_fit.read_runs(tmp_path, "netlist")) == 6
    (tmp_path / "netlist_45_vbe8.txt").unlink()
    with pytest.raises(FitError, match="netlist_45_vbe8.txt"):
        va_fit.read_runs(tmp_path, "netlist")


# FITS

def test_fit_recovers_the_equations():
    vbe, dvbe, idd, residuals = va_fit.fit_grid(grid_points())
    assert vbe == pytest.approx(VBE, rel=1e-5)
    assert dvbe == pytest.approx(DVBE, rel=1e-4, abs=1e-9)
    assert idd == pytest.approx(IDD, rel=1e-3)
    assert residuals["vbe_v"] < 1e-9 and residuals["dvbe_v"] < 1e-9 and residuals["idd_relative"] < 1e-6


def test_fit_refuses_a_bump_that_the_equations_cannot_follow():
    with pytest.raises(FitError, match="VBE leaves"):
        va_fit.fit_grid(grid_points(bump=((25, 1.8), 1e-3)))


@pytest.mark.parametrize("limit", [va_fit.RESIDUAL_V, va_fit.RESIDUAL_IDD, va_fit.LOOP_RESIDUAL, va_fit.RECOVERY_V,
                                   va_fit.AGREEMENT_V])
def test_residual_limits(limit):
    assert va_fit.largest([0.0, -0.999 * limit], limit, "x") == pytest.approx(0.999 * limit)
    with pytest.raises(FitError, match="leaves"):
        va_fit.largest([0.0, -1.001 * limit], limit, "x")


@pytest.mark.parametrize("residuals", [[1e-6, -3e-6], [-3e-6, 1e-6]])
def test_residual_takes_the_largest_in_either_order(residuals):
    assert va_fit.largest(residuals, 1, "x") == pytest.approx(3e-6)


def test_residual_refuses_none():
    with pytest.raises(FitError, match="no residuals"):
        va_fit.largest([], 1, "x")


def test_time_constant_of_a_clean_tail():
    assert va_fit.time_constant(*settling(4.5e-6)) == pytest.approx(4.5e-6, rel=1e-6)


def test_time_constant_after_an_overshoot():
    times, values = settling(4.5e-6)
    values[:50] += 0.05 * numpy.sin(times[:50] / 1e-6)
    assert va_fit.time_constant(times, values) == pytest.approx(4.5e-6, rel=1e-6)


@pytest.mark.parametrize("count, passes", [(va_fit.TAIL_POINTS, True), (va_fit.TAIL_POINTS - 1, False)])
def test_tail_points_limit(count, passes):
    times, values = tail(count)
    if passes:
        assert va_fit.time_constant(times, values) == pytest.approx(4.5e-6, rel=1e-6)
    else:
        with pytest.raises(FitError, match="tail holds"):
            va_fit.time_constant(times, values)


def test_tail_departure_limit():
    times, values = tail(40, wobble=0.99 * va_fit.TAIL_LOG)
    assert va_fit.time_constant(times, values) == pytest.approx(4.5e-6, rel=1e-6)
    times, values = tail(40, wobble=1.01 * va_fit.TAIL_LOG)
    with pytest.raises(FitError, match="not one exponential"):
        va_fit.time_constant(times, values)


def test_time_constant_refuses_an_output_that_never_moves():
    times = numpy.linspace(0, 1e-4, 100)
    with pytest.raises(FitError, match="no settling"):
        va_fit.time_constant(times, numpy.full(100, 0.6) + 1e-5 * numpy.exp(-times / 4e-6))


@pytest.mark.parametrize("ratio, passes", [(1 + 0.99 * va_fit.TAIL_SPREAD, True),
                                           (1 + 1.01 * va_fit.TAIL_SPREAD, False)])
def test_settle_spread_limit(ratio, passes):
    times, vbe = settling(4.5e-6)
    _, vbe8 = settling(4.5e-6 * ratio, final=0.54)
    if passes:
        assert va_fit.settle_time_constant(times, vbe, vbe8)[0] == pytest.approx(4.5e-6 * ratio, rel=1e-6)
    else:
        with pytest.raises(FitError, match="apart"):
            va_fit.settle_time_constant(times, vbe, vbe8)


@pytest.mark.parametrize("first, second", [(4.5e-6, 4.6e-6), (4.6e-6, 4.5e-6)])
def test_settle_takes_the_slower_output_in_either_order(first, second):
    times, vbe = settling(first)
    _, vbe8 = settling(second, final=0.54)
    assert va_fit.settle_time_constant(times, vbe, vbe8)[0] == pytest.approx(4.6e-6, rel=1e-6)


def test_network_recovers_conductance_and_capacitance():
    conductance, grounded, between = va_fit.output_network(*sweep())
    assert conductance == pytest.approx(CONDUCTANCE, rel=1e-6)
    # above the loop's corner the extra conductance adds a little to the susceptance
    assert numpy.diag(grounded) == pytest.approx([6.50e-12, 6.34e-12], rel=1e-3)
    assert between == pytest.approx(2.7e-14, rel=1e-2)


def test_network_refuses_an_active_conductance():
    frequencies, _ = sweep()
    impedance = va_fit.loop_impedance(frequencies, numpy.array([[1e-6, 3e-6], [-3e-6, -0.5e-6]]),
                                      CAPACITANCE, EXTRA, TAU_LOOP)
    with pytest.raises(FitError, match="not passive"):
        va_fit.output_network(frequencies, impedance)


@pytest.mark.parametrize("ratio, passes", [(va_fit.CAPACITIVE * 1.01, True), (va_fit.CAPACITIVE * 0.99, False)])
def test_network_capacitive_limit(ratio, passes):
    omega = 2 * math.pi * va_fit.HIGH_HZ
    high = numpy.diag([omega * 6.5e-12 / ratio + 1j * omega * 6.5e-12] * 2)
    impedance = numpy.array([numpy.linalg.inv(CONDUCTANCE), numpy.linalg.inv(high)])
    frequencies = numpy.array([va_fit.LOW_HZ, va_fit.HIGH_HZ])
    if passes:
        va_fit.output_network(frequencies, impedance)
    else:
        with pytest.raises(FitError, match="not capacitive"):
            va_fit.output_network(frequencies, impedance)


def test_network_refuses_a_sweep_short_of_its_range():
    frequencies, impedance = sweep()
    with pytest.raises(FitError, match="sweep runs"):
        va_fit.output_network(frequencies[:-1], impedance[:-1])


def test_loop_fit_recovers_the_loop():
    frequencies, impedance = sweep()
    tau_settle = va_fit.slowest_time_constant(CONDUCTANCE, CAPACITANCE, EXTRA, TAU_LOOP)
    extra, tau, worst = va_fit.loop_fit(frequencies, impedance, CONDUCTANCE, CAPACITANCE, tau_settle)
    assert tau == pytest.approx(TAU_LOOP, rel=1e-4)
    assert extra == pytest.approx(EXTRA, rel=1e-3, abs=1e-10)
    assert worst < 1e-4


def test_loop_fit_refuses_a_settling_faster_than_the_outputs():
    frequencies, impedance = sweep()
    with pytest.raises(FitError, match="no loop corner"):
        va_fit.loop_fit(frequencies, impedance, CONDUCTANCE, CAPACITANCE, 0.5e-6)


def test_loop_fit_refuses_an_impedance_it_cannot_follow():
    frequencies, impedance = sweep()
    impedance = impedance.copy()
    impedance[40:50] *= 1.5
    tau_settle = va_fit.slowest_time_constant(CONDUCTANCE, CAPACITANCE, EXTRA, TAU_LOOP)
    with pytest.raises(FitError, match="output impedance"):
        va_fit.loop_fit(frequencies, impedance, CONDUCTANCE, CAPACITANCE, tau_settle)


# RECOVERY

@pytest.mark.parametrize("deviation", [0.0, 0.999e-3, -0.999e-3])
def test_excursion_is_zero_within_the_knee(deviation):
    assert va_fit.excursion(deviation) == 0


@pytest.mark.parametrize("deviation, expected", [(1.5e-3, 0.5e-3), (-1.5e-3, -0.5e-3),
                                                 (0.021, 0.02 / (1 + (0.02 / 0.05) ** 4) ** 0.25),
                                                 (-0.081, -0.08 / (1 + (0.08 / 0.15) ** 4) ** 0.25)])
def test_excursion_by_hand(deviation, expected):
    assert va_fit.excursion(deviation) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("deviation, limit", [(10.0, 0.05), (-10.0, -0.15)])
def test_excursion_is_limited(deviation, limit):
    assert va_fit.excursion(deviation) == pytest.approx(limit, rel=1e-6)


def test_recovery_current_by_hand():
    values = network_values()
    # 45 °C, VBE 31 mV low and VBE8 within the knee
    voltage = 0.37 * 1.3806503e-23 / 1.602176462e-19 * 318.15
    excess = -0.030 / (1 + (0.030 / 0.15) ** 4) ** 0.25 / voltage
    expected = 22e-9 * (318.15 / 310.15) ** 0.34 * (math.exp(excess) - 1 - excess)
    assert va_fit.recovery_current(values, numpy.array([-0.031, 0.0008]), 45) == pytest.approx([expected, 0.0],
                                                                                                rel=1e-9)


def test_recovery_solution_without_the_term_against_the_linear_network():
    from scipy.linalg import expm
    values = network_values(recovery_current_vbe=0.0, recovery_current_vbe8=0.0)
    loaded = CAPACITANCE + numpy.diag([1e-12, 0.0])
    before = numpy.array(BEFORE[37])
    start = numpy.linalg.solve(loaded, CAPACITANCE @ before) - before
    inverse = numpy.linalg.inv(loaded)
    system = numpy.block([[-inverse @ (CONDUCTANCE + EXTRA), inverse @ EXTRA],
                          [numpy.eye(2) / TAU_LOOP, -numpy.eye(2) / TAU_LOOP]])
    times = [1e-6, 10e-6, 30e-6]
    solved = va_fit.recovery_solution(values, 37, "vbe", before, times)
    for row, time in zip(solved, times):
        assert row == pytest.approx((expm(system * time) @ numpy.concatenate([start, [0, 0]]))[:2], abs=1e-8)
    # the charge of a discharged 1 pF shared with about 6.5 pF
    assert start[0] == pytest.approx(-0.595 / 7.5, rel=0.01)


def test_recovery_term_slows_the_sampled_output():
    slow, fast = (va_fit.recovery_solution(network_values(recovery_current_vbe=current), 37, "vbe",
                                           numpy.array(BEFORE[37]), [10e-6])[0, 0] for current in (22e-9, 0.0))
    assert slow < fast < 0


def start_runs(miss):
    runs = {}
    for celsius in (25, 37, 45):
        expected = float(va_fit.vbe_equation(VBE, celsius, 1.8))
        before = numpy.array([expected, expected - float(va_fit.dvbe_equation(DVBE, celsius, 1.8))])
        runs[celsius, "vbe"] = (None, None, before + ([0, miss] if celsius == 45 else 0))
    return runs


@pytest.mark.parametrize("miss, passes", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_start_limit(miss, passes):
    if passes:
        va_fit.check_start(start_runs(miss), VBE, DVBE)
    else:
        with pytest.raises(FitError, match="45 °C with the sampler on VBE starts"):
            va_fit.check_start(start_runs(miss), VBE, DVBE)


def test_start_refuses_a_dead_core():
    with pytest.raises(FitError, match="not a live core's"):
        va_fit.check_start({(25, "vbe8"): (None, None, numpy.array([0.02, 0.03]))}, VBE, DVBE)


@pytest.mark.parametrize("larger", [0, 1])
def test_model_miss_takes_the_larger_output_in_either_order(larger):
    values = network_values()
    after, changes, before = recovery_run(values, 37, "vbe")
    changes = changes.copy()
    changes[:, larger] += 0.3e-3
    changes[:, 1 - larger] -= 0.1e-3
    assert va_fit.model_miss(values, 37, "vbe", (after, changes, before)) == pytest.approx(0.3e-3, rel=1e-3)


def test_recovery_fit_recovers_its_parameters():
    values = network_values()
    runs = {key: recovery_run(values, *key) for key in ((25, "vbe"), (45, "vbe8"))}
    start = {name: value for name, value in values.items() if not name.startswith("recovery_")}
    recovery, worst = va_fit.recovery_fit(start, runs)
    assert [recovery[name] for name in va_fit.RECOVERY_NAMES] == pytest.approx([22e-9, 20e-9, 0.37, 0.34], rel=2e-3)
    assert worst < 10e-6


def test_recovery_fit_refuses_a_miss_past_its_limit():
    values = network_values()
    runs = {(37, output): recovery_run(values, 37, output, bump=2.5e-3 * (output == "vbe")) for output in OUTPUT_NAMES}
    with pytest.raises(FitError, match="recovery 10 µs after the sample"):
        va_fit.recovery_fit(values, runs)


def test_recovery_fit_refuses_a_term_that_speeds_the_recovery():
    values = network_values(recovery_current_vbe=-10e-9, recovery_current_vbe8=-10e-9)
    runs = {(37, output): recovery_run(values, 37, output) for output in OUTPUT_NAMES}
    with pytest.raises(FitError, match="not positive"):
        va_fit.recovery_fit(network_values(), runs)


@pytest.mark.parametrize("offset, passes", [(0.99 * va_fit.AGREEMENT_V, True), (1.01 * va_fit.AGREEMENT_V, False)])
def test_agreement_limit(offset, passes):
    values = network_values()
    netlist = {(37, "vbe"): recovery_run(values, 37, "vbe")}
    after, changes, before = netlist[37, "vbe"]
    compiled = {(37, "vbe"): (after, changes + [0, offset], before)}
    if passes:
        va_fit.check_agreement(values, netlist, compiled)
    else:
        with pytest.raises(FitError, match="compiled model at 37 °C with the sampler on VBE"):
            va_fit.check_agreement(values, netlist, compiled)


# WRITTEN FILES

def test_include_names_its_run_and_commit():
    text = va_fit.include_text({"g11": 1.5e-6, "tau_loop": 2e-6}, "signoff sim x", "abc1234")
    assert "model/va_fit.py" in text and "signoff sim x" in text and "commit abc1234" in text
    assert "parameter real g11 = 1.5e-06;  // S" in text


def test_committed_include_matches_the_summary():
    summary = json.loads(va_fit.SUMMARY.read_text())
    include = va_fit.INCLUDE.read_text()
    assert summary["generator"] == "model/va_fit.py" and f"at commit {summary['commit']}." in include
    for name, value in summary["parameters"].items():
        assert f"parameter real {name} = {value:.10g};" in include


# SECOND SIMULATIONS AND HAND CALCULATIONS

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The op bench's deck header and extracted netlist at tt, 37 °C and 1.8 V."""
    out = tmp_path_factory.mktemp("op")
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "op", "--corner", "tt", "-j", "1",
                           "--out", str(out)], cwd=va_fit.ROOT, capture_output=True, text=True)
    runs = list((out / "spec" / "op").glob("tt*/run.sp"))
    assert done.returncode == 0 and len(runs) == 1 and "Extracted netlists" in done.stdout, done.stdout[-2000:]
    folder = out / "fit"
    folder.mkdir()
    shutil.copy(runs[0].parent / "cells.spice", folder)
    va_fit.spice_init(out, folder)
    run = runs[0].read_text()
    return folder, va_fit.bench_header(run), va_fit.sized_nodesets(run)


@pytest.fixture(scope="module")
def fitted():
    return json.loads(va_fit.SUMMARY.read_text())["parameters"]


def test_output_resistance_against_a_dc_run(extracted, fitted):
    # 0.2 nA either way moves VBE by about 0.1 mV, far below kT/q, so the slope is the small-signal one
    folder, header, nodesets = extracted
    sets = " ".join(f"v({node})={value:g}" for node, value in nodesets.items())
    moved = {}
    for into in ("vbe", "vbe8"):
        text = va_fit.simulate(folder, f"load_{into}.sp", f"""{header}
xdut vdd 0 vdd vbe vbe8 tsense
Vdd vdd 0 {{vdd}}
.param load=-0.2n
Iload 0 {into} {{load}}
.nodeset {sets}
.control
set numdgt=10
op
set low_vbe = $&v(vbe)
set low_vbe8 = $&v(vbe8)
alterparam load = 0.2n
reset
op
let moved_vbe = v(vbe) - $low_vbe
let moved_vbe8 = v(vbe8) - $low_vbe8
print moved_vbe moved_vbe8
.endc
.end
""")
        moved[into] = va_fit.printed_values(text, ["moved_vbe", "moved_vbe8"])
    conductance = numpy.array([[fitted["g11"], fitted["g12"]], [fitted["g21"], fitted["g22"]]])
    resistance = numpy.linalg.inv(conductance)
    measured = numpy.array([[moved["vbe"]["moved_vbe"], moved["vbe8"]["moved_vbe"]],
                            [moved["vbe"]["moved_vbe8"], moved["vbe8"]["moved_vbe8"]]]) / 0.4e-9
    assert measured == pytest.approx(resistance, rel=0.01)


def test_discharge_resistance_against_the_switch_alone(extracted, fitted):
    # M20 and M21 are nfet_01v8 of 0.42/2 um with their gates at VDD while EN is low
    folder, header, _ = extracted
    text = va_fit.simulate(folder, "switch_alone.sp", f"""{header}
Vgate gate 0 1.8
Vdrain drain 0 {va_fit.PROBE_V:g}
Xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 mult=1 m=1
.control
set numdgt=10
op
let alone = {va_fit.PROBE_V:g} / -i(Vdrain)
print alone
.endc
.end
""")
    alone = va_fit.printed_values(text, ["alone"])["alone"]
    assert fitted["r_discharge_vbe"] == pytest.approx(alone, rel=0.01)
    assert fitted["r_discharge_vbe8"] == pytest.approx(alone, rel=0.01)


def test_capacitance_against_the_hold_capacitors_by_hand(fitted):
    # four units of 27 x 27 um at 2 fF/um2 with 0.15 um of growth, as the sizing takes
    # them; wiring and the devices on each output only add to it
    units = 4 * 2e-15 * (27 + 0.15) ** 2
    for grounded in (fitted["c_vbe"], fitted["c_vbe8"]):
        assert units < grounded + fitted["c_between"] < 1.15 * units
