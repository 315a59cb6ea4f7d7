import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from readout import (Readout, ReadoutError, check_outputs, read_record, read_records,  # noqa: E402
                     read_temperature_points, signed_worst, trimmed_errors)

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
DESIGN = ROOT / "model" / "design.json"
MODEL_START_V = 2e-3  # the specification's bound for the model, here on the outputs before the sample

# 1 °C steps over the implant range, 5 °C outside it
TEMPERATURES_C = [*range(0, 25, 5), *range(25, 46), 50, 55]


def temp(folder, readout):
    points = read_temperature_points(folder / "temp.dat")
    if [celsius for celsius, _, _ in points] != TEMPERATURES_C:
        raise ReadoutError("temp.dat must hold 0 to 55 °C once each, in 1 °C steps over 25 to 45 °C "
                           "and 5 °C steps outside")

    # least-squares slope of ΔVBE over 25 to 45 °C
    implant = [(celsius, vbe - vbe8) for celsius, vbe, vbe8 in points if 25 <= celsius <= 45]
    mean_t = sum(t for t, _ in implant) / len(implant)
    mean_d = sum(d for _, d in implant) / len(implant)
    slope = (sum((t - mean_t) * (d - mean_d) for t, d in implant)
             / sum((t - mean_t) ** 2 for t, _ in implant))
    ideal = BOLTZMANN_OVER_Q * math.log(8)

    errors = trimmed_errors(readout, points)
    at_37 = [vbe - vbe8 for celsius, vbe, vbe8 in points if round(celsius, 6) == 37][0]
    return {
        "slope_err_pct": 100 * (slope / ideal - 1),
        "trim_error_c": signed_worst([error for celsius, error in errors if 25 <= celsius <= 45]),
        "wide_error_c": signed_worst([error for _, error in errors]),
        "dvbe_mv": 1e3 * at_37,
    }


def supply(folder, readout):
    readings = {}
    _, records = read_records(folder / "supply.dat", ("supply", "v(vbe)", "v(vbe8)"))
    for volts, vbe, vbe8 in ((record["supply"], record["v(vbe)"], record["v(vbe8)"]) for record in records):
        check_outputs(vbe, vbe8, f"supply.dat at {volts:g} V")
        if round(volts, 6) in readings:
            raise ReadoutError(f"supply.dat holds {volts:g} V twice")
        readings[round(volts, 6)] = readout.celsius(vbe, vbe - vbe8)
    if min(readings) > 1.6 or max(readings) < 2.0 or 1.8 not in readings:
        raise ReadoutError("supply.dat must reach 1.6 and 2.0 V and hold 1.8 V")
    nominal = readings[1.8]
    return {"shift_c": max(abs(reading - nominal) for reading in readings.values())}


def noise(folder, readout):
    record = read_record(folder / "noise.dat", ("noise_vbe", "noise_vbe8", "noise_difference"),
                         head=("v(vbe)", "v(vbe8)"))
    vbe, vbe8 = record["v(vbe)"], record["v(vbe8)"]
    check_outputs(vbe, vbe8, "noise.dat")
    by_vbe, by_dvbe = readout.sensitivities(vbe, vbe - vbe8)

    # T moves by (by_vbe + by_dvbe) per volt of VBE and by -by_dvbe per volt of VBE8
    power_vbe, power_vbe8 = record["noise_vbe"] ** 2, record["noise_vbe8"] ** 2
    covariance = (power_vbe + power_vbe8 - record["noise_difference"] ** 2) / 2
    variance = ((by_vbe + by_dvbe) ** 2 * power_vbe + by_dvbe ** 2 * power_vbe8
                - 2 * (by_vbe + by_dvbe) * by_dvbe * covariance)
    if variance < 0:
        raise ReadoutError(f"noise.dat gives a negative reading variance ({variance:.3g} K²)")
    return {"resolution_c": 3 * math.sqrt(variance)}


# A core with EN low holds every node within this of its rail, and a false
# solution or a live core draws far more than this
OFF_VOLTS = 0.05
OFF_SUPPLY_A = 10e-9
OFF_LOW = ("v(vbe)", "v(vbe8)", "v(xdut.ngate)", "v(xdut.nbias)", "v(xdut.rtop)", "v(xdut.kick)",
           "v(xdut.ptat1)", "v(xdut.ptat2)", "v(xdut.ptat3)", "v(xdut.ptat4)", "v(xdut.ptat5)",
           "v(xdut.ptat6)", "v(xdut.ptat7)", "v(xdut.ptat8)", "v(xdut.ptat9)")
OFF_HIGH = ("v(xdut.pgate)", "v(xdut.cascode)", "v(xdut.en_b)")


def check_off(supply, vdd, nodes, where):
    """Refuses a zero state that no core with EN low gives, such as a false solution of the PTAT string."""
    if not 0 <= supply <= OFF_SUPPLY_A:
        raise ReadoutError(f"{where}: {supply * 1e9:.4g} nA from VDD is not the current of an off core")
    for name in OFF_LOW:
        if abs(nodes[name]) > OFF_VOLTS:
            raise ReadoutError(f"{where}: {name} at {nodes[name]:.6g} V, where an off core holds it at VSS")
    for name in OFF_HIGH:
        if abs(nodes[name] - vdd) > OFF_VOLTS:
            raise ReadoutError(f"{where}: {name} at {nodes[name]:.6g} V, where an off core holds it at VDD")


# the settle and ready benches' names for the zero state's nodes, just before EN rises
ZERO_NODES = {node: "zero_" + node.removeprefix("v(").removeprefix("xdut.").removesuffix(")")
              for node in (*OFF_LOW, *OFF_HIGH)}
ZERO_FIELDS = ("en_rises", "zero_supply", "zero_vdd", *ZERO_NODES.values())


def live_point(record, where):
    """The live operating point's outputs and branch current, refused when the core is not live."""
    design = load_design()
    if record["segment"] <= 0:
        raise ReadoutError(f"{where} gives the replica segment {record['segment']:g} Ω")
    check_outputs(record["v(vbe)"], record["v(vbe8)"], f"{where}, live operating point")
    branch = (record["v(xdut.rtop)"] - record["v(vbe8)"]) / (design["ptat_segments"] * record["segment"])
    if branch < design["branch_current_a"] / 2:
        raise ReadoutError(f"the reference operating point carries {branch * 1e9:.3g} nA, less than half the "
                           f"sized {design['branch_current_a'] * 1e9:.3g} nA, so it is not the live one")
    return record["v(vbe)"], record["v(vbe8)"], branch


def check_zero(record, where):
    """Refuses a zero state, just before EN rises, that no off core gives."""
    nodes = {node: record[name] for node, name in ZERO_NODES.items()}
    check_off(record["zero_supply"], record["zero_vdd"], nodes, f"{where}, zero state before EN rises")


def settle(folder, readout):
    record = read_record(folder / "settle.dat", ("vbe_settled", "vbe8_settled", *ZERO_FIELDS[1:]),
                         head=("v(vbe)", "v(vbe8)", "v(xdut.rtop)", "segment"))
    live_vbe, live_vbe8, branch = live_point(record, "settle.dat")
    check_zero(record, "settle.dat")
    settled_dvbe = record["vbe_settled"] - record["vbe8_settled"]
    return {
        "live_branch_na": branch * 1e9,
        "vbe_error_pct": 100 * abs(record["vbe_settled"] / live_vbe - 1),
        "dvbe_error_pct": 100 * abs(settled_dvbe / (live_vbe - live_vbe8) - 1),
    }


def adc(folder, readout):
    reference, samples = read_records(folder / "adc.dat", ("order", "sample_first", "sample_second"),
                                      head=("v(vbe)", "v(vbe8)"))
    vbe, vbe8 = reference["v(vbe)"], reference["v(vbe8)"]
    check_outputs(vbe, vbe8, "adc.dat, unloaded")
    unloaded = readout.celsius(vbe, vbe - vbe8)
    if sorted(sample["order"] for sample in samples) != [0, 1]:
        raise ReadoutError("adc.dat must hold orders 0 and 1 once each")

    # order 0 samples VBE first, order 1 samples VBE8 first
    errors = {}
    for sample in samples:
        order = int(sample["order"])
        if order == 0:
            vbe, vbe8 = sample["sample_first"], sample["sample_second"]
        else:
            vbe8, vbe = sample["sample_first"], sample["sample_second"]
        check_outputs(vbe, vbe8, f"adc.dat, order {order}")
        errors[order] = readout.celsius(vbe, vbe - vbe8) - unloaded
    return {"vbe_first_c": errors[0], "vbe8_first_c": errors[1],
            "error_c": max(abs(error) for error in errors.values())}


def recovery(folder, readout):
    fields = ("sampled", "vbe_before", "vbe8_before", "model_vbe_before", "model_vbe8_before",
              "vbe_after", "vbe8_after", "model_vbe_after", "model_vbe8_after")
    _, records = read_records(folder / "recovery.dat", fields)
    if sorted(record["sampled"] for record in records) != [0, 1]:
        raise ReadoutError("recovery.dat must hold sampled 0 and 1 once each")

    # model minus netlist, each as its change since just before the sample
    figures = {}
    for record in sorted(records, key=lambda record: record["sampled"]):
        sampled = ("vbe", "vbe8")[int(record["sampled"])]
        where = f"recovery.dat, sampled {int(record['sampled'])}"
        check_outputs(record["vbe_before"], record["vbe8_before"], f"{where}, netlist")
        check_outputs(record["model_vbe_before"], record["model_vbe8_before"], f"{where}, model")
        for output in ("vbe", "vbe8"):
            apart = abs(record[f"model_{output}_before"] - record[f"{output}_before"])
            if not apart <= MODEL_START_V:
                raise ReadoutError(f"{where}: the model's {output.upper()} starts {1e3 * apart:.3g} mV from the "
                                   f"netlist's, more than {1e3 * MODEL_START_V:g} mV")
            model = record[f"model_{output}_after"] - record[f"model_{output}_before"]
            netlist = record[f"{output}_after"] - record[f"{output}_before"]
            figures[f"{output}_on_{sampled}_mv"] = 1e3 * (model - netlist)
    figures["recovery_mv"] = max(abs(value) for value in figures.values())
    return figures


def off(folder, readout):
    record = read_record(folder / "off.dat", ("supply", "v(vdd)", *OFF_LOW[:6], "v(xdut.pullup)", *OFF_LOW[6:],
                                                "v(xdut.pgate)", "v(xdut.cascode)", "v(xdut.mirror_in)",
                                                "v(xdut.mirror_out)", "v(xdut.en_b)"))
    check_off(record["supply"], record["v(vdd)"], record, "off.dat")
    return {"idd_off_pa": 1e12 * record["supply"]}


# A reading is ready once it stays this close to the live operating point's
READY_C = 0.1

# A reading still off at the end of the waveform is given as the waveform's
# length after EN rises, so a dead core fails the ready row by its figure.
# signoff counts a run that gives no value as no catch of a fault. The
# waveform must cover the specification's 500 us, so that no shorter window
# lets a dead core pass.
WINDOW_S = 500e-6


def read_wave(path):
    """(time, VBE, VBE8, supply current) of every point that ngspice's wrdata wrote, in time order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReadoutError(f"{path}: {error}") from None
    if not lines or lines[0].split() != ["time", "v(vbe)", "v(vbe8)", "supply"]:
        raise ReadoutError(f"{path}: the header is not time v(vbe) v(vbe8) supply")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise ReadoutError(f"{path}: line {number} is not four numbers")
        if points and values[0] <= points[-1][0]:
            raise ReadoutError(f"{path}: line {number} does not advance in time")
        points.append(tuple(values))
    if not points:
        raise ReadoutError(f"{path}: no points")
    return points


def ready_time(readout, live_c, en_rises, points):
    """Seconds from EN rising to the last point whose reading is unreadable or off the live reading,
    or to the end of the waveform where the reading is never ready."""
    after = [point for point in points if point[0] >= en_rises]
    if not after:
        raise ReadoutError("the waveform ends before EN rises")
    if after[-1][0] - en_rises < WINDOW_S * (1 - 1e-9):
        raise ReadoutError(f"the waveform ends {1e6 * (after[-1][0] - en_rises):.4g} us after EN rises, "
                           f"short of {1e6 * WINDOW_S:g} us")
    last = None
    for time, vbe, vbe8, _ in after:
        try:
            check_outputs(vbe, vbe8, "")
            ready = abs(readout.celsius(vbe, vbe - vbe8) - live_c) <= READY_C
        except ReadoutError:
            ready = False
        if not ready:
            last = time
    return 0.0 if last is None else last - en_rises


def charge(points, start, end):
    """Charge drawn from VDD between two times, by the trapezoidal rule on the written points."""
    inside = [(time, current) for time, _, _, current in points if start <= time <= end]
    if len(inside) < 2:
        return 0.0
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(inside, inside[1:]))


def ready(folder, readout):
    record = read_record(folder / "ready.dat", ZERO_FIELDS, head=("v(vbe)", "v(vbe8)", "v(xdut.rtop)", "segment"))
    live_vbe, live_vbe8, _ = live_point(record, "ready.dat")
    check_zero(record, "ready.dat")
    points = read_wave(folder / "ready_wave.dat")
    en_rises = record["en_rises"]
    seconds = ready_time(readout, readout.celsius(live_vbe, live_vbe - live_vbe8), en_rises, points)
    energy = record["zero_vdd"] * charge(points, en_rises, en_rises + seconds)
    return {"ready_us": 1e6 * seconds, "energy_nj": 1e9 * energy}


def load_design():
    try:
        design = json.loads(DESIGN.read_text())
        for key in ("branch_current_a", "ptat_segments"):
            if type(design[key]) not in (int, float) or design[key] <= 0:
                raise ValueError(f"{key} is {design[key]!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReadoutError(f"{DESIGN}: unreadable sized design ({error})") from None
    return design


BENCHES = {"temp": temp, "supply": supply, "noise": noise, "settle": settle, "adc": adc, "recovery": recovery,
           "off": off, "ready": ready}


def main(arguments):
    if len(arguments) not in (1, 2, 3) or arguments[0] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [FOLDER [COEFFICIENTS]]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        readout = Readout.load(*arguments[2:3])
        figures = BENCHES[arguments[0]](folder, readout)
    except ReadoutError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
