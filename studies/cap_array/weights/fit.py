import argparse
import math
import os
import random
import re
import shutil
import statistics
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "studies"))

import hand_check  # noqa: E402

# seed, arrays, w = l, dummies
TRAINING = ((1, 48, 20, 1), (3, 10, 10, 1), (4, 20, 20, 1), (7, 30, 20, 1), (9, 12, 10, 1),
            (2, 60, 4.5, 1), (8, 10, 27, 0), (10, 10, 20, 0), (11, 30, 20, 0), (5, 20, 11, 0))
VALIDATION = ((21, 30, 20, 1), (22, 20, 20, 0), (23, 15, 10, 1), (24, 10, 27, 0), (25, 10, 27, 1),
              (26, 20, 4.5, 1), (27, 15, 11, 0))
LIBRARY = ROOT / "cells" / "cap_array.txt"
WORK = ROOT / "build" / "cap_weights"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

SUFFIXES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


class WeightsError(Exception):
    pass


@dataclass(frozen=True)
class Array:
    name: str
    w: float
    l: float
    pattern: tuple
    dummies: int

    @property
    def groups(self):
        return sorted(set("".join(self.pattern)))

    @property
    def counts(self):
        letters = "".join(self.pattern)
        return {group: letters.count(group) for group in self.groups}

    def parameters(self):
        return (f"rows {len(self.pattern)} columns {len(self.pattern[0])} w {self.w:g} l {self.l:g} "
                f"pattern {{{' '.join(self.pattern)}}} dummies {self.dummies}")


@dataclass
class Build:
    sides: list
    counts: dict
    lengths: dict
    in_use: dict
    terms: dict
    accepted: bool


@dataclass
class Sample:
    array: str
    group: str
    w: float
    l: float
    units: int
    terms: dict
    capacitance: float


@dataclass
class Fit:
    weights: dict
    absent: set
    finger: float
    per_unit: dict
    residuals: np.ndarray


# ARRAYS

def draw(seed, count, w, dummies):
    """Random 2x2 to 4x4 patterns of A and B, two in five of them a sparse minority of A"""
    generator = random.Random(seed)
    arrays = []
    for index in range(count):
        rows = generator.randint(2, 4)
        columns = generator.randint(2, 4)
        while True:
            if generator.random() < 0.4:
                units = generator.sample(range(rows * columns), generator.randint(1, max(1, rows * columns // 3)))
                grid = [["B"] * columns for _ in range(rows)]
                for unit in units:
                    grid[unit // columns][unit % columns] = "A"
            else:
                grid = [[generator.choice("AB") for _ in range(columns)] for _ in range(rows)]
            letters = "".join("".join(row) for row in grid)
            if "A" in letters and "B" in letters:
                break
        pattern = tuple("".join(row) for row in grid)
        arrays.append(Array(f"r{seed}_{index:02d}", float(w), float(w), pattern, dummies))
    return arrays


LIBRARY_KEYS = {"generator", "rows", "columns", "w", "l", "pattern", "dummies", "ring"}


def read_library(text):
    """The capacitor arrays of a cell list with their guard ring, and the names of those without"""
    arrays = []
    ringless = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        tokens = re.findall(r"\{[^{}]*\}|[^\s{}]+", line)
        if re.sub(r"\s", "", "".join(tokens)) != re.sub(r"\s", "", line) or len(tokens) % 2 == 0:
            raise WeightsError(f"cell list line {number} does not parse: {line!r}")
        name, pairs = tokens[0], tokens[1:]
        values = dict(zip(pairs[::2], pairs[1::2]))
        if len(values) != len(pairs) // 2 or values.get("generator") != "cap_array":
            raise WeightsError(f"cell list line {number} is not one cap_array cell: {line!r}")
        unknown = sorted(set(values) - LIBRARY_KEYS)
        if unknown:
            raise WeightsError(f"cell list line {number}: unknown key {', '.join(unknown)}: {line!r}")
        if values.get("ring", "1") not in ("0", "1"):
            raise WeightsError(f"cell list line {number}: ring must be 0 or 1: {line!r}")

        # The weights hold a term for wire beside the guard ring, so arrays
        # without one stay out of the fit.
        if values.get("ring", "1") == "0":
            ringless.append(name)
            continue
        try:
            pattern = tuple(values["pattern"].strip("{}").split())
            array = Array(name, float(values["w"]), float(values["l"]), pattern, int(values.get("dummies", 1)))
        except (KeyError, ValueError) as error:
            raise WeightsError(f"cell list line {number}: {error}: {line!r}") from None
        if int(values["rows"]) != len(pattern) or {len(row) for row in pattern} != {int(values["columns"])}:
            raise WeightsError(f"cell list line {number}: pattern does not match rows and columns")
        arrays.append(array)
    if not arrays:
        raise WeightsError("the cell list holds no arrays")
    return arrays, ringless


# MAGIC

def magic_command():
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic"
    rcfile = rcfile / f"{os.environ.get('PDK', 'sky130A')}.magicrc"
    if not rcfile.is_file():
        raise WeightsError(f"no Magic startup file {rcfile}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run_magic(command, script, folder, array, log):
    environment = {**os.environ, "ARRAY_NAME": array.name, "ARRAY_PARAMETERS": array.parameters()}
    with open(log, "w") as handle:
        done = subprocess.run(command + [str(script)], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if done.returncode != 0 or "Error parsing" in text:
        tail = "\n".join(text.splitlines()[-5:])
        raise WeightsError(f"{script.name} failed on {array.name} (status {done.returncode}), {log}:\n{tail}")
    return text


def measure(command, array, folder):
    """Builds and extracts one array in folder; its plan and the capacitance on each group"""
    text = run_magic(command, HERE / "build.tcl", folder, array, folder / f"{array.name}.build.log")
    build = read_build_log(text, array)
    text = run_magic(command, HERE / "extract.tcl", folder, array, folder / f"{array.name}.extract.log")
    if f"weights: extracted {array.name}" not in text:
        raise WeightsError(f"extract.tcl never finished {array.name}")
    # Magic reports a short between two labelled nets and extracts on.
    if "shorted" in text:
        raise WeightsError(f"extraction of {array.name} shorts two nets, see {folder / array.name}.extract.log")
    return build, load_netlist(folder / f"{array.name}.spice", array)


def measure_all(arrays, folder, workers):
    """Results in the order of arrays; worker k takes every workers-th array from k in its own folder."""
    command = magic_command()
    shutil.rmtree(folder, ignore_errors=True)
    results = [None] * len(arrays)
    failed = threading.Event()

    def work(k):
        place = folder / f"worker{k}"
        place.mkdir(parents=True)
        for index in range(k, len(arrays), workers):
            if failed.is_set():
                return
            try:
                results[index] = measure(command, arrays[index], place)
            except BaseException:
                failed.set()
                raise

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, k) for k in range(min(workers, len(arrays)))]
        for future in futures:
            future.result()
    return results


# PARSING

def spice_value(text):
    """A SPICE number in fF"""
    match = NUMBER.match(text.lower())
    if not match:
        raise WeightsError(f"not a SPICE value: {text!r}")
    value = float(match[1]) * SUFFIXES[match[2]] if match[2] else float(match[1]) * 1e15
    if not math.isfinite(value):
        raise WeightsError(f"not a finite value: {text!r}")
    return value


def read_pairs(fields, line):
    if len(fields) % 2:
        raise WeightsError(f"odd list in build log line {line!r}")
    pairs = dict(zip(fields[::2], fields[1::2]))
    if len(pairs) != len(fields) // 2:
        raise WeightsError(f"repeated key in build log line {line!r}")
    return pairs


def read_numbers(fields, line):
    pairs = read_pairs(fields, line)
    try:
        numbers = {key: float(value) for key, value in pairs.items()}
    except ValueError:
        raise WeightsError(f"not a number in build log line {line!r}") from None
    if not all(map(math.isfinite, numbers.values())):
        raise WeightsError(f"not a finite number in build log line {line!r}")
    return numbers


def read_build_log(text, array):
    """The plan and routing terms that build.tcl printed for array"""
    found = {}
    terms = {}
    for line in text.splitlines():
        if not line.startswith("weights: "):
            continue
        fields = line.split()[1:]
        if not fields:
            raise WeightsError(f"empty build log line {line!r}")
        kind, rest = fields[0], fields[1:]
        if kind == "term" and rest:
            if rest[0] in terms:
                raise WeightsError(f"term {rest[0]} printed twice for {array.name}")
            terms[rest[0]] = read_numbers(rest[1:], line)
        elif kind in ("sides", "counts", "lengths", "in_use", "built") and kind not in found:
            found[kind] = (rest, line)
        elif kind == "decision" and rest in (["accepted"], ["refused"]) and kind not in found:
            found[kind] = (rest, line)
        else:
            raise WeightsError(f"unexpected build log line for {array.name}: {line!r}")

    missing = {"sides", "counts", "lengths", "in_use", "decision", "built"} - found.keys()
    if missing:
        raise WeightsError(f"build log of {array.name} lacks {sorted(missing)}")
    if found["built"][0] != [array.name]:
        raise WeightsError(f"build log of {array.name} reports {found['built'][1]!r}")
    sides = found["sides"][0]
    if sorted(sides) != array.groups:
        raise WeightsError(f"build log of {array.name} has sides {sides}, the pattern {array.groups}")
    counts = read_numbers(*found["counts"])
    if counts != array.counts:
        raise WeightsError(f"build log of {array.name} counts {counts}, the pattern {array.counts}")
    in_use = read_numbers(*found["in_use"])
    if set(terms) != set(in_use) or "finger" not in terms:
        raise WeightsError(f"build log of {array.name} has terms {sorted(terms)} for weights {sorted(in_use)}")
    lengths = read_numbers(*found["lengths"])
    for name, values in [("lengths", lengths), *terms.items()]:
        if set(values) != set(sides):
            raise WeightsError(f"build log of {array.name}: {name} covers {sorted(values)}, not {sorted(sides)}")
    return Build(sides, counts, lengths, in_use, terms, found["decision"][0] == ["accepted"])


def load_netlist(path, array):
    if not path.is_file():
        raise WeightsError(f"extraction left no netlist {path}")
    return read_netlist(path.read_text(), array)


def read_netlist(text, array):
    """Capacitance from each group's top plate into BOT in fF, every extracted capacitor between the two summed"""
    ports = None
    ended = False
    units = {group: 0 for group in array.groups}
    totals = {group: 0.0 for group in array.groups}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and ports is None:
            ports = fields[2:]
        elif head == ".ends" and ports is not None and not ended:
            ended = True
        elif head.startswith("x") and len(fields) == 6 and fields[3] == DEVICE and not ended:
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            try:
                same = abs(float(sizes["w"]) - array.w) < 1e-6 and abs(float(sizes["l"]) - array.l) < 1e-6
            except (KeyError, ValueError):
                raise WeightsError(f"{array.name}: unit without a size: {line!r}") from None
            if not same:
                raise WeightsError(f"{array.name}: unit of another size: {line!r}")
            if fields[1] in units:
                units[fields[1]] += 1
        elif head.startswith("c") and len(fields) == 4 and not ended:
            value = spice_value(fields[3])
            nets = set(fields[1:3])
            if "BOT" in nets:
                for net in nets & totals.keys():
                    totals[net] += value
        else:
            raise WeightsError(f"{array.name}: unexpected netlist line {line!r}")
    if ports is None or not ended:
        raise WeightsError(f"{array.name}: netlist holds no whole subcircuit")
    if not {*array.groups, "BOT", "VSS"} <= set(ports):
        raise WeightsError(f"{array.name}: netlist ports {ports} lack a group, BOT or VSS")
    if units != array.counts:
        raise WeightsError(f"{array.name}: netlist has units {units}, the pattern {array.counts}")
    if not all(value > 0 for value in totals.values()):
        raise WeightsError(f"{array.name}: no capacitance extracted on a group: {totals}")
    return totals


# FIT

def samples_of(array, build, totals):
    return [Sample(array.name, group, array.w, array.l, array.counts[group],
                   {key: values[group] for key, values in build.terms.items()}, totals[group])
            for group in build.sides]


def fit(samples):
    """Least squares of each group's capacitance into BOT on its units at each w and its routing terms.
    The weights come out in fF per um of wire, or of a unit's side for the edge terms; a term that
    never occurs gets no weight."""
    if not samples:
        raise WeightsError("nothing to fit")
    keys = list(samples[0].terms)
    if "finger" not in keys or any(set(sample.terms) != set(keys) for sample in samples):
        raise WeightsError("samples disagree on the routing terms, or have no finger")
    keys.remove("finger")
    keys.insert(0, "finger")
    widths = sorted({sample.w for sample in samples})
    matrix = np.array([[sample.units * (sample.w == width) for width in widths]
                       + [sample.terms[key] for key in keys] for sample in samples])
    measured = np.array([sample.capacitance for sample in samples])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(measured)):
        raise WeightsError("a term or capacitance is not finite")

    used = np.any(matrix != 0, axis=0)
    if not used[:len(widths) + 1].all():
        raise WeightsError("no units at some w, or no finger at all")
    solution, _, rank, _ = np.linalg.lstsq(matrix[:, used], measured, rcond=None)
    if rank < used.sum() or len(samples) <= used.sum():
        raise WeightsError(f"{used.sum()} unknowns from {len(samples)} samples of rank {rank}")
    coefficients = np.zeros(matrix.shape[1])
    coefficients[used] = solution

    finger = coefficients[len(widths)]
    if finger <= 0:
        raise WeightsError(f"bare finger fitted to {finger:.4f} fF/um")
    weights = {key: coefficients[len(widths) + k] for k, key in enumerate(keys)}
    absent = {key for k, key in enumerate(keys) if not used[len(widths) + k]}
    per_unit = dict(zip(widths, coefficients[:len(widths)]))
    return Fit(weights, absent, finger, per_unit, measured - matrix @ coefficients)


def worst(pairs):
    """The (name, value) of largest magnitude; the first of equals"""
    if not pairs:
        raise WeightsError("nothing to pick the worst of")
    best = None
    for name, value in pairs:
        if not math.isfinite(value):
            raise WeightsError(f"{name}: not a finite value")
        if best is None or abs(value) > abs(best[1]):
            best = (name, value)
    return best


def balance_errors(samples, predicted):
    """Model error on the per-unit difference between the groups of each array, in % of the kit unit"""
    by_array = {}
    for sample, model in zip(samples, predicted):
        by_array.setdefault(sample.array, {})[sample.group] = (sample.capacitance / sample.units,
                                                              model / sample.units, sample.w, sample.l)
    errors = []
    for array, groups in by_array.items():
        if len(groups) != 2:
            raise WeightsError(f"{array}: {len(groups)} groups in the fit")
        (first, second) = (groups[group] for group in sorted(groups))
        measured = second[0] - first[0]
        model = second[1] - first[1]
        errors.append((array, 100 * (measured - model) / kit_unit(first[2], first[3])))
    return errors


def ratio_error(array, totals):
    """Per-unit capacitance of the second group over the first, less 1, in %"""
    unit = kit_unit(array.w, array.l)
    first, second = array.groups
    return 100 * ((unit + totals[second] / array.counts[second]) / (unit + totals[first] / array.counts[first]) - 1)


def kit_unit(w, l):
    """One MiM unit by the kit's equations, in fF"""
    return hand_check.kit_capacitor(1, w, l) * 1e15


# REPORT

def format_weight(value, absent):
    if absent:
        return "0"
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def weights_block(fits):
    """fits by dummies, in the layout of cap_weights in pastrel/cap_balance.tcl"""
    lines = ["    variable cap_weights {"]
    for dummies in (1, 0):
        result = fits[dummies]
        pairs = [f"{key} {format_weight(value, key in result.absent)}" for key, value in result.weights.items()]
        rows = [" ".join(pairs[start:start + 5]) for start in range(0, len(pairs), 5)]
        lines.append(f"        {dummies} {{{rows[0]}")
        lines.extend(f"           {row}" for row in rows[1:])
        lines[-1] += "}"
    lines.append("    }")
    return "\n".join(lines)


def compare(fitted, in_use):
    """Weights that print differently from those the arrays were built with"""
    differences = []
    for key, value in fitted.weights.items():
        if key not in in_use:
            raise WeightsError(f"fitted weight {key} is not in the generator")
        printed = format_weight(value, key in fitted.absent)
        committed = format_weight(in_use[key], key in fitted.absent and in_use[key] == 0)
        if printed != committed:
            differences.append(f"{key} {printed} against {committed}")
    return differences


def same_weights(builds):
    in_use = builds[0].in_use
    if any(build.in_use != in_use for build in builds):
        raise WeightsError("arrays of one kind were built with different weights")
    return in_use


def train(workers):
    arrays = [array for seed, count, w, dummies in TRAINING for array in draw(seed, count, w, dummies)]
    library, ringless = read_library(LIBRARY.read_text())
    results = measure_all(arrays + library, WORK / "training", workers)
    print(f"cap_weights: {len(arrays)} drawn arrays and {len(library)} from {LIBRARY.relative_to(ROOT)}, "
          f"built and extracted")
    if ringless:
        print(f"cap_weights: left out of the fit, without a guard ring: {', '.join(ringless)}")
    arrays += library

    fits = {}
    summaries = []
    for dummies in (1, 0):
        chosen = [(array, result) for array, result in zip(arrays, results) if array.dummies == dummies]
        samples = [sample for array, (build, totals) in chosen for sample in samples_of(array, build, totals)]
        result = fit(samples)
        fits[dummies] = result
        predicted = np.array([sample.capacitance for sample in samples]) - result.residuals
        rms = math.sqrt(float(np.mean(result.residuals ** 2)))
        residual_name, residual = worst([(f"{sample.array} {sample.group}", value)
                                         for sample, value in zip(samples, result.residuals)])
        balance_name, balance = worst(balance_errors(samples, predicted))
        per_unit = ", ".join(f"{capacitance:.2f} fF at w {width:g}" for width, capacitance in result.per_unit.items())
        differences = compare(result, same_weights([build for _, (build, _) in chosen]))
        summaries.append(
            f"{'with' if dummies else 'without'} dummies: {len(chosen)} arrays, bare finger "
            f"{result.finger:.4f} fF/um, per unit {per_unit}\n"
            f"    rms {rms:.3f} fF, worst {residual:+.3f} fF ({residual_name}), "
            f"worst balance error {balance:+.3f} % of a unit ({balance_name})\n"
            f"    against the weights the arrays were routed with: "
            f"{'; '.join(differences) or 'the same to four decimals'}")
    print(weights_block(fits))
    print("\n".join(summaries))


def validate(workers):
    drawn = {(seed, w, dummies): draw(seed, count, w, dummies) for seed, count, w, dummies in VALIDATION}
    arrays = [array for group in drawn.values() for array in group]
    results = dict(zip(arrays, measure_all(arrays, WORK / "validation", workers)))
    print(f"validation on {len(arrays)} fresh arrays as the generator routes them, drawn past its refusals, "
          f"error of B per unit against A:")
    for (seed, w, dummies), group in drawn.items():
        accepted = []
        refused = []
        for array in group:
            build, totals = results[array]
            error = ratio_error(array, totals)
            first, second = (build.lengths[side] for side in array.groups)
            if build.accepted:
                accepted.append((array.name, error))
            else:
                refused.append(f"    {error:+.3f} %  {array.name} {{{' '.join(array.pattern)}}}  "
                               f"routing per unit {array.groups[0]} {first:.3f} {array.groups[1]} {second:.3f} fF")
        line = f"r{seed} w {w} dummies {dummies}: {len(accepted)} accepted"
        if accepted:
            name, value = worst(accepted)
            median = statistics.median(abs(error) for _, error in accepted)
            line += f", worst {value:+.3f} % ({name}), median {median:.3f} %"
        print(f"{line}; {len(refused)} refused by the generator")
        for entry in refused:
            print(entry)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=8)
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        train(options.workers)
        validate(options.workers)
    except WeightsError as error:
        print(f"cap_weights: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
