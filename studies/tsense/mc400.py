"""The temperature bench with 400 mismatch samples at each corner, on the extracted netlist.

Sign-off's trim, wide and offset rows draw 40 samples. This runs the same
bench through `signoff sim` with 400 fixed-seed samples (seeds 1 to 400) at
tt, ss and ff, reads each sample's figures, and writes doc/tsense_mc400.rst:
the worst trim and wide errors, the 3 sigma ΔVBE offset, every sample
outside a limit of the limits file, and the run time with the number of
cores. It is not part of CI.

    mc400.py                 runs the samples and writes the report
    mc400.py --report-only   rewrites the report from the runs in build/mc400
"""

import argparse
import csv
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from provenance import source_commit  # noqa: E402
from readout import ReadoutError, printed_values, signed_worst  # noqa: E402

CONFIGURATION = "signoff/tsense.toml"
SAMPLES = 400
FIGURES = ("slope_err_pct", "trim_error_c", "wide_error_c", "dvbe_mv")
WORK = ROOT / "build" / "mc400"
REPORT = ROOT / "doc" / "tsense_mc400.rst"


def limits_rows():
    """The limits file's rows on the temperature bench, by figure name, and the corners of its sampled rows.

    Where two rows hold one figure (trim, and trim_skew at the skewed corners
    without mismatch), the row with samples is the one that a mismatch run
    reads.
    """
    with open(ROOT / CONFIGURATION, "rb") as handle:
        configuration = tomllib.load(handle)
    with open(ROOT / configuration["include"], "rb") as handle:
        limits = tomllib.load(handle)
    names = [corner["name"] for corner in limits["corner"]]
    rows = {}
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench == "temp" and (figure not in rows or row.get("samples", 0) > rows[figure].get("samples", 0)):
            rows[figure] = row
    missing = [figure for figure in FIGURES if figure not in rows]
    if missing:
        raise ReadoutError(f"the limits file has no row on temp.{', temp.'.join(missing)}")
    sampled = [row for row in rows.values() if row.get("samples", 0)]
    if not sampled:
        raise ReadoutError("the limits file has no temperature row with mismatch samples")
    corners = [name for name in names if any(name in row.get("corners", names) for row in sampled)]
    return corners, rows


def simulate(corner, cores):
    """One corner's samples through signoff sim, with its run time in seconds."""
    out = WORK / corner
    command = ["signoff", "sim", CONFIGURATION, "temp", "--corner", corner,
               "--samples", str(SAMPLES), "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    start = time.monotonic()
    with open(WORK / f"{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise ReadoutError(f"{' '.join(command)} exited {result.returncode}; see {WORK / corner}.log")
    (WORK / f"{corner}.seconds").write_text(f"{seconds:.0f} {cores}\n")
    return seconds


def samples_of(corner):
    """Each sample's figures, read from its post-processing log, in seed order."""
    folder = WORK / corner / "spec" / "temp"
    figures = []
    for seed in range(1, SAMPLES + 1):
        log = folder / f"{corner}_sample_{seed}" / "post.log"
        deck = log.parent / "run.sp"
        if not log.is_file() or not deck.is_file():
            raise ReadoutError(f"{log.parent}: no post.log or run.sp")
        seeds = re.findall(r"^\.option seed=(\d+)\b", deck.read_text(), re.M)
        if seeds != [str(seed)]:
            raise ReadoutError(f"{deck}: seed {', '.join(seeds) or 'none'}, where sample {seed} runs on seed {seed}")
        figures.append(printed_values(log.read_text(), FIGURES))
    extra = [path for path in folder.glob(f"{corner}_sample_*")
             if not path.name.removeprefix(f"{corner}_sample_").isdigit()
             or not 1 <= int(path.name.removeprefix(f"{corner}_sample_")) <= SAMPLES]
    if extra:
        raise ReadoutError(f"{folder}: samples beyond 1 to {SAMPLES}: {extra[0].name}")
    return figures


def values_csv(corner):
    """Sign-off's own trim and wide values for each sample, for a cross-check."""
    path = WORK / corner / "spec" / "values.csv"
    if not path.is_file():
        raise ReadoutError(f"{path}: no such file")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            table[(record["row"], record["where"])] = float(record["value"])
    return table


def outside(row, value):
    return (("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def corner_summary(corner, figures, rows, table):
    """Worst errors, offset spread and every sample outside a limit at one corner."""
    for figure, row_name in (("trim_error_c", rows["trim_error_c"]["name"]),
                             ("wide_error_c", rows["wide_error_c"]["name"])):
        for seed, sample in enumerate(figures, 1):
            theirs = table.get((row_name, f"{corner} sample {seed}"))
            if theirs is None or abs(theirs - sample[figure]) > 1e-6 * max(1, abs(theirs)):
                raise ReadoutError(f"{corner} sample {seed}: {figure} {sample[figure]:g} in post.log, "
                                   f"{theirs} in values.csv")
    summary = {"corner": corner}
    for figure in ("trim_error_c", "wide_error_c", "slope_err_pct"):
        values = [sample[figure] for sample in figures]
        worst = signed_worst(values)
        summary[figure] = (worst, values.index(worst) + 1, min(values), max(values))
    offsets = [sample["dvbe_mv"] for sample in figures]
    summary["dvbe_mean"] = statistics.fmean(offsets)
    summary["dvbe_sigma"] = statistics.stdev(offsets)
    misses = []
    for seed, sample in enumerate(figures, 1):
        for figure in ("slope_err_pct", "trim_error_c", "wide_error_c"):
            if outside(rows[figure], sample[figure]):
                misses.append((seed, rows[figure]["name"], sample[figure], rows[figure]))
    summary["misses"] = misses
    return summary


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def report(summaries, rows, times, run):
    offset_row = rows["dvbe_mv"]
    sigma_limit = offset_row["max"]
    lines = [
        ".. Generated by studies/tsense/mc400.py (make mc400); do not edit.",
        "",
        f"Front end: {SAMPLES} mismatch samples",
        "===============================",
        "",
        f"The temperature bench on the extracted netlist with {SAMPLES} fixed-seed",
        f"mismatch samples (seeds 1 to {SAMPLES}) at each corner, where sign-off draws 40.",
        "Each sample's figures are read from its own post-processing log and",
        "checked against the values that signoff sim wrote for the same sample.",
        "",
        f"Run: {run}.",
        "",
        ".. list-table:: Run time",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - samples",
        "     - cores",
        "     - run time (min)",
    ]
    for corner, (seconds, cores) in times.items():
        lines += [f"   * - {corner}", f"     - {SAMPLES}", f"     - {cores}", f"     - {seconds / 60:.1f}"]
    lines += [
        "",
        "Results",
        "-------",
        "",
        f"Trim is the specification's row ({limit_text(rows['trim_error_c'])} °C over 25 to 45 °C),",
        f"wide its stretch row over 0 to 55 °C ({limit_text(rows['wide_error_c'])} °C), and the",
        f"offset the spread of VBE - VBE8 at 37 °C, whose row holds sigma to {sigma_limit:g} mV at tt",
        f"({offset_row['about']}).",
        "",
        f".. list-table:: Worst of {SAMPLES} samples at each corner",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - worst trim error (°C)",
        "     - worst wide error (°C)",
        "     - slope error range (%)",
        "     - mean VBE - VBE8 (mV)",
        "     - 3 sigma offset (mV)",
        "     - samples outside a limit",
    ]
    for summary in summaries:
        trim, wide, slope = summary["trim_error_c"], summary["wide_error_c"], summary["slope_err_pct"]
        lines += [
            f"   * - {summary['corner']}",
            f"     - {trim[0]:+.4f} (seed {trim[1]})",
            f"     - {wide[0]:+.4f} (seed {wide[1]})",
            f"     - {slope[2]:+.3f} to {slope[3]:+.3f}",
            f"     - {summary['dvbe_mean']:.3f}",
            f"     - {3 * summary['dvbe_sigma']:.3f}",
            f"     - {len({seed for seed, *_ in summary['misses']})}",
        ]
    misses = [(summary["corner"], *miss) for summary in summaries for miss in summary["misses"]]
    lines += ["", "Samples outside a limit", "-----------------------", ""]
    if misses:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - seed", "     - row",
                  "     - value", "     - limit"]
        for corner, seed, name, value, row in misses:
            stretch = " (stretch)" if row.get("stretch") else ""
            lines += [f"   * - {corner}", f"     - {seed}", f"     - {name}{stretch}",
                      f"     - {value:+.4g} {row['unit']}", f"     - {limit_text(row)}"]
    else:
        lines.append("None: every sample at every corner meets the slope, trim and wide rows.")
    tt = next((summary for summary in summaries if summary["corner"] == "tt"), None)
    if tt is not None:
        met = tt["dvbe_sigma"] <= sigma_limit
        lines += ["", f"The offset row at tt: sigma {tt['dvbe_sigma']:.4f} mV over {SAMPLES} samples against "
                  f"{sigma_limit:g} mV, {'met' if met else 'missed'}."]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--cores", type=int, default=os.cpu_count())
    options = parser.parse_args(arguments)
    try:
        corners, rows = limits_rows()
        WORK.mkdir(parents=True, exist_ok=True)
        if not options.report_only:
            (WORK / "run.txt").write_text(f"commit {source_commit(REPORT)}, {date.today().isoformat()}\n")
            for corner in corners:
                seconds = simulate(corner, options.cores)
                print(f"mc400: {corner}: {SAMPLES} samples in {seconds / 60:.1f} min on {options.cores} cores")
        run_file = WORK / "run.txt"
        if not run_file.is_file():
            raise ReadoutError(f"{run_file}: no such file; run mc400.py without --report-only first")
        times = {}
        for corner in corners:
            words = (WORK / f"{corner}.seconds").read_text().split() if (WORK / f"{corner}.seconds").is_file() else []
            if len(words) != 2:
                raise ReadoutError(f"{WORK / corner}.seconds: missing or garbled")
            times[corner] = (float(words[0]), int(words[1]))
        summaries = [corner_summary(corner, samples_of(corner), rows, values_csv(corner)) for corner in corners]
        run = (f"samples run by make mc400 at {run_file.read_text().strip()}; "
               f"this page written at commit {source_commit(REPORT)}")
        REPORT.write_text(report(summaries, rows, times, run))
    except (ReadoutError, OSError, KeyError, ValueError) as error:
        print(f"mc400: {error}", file=sys.stderr)
        return 1
    for summary in summaries:
        print(f"mc400: {summary['corner']}: trim {summary['trim_error_c'][0]:+.4f} °C, "
              f"wide {summary['wide_error_c'][0]:+.4f} °C, 3 sigma offset {3 * summary['dvbe_sigma']:.3f} mV, "
              f"{len(summary['misses'])} values outside a limit")
    print(f"mc400: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
