import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "check"))

import view_ports  # noqa: E402

SCRIPT = ROOT / "check" / "place_macro.tcl"
MACRO = "tsense"

# Datasheet words in each view's terms
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_USES = {"power": "POWER", "ground": "GROUND", "digital": "SIGNAL", "signal": "SIGNAL"}
LIBERTY_DIRECTIONS = {"input": "input", "output": "output", "inout": "bidirect"}
LIBERTY_SUPPLIES = {"power": "power", "ground": "ground"}
PLACED = {"PLACED", "LOCKED", "FIRM"}

# Report lines: keyword, field types (i integer, w word), and whether one is required
FIELDS = {
    "dbu": ("i", True),
    "master": ("wii", True),
    "instance": ("wwwiiii", True),
    "core": ("iiii", True),
    "violations": ("i", True),
    "lef_pin": ("wwwwi", False),
    "liberty_pin": ("ww", False),
    "pin_box": ("wwiiii", False),
    "port_box": ("wwiiii", False),
    "vertex": ("wwii", False),
}
CONGESTION_TOTAL = re.compile(r"^Total\s+\d+\s+\d+\s+[0-9.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$")
ROUTED_NETS = re.compile(r"\[INFO GRT-0014\] Routed nets: (\d+)\s*$")


class PlaceError(Exception):
    pass


# INPUTS

def datasheet_ports(path):
    """Port name to (direction, type), in the order of the datasheet's Ports table."""
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"no datasheet {path}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Ports")
    except ValueError:
        raise PlaceError(f"{path} has no Ports section")
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3 or table[0] != ["port", "direction", "type", "description"] \
            or not all(re.fullmatch(r":?-+:?", cell) for cell in table[1]):
        raise PlaceError(f"{path}: the Ports section has no table of port, direction, type and description")
    ports = {}
    for cells in table[2:]:
        if len(cells) != 4:
            raise PlaceError(f"{path}: unparsed port row {cells}")
        name, direction, kind = cells[:3]
        if direction not in LEF_DIRECTIONS or kind not in LEF_USES or not re.fullmatch(r"\w+", name):
            raise PlaceError(f"{path}: unparsed port row {cells}")
        if kind in LIBERTY_SUPPLIES and direction != "inout":
            raise PlaceError(f"{path}: supply port {name} is not inout")
        if name in ports:
            raise PlaceError(f"{path}: port {name} is listed twice")
        ports[name] = (direction, kind)
    return ports


def lef_size(path, macro=MACRO):
    try:
        return view_ports.lef_size(path, macro)
    except view_ports.PortError as error:
        raise PlaceError(str(error))


def top_module(path, macro=MACRO):
    """The module of a netlist that instances the macro."""
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"no netlist {path}")
    text = path.read_text()
    for name, body in re.findall(r"^\s*module\s+(\w+)\b(.*?)^\s*endmodule", text, re.S | re.M):
        if re.search(rf"^\s*{re.escape(macro)}\s+\w+\s*\(", body, re.M):
            return name
    raise PlaceError(f"{path} holds no module that instances {macro}")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"OpenROAD wrote no report {path}")
    report = {keyword: [] for keyword in FIELDS}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        kinds = FIELDS.get(words[0], (None,))[0]
        if kinds is None or len(words) != len(kinds) + 1:
            raise PlaceError(f"{path}: unparsed line {line!r}")
        values = []
        for kind, word in zip(kinds, words[1:]):
            if kind == "i":
                if not re.fullmatch(r"-?\d+", word):
                    raise PlaceError(f"{path}: unparsed line {line!r}")
                values.append(int(word))
            else:
                values.append(word)
        report[words[0]].append(values)
    for keyword, (_, single) in FIELDS.items():
        if single and len(report[keyword]) != 1:
            raise PlaceError(f"{path} has {len(report[keyword])} {keyword} lines, not one")
    return report


def congestion(path):
    """Total overflow of global routing's final congestion report, and the nets it routed."""
    path = Path(path)
    if not path.is_file():
        raise PlaceError(f"no OpenROAD log {path}")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if "Final congestion report" in line]
    if len(starts) != 1:
        raise PlaceError(f"{path} holds {len(starts)} final congestion reports, not one")
    totals = [CONGESTION_TOTAL.match(line) for line in lines[starts[0]:starts[0] + 16]]
    totals = [match for match in totals if match]
    routed = [ROUTED_NETS.search(line) for line in lines]
    routed = [int(match[1]) for match in routed if match]
    if len(totals) != 1 or len(routed) != 1:
        raise PlaceError(f"{path}: unparsed congestion report or routed net count")
    return int(totals[0][3]), routed[0]


# CHECK

def inside(point, box):
    x, y = point
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def check(report, size, ports, overflow, routed):
    """Every way in which the placed and routed macro differs from its LEF and its datasheet."""
    failures = []
    dbu = report["dbu"][0][0]
    name, width, height = report["master"][0]
    expected = tuple(int(value * dbu) for value in size)
    if any(value * dbu != int(value * dbu) for value in size):
        failures.append(f"the LEF's size {size[0]} by {size[1]} µm is not on the {dbu} per µm grid")
    if name != MACRO or (width, height) != expected:
        failures.append(f"OpenROAD reads {name} as {width} by {height}, the LEF gives {expected[0]} by {expected[1]}")

    instance, master, status, *bounds = report["instance"][0]
    core = report["core"][0]
    if master != MACRO or status not in PLACED:
        failures.append(f"instance {instance} of {master} is {status}, not a placed {MACRO}")
    if (bounds[2] - bounds[0], bounds[3] - bounds[1]) != expected:
        failures.append(f"instance {instance} covers {bounds[2] - bounds[0]} by {bounds[3] - bounds[1]}")
    if not (inside(bounds[:2], core) and inside(bounds[2:], core)):
        failures.append(f"instance {instance} at {bounds} lies outside the core {core}")

    # PINS AGAINST THE DATASHEET
    lef = {row[0]: row[1:] for row in report["lef_pin"]}
    liberty = {row[0]: row[1] for row in report["liberty_pin"]}
    for view, pins, count in (("LEF", lef, len(report["lef_pin"])), ("Liberty", liberty, len(report["liberty_pin"]))):
        if set(pins) != set(ports) or count != len(pins):
            failures.append(f"the {view} pins {sorted(pins)} are not the datasheet's ports {sorted(ports)}")
    signals = []
    for port, (direction, kind) in ports.items():
        if port in lef:
            lef_direction, use, net, special = lef[port]
            if (lef_direction, use) != (LEF_DIRECTIONS[direction], LEF_USES[kind]):
                failures.append(f"LEF pin {port} is {lef_direction} {use}, the datasheet gives {direction} {kind}")
            if kind in LIBERTY_SUPPLIES and (net == "-" or special != 1):
                failures.append(f"LEF pin {port} is on no supply net")
            if kind not in LIBERTY_SUPPLIES and (net == "-" or special != 0):
                failures.append(f"LEF pin {port} is on no signal net")
        if port in liberty:
            wanted = LIBERTY_SUPPLIES.get(kind, LIBERTY_DIRECTIONS[direction])
            if liberty[port] != wanted:
                failures.append(f"Liberty pin {port} is {liberty[port]}, the datasheet gives {direction} {kind}")
        if kind not in LIBERTY_SUPPLIES:
            signals.append(port)

    # ROUTES TO THE PINS
    if overflow != 0:
        failures.append(f"global routing left an overflow of {overflow}")
    if routed != len(signals):
        failures.append(f"global routing routed {routed} nets, the macro has {len(signals)} signal pins")
    violations = report["violations"][0][0]
    if violations != 0:
        failures.append(f"detailed routing left {violations} violations")
    for port in signals:
        vertices = [(row[1], (row[2], row[3])) for row in report["vertex"] if row[0] == port]
        pin_boxes = [row for row in report["pin_box"] if row[0] == port]
        port_boxes = [row for row in report["port_box"] if row[0] == port]
        if len(pin_boxes) != 1 or not port_boxes:
            failures.append(f"{port} has {len(pin_boxes)} macro pin shapes and {len(port_boxes)} port shapes")
            continue
        layers, box = pin_boxes[0][1].split(","), pin_boxes[0][2:]
        if not any(layer in layers and inside(point, box) for layer, point in vertices):
            failures.append(f"no wire of {port} ends inside its macro pin")
        if not any(layer == row[1] and inside(point, row[2:]) for layer, point in vertices for row in port_boxes):
            failures.append(f"no wire of {port} ends inside its port")
    return failures


# RUN

def run_openroad(folder, lef, liberty, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("report.txt", "openroad.log"):
        (folder / name).unlink(missing_ok=True)
    environment = {**os.environ, "PLACE_LEF": str(Path(lef).resolve()), "PLACE_LIBERTY": str(Path(liberty).resolve()),
                   "PLACE_NETLIST": str(Path(netlist).resolve()), "PLACE_TOP": top_module(netlist),
                   "PLACE_REPORT": str((folder / "report.txt").resolve())}
    done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", "-log", "openroad.log", str(SCRIPT)],
                          cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "ERROR" in line or "Error" in line]
        raise PlaceError(f"OpenROAD failed ({done.returncode}): {' '.join(errors[-3:]) or done.stderr[-500:]}")
    return folder / "report.txt", folder / "openroad.log"


def main(arguments):
    parser = argparse.ArgumentParser(description="places tsense in a small top level with OpenROAD and routes to its pins")
    parser.add_argument("--lef", default=str(ROOT / "views" / "tsense.lef"))
    parser.add_argument("--liberty", default=str(ROOT / "views" / "tsense.lib"))
    parser.add_argument("--netlist", default=str(ROOT / "tests" / "cases" / "place_top.v"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "place"))
    options = parser.parse_args(arguments)

    try:
        ports = datasheet_ports(options.datasheet)
        size = lef_size(options.lef)
        for path in (options.liberty, options.netlist):
            if not Path(path).is_file():
                raise PlaceError(f"no file {path}")
        report_path, log_path = run_openroad(options.folder, options.lef, options.liberty, options.netlist)
        failures = check(read_report(report_path), size, ports, *congestion(log_path))
    except PlaceError as error:
        print(f"place_macro: FAIL: {error}")
        return 1
    for line in failures:
        print(f"place_macro: FAIL: {line}")
    if failures:
        return 1
    print(f"place_macro: PASS: {MACRO} placed at {size[0]} by {size[1]} µm, {', '.join(ports)} as the datasheet "
          "gives them, every signal pin routed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
