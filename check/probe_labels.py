import argparse
import re
import sys
from pathlib import Path

# Inner nets a deck reaches through the front end's instance, in probes,
# nodesets and .ic lines
INNER = re.compile(r"\bxdut\.([A-Za-z_][A-Za-z0-9_]*)", re.IGNORECASE)
LABEL = re.compile(r"^[fr]label\s+(\S+)\s+(-?\d+\s+){4}.*\s(\S+)$")


class LabelError(Exception):
    pass


def deck_nets(paths):
    """Every inner net that the decks name, lower case, with the decks that name it"""
    if not paths:
        raise LabelError("no testbench deck given")
    nets = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise LabelError(f"no deck {path}")
        for name in INNER.findall(path.read_text()):
            nets.setdefault(name.lower(), set()).add(path.name)
    if not nets:
        raise LabelError("the decks name no inner net of the front end")
    return nets


def top_labels(path):
    """The label texts of a Magic cell's own paint, lower case"""
    path = Path(path)
    if not path.is_file():
        raise LabelError(f"no layout {path}")
    labels = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(("flabel", "rlabel")):
            match = LABEL.match(line)
            if not match:
                raise LabelError(f"{path}:{number}: unparsed label line {line!r}")
            labels.add(match.group(3).lower())
    if not labels:
        raise LabelError(f"{path} holds no label")
    return labels


def missing(nets, labels):
    return sorted(net for net in nets if net not in labels)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("layout", help="the front end's top cell, build/mag/tsense.mag")
    parser.add_argument("decks", nargs="+", help="the testbench decks")
    options = parser.parse_args(arguments)
    try:
        nets = deck_nets(options.decks)
        absent = missing(nets, top_labels(options.layout))
    except LabelError as error:
        print(f"probe_labels: FAIL: {error}")
        return 1
    for net in absent:
        print(f"probe_labels: FAIL: {net} is named in {', '.join(sorted(nets[net]))} and has no label")
    if absent:
        return 1
    print(f"probe_labels: PASS: all {len(nets)} inner nets named in the decks are labelled")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
