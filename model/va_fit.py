import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from provenance import source_commit
import readout
from readout import ReadoutError, check_outputs, read_records

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "signoff" / "va_fit"
INCLUDE = ROOT / "views" / "tsense_fit.vams"
SUMMARY = ROOT / "model" / "va_fit.json"
BENCH = ["signoff", "sim", "signoff/tsense.toml", "settle", "--corner", "tt", "--at", "temp=37", "-j", "1"]
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Undefined parameter", re.M)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# k and q as OpenVAF's constants.vams gives them, which the model uses, so that
# the fit and the model agree to the last digit
BOLTZMANN_OVER_Q = 1.3806503e-23 / 1.602176462e-19  # V/K
ZERO_C = 273.15
NOMINAL_C = 37.0
NOMINAL_V = 1.8
TEMPERATURES_C = [*range(0, 56, 5), 37]
SUPPLIES_V = [1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95, 2.0]
PROBE_V = 0.01  # on both outputs with EN low, deep in the switches' linear region

# ADC SAMPLE
SAMPLER_F = 1e-12  # the ADC interface's largest sampling capacitance, discharged
LEAK_A = 20e-12  # on the output not sampled
SAMPLE_START_S, ACQUIRE_S = 10e-6, 100e-6
SAMPLE_AFTER_S = [0.01e-6, 10e-6, 30e-6, 100e-6]
RECOVERY_C = [25, 37, 45]
OUTPUTS = ("vbe", "vbe8")
ROW_AFTER_S = 10e-6  # where the recovery row reads
RECOVERY_TIMES_S = [*numpy.arange(0.5e-6, 20e-6, 0.5e-6), *numpy.arange(20e-6, 60.1e-6, 2e-6)]
RECOVERY_KNEE_V = 1e-3  # the settle tail's upper end, below which the netlist settles as one exponential
RECOVERY_BELOW_V, RECOVERY_ABOVE_V = 0.15, 0.05  # beyond the sampler's pull of about 90 mV at 0 °C
LOW_HZ, HIGH_HZ = 1.0, 1e8
PER_DECADE = 10
LOOP_HZ = 1e7  # the loop fit stops below HIGH_HZ, where the wiring's capacitance alone remains

# LIMITS
LIVE_IDD_A = 1e-6  # false solutions of the PTAT string draw milliamps
RESIDUAL_V = 50e-6  # a tenth of the 0.5 mV that the va bench aims for
RESIDUAL_IDD = 0.01  # relative
TAIL_HIGH_V, TAIL_LOW_V = 1e-3, 1e-6  # the settling tail lies between these errors
TAIL_POINTS = 20
TAIL_LOG = 0.05  # largest departure of ln|error| from its line
TAIL_SPREAD = 0.05  # the two outputs settle with one loop, so their time constants agree
CAPACITIVE = 100  # at HIGH_HZ the outputs' susceptance exceeds their conductance this many times
LOOP_RESIDUAL = 0.05  # of the larger output impedance at each frequency
START_V = 1e-3  # the netlist's outputs before a sample against the fitted equations
RECOVERY_V = 1e-3  # the recovery row's bound, 10 µs after the sample
AGREEMENT_V = 50e-6  # the compiled model's recovery against the fit's own solution


class FitError(Exception):
    pass


# DECKS

def bench_header(run):
    """The signoff deck's lines up to the cells it includes: title, kit models, options, temperature."""
    lines = run.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if len(marks) != 1:
        raise FitError(f"the settle deck includes cells.spice {len(marks)} times, expected once")
    return "\n".join(lines[:marks[0] + 1])


def sized_nodesets(run):
    """The bench's nodesets at the sized operating point, by node."""
    nodesets = {}
    for line in run.splitlines():
        if line.startswith(".nodeset"):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                if not NUMBER.match(value) or node in nodesets:
                    raise FitError(f"nodeset of {node} is '{value}' or repeated")
                nodesets[node] = float(value)
    if "vbe" not in nodesets or "vbe8" not in nodesets:
        raise FitError("the settle deck holds no nodesets on vbe and vbe8")
    return nodesets


def follow_lines(nodesets, source):
    """alterparam lines that start the next solution from source: 'sized', 'kept' or the last one."""
    lines = []
    for index, node in enumerate(nodesets):
        value = {"sized": f"{nodesets[node]:g}", "kept": f"$kept_{index}"}.get(source, f"$&v({node})")
        lines.append(f"alterparam ns_{index} = {value}")
    return "\n".join(lines + ["reset"])


def grid_deck(header, nodesets):
    """Operating points over the grid, each starting from its neighbour's solution on every node."""
    # Vectors live in the plot of the analysis that made them, so the loop keeps its
    # values in shell variables.
    names = " ".join(f"ns_{index}={value:g}" for index, value in enumerate(nodesets.values()))
    sets = " ".join(f"v({node})={{ns_{index}}}" for index, node in enumerate(nodesets))
    keep = "\n".join(f"set kept_{index} = $&v({node})" for index, node in enumerate(nodesets))
    colder = " ".join(f"{celsius:g}" for celsius in sorted(TEMPERATURES_C, reverse=True) if celsius <= NOMINAL_C)
    warmer = sorted(celsius for celsius in TEMPERATURES_C if celsius > NOMINAL_C)
    lower = " ".join(f"{volts:g}" for volts in reversed(SUPPLIES_V) if volts < NOMINAL_V)
    higher = " ".join(f"{volts:g}" for volts in SUPPLIES_V if volts > NOMINAL_V)

    def point(supply):
        return (f"set temp = $celsius\nalter Vdd dc = {supply}\nop\nlet celsius = $celsius\nlet supply = {supply}\n"
                f"print celsius supply v(vbe) v(vbe8) i(Vdd) >> grid.dat")

    return f"""{header}
xdut vdd 0 vdd vbe vbe8 tsense
Vdd vdd 0 {{vdd}}
.param {names}
.nodeset {sets}
.control
set numdgt=10
echo * temperature, supply, then VBE, VBE8 and the supply branch current > grid.dat
foreach celsius {colder} {" ".join(f"{celsius:g}" for celsius in warmer)}
if $celsius = {warmer[0]:g}
{follow_lines(nodesets, "sized")}
end
{point(f"{NOMINAL_V:g}")}
{keep}
{follow_lines(nodesets, "last")}
foreach supply {lower}
{point("$supply")}
{follow_lines(nodesets, "last")}
end
{follow_lines(nodesets, "kept")}
foreach supply {higher}
{point("$supply")}
{follow_lines(nodesets, "last")}
end
{follow_lines(nodesets, "kept")}
end
.endc
.end
"""


def network_deck(header, nodesets):
    """Small-signal current into each output in turn, swept from LOW_HZ to HIGH_HZ."""
    sets = " ".join(f"v({node})={value:g}" for node, value in nodesets.items())
    return f"""{header}
xdut vdd 0 vdd vbe vbe8 tsense
Vdd vdd 0 {{vdd}}
.param into_vbe=1 into_vbe8=0
Iinto_vbe 0 vbe dc 0 ac {{into_vbe}}
Iinto_vbe8 0 vbe8 dc 0 ac {{into_vbe8}}
.nodeset {sets}
.control
set numdgt=10
set wr_singlescale
ac dec {PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}
wrdata into_vbe.txt v(vbe) v(vbe8)
alterparam into_vbe = 0
alterparam into_vbe8 = 1
reset
ac dec {PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}
wrdata into_vbe8.txt v(vbe) v(vbe8)
.endc
.end
"""


def switch_deck(header):
    """EN low with a small voltage held on both outputs: the discharge switches and the off current."""
    return f"""{header}
xdut vdd 0 0 vbe vbe8 tsense
Vdd vdd 0 {{vdd}}
Vprobe_vbe vbe 0 {PROBE_V:g}
Vprobe_vbe8 vbe8 0 {PROBE_V:g}
.control
set numdgt=10
op
let r_discharge_vbe = {PROBE_V:g} / -i(Vprobe_vbe)
let r_discharge_vbe8 = {PROBE_V:g} / -i(Vprobe_vbe8)
let idd_off = -i(Vdd)
print r_discharge_vbe r_discharge_vbe8 idd_off
.endc
.end
"""


def settle_deck(run):
    """The settle bench's own deck with the outputs written out after its transient."""
    lines = run.splitlines()
    marks = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(marks) != 1:
        raise FitError(f"the settle deck holds {len(marks)} tran lines, expected one")
    lines.insert(marks[0] + 1, "wrdata settle_wave.txt v(vbe) v(vbe8)")
    return "\n".join(lines) + "\n"


def recovery_deck(header, nodesets, osdi=None):
    """The adc bench's sample on each output in turn at each of RECOVERY_C, on the netlist or, given osdi, the model."""
    start, stop = SAMPLE_START_S, SAMPLE_START_S + ACQUIRE_S
    if osdi is None:
        device = "xdut vdd 0 vdd vbe vbe8 tsense\n.nodeset " + " ".join(f"v({node})={value:g}"
                                                                        for node, value in nodesets.items())
        load = ""
    else:
        device = "Ndut vdd 0 vdd vbe vbe8 tsense_model\n.model tsense_model tsense"
        load = f"pre_osdi {osdi}\n"

    # reset restores the deck's own temperature, so each run sets its own after it
    name = "netlist" if osdi is None else "model"
    runs = []
    for celsius in RECOVERY_C:
        for output in OUTPUTS:
            runs.append(f"alterparam on_vbe = {int(output == 'vbe')}\nalterparam on_vbe8 = {int(output == 'vbe8')}\n"
                        f"reset\nset temp = {celsius:g}\ntran 10n {stop + 1e-6:g}\n"
                        f"wrdata {name}_{celsius:g}_{output}.txt v(vbe) v(vbe8)\ndestroy all")
    return f"""{header}
{device}
Vdd vdd 0 {{vdd}}
.param on_vbe=1 on_vbe8=0
Csample sample 0 {SAMPLER_F:g}
Ssample_vbe vbe sample pick_vbe 0 sampler
Ssample_vbe8 vbe8 sample pick_vbe8 0 sampler
Vpick_vbe pick_vbe 0 PWL(0 0 {start:g} 0 {start + 1e-9:g} {{on_vbe}} {stop:g} {{on_vbe}} {stop + 1e-9:g} 0)
Vpick_vbe8 pick_vbe8 0 PWL(0 0 {start:g} 0 {start + 1e-9:g} {{on_vbe8}} {stop:g} {{on_vbe8}} {stop + 1e-9:g} 0)
Ileak_vbe vbe 0 {{on_vbe8 * {LEAK_A:g}}}
Ileak_vbe8 vbe8 0 {{on_vbe * {LEAK_A:g}}}
.model sampler sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(sample)=0
.control
{load}set numdgt=10
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""


# READING

def printed_values(text, names):
    try:
        return readout.printed_values(text, names)
    except ReadoutError as error:
        raise FitError(str(error)) from None


def read_grid(path):
    """The grid's points as (°C, V, VBE, VBE8, IDD), each of a live core and each exactly once."""
    try:
        _, records = read_records(path, ("celsius", "supply", "v(vbe)", "v(vbe8)", "i(vdd)"))
    except ReadoutError as error:
        raise FitError(str(error)) from None
    points = {}
    for record in records:
        key = (round(record["celsius"], 6), round(record["supply"], 6))
        if key in points:
            raise FitError(f"the grid holds {key[0]:g} °C and {key[1]:g} V twice")
        vbe, vbe8, idd = record["v(vbe)"], record["v(vbe8)"], -record["i(vdd)"]
        check_live(vbe, vbe8, idd, f"{key[0]:g} °C and {key[1]:g} V")
        points[key] = (*key, vbe, vbe8, idd)
    wanted = {(round(celsius, 6), round(volts, 6)) for celsius in TEMPERATURES_C for volts in SUPPLIES_V}
    if set(points) != wanted:
        missing = sorted(wanted - set(points))
        raise FitError(f"the grid lacks {len(missing)} points, such as {missing[:1]}, or holds others")
    return [points[key] for key in sorted(points)]


def check_live(vbe, vbe8, idd, where):
    try:
        check_outputs(vbe, vbe8, where)
    except ReadoutError as error:
        raise FitError(str(error)) from None
    if not 0 < idd <= LIVE_IDD_A:
        raise FitError(f"{where}: the supply current {idd:.4g} A is not a live core's")


def read_impedance(into_vbe, into_vbe8):
    """Frequencies and the 2 x 2 impedance matrix at each, 1 for VBE and 2 for VBE8."""
    tables = []
    for path in (into_vbe, into_vbe8):
        try:
            table = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise FitError(f"{path}: unreadable sweep ({error})") from None
        if table.shape[1] != 5 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
            raise FitError(f"{path}: expected five finite columns of frequency and two complex values")
        tables.append(table)
    if tables[0].shape != tables[1].shape or not numpy.array_equal(tables[0][:, 0], tables[1][:, 0]):
        raise FitError("the two sweeps are not at the same frequencies")
    impedance = numpy.empty((len(tables[0]), 2, 2), complex)
    for column, table in enumerate(tables):
        impedance[:, 0, column] = table[:, 1] + 1j * table[:, 2]
        impedance[:, 1, column] = table[:, 3] + 1j * table[:, 4]
    return tables[0][:, 0], impedance


def read_wave(path):
    """Time, VBE and VBE8 as wrdata wrote them."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[1] != 4 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise FitError(f"{path}: expected four finite columns of time and value pairs")
    return table[:, 0], table[:, 1], table[:, 3]


def read_recovery(path):
    """Time after the sample, each output's change since just before it, and the outputs before it."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[1] != 3 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise FitError(f"{path}: expected three finite columns of time, VBE and VBE8")
    times, outputs = table[:, 0], table[:, 1:]
    if not (times[0] < SAMPLE_START_S - 1e-7 and times[-1] >= SAMPLE_START_S + max(SAMPLE_AFTER_S)):
        raise FitError(f"{path}: the transient does not span the sample")
    if not numpy.all(numpy.diff(times) > 0):
        raise FitError(f"{path}: the time column does not rise")
    before = numpy.array([numpy.interp(SAMPLE_START_S - 1e-7, times, column) for column in outputs.T])
    return times - SAMPLE_START_S, outputs - before, before


def read_runs(folder, device):
    """Every run of the recovery deck on the netlist or the model, by temperature and sampled output."""
    return {(celsius, output): read_recovery(Path(folder) / f"{device}_{celsius:g}_{output}.txt")
            for celsius in RECOVERY_C for output in OUTPUTS}


def changes_at(run, times):
    """Both outputs' changes at the given times after the sample, by interpolation."""
    after, changes, _ = run
    return numpy.array([numpy.interp(times, after, column) for column in changes.T]).T


# FITS

def temperature_ratio(celsius):
    return (numpy.asarray(celsius) + ZERO_C) / (NOMINAL_C + ZERO_C)


def output_terms(celsius, volts):
    """Ratio to the reference temperature, kT/q and the supply's offset from 1.8 V."""
    ratio = temperature_ratio(celsius)
    return ratio, BOLTZMANN_OVER_Q * (numpy.asarray(celsius) + ZERO_C), numpy.asarray(volts) - NOMINAL_V


def vbe_equation(parameters, celsius, volts):
    gap, reference, curvature, supply, square, tilt = parameters
    ratio, thermal, offset = output_terms(celsius, volts)
    return (gap - (gap - reference) * ratio - curvature * thermal * numpy.log(ratio)
            + (supply + tilt * (ratio - 1)) * offset + square * offset ** 2)


def dvbe_equation(parameters, celsius, volts):
    reference, curvature, supply, square, tilt = parameters
    ratio, _, offset = output_terms(celsius, volts)
    return (reference * ratio + curvature * ratio * numpy.log(ratio)
            + (supply + tilt * (ratio - 1)) * offset + square * offset ** 2)


def idd_equation(parameters, celsius, volts):
    reference, slope, bend, supply, leakage, leakage_slope, ideality = parameters
    ratio, thermal, offset = output_terms(celsius, volts)
    core = reference * (1 + slope * (ratio - 1) + bend * (ratio - 1) ** 2) * (1 + supply * offset)
    return core + leakage * numpy.exp(leakage_slope * (ratio - 1) + offset / (ideality * thermal))


def largest(residuals, limit, what):
    """The residual of largest magnitude, refused past the limit."""
    if len(residuals) == 0:
        raise FitError(f"no residuals of {what}")
    worst = float(numpy.max(numpy.abs(residuals)))
    if not worst <= limit:
        raise FitError(f"the fit of {what} leaves {worst:.4g} against a limit of {limit:.4g}")
    return worst


def fit_grid(points):
    """The equations' parameters and their largest residuals over the grid."""
    celsius, volts, vbe, vbe8, idd = (numpy.array(column) for column in zip(*points))
    dvbe = vbe - vbe8
    thermal_ln8 = BOLTZMANN_OVER_Q * (NOMINAL_C + ZERO_C) * math.log(8)

    vbe_fit = least_squares(lambda p: vbe_equation(p, celsius, volts) - vbe, [1.2, 0.6, 3.0, 0, 0, 0],
                            x_scale=[0.1, 0.1, 1.0, 1e-3, 1e-3, 1e-3])
    dvbe_fit = least_squares(lambda p: dvbe_equation(p, celsius, volts) - dvbe, [thermal_ln8, 0, 0, 0, 0],
                             x_scale=[0.01, 1e-3, 1e-4, 1e-4, 1e-4])
    idd_fit = least_squares(lambda p: idd_equation(p, celsius, volts) / idd - 1,
                            [numpy.median(idd), 1.0, 0, 0.05, 0.01 * numpy.median(idd), 10.0, 2.0],
                            x_scale=[1e-7, 1.0, 1.0, 0.1, 1e-9, 10.0, 1.0])
    for fit in (vbe_fit, dvbe_fit, idd_fit):
        if not fit.success:
            raise FitError(f"a fit did not converge: {fit.message}")
    if not idd_fit.x[6] > 0:
        raise FitError(f"the leakage term of the supply current fits with an ideality of {idd_fit.x[6]:.4g}")

    residuals = {
        "vbe_v": largest(vbe_fit.fun, RESIDUAL_V, "VBE"),
        "dvbe_v": largest(dvbe_fit.fun, RESIDUAL_V, "VBE - VBE8"),
        "idd_relative": largest(idd_fit.fun, RESIDUAL_IDD, "the supply current"),
    }
    return vbe_fit.x, dvbe_fit.x, idd_fit.x, residuals


def time_constant(times, values):
    """The time constant of the settling tail, from a line through ln|error| over the tail."""
    error = numpy.abs(values - values[-1])
    outside = numpy.nonzero(error >= TAIL_HIGH_V)[0]
    if len(outside) == 0:
        raise FitError(f"the output never lies {1e3 * TAIL_HIGH_V:g} mV from its final value, so no settling was seen")
    tail = numpy.arange(outside[-1] + 1, len(error))
    tail = tail[error[tail] > TAIL_LOW_V]
    if len(tail) < TAIL_POINTS:
        raise FitError(f"the settling tail holds {len(tail)} points, fewer than {TAIL_POINTS}")
    slope, intercept = numpy.polyfit(times[tail], numpy.log(error[tail]), 1)
    departure = float(numpy.max(numpy.abs(numpy.log(error[tail]) - (slope * times[tail] + intercept))))
    if not slope < 0 or not departure <= TAIL_LOG:
        raise FitError(f"the settling tail is not one exponential (slope {slope:.4g}/s, "
                       f"departure {departure:.4g} against {TAIL_LOG})")
    return -1 / slope


def settle_time_constant(times, vbe, vbe8):
    """The slower of the two outputs' time constants, once they agree."""
    both = (time_constant(times, vbe), time_constant(times, vbe8))
    if not abs(both[0] - both[1]) <= TAIL_SPREAD * min(both):
        raise FitError(f"the outputs settle with {both[0]:.4g} s and {both[1]:.4g} s, more than "
                       f"{100 * TAIL_SPREAD:g} % apart")
    return max(both), both


def passive(matrix):
    return bool(numpy.all(numpy.linalg.eigvalsh((matrix + matrix.T) / 2) > 0))


def output_network(frequencies, impedance):
    """Conductance matrix at the lowest frequency, capacitances at the highest."""
    if not frequencies[0] <= LOW_HZ * 1.0001 or not frequencies[-1] >= HIGH_HZ * 0.9999:
        raise FitError(f"the sweep runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                       f"not {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    try:
        conductance = numpy.linalg.inv(impedance[0].real)
        admittance = numpy.linalg.inv(impedance[-1])
    except numpy.linalg.LinAlgError:
        raise FitError("the output impedance matrix is singular") from None
    if not passive(conductance):
        raise FitError(f"the outputs' conductance matrix {conductance.tolist()} is not passive")
    for index in (0, 1):
        susceptance, real = admittance[index, index].imag, admittance[index, index].real
        if not susceptance >= CAPACITIVE * abs(real):
            raise FitError(f"at {frequencies[-1]:g} Hz output {index + 1} is not capacitive "
                           f"({susceptance:.4g} S against {real:.4g} S)")
    capacitance = admittance.imag / (2 * math.pi * frequencies[-1])
    between = -(capacitance[0, 1] + capacitance[1, 0]) / 2
    if not between >= 0:
        raise FitError(f"the capacitance between the outputs fits as {between:.4g} F")
    grounded = numpy.diag([capacitance[0, 0] - between, capacitance[1, 1] - between])
    return conductance, grounded, between


def capacitance_matrix(grounded, between):
    return grounded + between * numpy.array([[1.0, -1.0], [-1.0, 1.0]])


def loop_impedance(frequencies, conductance, capacitance, extra, tau):
    """Impedance of the outputs whose conductance rises by extra above the loop's corner 1/(2 pi tau)."""
    s = 2j * math.pi * numpy.asarray(frequencies)
    lag = (s * tau / (1 + s * tau))[:, None, None]
    return numpy.linalg.inv(conductance[None] + s[:, None, None] * capacitance[None] + extra[None] * lag)


def slowest_time_constant(conductance, capacitance, extra, tau):
    """The slowest time constant of the outputs and the loop's two lag states together."""
    inverse = numpy.linalg.inv(capacitance)
    system = numpy.block([[-inverse @ (conductance + extra), inverse @ extra],
                          [numpy.eye(2) / tau, -numpy.eye(2) / tau]])
    rates = numpy.linalg.eigvals(system).real
    if not numpy.all(rates < 0):
        raise FitError("the fitted output network is unstable")
    return float(numpy.max(-1 / rates))


def loop_fit(frequencies, impedance, conductance, capacitance, tau_settle):
    """The loop's extra conductance and corner, chosen so that the network settles with tau_settle."""
    chosen = numpy.asarray(frequencies) <= LOOP_HZ
    frequencies, impedance = numpy.asarray(frequencies)[chosen], impedance[chosen]
    scale = numpy.abs(impedance[:, [0, 1], [0, 1]]).max(axis=1)[:, None, None]

    def extra_for(tau):
        def residual(values):
            error = (loop_impedance(frequencies, conductance, capacitance, values.reshape(2, 2) * 1e-6, tau)
                     - impedance) / scale
            return numpy.concatenate([error.real.ravel(), error.imag.ravel()])
        fit = least_squares(residual, numpy.zeros(4))
        return fit.x.reshape(2, 2) * 1e-6, fit.fun

    def miss(tau):
        return slowest_time_constant(conductance, capacitance, extra_for(tau)[0], tau) - tau_settle

    low, high = tau_settle / 100, tau_settle
    if not miss(low) < 0 < miss(high):
        raise FitError(f"no loop corner between {low:.3g} and {high:.3g} s settles the outputs with "
                       f"{tau_settle:.4g} s")
    tau = brentq(miss, low, high, xtol=1e-6 * tau_settle)
    extra, errors = extra_for(tau)
    worst = largest(errors, LOOP_RESIDUAL, "the output impedance, relative to the larger output's,")
    if not passive(conductance + extra):
        raise FitError(f"the outputs' conductance above the loop's corner {(conductance + extra).tolist()} "
                       "is not passive")
    return extra, tau, worst


def excursion(deviation):
    """The outputs' distance from their targets beyond the knee, limited smoothly as the model limits it."""
    deviation = numpy.asarray(deviation, float)
    beyond = numpy.maximum(deviation - RECOVERY_KNEE_V, 0) + numpy.minimum(deviation + RECOVERY_KNEE_V, 0)
    share = numpy.where(beyond < 0, beyond / RECOVERY_BELOW_V, beyond / RECOVERY_ABOVE_V)
    return beyond / (1 + share ** 4) ** 0.25


def recovery_current(values, errors, celsius):
    """The current that the model's recovery term draws from VBE and VBE8 at the given errors."""
    ratio = temperature_ratio(celsius)
    voltage = values["recovery_scale"] * BOLTZMANN_OVER_Q * (celsius + ZERO_C)
    currents = numpy.array([values["recovery_current_vbe"], values["recovery_current_vbe8"]])
    excess = excursion(errors) / voltage
    return currents * ratio ** values["recovery_temperature"] * (numpy.exp(excess) - 1 - excess)


def recovery_solution(values, celsius, sampled, before, times):
    """The model's output changes after a discharged sampler meets one output, solved apart from ngspice."""
    conductance = numpy.array([[values["g11"], values["g12"]], [values["g21"], values["g22"]]])
    extra = numpy.array([[values["h11"], values["h12"]], [values["h21"], values["h22"]]])
    capacitance = capacitance_matrix(numpy.diag([values["c_vbe"], values["c_vbe8"]]), values["c_between"])
    index = OUTPUTS.index(sampled)

    # The sampler's switch settles in nanoseconds, so its charge is shared at once.
    loaded = capacitance.copy()
    loaded[index, index] += SAMPLER_F
    start = numpy.linalg.solve(loaded, capacitance @ numpy.asarray(before)) - before

    def rates(_, state):
        errors, lags = state[:2], state[2:]
        leaving = (conductance + extra) @ errors - extra @ lags + recovery_current(values, errors, celsius)
        return numpy.concatenate([-numpy.linalg.solve(loaded, leaving), (errors - lags) / values["tau_loop"]])

    solution = solve_ivp(rates, (0, max(times)), numpy.concatenate([start, [0, 0]]), method="LSODA",
                         rtol=1e-8, atol=1e-11, t_eval=sorted(times))
    if not solution.success:
        raise FitError(f"the model's recovery at {celsius:g} °C did not solve: {solution.message}")
    return solution.y[:2].T


def check_start(runs, vbe, dvbe):
    """Each run's outputs before the sample, against a live core's and the fitted equations' at 1.8 V."""
    for (celsius, sampled), (_, _, before) in runs.items():
        where = f"the run at {celsius:g} °C with the sampler on {sampled.upper()}"
        try:
            check_outputs(before[0], before[1], where)
        except ReadoutError as error:
            raise FitError(str(error)) from None
        expected = float(vbe_equation(vbe, celsius, NOMINAL_V))
        expected = numpy.array([expected, expected - float(dvbe_equation(dvbe, celsius, NOMINAL_V))])
        miss = float(numpy.max(numpy.abs(before - expected)))
        if not miss <= START_V:
            raise FitError(f"{where} starts {1e3 * miss:.3g} mV from the fitted outputs, more than "
                           f"{1e3 * START_V:g} mV")


RECOVERY_NAMES = ("recovery_current_vbe", "recovery_current_vbe8", "recovery_scale", "recovery_temperature")


def recovery_fit(values, runs):
    """The recovery term's parameters that follow the netlist's runs, with the largest miss at ROW_AFTER_S."""
    def trial(guess):
        return {**values, **dict(zip(RECOVERY_NAMES, guess * [1e-9, 1e-9, 1, 1]))}

    def residual(guess):
        misses = []
        for (celsius, sampled), run in runs.items():
            model = recovery_solution(trial(guess), celsius, sampled, run[2], RECOVERY_TIMES_S)
            misses.append(1e3 * (model - changes_at(run, RECOVERY_TIMES_S)).ravel())
        return numpy.concatenate(misses)

    fit = least_squares(residual, [20.0, 20.0, 0.5, 0.5], x_scale=[2.0, 2.0, 0.05, 0.05], diff_step=1e-4)
    if not fit.success:
        raise FitError(f"the recovery fit did not converge: {fit.message}")
    fitted = trial(fit.x)
    if not min(fitted[name] for name in RECOVERY_NAMES[:3]) > 0:
        raise FitError(f"the recovery fits with a current or scale that is not positive: {fit.x.tolist()}")
    misses = [model_miss(fitted, celsius, sampled, run) for (celsius, sampled), run in runs.items()]
    worst = largest(misses, RECOVERY_V, f"the recovery {1e6 * ROW_AFTER_S:g} µs after the sample")
    return {name: float(fitted[name]) for name in RECOVERY_NAMES}, worst


def model_miss(values, celsius, sampled, run):
    """The largest difference of either output between the model and a netlist run at ROW_AFTER_S."""
    model = recovery_solution(values, celsius, sampled, run[2], [ROW_AFTER_S])[0]
    return float(numpy.max(numpy.abs(model - changes_at(run, [ROW_AFTER_S])[0])))


def check_agreement(values, netlist, compiled):
    """The compiled model's runs against the fit's own solution of the same runs."""
    for key, run in compiled.items():
        solved = recovery_solution(values, *key, netlist[key][2], RECOVERY_TIMES_S)
        largest(solved - changes_at(run, RECOVERY_TIMES_S), AGREEMENT_V,
                f"the compiled model at {key[0]:g} °C with the sampler on {key[1].upper()}, against its solution,")


# MODEL INCLUDE

def parameters(vbe, dvbe, idd, switch, network, loop):
    conductance, grounded, between = network
    extra, tau_loop = loop
    return {
        "reference_temperature": NOMINAL_C + ZERO_C,
        "reference_supply": NOMINAL_V,
        "supply_low": min(SUPPLIES_V),
        "supply_high": max(SUPPLIES_V),
        "vbe_gap": vbe[0], "vbe_reference": vbe[1], "vbe_curvature": vbe[2],
        "vbe_supply": vbe[3], "vbe_supply_square": vbe[4], "vbe_supply_temperature": vbe[5],
        "dvbe_reference": dvbe[0], "dvbe_curvature": dvbe[1],
        "dvbe_supply": dvbe[2], "dvbe_supply_square": dvbe[3], "dvbe_supply_temperature": dvbe[4],
        "idd_reference": idd[0], "idd_temperature": idd[1], "idd_temperature_square": idd[2],
        "idd_supply": idd[3], "leakage_reference": idd[4], "leakage_temperature": idd[5], "leakage_ideality": idd[6],
        "idd_off": switch["idd_off"],
        "g11": conductance[0, 0], "g12": conductance[0, 1], "g21": conductance[1, 0], "g22": conductance[1, 1],
        "h11": extra[0, 0], "h12": extra[0, 1], "h21": extra[1, 0], "h22": extra[1, 1],
        "tau_loop": tau_loop,
        "c_vbe": grounded[0, 0], "c_vbe8": grounded[1, 1], "c_between": between,
        "r_discharge_vbe": switch["r_discharge_vbe"], "r_discharge_vbe8": switch["r_discharge_vbe8"],
        "recovery_knee": RECOVERY_KNEE_V, "recovery_below": RECOVERY_BELOW_V, "recovery_above": RECOVERY_ABOVE_V,
    }


UNITS = {
    "reference_temperature": "K", "reference_supply": "V", "supply_low": "V", "supply_high": "V",
    "vbe_gap": "V", "vbe_reference": "V", "vbe_curvature": "", "vbe_supply": "V/V", "vbe_supply_square": "V/V2",
    "vbe_supply_temperature": "V/V", "dvbe_reference": "V", "dvbe_curvature": "V", "dvbe_supply": "V/V",
    "dvbe_supply_square": "V/V2", "dvbe_supply_temperature": "V/V", "idd_reference": "A", "idd_temperature": "",
    "idd_temperature_square": "", "idd_supply": "1/V", "leakage_reference": "A", "leakage_temperature": "",
    "leakage_ideality": "", "idd_off": "A", "g11": "S", "g12": "S", "g21": "S", "g22": "S",
    "h11": "S", "h12": "S", "h21": "S", "h22": "S", "tau_loop": "s", "c_vbe": "F", "c_vbe8": "F",
    "c_between": "F", "r_discharge_vbe": "Ohm", "r_discharge_vbe8": "Ohm",
    "recovery_knee": "V", "recovery_below": "V", "recovery_above": "V", "recovery_current_vbe": "A",
    "recovery_current_vbe8": "A", "recovery_scale": "kT/q", "recovery_temperature": "",
}


def include_text(values, run, commit):
    lines = [f"// Written by model/va_fit.py from the extracted netlist at tt ({run}), at commit {commit}.",
             "// Rerun the script (make va-fit) rather than editing these values."]
    for name, value in values.items():
        unit = f"  // {UNITS[name]}" if UNITS[name] else ""
        lines.append(f"parameter real {name} = {value:.10g};{unit}")
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, deck):
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "init")})
    if done.returncode != 0 or FAILED.search(done.stdout) or FAILED.search(done.stderr):
        raise FitError(f"ngspice failed on {folder / name}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return done.stdout


def spice_init(out, folder):
    """signoff's ngspice settings less the compiled model, which the fit loads fresh where it needs one."""
    source = Path(out) / "spice" / ".spiceinit"
    if not source.is_file():
        raise FitError(f"signoff sim left no {source}")
    (folder / "init").mkdir()
    lines = [line for line in source.read_text().splitlines() if not line.startswith("osdi ")]
    (folder / "init" / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_model(folder, include):
    """The model with the new parameters, compiled in the run's folder."""
    shutil.copy(ROOT / "views" / "tsense.va", folder / "tsense.va")
    (folder / INCLUDE.name).write_text(include)
    done = subprocess.run(["openvaf", "tsense.va", "-o", "tsense.osdi"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "tsense.osdi").is_file():
        raise FitError(f"openvaf failed on the new parameters:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    return folder / "tsense.osdi"


def bench_run(out):
    """The settle bench on the extracted netlist at tt and 37 °C, as signoff runs it."""
    done = subprocess.run([*BENCH, "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    runs = sorted((Path(out) / "spec" / "settle").glob("tt_temp_*/run.sp"))
    if done.returncode != 0 or len(runs) != 1 or not (runs[0].parent / "cells.spice").is_file():
        raise FitError(f"signoff sim left no single settle run in {out}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    source = runs[0].parent
    if "Extracted netlists" not in done.stdout:
        raise FitError("signoff sim did not run on the extracted netlist")
    return source


def main(arguments):
    parser = argparse.ArgumentParser(description="fits the Verilog-A model of tsense to its extracted netlist")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)
    out = Path(options.out)
    commit = source_commit(INCLUDE)

    try:
        source = bench_run(out)
        run = (source / "run.sp").read_text()
        folder = out / "fit"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(source / "cells.spice", folder)
        spice_init(out, folder)
        header, nodesets = bench_header(run), sized_nodesets(run)

        simulate(folder, "grid.sp", grid_deck(header, nodesets))
        vbe, dvbe, idd, residuals = fit_grid(read_grid(folder / "grid.dat"))

        simulate(folder, "network.sp", network_deck(header, nodesets))
        frequencies, impedance = read_impedance(folder / "into_vbe.txt", folder / "into_vbe8.txt")
        conductance, grounded, between = output_network(frequencies, impedance)
        switch = printed_values(simulate(folder, "switch.sp", switch_deck(header)),
                                ["r_discharge_vbe", "r_discharge_vbe8", "idd_off"])
        if not min(switch.values()) > 0:
            raise FitError(f"the EN-low run gives {switch}")

        simulate(folder, "settle.sp", settle_deck(run))
        tau, both = settle_time_constant(*read_wave(folder / "settle_wave.txt"))
        extra, tau_loop, network_residual = loop_fit(frequencies, impedance, conductance,
                                                     capacitance_matrix(grounded, between), tau)

        values = parameters(vbe, dvbe, idd, switch, (conductance, grounded, between), (extra, tau_loop))
        simulate(folder, "recovery.sp", recovery_deck(header, nodesets))
        netlist = read_runs(folder, "netlist")
        check_start(netlist, vbe, dvbe)
        recovery, recovery_miss = recovery_fit(values, netlist)
        values.update(recovery)

        command = " ".join(BENCH)
        include = include_text(values, command, commit)
        osdi = compile_model(folder, include)
        simulate(folder, "model_recovery.sp", recovery_deck(header, nodesets, osdi.name))
        compiled = read_runs(folder, "model")
        check_agreement(values, netlist, compiled)
    except FitError as error:
        print(f"va_fit: {error}", file=sys.stderr)
        return 1

    INCLUDE.write_text(include)
    summary = {
        "generator": "model/va_fit.py",
        "run": command,
        "commit": commit,
        "grid_c": TEMPERATURES_C,
        "grid_v": SUPPLIES_V,
        "largest_residual": {**residuals, "impedance_relative": network_residual},
        "settle_time_constant_s": tau,
        "settle_time_constants_s": {"vbe": both[0], "vbe8": both[1]},
        "parameters": values,
        "sampler": {
            "capacitance_f": SAMPLER_F, "leakage_a": LEAK_A, "after_s": SAMPLE_AFTER_S,
            "largest_miss_v": recovery_miss, "miss_after_s": ROW_AFTER_S,
            "change_v": {f"{celsius:g}": {output: {
                "netlist": changes_at(netlist[celsius, output], SAMPLE_AFTER_S).tolist(),
                "model": changes_at(compiled[celsius, output], SAMPLE_AFTER_S).tolist(),
            } for output in OUTPUTS} for celsius in RECOVERY_C},
        },
    }
    SUMMARY.write_text(json.dumps(summary, indent=2) + "\n")
    print(f"va_fit: residuals VBE {1e6 * residuals['vbe_v']:.1f} µV, VBE - VBE8 {1e6 * residuals['dvbe_v']:.1f} µV, "
          f"supply current {100 * residuals['idd_relative']:.2f} %, impedance {100 * network_residual:.2f} %")
    print(f"va_fit: settling {1e6 * tau:.3f} µs, loop corner {1e6 * tau_loop:.3f} µs, "
          f"discharge {values['r_discharge_vbe'] / 1e3:.2f} kΩ, VBE on {1e12 * values['c_vbe']:.3f} pF")
    print(f"va_fit: recovery {1e9 * values['recovery_current_vbe']:.2f} nA on VBE, "
          f"{1e9 * values['recovery_current_vbe8']:.2f} nA on VBE8, {values['recovery_scale']:.4f} kT/q, "
          f"temperature exponent {values['recovery_temperature']:.4f}, largest miss {1e3 * recovery_miss:.3f} mV "
          f"{1e6 * ROW_AFTER_S:g} µs after the sample")
    print(f"va_fit: a discharged {1e12 * SAMPLER_F:g} pF sampler, change in mV, netlist / compiled model")
    for celsius in RECOVERY_C:
        for output in OUTPUTS:
            both = [changes_at(runs[celsius, output], SAMPLE_AFTER_S) for runs in (netlist, compiled)]
            for index, after in enumerate(SAMPLE_AFTER_S):
                print(f"va_fit:   {celsius:g} °C on {output.upper():4} {1e6 * after:6.2f} µs  "
                      f"VBE {1e3 * both[0][index, 0]:+8.3f} / {1e3 * both[1][index, 0]:+8.3f}  "
                      f"VBE8 {1e3 * both[0][index, 1]:+8.3f} / {1e3 * both[1][index, 1]:+8.3f}")
    print(f"va_fit: wrote {INCLUDE.relative_to(ROOT)} and {SUMMARY.relative_to(ROOT)} at commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
