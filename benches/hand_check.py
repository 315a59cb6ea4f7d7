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


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"hand_check: no extracted netlist {path}")
    text = path.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise SystemExit(f"hand_check: {path} holds no subcircuit")
    return text


def simulate_resistor(simulator, netlist, cell, units):
    volts = 0.1 * units
    body = (f"{netlist}\nVhigh high 0 {volts}\nVsense low 0 0\nXcell high low 0 {cell}\n")
    values = simulator.run(body, "tt", CELSIUS, "op\nlet resistance = v(high) / i(vsense)\nprint resistance")
    return values["resistance"]


def simulate_capacitor(simulator, netlist, cell):
    body = (f"{netlist}\nVa a 0 dc 0 ac 1\nVb b 0 0\nVbottom bottom 0 0\nVss vss 0 0\n"
            f"Xcell a b bottom vss {cell}\n")
    control = (f"ac lin 1 {FREQUENCY} {FREQUENCY}\n"
               f"let capacitance = abs(imag(i(va))) / (2 * pi * {FREQUENCY})\nprint capacitance")
    values = simulator.run(body, "tt", CELSIUS, control)
    return values["capacitance"]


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
    rows.append(("res_ptat, A (10 x 20.01 um at w = 0.69 um)", kit / 1e3, simulated / 1e3, "kOhm", True))

    # Magic adds metal4 to metal3 capacitance over every kit MIM unit, so
    # the group is held to the equations without the extracted wiring, and
    # the whole group is printed beside it.
    netlist = read_netlist(folder / "cap_hold.spice")
    kit = kit_capacitor(4, 27.0, 27.0)
    devices = "\n".join(line for line in netlist.splitlines() if not line.upper().startswith("C"))
    simulated = simulate_capacitor(simulator, devices, "cap_hold")
    rows.append(("cap_hold, A (4 units of 27 x 27 um), devices", kit * 1e12, simulated * 1e12, "pF", True))
    simulated = simulate_capacitor(simulator, netlist, "cap_hold")
    rows.append(("cap_hold, A, devices and extracted wiring", kit * 1e12, simulated * 1e12, "pF", False))

    failed = False
    print(f"| figure | kit equations | extracted, ngspice tt {CELSIUS:g} °C | unit | difference | held to {LIMIT_PCT:g} % |")
    print("|---|---|---|---|---|---|")
    for name, kit, simulated, unit, held in rows:
        difference = error_pct(kit, simulated)
        failed |= held and abs(difference) > LIMIT_PCT
        print(f"| {name} | {kit:.4g} | {simulated:.4g} | {unit} | {difference:+.2f} % | {'yes' if held else 'no'} |")
    if failed:
        print(f"hand_check: FAIL: a difference is over {LIMIT_PCT} %")
        return 1
    print(f"hand_check: PASS: every held difference within {LIMIT_PCT} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
