import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "check")]

import sizing  # noqa: E402
import view_ports  # noqa: E402
from provenance import source_commit  # noqa: E402

STUB = ROOT / "views" / "tsense.lib"
ABSTRACT = ROOT / "views" / "tsense.lef"
FIT = ROOT / "views" / "tsense_fit.vams"
CELL = "tsense"
RUN = "signoff extract signoff/tsense.toml tsense"

# CONDITIONS, THOSE OF THE STANDARD CELLS' TYPICAL LIBRARY
CORNER = "tt"
CELSIUS = 25.0
SUPPLY = 1.8

# EN CHARGE RUN
FALL_S = 1e-6
RISE_S = 101e-6
EDGE_S = 1e-9
WINDOW_S = 1e-6
CHARGE_F = 1e-12  # integrator, so that its voltage in V is the charge in pC

# OUTPUTS
FREQUENCY = 10e6
CAPACITIVE = 10.0  # least susceptance over conductance

# HAND FIGURE, FROM THE KIT'S TT MODEL CARDS
OXIDE_PERMITTIVITY = 3.9 * 8.8541878128e-12  # F/m
OXIDE_THICKNESS = {"nfet": 4.148e-9, "pfet": 4.23e-9}  # m
OVERLAP = {"nfet": 2.449068e-10, "pfet": 5.248925e-11}  # F/m, cgso = cgdo
HAND_LIMIT = 0.30
FIT_LIMIT = 0.02

# The live operating point at 37 °C, which starts the charge and AC runs.
NODESETS = (".nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868\n"
            ".nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621\n"
            ".nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 "
            "v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 "
            "v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544\n"
            ".nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0\n")

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8\s+(.*)$", re.I)
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PIN_CAPACITANCE = re.compile(r"^\s*(capacitance|rise_capacitance|fall_capacitance) : ([0-9.eE+-]+) ;$")


class LibertyError(Exception):
    pass


# EXTRACTED NETLIST

def subcircuit(text, cell=CELL):
    """The lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body = None
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
        elif body is not None and words and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise LibertyError(f"no complete subcircuit {cell} in the netlist")


def size(parameters, name, line):
    match = re.search(rf"(?:^|\s){name}=([0-9.]+)(k|u)?(?=\s|$)", parameters, re.I)
    if not match:
        raise LibertyError(f"no {name} on the device line {line!r}")
    value = float(match[1]) * {"k": 1e3, "u": 1e-6, None: 1.0}[match[2] and match[2].lower()]
    if not value > 0:
        raise LibertyError(f"{name} is not positive on {line!r}")
    return value


def gated_devices(lines, pin):
    """Polarity, width and length in µm and channel nodes of each device whose gate is pin."""
    devices = []
    for line in lines:
        match = DEVICE.match(line)
        if not match or match[2] != pin:
            continue
        parameters = match[6]
        units = size(parameters, "m", line) if re.search(r"(?:^|\s)m=", parameters) else 1.0
        devices.append({"polarity": match[5].lower(), "w": size(parameters, "w", line), "l": size(parameters, "l", line),
                        "units": units, "channel": {match[1], match[3]}})
    if not devices:
        raise LibertyError(f"no device has its gate on {pin}")
    return devices


def wiring(lines, pin):
    """The extracted capacitance from pin to each other node, in F."""
    couplings = {}
    for line in lines:
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise LibertyError(f"unparsed capacitor line {line!r}")
        first, second, value = match[1], match[2], float(match[3])
        if pin in (first, second) and first != second:
            other = second if first == pin else first
            couplings[other] = couplings.get(other, 0.0) + value
    return couplings


def inverted_nodes(devices):
    """Channel nodes that both an nfet and a pfet on the pin drive, which swing against it."""
    nodes = {"nfet": set(), "pfet": set()}
    for device in devices:
        nodes[device["polarity"]] |= device["channel"]
    return nodes["nfet"] & nodes["pfet"]


def hand_capacitance(devices, couplings):
    """The full oxide capacitance of every gate, both overlaps and the wiring, with a node that swings
    against the pin counted twice."""
    inverted = inverted_nodes(devices)
    oxide = overlap = 0.0
    for device in devices:
        polarity = device["polarity"]
        width = device["w"] * device["units"] * 1e-6
        oxide += OXIDE_PERMITTIVITY / OXIDE_THICKNESS[polarity] * width * device["l"] * 1e-6
        overlap += OVERLAP[polarity] * width * (2 + len(device["channel"] & inverted))
    wires = sum(value * (2 if node in inverted else 1) for node, value in couplings.items())
    return {"oxide": oxide, "overlap": overlap, "wiring": wires, "total": oxide + overlap + wires}


# SIMULATION

def charge_run(simulator, netlist):
    """EN falls from the live core and rises again 100 µs later, and the charge into EN is integrated."""
    back = RISE_S + WINDOW_S
    body = (f"{netlist}\nVdd vdd 0 {SUPPLY}\n"
            f"Ven drive 0 PWL(0 {SUPPLY} {FALL_S} {SUPPLY} {FALL_S + EDGE_S} 0 {RISE_S} 0 {RISE_S + EDGE_S} {SUPPLY})\n"
            f"Vsense drive en 0\nXdut vdd 0 en vbe vbe8 {CELL}\n"
            f"Fcharge 0 charge Vsense 1\nCcharge charge 0 {CHARGE_F}\nRcharge charge 0 1e18\n{NODESETS}")
    control = (f"option method=gear\ntran {EDGE_S} {back} 0 {WINDOW_S / 10}\n"
               f"meas tran q_live find v(charge) at={FALL_S - EDGE_S}\n"
               f"meas tran q_off find v(charge) at={FALL_S + WINDOW_S}\n"
               f"meas tran q_zero find v(charge) at={RISE_S - EDGE_S}\n"
               f"meas tran q_on find v(charge) at={back}\n"
               f"meas tran vbe_live find v(vbe) at={FALL_S - EDGE_S}\n"
               f"meas tran vbe8_live find v(vbe8) at={FALL_S - EDGE_S}\n"
               f"meas tran vbe_zero find v(vbe) at={RISE_S - EDGE_S}\n"
               f"meas tran en_b_off find v(xdut.en_b) at={FALL_S + WINDOW_S}\n"
               f"meas tran en_b_on find v(xdut.en_b) at={back}\n"
               "print q_live q_off q_zero q_on vbe_live vbe8_live vbe_zero en_b_off en_b_on")
    return simulator.run(body, CORNER, CELSIUS, control)


def edge_capacitances(values):
    """EN's rising and falling capacitance in F from the charge run's figures."""
    names = ("q_live", "q_off", "q_zero", "q_on", "vbe_live", "vbe8_live", "vbe_zero", "en_b_off", "en_b_on")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise LibertyError(f"the charge run printed no {', '.join(missing)}")
    difference = values["vbe_live"] - values["vbe8_live"]
    if not (0.4 < values["vbe_live"] < 0.8 and 0.04 < difference < 0.07):
        raise LibertyError(f"the core was not live before EN fell (VBE {values['vbe_live']:.4f} V, "
                           f"VBE - VBE8 {difference:.4f} V)")
    if not abs(values["vbe_zero"]) < 0.01:
        raise LibertyError(f"VBE was {values['vbe_zero']:.4f} V before EN rose, not discharged")
    if not (values["en_b_off"] > 0.9 * SUPPLY and values["en_b_on"] < 0.1 * SUPPLY):
        raise LibertyError(f"the inverter did not follow EN (en_b {values['en_b_off']:.3f} V off, "
                           f"{values['en_b_on']:.3f} V on)")
    fall = (values["q_live"] - values["q_off"]) * CHARGE_F / SUPPLY
    rise = (values["q_on"] - values["q_zero"]) * CHARGE_F / SUPPLY
    if not (fall > 0 and rise > 0):
        raise LibertyError(f"EN took a charge of the wrong sign (fall {fall:.4g} F, rise {rise:.4g} F)")
    return rise, fall


def output_run(simulator, netlist, output):
    """The admittance of one output at FREQUENCY with the core live and EN high."""
    body = (f"{netlist}\nVdd vdd 0 {SUPPLY}\nVen en 0 {SUPPLY}\nXdut vdd 0 en vbe vbe8 {CELL}\n"
            f"Itest 0 {output} dc 0 ac 1\n{NODESETS}")
    control = (f"op\nlet vbe_live = v(vbe)\nlet vbe8_live = v(vbe8)\nprint vbe_live vbe8_live\n"
               f"ac lin 1 {FREQUENCY} {FREQUENCY}\nlet admittance = 1 / v({output})\n"
               f"let susceptance = imag(admittance)\nlet conductance = real(admittance)\n"
               "print susceptance conductance")
    return simulator.run(body, CORNER, CELSIUS, control)


def output_capacitance(values, output):
    names = ("vbe_live", "vbe8_live", "susceptance", "conductance")
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise LibertyError(f"the {output} run printed no {', '.join(missing)}")
    if not (0.4 < values["vbe_live"] < 0.8 and 0.04 < values["vbe_live"] - values["vbe8_live"] < 0.07):
        raise LibertyError(f"the core was not live in the {output} run")
    if not values["susceptance"] > CAPACITIVE * abs(values["conductance"]):
        raise LibertyError(f"{output} is not capacitive at {FREQUENCY:g} Hz ({values['susceptance']:.4g} S against "
                           f"{values['conductance']:.4g} S)")
    return values["susceptance"] / (2 * math.pi * FREQUENCY)


def measure(netlist):
    simulator = sizing.Simulator()
    rise, fall = edge_capacitances(charge_run(simulator, netlist))
    outputs = {name: output_capacitance(output_run(simulator, netlist, name.lower()), name) for name in ("VBE", "VBE8")}
    return {"EN": {"rise": rise, "fall": fall}, **outputs}


# CHECKS

def greater(rise, fall):
    return rise if rise >= fall else fall


def off_by(reference, value, limit):
    """True where value lies more than limit (a fraction) from reference."""
    if not (math.isfinite(reference) and math.isfinite(value) and reference > 0 and value > 0):
        raise LibertyError(f"values must be finite and positive, got {reference} and {value}")
    return abs(value / reference - 1.0) > limit


def fitted_capacitances(path=FIT):
    """Each output's capacitance from the Verilog-A model's fit, a second simulation."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no fitted parameters {path}")
    values = dict(re.findall(r"parameter real (c_vbe8?) = ([0-9.eE+-]+);", path.read_text()))
    if set(values) != {"c_vbe", "c_vbe8"}:
        raise LibertyError(f"{path} gives no c_vbe and c_vbe8")
    return {"VBE": float(values["c_vbe"]), "VBE8": float(values["c_vbe8"])}


def compare(figures, hand, fitted):
    """The comparisons that the stub's capacitances must pass, as lines and failures."""
    lines, failures = [], []
    en = greater(figures["EN"]["rise"], figures["EN"]["fall"])
    lines.append(f"EN {1e15 * en:.2f} fF (rise {1e15 * figures['EN']['rise']:.2f}, fall "
                 f"{1e15 * figures['EN']['fall']:.2f}), by hand {1e15 * hand['total']:.2f} fF "
                 f"(oxide {1e15 * hand['oxide']:.2f}, overlap {1e15 * hand['overlap']:.2f}, "
                 f"wiring {1e15 * hand['wiring']:.2f}), {100 * (en / hand['total'] - 1):+.1f} %")
    if off_by(hand["total"], en, HAND_LIMIT):
        failures.append(f"EN lies more than {100 * HAND_LIMIT:g} % from the hand figure")
    for output in ("VBE", "VBE8"):
        lines.append(f"{output} {1e12 * figures[output]:.4f} pF, fitted model {1e12 * fitted[output]:.4f} pF, "
                     f"{100 * (figures[output] / fitted[output] - 1):+.2f} %")
        if off_by(fitted[output], figures[output], FIT_LIMIT):
            failures.append(f"{output} lies more than {100 * FIT_LIMIT:g} % from the fitted model")
    return lines, failures


# STUB

def abstract_size(path=ABSTRACT, macro=CELL):
    try:
        return view_ports.lef_size(path, macro)
    except view_ports.PortError as error:
        raise LibertyError(str(error))


def picofarads(farads):
    return f"{farads * 1e12:.4g}"


def stub_text(figures, area, commit):
    en = figures["EN"]
    pin = ("    pin ({name}) {{\n      direction : {direction} ;\n{capacitance}"
           "      related_power_pin : VDD ;\n      related_ground_pin : VSS ;\n    }}\n")
    return (f"/* Generated by model/liberty.py (make liberty) from the extracted netlist ({RUN}) at commit {commit}, "
            f"{CORNER}, {CELSIUS:g} C and {SUPPLY:g} V; do not edit. */\n"
            f"library ({CELL}) {{\n"
            "  delay_model : table_lookup ;\n"
            "  time_unit : \"1ns\" ;\n"
            "  voltage_unit : \"1V\" ;\n"
            "  current_unit : \"1uA\" ;\n"
            "  pulling_resistance_unit : \"1kohm\" ;\n"
            "  leakage_power_unit : \"1nW\" ;\n"
            "  capacitive_load_unit (1, pf) ;\n"
            f"  nom_process : 1.0 ;\n  nom_temperature : {CELSIUS:.1f} ;\n  nom_voltage : {SUPPLY:.2f} ;\n"
            f"  voltage_map (VDD, {SUPPLY:.2f}) ;\n  voltage_map (VSS, 0.00) ;\n"
            f"  operating_conditions (tt_025C_1v80) {{\n    process : 1.0 ;\n    temperature : {CELSIUS:.1f} ;\n"
            f"    voltage : {SUPPLY:.2f} ;\n  }}\n"
            "  default_operating_conditions : tt_025C_1v80 ;\n"
            f"  cell ({CELL}) {{\n"
            f"    area : {area:.3f} ;\n"
            "    is_macro_cell : true ;\n"
            "    dont_touch : true ;\n"
            "    dont_use : true ;\n"
            "    pg_pin (VDD) {\n      voltage_name : VDD ;\n      pg_type : primary_power ;\n      direction : inout ;\n    }\n"
            "    pg_pin (VSS) {\n      voltage_name : VSS ;\n      pg_type : primary_ground ;\n      direction : inout ;\n    }\n"
            + pin.format(name="EN", direction="input",
                         capacitance=f"      capacitance : {picofarads(greater(en['rise'], en['fall']))} ;\n"
                                     f"      rise_capacitance : {picofarads(en['rise'])} ;\n"
                                     f"      fall_capacitance : {picofarads(en['fall'])} ;\n")
            + pin.format(name="VBE", direction="output", capacitance=f"      capacitance : {picofarads(figures['VBE'])} ;\n")
            + pin.format(name="VBE8", direction="output", capacitance=f"      capacitance : {picofarads(figures['VBE8'])} ;\n")
            + "  }\n}\n")


def stub_figures(path):
    """The capacitances in F that a stub gives, from its own pin groups."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty stub {path}")
    figures, current = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*pin \((\w+)\) \{$", line)
        if match:
            current = match[1]
            figures[current] = {}
            continue
        match = PIN_CAPACITANCE.match(line)
        if match:
            if current is None:
                raise LibertyError(f"{path}: a capacitance outside a pin group")
            figures[current][match[1]] = float(match[2]) * 1e-12
    wanted = [("EN", "rise_capacitance"), ("EN", "fall_capacitance"), ("VBE", "capacitance"), ("VBE8", "capacitance")]
    missing = [f"{attribute} of {name}" for name, attribute in wanted if attribute not in figures.get(name, {})]
    if missing:
        raise LibertyError(f"{path} gives no {', '.join(missing)}")
    return {"EN": {"rise": figures["EN"]["rise_capacitance"], "fall": figures["EN"]["fall_capacitance"]},
            "VBE": figures["VBE"]["capacitance"], "VBE8": figures["VBE8"]["capacitance"]}


def check_stub(path, figures, area):
    """Failures where a stub is not the writer's text for its own figures, or differs from the measured ones."""
    path = Path(path)
    written = stub_figures(path)
    text = path.read_text()
    expected = stub_text(written, area, "")
    failures = []
    if text.split("\n", 1)[1:] != expected.split("\n", 1)[1:] or not text.startswith("/* Generated by model/liberty.py"):
        failures.append(f"{path} is not the text that model/liberty.py writes")
    pairs = [("EN rise", written["EN"]["rise"], figures["EN"]["rise"]),
             ("EN fall", written["EN"]["fall"], figures["EN"]["fall"]),
             ("VBE", written["VBE"], figures["VBE"]), ("VBE8", written["VBE8"], figures["VBE8"])]
    for name, stub, measured in pairs:
        if off_by(measured, stub, 0.001):
            failures.append(f"{name} is {stub:.4g} F in the stub and {measured:.4g} F measured")
    return failures


def main(arguments):
    parser = argparse.ArgumentParser(description="measures the pin capacitances of tsense for its Liberty stub")
    parser.add_argument("netlist", help="the extracted netlist that signoff extract wrote")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--write", action="store_true", help=f"rewrite {STUB.relative_to(ROOT)}")
    mode.add_argument("--check", metavar="STUB", help="hold a stub to this measurement")
    options = parser.parse_args(arguments)

    try:
        netlist_path = Path(options.netlist)
        if not netlist_path.is_file():
            raise LibertyError(f"no extracted netlist {netlist_path}")
        netlist = netlist_path.read_text()
        lines = subcircuit(netlist)
        hand = hand_capacitance(gated_devices(lines, "EN"), wiring(lines, "EN"))
        figures = measure(netlist)
        report, failures = compare(figures, hand, fitted_capacitances())
        width, height = abstract_size()
        if options.check:
            failures += check_stub(options.check, figures, width * height)
    except LibertyError as error:
        print(f"liberty: FAIL: {error}")
        return 1

    for line in report:
        print(f"liberty: {line}")
    for line in failures:
        print(f"liberty: FAIL: {line}")
    if failures:
        return 1
    if options.write:
        commit = source_commit(STUB)
        STUB.write_text(stub_text(figures, width * height, commit))
        print(f"liberty: wrote {STUB.relative_to(ROOT)} at commit {commit}")
    print("liberty: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
