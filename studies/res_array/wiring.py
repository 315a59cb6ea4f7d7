import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
WORK = ROOT / "build" / "resistor_wiring"

# Each plan at every width, at the shortest length, where the wiring weighs
# most. Two groups at most, because the ratio bench takes no more.
PLANS = (
    ("12c", "groups {A 1 B 2} pattern centroid"),
    ("21c", "groups {A 2 B 1} pattern centroid"),
    ("14c", "groups {A 1 B 4} pattern centroid"),
    ("14i", "groups {A 1 B 4} pattern interdigitated ring 0"),
    ("23c", "groups {A 2 B 3} pattern centroid"),
    ("23i", "groups {A 2 B 3} pattern interdigitated ring 0"),
    ("22c", "groups {A 2 B 2} pattern centroid"),
    ("22i", "groups {A 2 B 2} pattern interdigitated"),
    ("18c", "groups {A 1 B 8} pattern centroid"),
    ("25c", "groups {A 2 B 5} pattern centroid"),
    ("35i", "groups {A 3 B 5} pattern interdigitated"),
    ("47i", "groups {A 4 B 7} pattern interdigitated dummies 2"),
    ("11i", "groups {A 1 B 1} pattern interdigitated dummies 2"),
    ("26c", "groups {A 2 B 6} pattern centroid"),
    ("210c", "groups {A 2 B 10} pattern centroid dummies 2"),
    ("34c", "groups {A 3 B 4} pattern centroid"),
    ("24t", "groups {A 2 B 4} pattern centroid taps 1"),
    ("1", "groups {A 1}"),
    ("3", "groups {A 3}"),
    ("10t", "groups {A 10} taps 1"),
)
WIDTHS = ("0.35", "0.69", "1.41", "2.85", "5.73")
LENGTH = "0.51"
SEGMENT_LENGTHS = (0.51, 1.0, 3.0, 10.51, 30.0)
VOLTS = 0.1
TERMS = ("port_bottom", "port_top", "jumper_bottom", "jumper_top", "jumper_tapped")

# Limits of the comparison: each table value against its fit and each
# group's estimate against its extraction, in ohm, and each bench figure
# beyond its estimate, in percentage points.
TABLE_OHMS = 0.05
GROUP_OHMS = 0.05
BENCH_POINTS = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class WiringError(Exception):
    pass


# SWEEP

def cell_name(tag, w):
    return f"wiring_{tag}_w{w.replace('.', 'p')}"


def cell_list():
    lines = []
    for tag, parameters in PLANS:
        for w in WIDTHS:
            lines.append(f"{cell_name(tag, w)}  generator res_array  {parameters}  w {w}  l {LENGTH}")
    return "\n".join(lines) + "\n"


def segment_deck(cell):
    """Bare kit segments, and one array with every port grounded, because
    signoff takes no deck that instantiates none of its cells"""
    lines = ["* kit segments at each width and length", f"Xarray 0 0 0 {cell}"]
    measures = []
    index = 0
    for w in WIDTHS:
        for length in SEGMENT_LENGTHS:
            index += 1
            name = f"r_w{w.replace('.', 'p')}_l{length:g}".replace(".", "p")
            device = f"sky130_fd_pr__res_xhigh_po_{w.replace('.', 'p')}"
            lines += [f"V{index} top{index} 0 {VOLTS}", f"Vsense{index} low{index} 0 0",
                      f"X{index} top{index} low{index} 0 {device} l={length:g}"]
            measures += [f"let {name} = {VOLTS} / i(Vsense{index})", f"print {name}"]
    return "\n".join(lines + [".control", "op", *measures, ".endc", ".end"]) + "\n"


def configuration(cells):
    names = ", ".join(f'"{cell}"' for cell in cells)
    work = WORK.relative_to(ROOT)
    return (f'include = "signoff/res_array.limits.toml"\n\n[library]\ncells = [{names}]\n'
            f'layout = "{work}/gds/{{cell}}.gds"\nschematic = "{work}/spice/{{cell}}.spice"\n'
            f'parasitics = "rc"\n\n[spice]\noptions = "reltol=1e-5 vntol=1e-8"\n\n'
            f'[[bench]]\nname = "ratio"\ndeck = "{work}/ratio.sp"\n\n'
            f'[[bench]]\nname = "segment"\ndeck = "{work}/segment.sp"\n')


def run(command, log, environment=None, allowed=(0,)):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode not in allowed:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-5:])
        raise WiringError(f"{command[0]} failed (status {done.returncode}), {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def magic_command():
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise WiringError(f"no Magic startup file {rcfile}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


# PARSING

def read_build_log(text, cells):
    """Each group's estimates, each port's and jumper's table key, estimate and
    known part, the generator's table by width and its share"""
    groups, items, widths, built, share = {}, {}, {}, set(), None
    for line in text.splitlines():
        if not line.startswith("wiring: "):
            continue
        fields = line.split()[1:]
        try:
            if fields[0] == "group" and len(fields) == 13:
                values = {key: float(value) for key, value in zip(fields[3::2], fields[4::2])}
                if set(values) != {"units", "w", "l", "estimate", "tapped"}:
                    raise ValueError
                groups[(fields[1], fields[2])] = values
            elif fields[0] == "item" and len(fields) == 6 and fields[3] in TERMS:
                items[(fields[1], fields[2])] = (fields[3], float(fields[4]), float(fields[5]))
            elif fields[0] == "width" and len(fields) == 16:
                widths[fields[1]] = {key: float(value) for key, value in zip(fields[2::2], fields[3::2])}
            elif fields[0] == "built" and len(fields) == 2:
                built.add(fields[1])
            elif fields[0] == "share" and len(fields) == 2:
                share = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise WiringError(f"unread build log line {line!r}") from None
    numbers = [value for entry in groups.values() for value in entry.values()]
    numbers += [value for entry in items.values() for value in entry[1:]]
    if not all(map(math.isfinite, numbers)):
        raise WiringError("build log holds a value that is not finite")
    missing = [cell for cell in cells if cell not in built]
    if missing:
        raise WiringError(f"build log lacks {len(missing)} cells, first {missing[0]}")
    if set(widths) != set(WIDTHS) or any(set(table) != {"slope", "offset", *TERMS} for table in widths.values()):
        raise WiringError("build log lacks the generator's table")
    if share is None:
        raise WiringError("build log lacks the generator's share")
    return groups, items, widths, share


def read_figures(text, name):
    """name = value lines of a run log, by the cell echoed before each, or by name"""
    figures = {}
    cell = None
    for line in text.splitlines():
        line = line.strip()
        if re.fullmatch(r"wiring_\w+", line):
            cell = line
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line)
        if not match:
            continue
        key = cell if match[1] == name else match[1]
        if key is None or key in figures:
            raise WiringError(f"run log prints {match[1]} with no cell before it, or twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise WiringError(f"run log prints {line!r}")
        figures[key] = value
        cell = None
    return figures


SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value with its scale suffix, or None"""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg]?)", text.lower())
    if not match:
        return None
    value = float(match[1]) * SCALES[match[2]]
    return value if math.isfinite(value) else None


def read_subcircuits(text):
    """Ports, the first two nodes of each device, and the wire resistors of each subcircuit"""
    cells = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = {"ports": fields[2:], "devices": [], "wires": []}
            cells[fields[1]] = current
        elif fields[0].lower() == ".ends":
            current = None
        elif current is None:
            continue
        elif fields[0][0] in "Xx" and len(fields) >= 4:
            current["devices"].append((fields[1], fields[2]))
        elif fields[0][0] in "Rr":
            ohms = spice_number(fields[3]) if len(fields) >= 4 else None
            if ohms is None or not ohms > 0:
                raise WiringError(f"unread resistor {line!r}")
            current["wires"].append((fields[1], fields[2], ohms))
    return cells


# RESISTANCE

def effective(wires, first, second):
    """Resistance between two nodes of a wire network, 0 where they are one node"""
    if first == second:
        return 0.0
    nodes = sorted({node for wire in wires for node in wire[:2]})
    index = {node: place for place, node in enumerate(nodes)}
    if first not in index or second not in index:
        raise WiringError(f"{first} and {second} are not both in the network")
    size = len(nodes)
    laplacian = np.zeros((size, size))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    keep = [place for place in range(size) if place != index[second]]
    current = np.zeros(size)
    current[index[first]] = 1.0
    try:
        voltage = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise WiringError(f"{first} and {second} are not connected") from None
    return float(voltage[keep.index(index[first])])


def chain_wiring(subcircuit, group, units):
    """Wire resistance of each port and jumper of one group, by name, from its
    port G1 through its units and the junctions G_1 to G_(n-1) to G2"""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for a, b, _ in subcircuit["wires"]:
        parent[root(a)] = root(b)
    networks = defaultdict(list)
    for wire in subcircuit["wires"]:
        networks[root(wire[0])].append(wire)

    start, end = f"{group}1", f"{group}2"
    if start not in subcircuit["ports"] or end not in subcircuit["ports"]:
        raise WiringError(f"no ports {start} and {end}")
    names = [start] + [f"{group}_{unit}" for unit in range(1, units)] + [end]
    used = set()
    node = start
    wiring = {}
    for name in names[:-1]:
        here = root(node)
        found = [(index, side) for index, device in enumerate(subcircuit["devices"]) if index not in used
                 for side in (0, 1) if root(device[side]) == here]
        if len(found) != 1:
            raise WiringError(f"{len(found)} unused devices on the net of {node} in group {group}")
        index, side = found[0]
        used.add(index)
        wiring[name] = effective(networks[here], node, subcircuit["devices"][index][side])
        node = subcircuit["devices"][index][1 - side]
    if root(node) != root(end):
        raise WiringError(f"group {group} does not end on {end} after {units} units")
    wiring[end] = effective(networks[root(end)], node, end)
    return wiring


# COMPARISONS

def fit_table(samples):
    """Each table key's value from (key, measured, known) samples of one width,
    as the mean of measured less known, with the largest deviation from it"""
    values = defaultdict(list)
    for key, measured, known in samples:
        values[key].append(measured - known)
    fitted = {}
    for key, found in values.items():
        mean = sum(found) / len(found)
        fitted[key] = (mean, max(abs(value - mean) for value in found), len(found))
    return fitted


def table_failure(w, key, value, mean, spread):
    """A table value too far from its extracted samples, which lie within
    spread of their mean"""
    if abs(value - mean) + spread > TABLE_OHMS:
        return f"{key} at w {w} is {value:.2f} against {mean:.3f} ±{spread:.3f}"
    return None


def segment_failure(w, length, excess):
    """A table that gives a segment more resistance than the card"""
    if excess > 0:
        return f"the table overstates the segment at w {w} l {length:g} by {100 * excess:.3f} %"
    return None


def limit_failure(what, name, most, limit):
    if most > limit:
        return f"{what} of {name} is {most:.4f}, over {limit}"
    return None


def segment_ohms(table, l):
    return table["slope"] * l + table["offset"]


def predicted_error(estimates, table, l):
    """The bench's figure from the estimates: (B per unit over A per unit - 1)
    in %, or a single group against a bare kit segment"""
    segment = segment_ohms(table, l)
    values = list(estimates.values())
    if len(values) == 1:
        return 100 * values[0] / segment
    if len(values) != 2:
        raise WiringError(f"the bench takes one or two groups, got {len(values)}")
    return 100 * (values[1] - values[0]) / segment


def worst(pairs):
    """The entry of the greatest value, the first of equals"""
    if not pairs:
        raise WiringError("nothing to compare")
    return max(pairs, key=lambda pair: pair[1])


# MAIN

def sweep():
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "gds").mkdir(parents=True)
    (WORK / "cells.txt").write_text(cell_list())
    cells = [line.split()[0] for line in cell_list().splitlines()]
    environment = {**os.environ, "WIRING_LIST": str(WORK / "cells.txt"), "WIRING_FOLDER": str(WORK / "gds")}
    text = run(magic_command() + [str(HERE / "wiring.tcl")], WORK / "build.log", environment)
    groups, items, widths, share = read_build_log(text, cells)
    run(["tclsh", str(HERE / "schematics.tcl"), str(WORK / "cells.txt"), str(WORK / "spice")], WORK / "spice.log")
    run(["tclsh", "benches/res_array/ratio.tcl", str(WORK / "cells.txt"), str(WORK / "ratio.sp")],
        WORK / "ratio.log")
    (WORK / "segment.sp").write_text(segment_deck(cell_name("1", WIDTHS[0])))
    (WORK / "wiring.toml").write_text(configuration(cells))
    # Arrays past the bound miss the ratio row, which makes the status 1.
    text = run(["signoff", "sim", str(WORK / "wiring.toml"), "ratio", "segment", "--corner", "ff", "-j", "2",
                "--out", str(WORK / "sim")], WORK / "sim.log", allowed=(0, 1))
    if "Not a sign-off." not in text:
        raise WiringError(f"signoff sim did not finish, {WORK / 'sim.log'}")
    return cells, groups, items, widths, share


def run_folder(bench):
    found = sorted((WORK / "sim").glob(f"**/{bench}/ff/run.log"))
    if len(found) != 1:
        raise WiringError(f"{len(found)} run logs of {bench} at ff under {WORK / 'sim'}")
    return found[0].parent


def compare(cells, groups, items, widths, share):
    failures = []
    ratio = run_folder("ratio")
    bench = read_figures((ratio / "run.log").read_text(errors="replace"), "error_pct")
    segments = read_figures((run_folder("segment") / "run.log").read_text(errors="replace"), None)
    extracted = read_subcircuits((ratio / "cells.spice").read_text(errors="replace"))

    # LEAST SEGMENT
    print("Least segment at ff, table against the kit's card")
    for w in WIDTHS:
        tag = w.replace(".", "p")
        excess = []
        for length in SEGMENT_LENGTHS:
            name = f"r_w{tag}_l{length:g}".replace(".", "p")
            if name not in segments:
                raise WiringError(f"segment run lacks {name}")
            excess.append((length, segment_ohms(widths[w], length) / segments[name] - 1))
        length, most = worst(excess)
        print(f"  w {w}: slope {widths[w]['slope']:g} offset {widths[w]['offset']:g}, "
              f"at most {100 * most:+.3f} % against the card (l {length:g})")
        failures.append(segment_failure(w, length, most))

    # WIRING BY ITEM AND GROUP
    samples = defaultdict(list)
    errors = []
    for (cell, group), values in groups.items():
        if cell not in extracted:
            raise WiringError(f"no extracted netlist of {cell}")
        measured = chain_wiring(extracted[cell], group, int(values["units"]))
        for name, ohms in measured.items():
            if (cell, name) not in items:
                raise WiringError(f"build log has no estimate of {name} in {cell}")
            key, _, known = items[(cell, name)]
            samples[f"{values['w']:.2f}"].append((key, ohms, known))
        per_unit = sum(measured.values()) / values["units"]
        errors.append((f"{cell} {group}", abs(values["estimate"] - per_unit)))
    print("Wiring at the first track level by width, table against the extraction (ohm)")
    for w in WIDTHS:
        fitted = fit_table(samples[w])
        entries = []
        for key in TERMS:
            if key not in fitted:
                failures.append(f"no port or jumper measures {key} at w {w}")
                continue
            mean, spread, count = fitted[key]
            entries.append(f"{key} {widths[w][key]:.2f}/{mean:.3f} (±{spread:.3f}, {count})")
            failures.append(table_failure(w, key, widths[w][key], mean, spread))
        print(f"  w {w}: {', '.join(entries)}")
    name, most = worst(errors)
    print(f"Estimate against the extraction, {len(errors)} groups: at most {most:.3f} ohm a unit off ({name})")
    failures.append(limit_failure("the estimate's distance from the extraction", name, most, GROUP_OHMS))

    # BENCH
    beyond = []
    held = 0
    for cell in cells:
        if cell not in bench:
            raise WiringError(f"the ratio bench prints nothing for {cell}")
        values = {group: value for (name, group), value in groups.items() if name == cell}
        estimates = {group: value["estimate"] for group, value in sorted(values.items())}
        w, l = next(iter(values.values()))["w"], next(iter(values.values()))["l"]
        predicted = predicted_error(estimates, widths[f"{w:.2f}"], l)
        beyond.append((cell, abs(bench[cell]) - abs(predicted)))
        spreads = [predicted_error({group: value[key] for group, value in sorted(values.items())},
                                   widths[f"{w:.2f}"], l) for key in ("estimate", "tapped")]
        held += max(abs(spread) for spread in spreads) <= 100 * share
    name, most = worst(beyond)
    print(f"Ratio bench at ff against the estimate, {len(cells)} cells: at most {most:+.4f} points "
          f"beyond it ({name}); {held} within the bound of {100 * share:g} %")
    failures.append(limit_failure("the bench beyond its estimate", name, most, BENCH_POINTS))
    return [failure for failure in failures if failure]


def main(arguments):
    parser = argparse.ArgumentParser(description="resistor array wiring against the generator's estimate")
    parser.add_argument("--reuse", action="store_true", help="compare the last sweep without running it")
    options = parser.parse_args(arguments)
    try:
        if options.reuse:
            cells = [line.split()[0] for line in cell_list().splitlines()]
            groups, items, widths, share = read_build_log((WORK / "build.log").read_text(), cells)
        else:
            cells, groups, items, widths, share = sweep()
        failures = compare(cells, groups, items, widths, share)
    except (WiringError, OSError) as error:
        print(f"resistor_wiring: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"resistor_wiring: FAIL: {failure}")
    print(f"resistor_wiring: {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
