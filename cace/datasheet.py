"""Writes doc/datasheet.md from a run of cace/tsense.yaml by CACE or by cace/runner.tcl.

Each row of the limits file is taken over its own corners, conditions and
samples, from the data files of the run. The supply current, greatest over
the corners, is held to sign-off's worst idd in report.json within 0.5 %,
and each row's worst is shown beside sign-off's. The runner gives no
verdicts, so a page from it shows none.

    datasheet.py RUNS --report REPORT --out doc/datasheet.md   the datasheet and its plots
    datasheet.py RUNS --report REPORT                          the supply current comparison only
    datasheet.py RUNS --report REPORT --against OTHER          and against another run's
"""

import argparse
import copy
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import generate  # noqa: E402
from generate import DatasheetError  # noqa: E402
from provenance import source_commit  # noqa: E402
from readout import Readout, ReadoutError, read_temperature_points, trimmed_errors  # noqa: E402

# figure held to sign-off's report, and how close
COMPARED_ROW = "idd"
COMPARED_TOLERANCE_PCT = 0.5

TYPICAL = {"corner": "tt", "sample": 0}

# what each kind of run leaves in its folder, and its name on the page
RUNNER_RECORD = "runner.yaml"
SOURCES = {"CACE": "CACE", "runner": "the Tcl runner"}


# THE RUN

def run_folder(runs):
    """The one run under RUNS."""
    found = sorted(path for path in Path(runs).glob("RUN_*") if path.is_dir())
    if len(found) != 1:
        raise DatasheetError(f"{runs}: {len(found)} runs, where the datasheet reads exactly one")
    return found[0]


def source_of(folder):
    """'CACE' for a run with CACE's summary.md, 'runner' for one with the runner's record."""
    cace = (folder / "summary.md").is_file()
    runner = (folder / RUNNER_RECORD).is_file()
    if cace == runner:
        found = "both summary.md and " if cace else "neither summary.md nor "
        raise DatasheetError(f"{folder}: {found}{RUNNER_RECORD}, so it is unknown which made the run")
    return "CACE" if cace else "runner"


def runner_record(folder):
    """The runner's own record of its run: tools and versions, and the runs of each parameter."""
    path = folder / RUNNER_RECORD
    try:
        record = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    keys = ("runner", "source", "runs", "tcl", "ngspice", "xschem", "magic")
    if not isinstance(record, dict) or any(key not in record for key in keys):
        raise DatasheetError(f"{path}: not the runner's record ({', '.join(keys)})")
    return record


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text}")
    return value


def records(folder, parameter, sheet):
    """(conditions, {figure: SI value}) for every run of an ngspice parameter."""
    tool = sheet["parameters"][parameter]["tool"]["ngspice"]
    variables = tool["variables"]
    stem = Path(tool["template"]).stem
    out = []
    for conditions_file in sorted((folder / "parameters" / parameter).glob("**/conditions.yaml")):
        run = conditions_file.parent
        index = run.name if not run.parent.name.startswith("run_") else run.parent.name
        data = run / f"{stem}_{int(index.removeprefix('run_'))}.data"
        if not data.is_file():
            raise DatasheetError(f"{run}: no data file {data.name}")
        rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
        if len(rows) != 1 or len(rows[0]) != len(variables):
            raise DatasheetError(f"{data}: not one row of {len(variables)} figures")
        conditions = yaml.safe_load(conditions_file.read_text())
        condition = {
            "corner": str(conditions["corner"]),
            "sample": int(number(conditions["sample"], conditions_file)),
            "temp": number(conditions["temperature"], conditions_file),
            "vdd": number(conditions["vdd"], conditions_file),
            "folder": run,
        }
        out.append((condition, {name: number(value, data) for name, value in zip(variables, rows[0])
                                if name is not None}))
    if not out:
        raise DatasheetError(f"{folder / 'parameters' / parameter}: no runs")
    return out


def layout_area(folder, parameter):
    """The area that CACE's Magic run printed for the top cell, in µm²."""
    log = folder / "parameters" / parameter / "magic_stdout.out"
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    found = re.findall(r"^microns:\s+([0-9.]+)\s*x\s*([0-9.]+)\s.*\s([0-9.]+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} 'microns:' lines, where one is expected")
    return number(found[0][2], log)


def cace_status(folder):
    """CACE's own verdict for each (row display, result) in the run's summary.md."""
    summary = folder / "summary.md"
    if not summary.is_file():
        raise DatasheetError(f"{summary}: no such file")
    status = {}
    for line in summary.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 10 and cells[0] not in ("Parameter",) and not cells[0].startswith(":"):
            status[(cells[0], cells[2])] = cells[9].split()[0]
    if not status:
        raise DatasheetError(f"{summary}: no result lines")
    return status


# ROWS

def selected(row, parameter_runs, nominal):
    """The runs that a row holds: its corners and conditions, and its samples or the run without."""
    temps = row["at"].get("temp", [nominal["temp"]])
    vdds = row["at"].get("vdd", [nominal["vdd"]])
    picked = []
    for condition, values in parameter_runs:
        if condition["corner"] not in row["corners"]:
            continue
        if not any(abs(condition["temp"] - temp) < 1e-9 for temp in temps):
            continue
        if not any(abs(condition["vdd"] - vdd) < 1e-9 for vdd in vdds):
            continue
        if row["samples"] and not 1 <= condition["sample"] <= row["samples"]:
            continue
        if not row["samples"] and condition["sample"] != 0:
            continue
        picked.append((condition, values))
    return picked


def margin(row, value):
    """Distance from a value to the nearer limit, positive when met."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def row_figures(row, runs, nominal, area):
    """least, typical, greatest and worst of a row, with the count of values behind them."""
    scale = generate.UNITS[row["unit"]][1]
    if row["bench"] == "tsense":
        return {"least": area, "typical": area, "greatest": area, "worst": area, "count": 1,
                "where": "the bounding box of tsense"}
    picked = selected(row, runs, nominal)
    expected = len(row["corners"]) * max(row["samples"], 1) * math.prod(len(v) for v in row["at"].values())
    if len(picked) != expected:
        raise DatasheetError(f"row {row['name']}: {len(picked)} runs, where its conditions give {expected}")
    if row["statistic"] == "sigma":
        values = []
        for corner in row["corners"]:
            drawn = [v[row["figure"]] / scale for c, v in picked if c["corner"] == corner]
            values.append((f"{corner}, sigma of {len(drawn)} samples", statistics.stdev(drawn)))
        typical = values[0][1] if len(values) == 1 else None
    else:
        values = [(where_of(c, row), v[row["figure"]] / scale) for c, v in picked]
        typical_runs = [v[row["figure"]] / scale for c, v in runs
                        if c["corner"] == TYPICAL["corner"] and c["sample"] == 0
                        and abs(c["temp"] - nominal["temp"]) < 1e-9 and abs(c["vdd"] - nominal["vdd"]) < 1e-9]
        typical = typical_runs[0] if len(typical_runs) == 1 else (values[0][1] if len(values) == 1 else None)
    worst_where, worst = min(values, key=lambda pair: margin(row, pair[1]))
    return {"least": min(v for _, v in values), "greatest": max(v for _, v in values),
            "typical": typical, "worst": worst, "where": worst_where, "count": len(values)}


def where_of(condition, row):
    words = [condition["corner"]]
    if condition["sample"]:
        words.append(f"sample {condition['sample']}")
    if "temp" in row["at"]:
        words.append(f"{condition['temp']:g} °C")
    if "vdd" in row["at"]:
        words.append(f"{condition['vdd']:g} V")
    return " ".join(words)


def signoff_report(report):
    """Sign-off's figures, each the worst of its row, and its verdict."""
    try:
        content = json.loads(Path(report).read_text())
        figures, verdict = content["figures"], content["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: no figures or verdict ({error})") from None
    if not isinstance(figures, dict) or not isinstance(verdict, str):
        raise DatasheetError(f"{report}: figures or verdict garbled")
    return figures, verdict


def compare(figures, rows, report, source="CACE"):
    """The compared row's worst here against sign-off's, within the tolerance."""
    row = next((r for r in rows if r["name"] == COMPARED_ROW), None)
    key = f"spec.{COMPARED_ROW}"
    if row is None or key not in figures:
        raise DatasheetError(f"no row {COMPARED_ROW} here, or no {key} in {report}")
    return within(row["figures"]["worst"], number(figures[key], report), row["unit"],
                  f"from {SOURCES[source]}", f"in {report}")


def within(ours, theirs, unit, ours_from, theirs_from):
    """(met, line, difference in %) of one figure against another."""
    if theirs == 0:
        raise DatasheetError(f"{COMPARED_ROW} {theirs_from} is zero")
    difference = 100 * (ours / theirs - 1)
    line = (f"{COMPARED_ROW}: {ours:.6g} {unit} {ours_from}, {theirs:.6g} {unit} {theirs_from}, "
            f"{difference:+.4f} % (within ±{COMPARED_TOLERANCE_PCT:g} %)")
    return abs(difference) <= COMPARED_TOLERANCE_PCT, line, difference


# PLOTS

def temperature_runs(runs, corner):
    """(sample, points) of each temp run at a corner, sample 0 first."""
    out = []
    for condition, _ in runs:
        if condition["corner"] == corner:
            out.append((condition["sample"], read_temperature_points(condition["folder"] / "temp.dat")))
    return sorted(out, key=lambda pair: pair[0])


def plots(temp_runs, corners, folder, readout):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []

    figure, axes = pyplot.subplots(1, len(corners), figsize=(3.2 * len(corners), 2.8), sharey=True, dpi=100)
    for axis, corner in zip(axes, corners):
        for sample, points in temperature_runs(temp_runs, corner):
            errors = trimmed_errors(readout, points)
            axis.plot([t for t, _ in errors], [e for _, e in errors],
                      color="black" if sample == 0 else "tab:blue",
                      linewidth=1.4 if sample == 0 else 0.5, alpha=1 if sample == 0 else 0.5, zorder=3 if sample == 0 else 2)
        axis.axhspan(-1, 1, color="tab:green", alpha=0.08)
        axis.axvspan(25, 45, color="grey", alpha=0.08)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (°C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("error after trim (°C)", fontsize=8)
    figure.tight_layout()
    path = folder / "trim_error.png"
    figure.savefig(path)
    pyplot.close(figure)
    written.append(path)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    for corner in corners:
        nominal = [points for sample, points in temperature_runs(temp_runs, corner) if sample == 0]
        if len(nominal) != 1:
            raise DatasheetError(f"temp at {corner}: {len(nominal)} runs without mismatch")
        points = nominal[0]
        left.plot([t for t, _, _ in points], [1e3 * vbe for _, vbe, _ in points], label=corner, linewidth=1)
        right.plot([t for t, _, _ in points], [1e3 * (vbe - vbe8) for _, vbe, vbe8 in points], label=corner, linewidth=1)
    for axis, label in ((left, "VBE (mV)"), (right, "VBE - VBE8 (mV)")):
        axis.set_xlabel("temperature (°C)", fontsize=8)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    path = folder / "vbe.png"
    figure.savefig(path)
    pyplot.close(figure)
    written.append(path)
    return written


# DOCUMENT

def fmt(value):
    if value is None:
        return "–"
    return f"{value:.5g}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"≥ {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def conditions_text(row, corners):
    if row["bench"] == "tsense":
        return "layout"
    words = [", ".join(row["corners"]) if row["corners"] != list(corners) else "all corners"]
    for key, values in row["at"].items():
        unit = "°C" if key == "temp" else "V"
        words.append(f"{', '.join(f'{v:g}' for v in values)} {unit}")
    if row["samples"]:
        words.append(f"{row['samples']} samples" + (" (sigma)" if row["statistic"] else ""))
    return "; ".join(words)


def run_rows(source, folder, commit):
    """The page's lines on the run: what made it, at which commit, with which tools."""
    if source == "CACE":
        version = subprocess.run([sys.executable, "-m", "pip", "show", "cace"], capture_output=True, text=True).stdout
        found = re.search(r"^Version: (\S+)", version, re.M)
        return [f"| made by | CACE {found.group(1) if found else '(version unknown)'} |",
                f"| CACE run | {folder.name} |",
                f"| commit | {commit} |",
                "| netlist | pex: Magic's extraction of build/gds/tsense.gds with capacitance (CACE's own) |"]
    record = runner_record(folder)
    return [f"| made by | the Tcl runner {record['runner']} (Tcl {record['tcl']}, {record['ngspice']}, "
            f"{record['xschem']}, Magic {record['magic']}) |",
            f"| runner run | {folder.name} |",
            f"| commit | {commit} |",
            f"| netlist | {record['source']}: Magic's extraction of build/gds/tsense.gds with capacitance, "
            "by the runner as CACE extracts it |"]


def document(sheet, rows, corners, folder, source, comparison, figures, verdict, report, plots_written,
             plot_corners, out, commit):
    made = ("one CACE run on the layout's extracted netlist." if source == "CACE" else
            "one run of the Tcl runner cace/runner.tcl on the layout's extracted netlist. The runner "
            "runs CACE's templates through xschem and ngspice without CACE, and it gives no verdicts, "
            "so the verdict column reads none.")
    lines = [
        f"<!-- Generated by cace/datasheet.py from a run of cace/tsense.yaml by {SOURCES[source]} "
        "(make datasheet); do not edit. -->",
        "",
        "# tsense datasheet",
        "",
        "The ΔVBE temperature front end: a 1:8 pnp_05v5 pair biased by a PTAT core,",
        "whose VBE and VBE8 go to an external ADC. This page is generated from",
        made,
        "",
        "| run | |",
        "|---|---|",
        *run_rows(source, folder, commit),
        "| models | sky130A, the corners of the limits file (build/cace/corners.lib) |",
        f"| sign-off compared | {report}, verdict {verdict} |",
        "",
        "## Ports",
        "",
        "| port | direction | type | description |",
        "|---|---|---|---|",
    ]
    for name, pin in sheet["pins"].items():
        lines.append(f"| {name} | {pin['direction']} | {pin['type']} | {pin['description']} |")
    lines += [
        "",
        "## Specification",
        "",
        "Each row holds over its own corners, conditions and samples, as the limits",
        "file gives them. Typical is the run at tt without mismatch, at 37 °C and",
        "1.8 V where the row has it. Margin is the worst value's distance to the",
        "nearer limit. Sign-off's worst is the row's figure in report.json, from its",
        "own extraction. The verdict is CACE's own. A CACE parameter holds only rows",
        "of the same corners, conditions and samples, so CACE judges each row over",
        "its own runs, and over the run without mismatch too where the row takes",
        "samples. The status is this page's comparison of the worst value with the limit.",
        "",
        "| row | conditions | minimum | typical | maximum | unit | limit | worst | margin | sign-off's worst | verdict | status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        f = row["figures"]
        theirs = figures.get(f"spec.{row['name']}")
        met = margin(row, f["worst"]) >= 0
        state = ("met" if met else "missed") + (" (stretch)" if row["stretch"] else "")
        lines.append(
            f"| {row['name']}: {row['about']} | {conditions_text(row, corners)} | {fmt(f['least'])} | "
            f"{fmt(f['typical'])} | {fmt(f['greatest'])} | {row['unit']} | {limit_text(row)} | "
            f"{fmt(f['worst'])} ({f['where']}) | {fmt(margin(row, f['worst']))} | "
            f"{fmt(theirs) if theirs is not None else 'not in report'} | {row['verdict']} | {state} |")
    ok, line, _ = comparison
    lines += [
        "",
        "## Against sign-off",
        "",
        f"The supply current, greatest over the corners, against sign-off's worst: {line}. "
        + ("Met." if ok else "Not met."),
        "",
        "## Plots",
        "",
        f"Reading error after the one-point trim at 37 °C, at {', '.join(plot_corners)}: the run",
        "without mismatch in black and the mismatch samples in blue. The band is the",
        "±1 °C of the trim row, and the grey span the 25 to 45 °C that it covers.",
        "",
        f"![reading error after trim]({plots_written[0].relative_to(out.parent)})",
        "",
        "VBE and VBE - VBE8 of the runs without mismatch.",
        "",
        f"![VBE and VBE - VBE8]({plots_written[1].relative_to(out.parent)})",
        "",
    ]
    return "\n".join(lines)


def build(runs, report, out=None, plot_folder=None, against=None):
    sheet = yaml.safe_load((ROOT / generate.DATASHEET).read_text())
    configuration = generate.load_toml(ROOT / generate.CONFIGURATION)
    limits = generate.load_toml(ROOT / configuration["include"])
    rows = generate.all_rows(limits, configuration)
    corners = generate.corner_table(limits)
    nominal = next(iter(corners.values()))
    _, parameters = generate.datasheet(limits, configuration)
    folder = run_folder(runs)
    source = source_of(folder)
    figures, verdict = signoff_report(report)
    names = {}
    for name, parameter in parameters.items():
        for row in parameter["rows"]:
            names[row["name"]] = name
    selected_rows = rows if out else [row for row in rows if row["name"] == COMPARED_ROW]
    cache = read_rows(folder, sheet, selected_rows, names, nominal)
    comparisons = [compare(figures, selected_rows, report, source)]
    if against:
        other = run_folder(against)
        other_source = source_of(other)
        compared = copy.deepcopy([row for row in rows if row["name"] == COMPARED_ROW])
        read_rows(other, sheet, compared, names, nominal)
        ours = next(row for row in selected_rows if row["name"] == COMPARED_ROW)
        comparisons.append(within(ours["figures"]["worst"], compared[0]["figures"]["worst"], ours["unit"],
                                  f"from {SOURCES[source]}", f"from {SOURCES[other_source]} ({other})"))
    if not out:
        return source, comparisons, None
    status = cace_status(folder) if source == "CACE" else None
    for row in rows:
        spec_name = row["figure"] + ("_sigma" if row["statistic"] == "sigma" else "")
        result = "area" if row["bench"] == "tsense" else spec_name
        key = (row["name"], result)
        if status is None:
            row["verdict"] = "none"
        elif key in status:
            row["verdict"] = status[key]
        else:
            raise DatasheetError(f"{folder / 'summary.md'}: no verdict for row {row['name']}")
    temp_parameter = names.get("trim")
    if temp_parameter is None:
        raise DatasheetError("no trim row, so no temperature plots")
    readout = Readout.load()
    plot_corners = parameters[temp_parameter]["corners"]
    # the commit is read before the page's own plots are rewritten, which would mark it dirty
    commit = source_commit(out)
    written = plots(cache[temp_parameter], plot_corners, plot_folder, readout)
    text = document(sheet, rows, corners, folder, source, comparisons[0], figures, verdict, report, written,
                    plot_corners, out, commit)
    return source, comparisons, text


def read_rows(folder, sheet, rows, names, nominal):
    """Each row's figures from the run in folder, reading each parameter once."""
    cache = {}
    for row in rows:
        name = names[row["name"]]
        if name not in cache:
            if name not in sheet["parameters"]:
                raise DatasheetError(f"{generate.DATASHEET} has no parameter {name}")
            cache[name] = (layout_area(folder, name) if row["bench"] == "tsense"
                           else records(folder, name, sheet))
        area = cache[name] if row["bench"] == "tsense" else None
        runs_of = cache[name] if row["bench"] != "tsense" else []
        row["figures"] = row_figures(row, runs_of, nominal, area)
        row["parameter"] = name
    return cache


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("--report", required=True)
    parser.add_argument("--out")
    parser.add_argument("--against")
    options = parser.parse_args(arguments)
    out = Path(options.out) if options.out else None
    try:
        source, comparisons, text = build(options.runs, options.report, out,
                                          out.parent / "datasheet" if out else None, options.against)
    except (DatasheetError, ReadoutError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: read a run made by {SOURCES[source]}" + (", which gives no verdicts" if source == "runner" else ""))
    for ok, line, _ in comparisons:
        print(f"datasheet: {line}: {'PASS' if ok else 'FAIL'}")
    if out:
        out.write_text(text)
        print(f"datasheet: wrote {out} from the run of {SOURCES[source]}")
    return 0 if all(ok for ok, _, _ in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
