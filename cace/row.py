"""Writes one CACE run's figures, in SI units, to CACE's data file.

ngspice calls it at the end of a CACE template, in the run's folder:

    row.py BENCH DATA NAME:SCALE ...

Each NAME is a figure that the bench printed (printed.txt) or that
benches/tsense/figures.py makes from the bench's data file; SCALE is the
value of the figure's unit in SI. A figure that is missing or not a finite
number writes no data file, so CACE fails the run.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "tsense"))

from readout import Readout, ReadoutError, printed_values  # noqa: E402
import figures  # noqa: E402


def figures_of(bench, names, folder):
    values = {}
    if bench in figures.BENCHES:
        values.update(figures.BENCHES[bench](folder, Readout.load()))
    wanted = [name for name in names if name not in values]
    if wanted:
        printed = folder / "printed.txt"
        if not printed.is_file():
            raise ReadoutError(f"{printed}: no such file, and {bench} makes no {', '.join(wanted)}")
        values.update(printed_values(printed.read_text(), wanted))
    return values


def main(arguments, folder=Path(".")):
    if len(arguments) < 3:
        print("usage: row.py BENCH DATA NAME:SCALE ...", file=sys.stderr)
        return 2
    bench, data, *pairs = arguments
    try:
        scales = {}
        for pair in pairs:
            name, separator, scale = pair.partition(":")
            if not separator or not name or name in scales:
                raise ReadoutError(f"'{pair}' is not a new NAME:SCALE")
            try:
                scales[name] = float(scale)
            except ValueError:
                raise ReadoutError(f"'{pair}' has no number for its scale") from None
        values = figures_of(bench, list(scales), folder)
        row = []
        for name, scale in scales.items():
            value = values[name] * scale
            if not math.isfinite(value):
                raise ReadoutError(f"{name} is {values[name]}")
            row.append(f"{value:.10g}")
    except ReadoutError as error:
        print(f"row: {error}", file=sys.stderr)
        return 1
    (folder / data).write_text(" ".join(row) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
