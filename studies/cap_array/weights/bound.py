import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import fit

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
WORK = ROOT / "build" / "cap_bound"
KIT_SMALLEST = 2

# The generator's own decision on each array, in tclsh without Magic
DECIDE = r"""
lappend auto_path [lindex $argv 0]
package require pastrel
while {[gets stdin line] >= 0} {
    lassign $line name parameters
    if {[catch {pastrel::cap_array_balanced [pastrel::cap_array_check $parameters]} message]} {
        puts "decision $name refused [string map {\n { }} $message]"
    } else {
        puts "decision $name accepted"
    }
}
puts "decision done"
"""

# Arrays of more units than this are searched only with a minority of up to
# MINORITY units, where the single and sparse groups lie.
WHOLE = 9
MINORITY = 3


class BoundError(Exception):
    pass


def patterns():
    """Every pattern of arrays of up to WHOLE units, one of each pair that swaps the letters, and the
    patterns of larger arrays with up to MINORITY units of A"""
    found = []
    for rows, columns in itertools.product((2, 3, 4), repeat=2):
        units = rows * columns
        if units <= WHOLE:
            chosen = []
            seen = set()
            for count in range(1, units):
                for subset in itertools.combinations(range(units), count):
                    if tuple(sorted(set(range(units)) - set(subset))) not in seen:
                        seen.add(subset)
                        chosen.append(subset)
        else:
            chosen = [subset for count in range(1, MINORITY + 1)
                      for subset in itertools.combinations(range(units), count)]
        for subset in chosen:
            grid = [["B"] * columns for _ in range(rows)]
            for unit in subset:
                grid[unit // columns][unit % columns] = "A"
            found.append(tuple("".join(row) for row in grid))
    return found


def read_decisions(text, names):
    """Accepted names and refusal messages from the decision script's output"""
    accepted = set()
    refused = {}
    done = False
    for line in text.splitlines():
        match = re.fullmatch(r"decision (\S+) (accepted|refused ?(.*))", line)
        if line == "decision done" and not done:
            done = True
        elif match and match[1] in names and match[1] not in accepted | refused.keys() and not done:
            if match[2] == "accepted":
                accepted.add(match[1])
            else:
                refused[match[1]] = match[3]
        else:
            raise BoundError(f"unexpected decision line {line!r}")
    if not done or accepted | refused.keys() != set(names):
        raise BoundError(f"decisions for {len(accepted) + len(refused)} of {len(names)} arrays")
    return accepted, refused


def decide(arrays):
    script = WORK / "decide.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(DECIDE)
    lines = "".join(f"{array.name} {{{array.parameters()}}}\n" for array in arrays)
    done = subprocess.run(["tclsh", str(script), str(ROOT)], input=lines, capture_output=True, text=True)
    if done.returncode != 0:
        raise BoundError(f"the decision script failed: {done.stderr.strip()}")
    return read_decisions(done.stdout, [array.name for array in arrays])


def report(results, count, size, dummies, shown):
    """Lines of the report; results are (array, error in %, routing gap in fF per unit)"""
    name, value = fit.worst([(" ".join(array.pattern), error) for array, error, _ in results])
    lines = [f"w = l = {size:g} um, dummies {dummies}: {count} patterns, {len(results)} measured, "
             f"worst {value:+.3f} % ({name})"]
    ranked = sorted(results, key=lambda result: -abs(result[1]))
    lines += [f"    {error:+.3f} %  {' '.join(array.pattern):22s} routing gap {gap:+.3f} fF per unit"
              for array, error, gap in ranked[:shown]]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--size", type=float, required=True)
    parser.add_argument("--dummies", type=int, choices=(0, 1), required=True)
    parser.add_argument("--pattern", action="append", help="rows bottom first, for example 'ABB BAB'")
    parser.add_argument("--unchecked", action="store_true",
                        help="measure the arrays that the generator refuses too, down to the kit's smallest unit")
    parser.add_argument("--shown", type=int, default=10)
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        chosen = [tuple(pattern.split()) for pattern in options.pattern] if options.pattern else patterns()
        arrays = [fit.Array(f"b{index:04d}", options.size, options.size, pattern, options.dummies)
                  for index, pattern in enumerate(chosen)]
        if options.unchecked:
            os.environ["ARRAY_SMALLEST"] = str(KIT_SMALLEST)
            kept = arrays
        else:
            accepted, refused = decide(arrays)
            kept = [array for array in arrays if array.name in accepted]
            print(f"the generator refuses {len(refused)} of {len(arrays)} arrays")
        if not kept:
            raise BoundError("no array to measure")
        results = fit.measure_all(kept, WORK / f"w{options.size:g}_d{options.dummies}", options.workers)
        errors = []
        for array, (build, totals) in zip(kept, results):
            first, second = (build.lengths[group] for group in array.groups)
            errors.append((array, fit.ratio_error(array, totals), second - first))
        print("\n".join(report(errors, len(arrays), options.size, options.dummies, options.shown)))
    except (BoundError, fit.WeightsError) as error:
        print(f"cap_bound: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
