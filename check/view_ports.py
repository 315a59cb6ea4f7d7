import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

# Directions of every view, in the symbol's words
SYMBOL_PIN = re.compile(r"^B \d+ .*\{name=(\S+) dir=(in|out|inout)\}\s*$")
LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
PININFO_DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}
VERILOG_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}
LIBERTY_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}


class PortError(Exception):
    pass


def symbol_ports(path):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no symbol {path}")
    ports = []
    for line in path.read_text().splitlines():
        if line.startswith("B "):
            match = SYMBOL_PIN.match(line)
            if not match:
                raise PortError(f"{path}: unparsed pin line {line!r}")
            ports.append((match.group(1), match.group(2)))
    if not ports:
        raise PortError(f"{path} has no pin")
    return ports


def lef_macro(path, macro):
    """The text of one macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no LEF {path}")
    body = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}", path.read_text(), re.S | re.M)
    if not body:
        raise PortError(f"{path} has no macro {macro}")
    return body.group(1)


def lef_size(path, macro):
    """The macro's SIZE in µm, as exact decimals."""
    match = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", lef_macro(path, macro), re.M)
    if not match:
        raise PortError(f"{path} gives no size for {macro}")
    try:
        return Decimal(match.group(1)), Decimal(match.group(2))
    except InvalidOperation:
        raise PortError(f"{path}: unparsed size {match.group(0).strip()!r}")


def lef_ports(path, macro):
    ports = []
    for name, block in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", lef_macro(path, macro), re.S | re.M):
        direction = re.search(r"DIRECTION (\w+) ;", block)
        if not direction or direction.group(1) not in LEF_DIRECTIONS:
            raise PortError(f"{path}: pin {name} has no direction that a symbol knows")
        ports.append((name, LEF_DIRECTIONS[direction.group(1)]))
    if not ports:
        raise PortError(f"{path}: macro {macro} has no pin")
    return ports


def netlist_ports(path, subcircuit):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no netlist {path}")
    names = None
    info = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            names = words[2:]
        elif names is not None and words and words[0] == "*.PININFO":
            for item in words[1:]:
                name, _, kind = item.partition(":")
                if kind not in PININFO_DIRECTIONS:
                    raise PortError(f"{path}: unparsed pin information {item!r}")
                info[name] = PININFO_DIRECTIONS[kind]
            break
    if not names:
        raise PortError(f"{path} has no subcircuit {subcircuit}")
    if set(info) != set(names):
        raise PortError(f"{path}: the pin information does not name the subcircuit's ports")
    return [(name, info[name]) for name in names]


def verilog_ports(path, module):
    """The ports of a black box, with the power pins that USE_POWER_PINS brings in."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no Verilog {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    header = re.search(rf"^\s*module\s+{re.escape(module)}\s*\((.*?)\);(.*?)^\s*endmodule\b", text, re.S | re.M)
    if not header:
        raise PortError(f"{path} has no module {module}")
    if header.group(2).strip():
        raise PortError(f"{path}: module {module} is not a black box")
    lines = []
    for line in header.group(1).splitlines():
        word = line.strip()
        if word in ("`ifdef USE_POWER_PINS", "`endif"):
            continue
        if word.startswith("`"):
            raise PortError(f"{path}: unparsed directive {word!r}")
        lines.append(line)
    ports = []
    for item in " ".join(lines).split(","):
        match = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?(\w+)\s*", item)
        if not match:
            raise PortError(f"{path}: unparsed port {item.strip()!r}")
        ports.append((match.group(2), VERILOG_DIRECTIONS[match.group(1)]))
    return ports


def liberty_groups(text, path):
    """The groups of a Liberty text as (kind, name, body) at the top level of that text."""
    groups = []
    position = 0
    opening = re.compile(r"(\w+)\s*\(([^()]*)\)\s*\{")
    while True:
        match = opening.search(text, position)
        if not match:
            return groups
        depth, index = 1, match.end()
        while depth:
            if index >= len(text):
                raise PortError(f"{path}: group {match.group(1)} ({match.group(2)}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        groups.append((match.group(1), match.group(2).strip(), text[match.end():index - 1]))
        position = index


def liberty_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no Liberty {path}")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    libraries = liberty_groups(text, path)
    if len(libraries) != 1 or libraries[0][0] != "library":
        raise PortError(f"{path} holds no single library group")
    cells = [body for kind, name, body in liberty_groups(libraries[0][2], path) if kind == "cell" and name == cell]
    if len(cells) != 1:
        raise PortError(f"{path} has no cell {cell}")
    ports = []
    for kind, name, body in liberty_groups(cells[0], path):
        if kind not in ("pin", "pg_pin"):
            raise PortError(f"{path}: cell {cell} holds a {kind} group, which the views do not know")
        direction = re.findall(r"^\s*direction\s*:\s*(\w+)\s*;", body, re.M)
        if len(direction) != 1 or direction[0] not in LIBERTY_DIRECTIONS:
            raise PortError(f"{path}: {kind} {name} has no direction that a symbol knows")
        ports.append((name, LIBERTY_DIRECTIONS[direction[0]]))
    if not ports:
        raise PortError(f"{path}: cell {cell} has no pin")
    return ports


def differences(views):
    """Each pair of views whose ports differ in name, order or direction"""
    found = []
    names = list(views)
    for first, second in zip(names, names[1:]):
        if views[first] != views[second]:
            found.append(f"{first} {views[first]} against {second} {views[second]}")
    return found


def main(arguments):
    if len(arguments) != 5:
        print("usage: view_ports.py SYMBOL LEF NETLIST VERILOG LIBERTY")
        return 2
    symbol, lef, netlist, verilog, liberty = arguments
    try:
        views = {"symbol": symbol_ports(symbol), "LEF": lef_ports(lef, "tsense"),
                 "netlist": netlist_ports(netlist, "tsense"), "Verilog": verilog_ports(verilog, "tsense"),
                 "Liberty": liberty_ports(liberty, "tsense")}
    except PortError as error:
        print(f"view_ports: FAIL: {error}")
        return 1
    found = differences(views)
    for line in found:
        print(f"view_ports: FAIL: {line}")
    if found:
        return 1
    print(f"view_ports: PASS: {' '.join(name for name, _ in views['symbol'])} in every view")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
