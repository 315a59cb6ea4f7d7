import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

import readout as readout_model

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|Undefined parameter", re.M)
DESIGN = Path(__file__).resolve().parent / "design.json"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
NOMINAL_C = 37.0
RATIO = 8

VDD_LOW = 1.6
VDD_HIGH = 2.0
HEADROOM_V = 0.15
MARGIN_V = 0.02  # for the pair's offset and the layout's wiring
BINDING_C = 25.0
STRETCH_C = 0.0
HOT_C = 55.0

# RES_XHIGH_PO, THE KIT'S EQUATIONS
SHEET_OHM = 2000.0
LENGTH_SHRINK_UM = 0.0592
WIDTH_SHRINK_UM = 0.056
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
CROWDING_UM = 0.0672
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5  # the only temperature terms that ngspice applies
BODY_TC1, BODY_TC2 = -1.47e-3 - 5e-7 * SHEET_OHM, 2.7e-6  # the card's, which ngspice drops
RESISTOR_WIDTH_UM = 0.69
SEGMENTS = 10

# CAP_MIM_M3_1 AT THE LOW CORNER
MIM_AREA_LOW = 2e-15 - 0.23e-15  # F/um2
MIM_GROW_LOW_UM = 0.15 - 0.095
UNITS_PER_OUTPUT = 4
HOLD_FLOOR_F = 5e-12
NOISE_TARGET_C = 0.33  # 3 sigma, a third of the 1 °C resolution

# DEVICES, W and L in um per unit
MIRROR = {"w": 20.0, "l": 1.0, "units": 24}
CASCODE = {"w": 20.0, "l": 1.0, "units": 10}
PAIR = {"w": 10.0, "l": 4.0, "units": 4}
BIAS_COPY_UNITS = 6
BIAS_NMOS = {"w": 5.0, "l": 4.0}
BIAS_DIODE = {"w": 2.0, "l": 4.0}
STARTUP = {"w": 0.42, "l": 2.0}
PULL_UP = {"w": 0.42, "l": 20.0}
PULL_UP_SWITCH = {"w": 0.42, "l": 1.0}
KICK_HOLD = {"w": 1.0, "l": 1.0}
OFFSET_TARGET_3SIGMA_MV = 0.9  # the stretch row's 1.0 mV, less a tenth for the cascodes and the pair
MISMATCH_PAIRS = 60


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_C) / CHARGE


def resistance(length_um, width_um=RESISTOR_WIDTH_UM, celsius=25.0, card=False, sheet_ohm=SHEET_OHM, head_factor=1.0):
    """One res_xhigh_po segment as ngspice computes it (card=True adds the body's own coefficient)."""
    width_eff = width_um - WIDTH_SHRINK_UM - CROWDING_UM * max(RESISTOR_WIDTH_UM - width_um, 0.0)
    delta = celsius - 25.0
    body = sheet_ohm * (length_um - LENGTH_SHRINK_UM) / width_eff
    head = head_factor * HEAD_OHM_UM / (width_eff + HEAD_WIDTH_UM)
    if card:
        body *= 1 + BODY_TC1 * delta + BODY_TC2 * delta ** 2
    return body + 2 * head * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)


def segment_length(ohms, width_um=RESISTOR_WIDTH_UM):
    """The drawn length whose segment has the given resistance at 25 °C, before rounding to squares."""
    width_eff = width_um - WIDTH_SHRINK_UM - CROWDING_UM * max(RESISTOR_WIDTH_UM - width_um, 0.0)
    head = HEAD_OHM_UM / (width_eff + HEAD_WIDTH_UM)
    return (ohms - 2 * head) * width_eff / SHEET_OHM + LENGTH_SHRINK_UM


class Simulator:
    """Small ngspice runs on the kit's models, one folder each, single-threaded."""

    def __init__(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="sizing_")
        self.folder = Path(self.scratch.name)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        self.count = 0

        self.sections = {}

    def models(self, corner):
        """The include lines of the kit library's section for a corner, which load faster than .lib."""
        if corner not in self.sections:
            if not KIT_LIBRARY.is_file():
                raise SystemExit(f"sizing: no kit library at {KIT_LIBRARY}")
            match = re.search(rf"^\.lib {corner}\s*$(.*?)^\.endl", KIT_LIBRARY.read_text(), re.S | re.M)
            if not match:
                raise SystemExit(f"sizing: no section {corner} in {KIT_LIBRARY}")
            lines = []
            for line in match[1].splitlines():
                if line.startswith(".include "):
                    lines.append(f".include {KIT_LIBRARY.parent / line.split()[1].strip(chr(34))}")
                elif line.startswith(".param "):
                    lines.append(line)
            self.sections[corner] = "\n".join(lines)
        return self.sections[corner]

    def run(self, body, corner, celsius, control):
        self.count += 1
        deck = self.folder / f"run{self.count}.sp"
        deck.write_text(f"* sizing run {self.count}\n{self.models(corner)}\n"
                        f".option reltol=1e-5 vntol=1e-8 seed=1\n.temp {celsius}\n{body}\n"
                        f".control\nset numdgt=10\n{control}\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(self.folder)})
        values = {}
        for line in done.stdout.splitlines():
            parts = line.split(" = ")
            if len(parts) == 2:
                try:
                    values[parts[0].strip().lower()] = float(parts[1])
                except ValueError:
                    pass
        if done.returncode != 0 or FAILED.search(done.stdout) or FAILED.search(done.stderr):
            raise SystemExit(f"sizing: ngspice failed on {deck}:\n{done.stdout[-1000:]}{done.stderr[-1000:]}")
        return values


def pfet(name, drain, gate, source, device, units=1):
    return (f"X{name} {drain} {gate} {source} vdd sky130_fd_pr__pfet_01v8 W={device['w']} L={device['l']} "
            f"nf=1 mult={units} m={units}")


def nfet(name, drain, gate, source, device, units=1):
    return (f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 W={device['w']} L={device['l']} "
            f"nf=1 mult={units} m={units}")


def open_loop(simulator, current, corner, celsius, vdd):
    """The core with its resistor branch (M2, R and the 8-unit PNP) replaced by the sized current."""
    body = "\n".join([
        f"Vdd vdd 0 {vdd}",
        pfet("M4", "mirror_in", "pgate", "vdd", MIRROR, MIRROR["units"]),
        pfet("M6", "pgate", "cascode", "mirror_in", CASCODE, CASCODE["units"]),
        f"Ibranch pgate 0 {current}",
        pfet("M3", "mirror_out", "pgate", "vdd", MIRROR, MIRROR["units"]),
        pfet("M5", "ngate", "cascode", "mirror_out", CASCODE, CASCODE["units"]),
        nfet("M1", "ngate", "ngate", "vbe", PAIR, PAIR["units"]),
        "XQ1 0 0 vbe sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1",
        pfet("M7", "nbias", "pgate", "vdd", MIRROR, BIAS_COPY_UNITS),
        nfet("M8", "nbias", "nbias", "0", BIAS_NMOS),
        nfet("M9", "cascode", "nbias", "0", BIAS_NMOS),
        pfet("M10", "cascode", "cascode", "vdd", BIAS_DIODE),
    ])
    control = ("op\n" + "\n".join(f"print v({node})" for node in
               ("vdd", "pgate", "mirror_in", "mirror_out", "ngate", "vbe", "cascode", "nbias"))
               + "\nprint @m.xm3.msky130_fd_pr__pfet_01v8[id] @m.xm4.msky130_fd_pr__pfet_01v8[id]")
    values = simulator.run(body, corner, celsius, control)
    v = {name[2:-1]: value for name, value in values.items() if name.startswith("v(")}
    v["ratio"] = values["@m.xm3.msky130_fd_pr__pfet_01v8[id]"] / values["@m.xm4.msky130_fd_pr__pfet_01v8[id]"]
    return v


def headroom(v):
    return {
        "M1": v["ngate"] - v["vbe"],
        "M2": v["pgate"] - v["vbe"],  # its source sits at VBE
        "M3": v["vdd"] - v["mirror_out"],
        "M4": v["vdd"] - v["mirror_in"],
        "M5": v["mirror_out"] - v["ngate"],
        "M6": v["mirror_in"] - v["pgate"],
    }


def branch_at(current_37, celsius):
    """The PTAT branch current, with the resistor as ngspice has it (no body coefficient)."""
    delta = resistance(1.0, celsius=celsius) / resistance(1.0, celsius=NOMINAL_C)
    return current_37 * (celsius + ZERO_C) / (NOMINAL_C + ZERO_C) / delta


def pair_drift(simulator, current, corner, celsius, vbe, pgate_low, pgate_high):
    """Change of M2's VGS at the sized current when its drain moves with the supply (V)."""
    sweep = []
    for drain in (pgate_low, pgate_high):
        body = "\n".join([f"Vdd vdd 0 {VDD_HIGH}", f"Vd drain 0 {drain}", f"Vs source 0 {vbe}", "Vg gate 0 0.9",
                          nfet("M2", "drain", "gate", "source", PAIR, PAIR["units"])])
        (simulator.folder / "drift.dat").unlink(missing_ok=True)
        simulator.run(body, corner, celsius, "dc Vg 0.7 1.4 0.0005\nlet id = -i(Vd)\nwrdata drift.dat id")
        data = numpy.loadtxt(simulator.folder / "drift.dat")
        sweep.append(numpy.interp(current, data[:, 1], data[:, 0]))
    return sweep[1] - sweep[0]


def offset_spread(simulator, current, units):
    """σ of ΔVBE (V) from the mirror's ratio and from the PNP pair, over pairs drawn in one mismatch run."""
    lines = [f"Vdd vdd 0 {VDD_HIGH}"]
    for pair in range(MISMATCH_PAIRS):
        lines += [pfet(f"A{pair}", f"gate{pair}", f"gate{pair}", "vdd", MIRROR, units),
                  pfet(f"B{pair}", f"drain{pair}", f"gate{pair}", "vdd", MIRROR, units),
                  f"Iin{pair} gate{pair} 0 {current}", f"Vout{pair} drain{pair} 0 {VDD_HIGH - 0.8}",
                  f"XQ1_{pair} 0 0 unit{pair} sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1",
                  f"XQ8_{pair} 0 0 array{pair} sky130_fd_pr__pnp_05v5_W3p40L3p40 m={RATIO} mult={RATIO}",
                  f"Iunit{pair} 0 unit{pair} {current}", f"Iarray{pair} 0 array{pair} {current}"]
    control = "op\n" + "\n".join(f"print i(vout{pair}) v(unit{pair}) v(array{pair})" for pair in range(MISMATCH_PAIRS))
    values = simulator.run("\n".join(lines), "tt_mm", NOMINAL_C, control)
    vt = thermal_voltage(NOMINAL_C)
    mirror = numpy.array([vt * math.log(abs(values[f"i(vout{pair})"]) / current) for pair in range(MISMATCH_PAIRS)])
    pnp = numpy.array([values[f"v(unit{pair})"] - values[f"v(array{pair})"] for pair in range(MISMATCH_PAIRS)])
    return float(numpy.std(mirror, ddof=1)), float(numpy.std(pnp, ddof=1))


def startup_leakage(simulator, corner, celsius, vdd):
    """M11 off, its drain at the mirror's gate (about VDD - 0.8 V): the current it steals."""
    body = "\n".join([f"Vdd vdd 0 {vdd}", f"Vd drain 0 {vdd - 0.8}", "Vg gate 0 0", nfet("M11", "drain", "gate", "0", STARTUP)])
    return abs(simulator.run(body, corner, celsius, "op\nprint i(Vd)")["i(vd)"])


def pull_up_current(simulator, corner, celsius, vdd, ngate):
    """M12 with the running core's NMOS gate on its gate, fed by M13 with EN high and held by M14."""
    if not 0.0 < ngate < vdd:
        raise SystemExit(f"sizing: an NMOS gate at {ngate:.3f} V lies outside the {vdd:g} V supply")
    body = "\n".join([f"Vdd vdd 0 {vdd}", f"Vg ngate 0 {ngate}", "Ven en_b 0 0",
                      pfet("M13", "pullup", "en_b", "vdd", PULL_UP_SWITCH),
                      pfet("M12", "kick", "ngate", "pullup", PULL_UP),
                      nfet("M14", "kick", "ngate", "0", KICK_HOLD)])
    probe = "@m.xm12.msky130_fd_pr__pfet_01v8[id]"
    return abs(simulator.run(body, corner, celsius, f"op\nprint {probe}")[probe])


def size(simulator):
    rows = []  # (quantity, value, reason)
    dvbe_37 = thermal_voltage(NOMINAL_C) * math.log(RATIO)
    rows.append(("ΔVBE at 37 °C", f"{dvbe_37 * 1e3:.2f} mV", "(kT/q) ln 8 of the 1:8 PNP pair at equal currents"))

    # mirror area from the offset stretch row
    mirror_sigma, pnp_sigma = offset_spread(simulator, 80e-9, MIRROR["units"])
    offset = 3e3 * math.hypot(mirror_sigma, pnp_sigma)
    if offset > OFFSET_TARGET_3SIGMA_MV:
        raise SystemExit(f"sizing: the mirror of {MIRROR['units']} units gives a 3σ ΔVBE offset of {offset:.2f} mV")
    rows.append(("M3, M4", f"{MIRROR['units']} x {MIRROR['w']:g}/{MIRROR['l']:g} um",
                 f"W/L {MIRROR['units'] * MIRROR['w'] / MIRROR['l']:g} keeps VSG low; over {MISMATCH_PAIRS} pairs the 3σ "
                 f"ΔVBE offset is {offset:.2f} mV, {3e3 * mirror_sigma:.2f} from the mirror and "
                 f"{3e3 * pnp_sigma:.2f} from the PNPs (target {OFFSET_TARGET_3SIGMA_MV} mV)"))

    # branch current from the headroom of M2 at the stretch temperature
    chosen = None
    for step in range(30, 0, -1):
        current = step * 5e-9
        stretch = headroom(open_loop(simulator, branch_at(current, STRETCH_C), "ss", STRETCH_C, VDD_LOW))["M2"]
        if stretch >= HEADROOM_V + MARGIN_V:
            chosen = current
            break
    if chosen is None:
        raise SystemExit("sizing: no branch current keeps M2 out of the linear region at 1.6 V")
    current = chosen
    rows.append(("branch current at 37 °C", f"{current * 1e9:.0f} nA",
                 f"largest 5 nA step at which M2 keeps {HEADROOM_V + MARGIN_V:.2f} V at 1.6 V, ss, {STRETCH_C:g} °C "
                 f"({stretch:.3f} V), with {MARGIN_V:.2f} V for offset and wiring"))

    # PTAT resistor
    target = dvbe_37 / current
    length = segment_length(target / SEGMENTS)
    squares = math.ceil(length / RESISTOR_WIDTH_UM)  # up, so the current stays at or below the chosen step
    length = round(squares * RESISTOR_WIDTH_UM, 3)
    total = SEGMENTS * resistance(length, celsius=NOMINAL_C)
    current = dvbe_37 / total
    rows.append(("PTAT resistor", f"{SEGMENTS} x {squares} squares, w {RESISTOR_WIDTH_UM} um, l {length:g} um",
                 f"{total / 1e3:.1f} kΩ at 37 °C by the kit's equations, so {current * 1e9:.1f} nA a branch"))
    rows.append(("resistor temperature", f"{100 * (resistance(length, celsius=45) / resistance(length, celsius=25) - 1):+.3f} % from 25 to 45 °C",
                 f"as ngspice simulates it (heads only); the model card gives "
                 f"{100 * (resistance(length, celsius=45, card=True) / resistance(length, celsius=25, card=True) - 1):+.2f} %"))

    rows.append(("M1, M2", f"{PAIR['units']} x {PAIR['w']:g}/{PAIR['l']:g} um",
                 "weak inversion; their offset moves the current and so VBE only, which the trim removes"))
    rows.append(("M5, M6", f"{CASCODE['units']} x {CASCODE['w']:g}/{CASCODE['l']:g} um",
                 "low-voltage cascode, so both mirror drains sit at the same voltage"))
    supply_current = current * (2 + 2 * BIAS_COPY_UNITS / MIRROR["units"])
    rows.append(("supply current at 37 °C", f"{supply_current * 1e9:.0f} nA",
                 f"two branches and two bias branches of {BIAS_COPY_UNITS}/{MIRROR['units']} of the branch, "
                 "and the start-up pull-up on top (M12)"))
    rows.append(("M7 to M10", f"M7 {BIAS_COPY_UNITS} mirror units, M8 and M9 {BIAS_NMOS['w']:g}/{BIAS_NMOS['l']:g} um, "
                 f"M10 {BIAS_DIODE['w']:g}/{BIAS_DIODE['l']:g} um",
                 f"cascode bias from a quarter of the branch current, set by M10's VSG"))

    # start-up
    leak = startup_leakage(simulator, "ff", HOT_C, VDD_HIGH)
    rows.append(("M11, start-up", f"{STARTUP['w']:g}/{STARTUP['l']:g} um",
                 f"off, it takes {leak * 1e12:.2f} pA from the mirror's gate at ff, {HOT_C:g} °C, {VDD_HIGH:.1f} V "
                 f"({leak / branch_at(current, HOT_C) * 1e6:.1f} ppm of the branch)"))
    ngate = open_loop(simulator, branch_at(current, HOT_C), "ff", HOT_C, VDD_HIGH)["ngate"]
    pull_up = pull_up_current(simulator, "ff", HOT_C, VDD_HIGH, ngate)
    rows.append(("M12, start-up pull-up", f"{PULL_UP['w']:g}/{PULL_UP['l']:g} um",
                 f"long, because it conducts while the core runs. At ff, {HOT_C:g} °C, {VDD_HIGH:.1f} V, with the "
                 f"NMOS gate at {ngate:.3f} V, it takes {pull_up * 1e9:.2f} nA "
                 f"({100 * pull_up / supply_current:.1f} % of the sized supply current)"))

    # hold capacitors from the readout's sensitivities
    try:
        readout = readout_model.Readout.load()
        source = "coefficients.json"
    except readout_model.ReadoutError:
        readout, source = None, "no coefficients yet"
    nominal = open_loop(simulator, current, "tt", NOMINAL_C, 1.8)
    vbe = nominal["vbe"]
    if readout is not None:
        by_vbe, by_dvbe = readout.sensitivities(vbe, dvbe_37)
    else:
        by_vbe, by_dvbe = -250.0, 2700.0
    kt = BOLTZMANN * (NOMINAL_C + ZERO_C)
    weight = (by_vbe + by_dvbe) ** 2 + by_dvbe ** 2
    needed = 9 * weight * kt / NOISE_TARGET_C ** 2
    capacitance = max(needed, HOLD_FLOOR_F)
    side = math.sqrt(capacitance / UNITS_PER_OUTPUT / MIM_AREA_LOW) - MIM_GROW_LOW_UM
    side = math.ceil(side)
    nominal_c = UNITS_PER_OUTPUT * 2e-15 * (side + 0.15) ** 2
    rows.append(("hold capacitors", f"{UNITS_PER_OUTPUT} x {side}x{side} um on each output, {nominal_c * 1e12:.2f} pF",
                 f"kT/C gives 3σ ≤ {NOISE_TARGET_C} °C from {needed * 1e12:.2f} pF with "
                 f"{by_vbe / 1e3:.3f} and {by_dvbe / 1e3:.3f} °C/mV ({source}); at least "
                 f"{HOLD_FLOOR_F * 1e12:.0f} pF at the low corner"))

    # headroom and supply terms
    table = {}
    for label, celsius in (("binding", BINDING_C), ("stretch", STRETCH_C)):
        table[label] = headroom(open_loop(simulator, branch_at(current, celsius), "ss", celsius, VDD_LOW))
    low = open_loop(simulator, branch_at(current, BINDING_C), "ss", BINDING_C, VDD_LOW)
    high = open_loop(simulator, branch_at(current, BINDING_C), "ss", BINDING_C, VDD_HIGH)
    vt = thermal_voltage(BINDING_C)
    ratio_term = vt * (high["ratio"] / low["ratio"] - 1) * by_dvbe
    drift = pair_drift(simulator, branch_at(current, BINDING_C), "ss", BINDING_C, low["vbe"], low["pgate"], high["pgate"])
    current_term = -vt * drift / (vt * math.log(RATIO)) * by_vbe
    return rows, table, {"ratio_c": ratio_term, "current_c": current_term}, {
        "generator": "model/sizing.py",
        "branch_current_a": current,
        "supply_current_a": supply_current,
        "ptat_segments": SEGMENTS,
        "ptat_squares": squares,
        "ptat_length_um": length,
        "ptat_width_um": RESISTOR_WIDTH_UM,
        "ptat_ohm_37c": total,
        "hold_units": UNITS_PER_OUTPUT,
        "hold_side_um": side,
        "devices": {
            "M1": PAIR, "M2": PAIR, "M3": MIRROR, "M4": MIRROR, "M5": CASCODE, "M6": CASCODE,
            "M7": {**MIRROR, "units": BIAS_COPY_UNITS}, "M8": {**BIAS_NMOS, "units": 1}, "M9": {**BIAS_NMOS, "units": 1},
            "M10": {**BIAS_DIODE, "units": 1}, "M11": {**STARTUP, "units": 1}, "M12": {**PULL_UP, "units": 1},
        },
        "headroom_v": table,
    }


def main(arguments):
    parser = argparse.ArgumentParser(description="sizes the tsense front end")
    parser.add_argument("--write", action="store_true", help=f"write {DESIGN.name}")
    options = parser.parse_args(arguments)
    simulator = Simulator()
    rows, table, supply, design = size(simulator)

    width = max(len(row[0]) for row in rows)
    print("SIZING")
    for quantity, value, reason in rows:
        print(f"{quantity:<{width}}  {value}\n{'':<{width}}  {reason}")
    print("\nHEADROOM at 1.6 V, ss (V)")
    print(f"{'device':<8} {'25 °C':>8} {'0 °C':>8}")
    for device in table["binding"]:
        print(f"{device:<8} {table['binding'][device]:8.3f} {table['stretch'][device]:8.3f}")
    print(f"\nSUPPLY 1.6 to 2.0 V at ss, 25 °C: mirror ratio term {supply['ratio_c']:+.3f} °C, "
          f"branch current term {supply['current_c']:+.3f} °C")
    print(f"({simulator.count} ngspice runs)")
    if options.write:
        DESIGN.write_text(json.dumps(design, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
