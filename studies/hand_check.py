import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sizing  # noqa: E402

LIMIT_PCT = 2.0
CELSIUS = 27.0
FREQUENCY = 1e6

# 1:4 MIRROR, SECOND SIMULATION
MIRROR_CELL = "mirror_n_simple_1to4"
MIRROR_LIMIT_PCT = 0.5
MIRROR_CELSIUS = 37.0
MIRROR_INPUT = 100e-9

# CAP_MIM_M3_1 AT THE TYPICAL CORNER, FROM THE KIT'S MODEL CARD
MIM_AREA = 2e-15  # F/um2
MIM_GROW_UM = 0.15  # added to w and l, which is the card's perimeter term


def kit_resistor(segments, length_um, width_um):
    return segments * sizing.resistance(length_um, width_um, celsius=CELSIUS)


def kit_capacitor(units, w_um, l_um):
    return units * MIM_AREA * (w_um + MIM_GROW_UM) * (l_um + MIM_GROW_UM)


def error_pct(kit, simulated):
    if not (kit > 0 and simulated > 0 and math.isfinite(kit) and math.isfinite(simulated)):
        raise ValueError(f"hand_check: values must be finite and positive, got {kit} and {simulated}")
    return 100.0 * (simulated / kit - 1.0)


def over_limit(reference, value, limit):
    """True where a held value lies further than limit percent from its reference."""
    return limit is not None and abs(error_pct(reference, value)) > limit


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"hand_check: no extracted netlist {path}")
    text = path.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise SystemExit(f"hand_check: {path} holds no subcircuit")
    return text


def subcircuit_ports(netlist, cell):
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"hand_check: no subcircuit {cell} in the netlist")


def resistor_instance(netlist, cell):
    """A1 on high, A2 on low, VSS on ground, and each junction tap on a node of its own"""
    ports = subcircuit_ports(netlist, cell)
    missing = {"A1", "A2", "VSS"} - set(ports)
    if missing:
        raise SystemExit(f"hand_check: {cell} has no port {', '.join(sorted(missing))}")
    fixed = {"A1": "high", "A2": "low", "VSS": "0"}
    nodes = [fixed.get(port, f"tap_{port.lower()}") for port in ports]
    return f"Xcell {' '.join(nodes)} {cell}"


def simulate_resistor(simulator, netlist, cell, units):
    volts = 0.1 * units
    body = (f"{netlist}\nVhigh high 0 {volts}\nVsense low 0 0\n{resistor_instance(netlist, cell)}\n")
    values = simulator.run(body, "tt", CELSIUS, "op\nlet resistance = v(high) / i(vsense)\nprint resistance")
    return values["resistance"]


def simulate_capacitor(simulator, netlist, cell):
    body = (f"{netlist}\nVa a 0 dc 0 ac 1\nVb b 0 0\nVbottom bottom 0 0\nVss vss 0 0\n"
            f"Xcell a b bottom vss {cell}\n")
    control = (f"ac lin 1 {FREQUENCY} {FREQUENCY}\n"
               f"let capacitance = abs(imag(i(va))) / (2 * pi * {FREQUENCY})\nprint capacitance")
    values = simulator.run(body, "tt", CELSIUS, control)
    return values["capacitance"]


def mirror_unit(list_path, cell):
    """w, l and fingers of a mirror's unit, from its line in the cell list."""
    list_path = Path(list_path)
    if not list_path.is_file():
        raise SystemExit(f"hand_check: no cell list {list_path}")
    for line in list_path.read_text().splitlines():
        words = line.split()
        if words and words[0] == cell:
            if len(words) % 2 != 1:
                raise SystemExit(f"hand_check: {cell} in {list_path} is not key value pairs")
            parameters = dict(zip(words[1::2], words[2::2]))
            try:
                w = float(parameters["w"])
                length = float(parameters["l"])
                fingers = int(parameters.get("fingers", "1"))
            except (KeyError, ValueError) as problem:
                raise SystemExit(f"hand_check: {cell} in {list_path} has a bad size: {problem}")
            if parameters.get("generator") != "mirror" or parameters.get("polarity") != "n" \
                    or parameters.get("type") != "simple" or parameters.get("ratio") != "4":
                raise SystemExit(f"hand_check: {cell} in {list_path} is not a simple 1:4 NMOS mirror")
            return w, length, fingers
    raise SystemExit(f"hand_check: {cell} is not in {list_path}")


def separate_mirror(name, w, length, fingers):
    """The 1:4 mirror as one input device and four output devices, each a unit."""
    card = f"sky130_fd_pr__nfet_01v8 w={w / fingers:.2f} l={length:.2f} m={fingers}"
    lines = [f".subckt {name} IN OUT SOURCE BODY", f"XIN IN IN SOURCE BODY {card}"]
    lines += [f"XOUT{index} OUT IN SOURCE BODY {card}" for index in range(1, 5)]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def simulate_mirror(simulator, netlist, cell):
    """OUT current at 100 nA into IN, with OUT held at IN's voltage."""
    body = (f"{netlist}\nVdd vdd 0 1.8\nIin vdd in {MIRROR_INPUT}\nEout force 0 in 0 1\n"
            f"Vsense force out 0\nXcell in out 0 0 {cell}\n")
    values = simulator.run(body, "tt", MIRROR_CELSIUS, "op\nlet current = i(vsense)\nprint current")
    if "current" not in values:
        raise SystemExit(f"hand_check: the {cell} run printed no current")
    return values["current"]


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", help="folder of the netlists that signoff extract wrote")
    options = parser.parse_args(arguments)
    folder = Path(options.netlists)
    simulator = sizing.Simulator()

    rows = []
    netlist = read_netlist(folder / "res_ptat.spice")
    kit = kit_resistor(10, 20.01, 0.69)
    simulated = simulate_resistor(simulator, netlist, "res_ptat", 10)
    rows.append(("res_ptat, A (10 x 20.01 um at w = 0.69 um)", kit / 1e3, simulated / 1e3, "kOhm",
                 LIMIT_PCT, "kit equations", CELSIUS))

    # Magic adds metal4 to metal3 capacitance over every kit MIM unit, so
    # the group is held to the equations without the extracted wiring, and
    # the whole group is printed beside it.
    netlist = read_netlist(folder / "cap_hold.spice")
    kit = kit_capacitor(4, 27.0, 27.0)
    devices = "\n".join(line for line in netlist.splitlines() if not line.upper().startswith("C"))
    simulated = simulate_capacitor(simulator, devices, "cap_hold")
    rows.append(("cap_hold, A (4 units of 27 x 27 um), devices", kit * 1e12, simulated * 1e12, "pF",
                 LIMIT_PCT, "kit equations", CELSIUS))
    simulated = simulate_capacitor(simulator, netlist, "cap_hold")
    rows.append(("cap_hold, A, devices and extracted wiring", kit * 1e12, simulated * 1e12, "pF",
                 None, "kit equations", CELSIUS))

    netlist = read_netlist(folder / f"{MIRROR_CELL}.spice")
    w, length, fingers = mirror_unit(ROOT / "cells" / "mirror.txt", MIRROR_CELL)
    reference = simulate_mirror(simulator, separate_mirror("separate", w, length, fingers), "separate")
    simulated = simulate_mirror(simulator, netlist, MIRROR_CELL)
    rows.append((f"{MIRROR_CELL}, OUT at 100 nA into IN", reference * 1e9, simulated * 1e9, "nA",
                 MIRROR_LIMIT_PCT, "five separate devices", MIRROR_CELSIUS))

    failed = False
    print("| figure | reference | reference value | extracted, ngspice tt | unit | difference | held to |")
    print("|---|---|---|---|---|---|---|")
    for name, kit, simulated, unit, limit, source, celsius in rows:
        difference = error_pct(kit, simulated)
        failed |= over_limit(kit, simulated, limit)
        held = f"{limit:g} %" if limit is not None else "not held"
        print(f"| {name} | {source}, {celsius:g} °C | {kit:.4g} | {simulated:.4g} | {unit} | {difference:+.2f} % | {held} |")
    if failed:
        print("hand_check: FAIL: a difference is over its limit")
        return 1
    print("hand_check: PASS: every held difference within its limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
