import re
import sys
from pathlib import Path

# Directions of every view, in the symbol's words
SYMBOL_PIN = re.compile(r"^B \d+ .*\{name=(\S+) dir=(in|out|inout)\}\s*$")
LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
PININFO_DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}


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


def lef_ports(path, macro):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"no LEF {path}")
    text = path.read_text()
    body = re.search(rf"^MACRO {re.escape(macro)}\n(.*?)^END {re.escape(macro)}", text, re.S | re.M)
    if not body:
        raise PortError(f"{path} has no macro {macro}")
    ports = []
    for name, block in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body.group(1), re.S | re.M):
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


def differences(views):
    """Each pair of views whose ports differ in name, order or direction"""
    found = []
    names = list(views)
    for first, second in zip(names, names[1:]):
        if views[first] != views[second]:
            found.append(f"{first} {views[first]} against {second} {views[second]}")
    return found


def main(arguments):
    if len(arguments) != 3:
        print("usage: view_ports.py SYMBOL LEF NETLIST")
        return 2
    symbol, lef, netlist = arguments
    try:
        views = {"symbol": symbol_ports(symbol), "LEF": lef_ports(lef, "tsense"),
                 "netlist": netlist_ports(netlist, "tsense")}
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
