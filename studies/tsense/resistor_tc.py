import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "tsense"))

import calibrate  # noqa: E402
import figures  # noqa: E402
from provenance import source_commit  # noqa: E402
import sizing  # noqa: E402
from readout import Readout, ReadoutError, read_temperature_points  # noqa: E402

CORNERS = {"tt": (2000.0, 1.0), "ss": (2300.0, 1.125), "ff": (1700.0, 0.875)}  # sheet ohm, head factor
WORK = ROOT / "build" / "resistor_tc"
REPORT = ROOT / "doc" / "tsense_resistor_tc.rst"
LIMITS = ROOT / "signoff" / "tsense.limits.toml"
DESIGN = ROOT / "model" / "design.json"
SEGMENT = re.compile(r"^X(R\d+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_0p69 l=(\S+).*$", re.M | re.I)

# THE KIT'S SEGMENT
KIT_SEGMENT = re.compile(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends sky130_fd_pr__res_xhigh_po[ \t]*$", re.S | re.M)
KIT_BODY = re.compile(r"^(rbody t1 t2 resbody r = \{[^}]*?)\s*\}[ \t]*$", re.M)
KIT_BODY_MODEL = re.compile(r"^\.model resbody r tc1 = \{([^}]+)\} tc2 = (\S+) tnom = (\S+)[ \t]*$", re.M)
COPY = "card_res_xhigh_po"
CARD_TNOM_C = 25
# A sample on another die differs by millivolts, and the same die by about 10 nV.
SAME_DIE_V = 1e-6


def design_length(text):
    """The PTAT segment's length in um, as model/design.json gives it."""
    try:
        length = json.loads(text)["ptat_length_um"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"resistor_tc: {DESIGN.name} gives no ptat_length_um ({error!r})")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not math.isfinite(length) \
            or length <= 0:
        raise SystemExit(f"resistor_tc: {DESIGN.name} gives ptat_length_um {length!r}, not a length in um")
    return float(length)


LENGTH_UM = design_length(DESIGN.read_text())


def check_segments(cells):
    """Refuses a netlist without exactly ten PTAT segments, each of the design's length."""
    found = SEGMENT.findall(cells)
    if len(found) != 10:
        raise SystemExit(f"resistor_tc: found {len(found)} PTAT segments in the netlist, expected 10")
    for match in found:
        try:
            length = float(match[4])
        except ValueError:
            raise SystemExit(f"resistor_tc: segment {match[0]} has l={match[4]}, not a number") from None
        if length != LENGTH_UM:
            raise SystemExit(f"resistor_tc: segment {match[0]} has l={match[4]} against {LENGTH_UM:g} um "
                             f"in {DESIGN.name}")


def segment_ohm(length_um, corner):
    """One segment at 25 °C by the kit's equations, at a passive corner."""
    sheet, head_factor = CORNERS[corner]
    return sizing.resistance(length_um, sheet_ohm=sheet, head_factor=head_factor)


def with_card_coefficient(cells, corner):
    """The netlist with each kit segment replaced by a plain resistor that carries the card's body coefficient."""
    check_segments(cells)
    ohms = segment_ohm(LENGTH_UM, corner)
    text = SEGMENT.sub(lambda match: f"{match[1]} {match[2]} {match[3]} {ohms:.6g} card_resistor", cells)
    return text + f"\n.model card_resistor r tnom=25 tc1={sizing.BODY_TC1:.6g} tc2={sizing.BODY_TC2:.6g}\n"


def card_segment(models):
    """The kit's res_xhigh_po, renamed, with the card's body coefficient written into the body's expression.

    The coefficient goes through temper because ngspice drops the model's on a behavioural resistor. Every
    parameter line of the kit's stays, so a mismatch sample draws the same values with either resistor.
    """
    found = KIT_SEGMENT.search(models)
    if not found:
        raise SystemExit("resistor_tc: no sky130_fd_pr__res_xhigh_po subcircuit in the kit's resistor models")
    text = found[0]
    body = KIT_BODY.search(text)
    model = KIT_BODY_MODEL.search(text)
    if not body or not model:
        raise SystemExit("resistor_tc: the kit's res_xhigh_po has no body element or no body model of the expected form")
    tc1, tc2, tnom = model.groups()
    factor = f"*(1+({tc1})*(temper-{tnom})+({tc2})*(temper-{tnom})**2)"
    text = text[:body.start()] + body[1] + factor + "}" + text[body.end():]
    text = re.sub(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\b", f".subckt {COPY}", text, count=1, flags=re.M)
    text = re.sub(r"^\.ends sky130_fd_pr__res_xhigh_po\b", f".ends {COPY}", text, count=1, flags=re.M)
    return (f"{text}\n\n.subckt {COPY}_0p69 r0 r1 sub mult=1 l=1\nx0 r0 r1 sub {COPY} l=l w=0.69 mult=mult\n"
            f".ends {COPY}_0p69\n")


def with_card_segment(cells, segment):
    """The netlist with each kit segment replaced by the copy that carries the card's coefficient."""
    check_segments(cells)
    text = SEGMENT.sub(lambda match: re.sub("sky130_fd_pr__res_xhigh_po_0p69", f"{COPY}_0p69", match[0], flags=re.I),
                       cells)
    return f"{text}\n{segment}"


def resistor_models(deck):
    """The kit's resistor model file that a run deck includes."""
    paths = re.findall(r"^\.include\s+(\S*/models_resistors\.spice)\s*$", deck, re.M)
    if len(paths) != 1 or not Path(paths[0]).is_file():
        raise SystemExit(f"resistor_tc: the run deck includes {len(paths)} resistor model files, or one that is missing")
    return Path(paths[0]).read_text()


def trim_samples(limits):
    """The trim row's corners and its number of mismatch samples at each."""
    try:
        rows = [row for row in tomllib.loads(limits).get("spec", []) if row.get("name") == "trim"]
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"resistor_tc: {LIMITS.name} cannot be read: {error}")
    if len(rows) != 1:
        raise SystemExit(f"resistor_tc: {LIMITS.name} holds {len(rows)} trim rows, expected one")
    corners, samples = rows[0].get("corners"), rows[0].get("samples")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1:
        raise SystemExit(f"resistor_tc: the trim row's samples is {samples!r}, not a positive count")
    if not corners or not set(corners) <= set(CORNERS):
        raise SystemExit(f"resistor_tc: the trim row's corners {corners!r} are not among {', '.join(CORNERS)}")
    return corners, samples


def sample_folders(runs, corner, count):
    """The run folders of samples 1 to count at a corner, which must be all that signoff left there."""
    found = {folder.name for folder in runs.glob(f"{corner}_sample_*")}
    expected = {f"{corner}_sample_{number}" for number in range(1, count + 1)}
    if found != expected:
        raise SystemExit(f"resistor_tc: {runs} holds {len(found)} samples at {corner}, expected 1 to {count}")
    return [runs / f"{corner}_sample_{number}" for number in range(1, count + 1)]


def die_difference(kit_points, copy_points):
    """Largest output difference at the card's tnom, where the copy and the kit's segment agree."""
    def at_tnom(points):
        found = [(vbe, vbe8) for celsius, vbe, vbe8 in points if round(celsius, 6) == CARD_TNOM_C]
        if len(found) != 1:
            raise SystemExit(f"resistor_tc: a run holds {len(found)} points at {CARD_TNOM_C} °C, expected one")
        return found[0]
    return max(abs(kit - copy) for kit, copy in zip(at_tnom(kit_points), at_tnom(copy_points)))


def worst_sample(errors):
    """The sample of largest error magnitude and its signed error; the lowest number among equal magnitudes."""
    if not errors:
        raise SystemExit("resistor_tc: no sample errors to take the worst of")
    sample = max(sorted(errors), key=lambda number: abs(errors[number]))
    return sample, errors[sample]


def signoff_sim(bench, samples=0):
    out = ROOT / "build" / "signoff" / f"resistor_tc.{bench}"
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", bench, "--schematic", "--samples", str(samples),
                           "-j", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"resistor_tc: signoff sim {bench} failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return out


def rerun(source, name, replace):
    """Reruns a run folder that signoff left, with its netlist passed through replace."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for item in ("run.sp", "cells.spice"):
        shutil.copy(source / item, folder / item)
    (folder / "cells.spice").write_text(replace((folder / "cells.spice").read_text()))
    settings = source.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        raise SystemExit(f"resistor_tc: no .spiceinit in {settings}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(settings)})
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted", text, re.M):
        raise SystemExit(f"resistor_tc: ngspice failed in {folder}:\n{text[-800:]}")
    return folder


def plain(corner):
    return lambda cells: with_card_coefficient(cells, corner)


def nominal_rows(temp_runs, supply_runs, committed):
    rows = []
    folders = {corner: rerun(temp_runs / corner, f"temp_{corner}", plain(corner)) for corner in CORNERS}
    refit, _ = calibrate.fit(read_temperature_points(folders["tt"] / "temp.dat"))
    for corner in CORNERS:
        simulated = figures.temp(temp_runs / corner, committed)
        card = figures.temp(folders[corner], committed)
        card_refit = figures.temp(folders[corner], refit)
        shifts = []
        for celsius in (25, 37, 45):
            source = supply_runs / f"{corner}_temp_{celsius}"
            shifts.append((figures.supply(source, committed)["shift_c"],
                           figures.supply(rerun(source, f"supply_{corner}_{celsius}", plain(corner)), committed)["shift_c"]))
        rows.append((corner, simulated["trim_error_c"], card["trim_error_c"], card_refit["trim_error_c"],
                     simulated["slope_err_pct"], card["slope_err_pct"],
                     max(shift for shift, _ in shifts), max(shift for _, shift in shifts)))
    return rows


def kit_copy(deck):
    segment = card_segment(resistor_models(deck))
    return lambda cells: with_card_segment(cells, segment)


def copy_rerun(source, name):
    folder = rerun(source, name, kit_copy((source / "run.sp").read_text()))
    difference = die_difference(read_temperature_points(source / "temp.dat"), read_temperature_points(folder / "temp.dat"))
    if difference > SAME_DIE_V:
        raise SystemExit(f"resistor_tc: {folder} differs from {source} by {difference * 1e6:.3f} µV at "
                         f"{CARD_TNOM_C} °C, so the copy did not draw the kit's mismatch")
    return folder


def sample_rows(temp_runs, committed, corners, count):
    nominal = {corner: copy_rerun(temp_runs / corner, f"copy_{corner}") for corner in CORNERS}
    refit, _ = calibrate.fit(read_temperature_points(nominal["tt"] / "temp.dat"))

    rows = []
    for corner in corners:
        simulated, card, card_refit = {}, {}, {}
        for number, source in enumerate(sample_folders(temp_runs, corner, count), 1):
            folder = copy_rerun(source, f"copy_{corner}_sample_{number}")
            simulated[number] = figures.temp(source, committed)["trim_error_c"]
            card[number] = figures.temp(folder, committed)["trim_error_c"]
            card_refit[number] = figures.temp(folder, refit)["trim_error_c"]
        rows.append((corner, figures.temp(nominal[corner], committed)["trim_error_c"], simulated, card, card_refit))
        print(f"resistor_tc: {count} samples at {corner} rerun")
    return rows


def worst_die(samples):
    """The corner, sample and error of largest magnitude over every corner; the first corner among equals."""
    worst = None
    for corner, errors in samples:
        number, error = worst_sample(errors)
        if worst is None or abs(error) > abs(worst[2]):
            worst = (corner, number, error)
    if worst is None:
        raise SystemExit("resistor_tc: no corners to take the worst sample of")
    return worst


def spread(errors):
    return f"{min(errors.values()):+.3f} to {max(errors.values()):+.3f}"


def main():
    commit = source_commit(REPORT)
    committed = Readout.load()
    corners, count = trim_samples(LIMITS.read_text())
    temp_runs = signoff_sim("temp", count) / "spec" / "temp"
    supply_runs = signoff_sim("supply") / "spec" / "supply"
    try:
        rows = nominal_rows(temp_runs, supply_runs, committed)
        samples = sample_rows(temp_runs, committed, corners, count)
    except ReadoutError as error:
        raise SystemExit(f"resistor_tc: {error}")

    lines = [
        "Temperature coefficient of the PTAT resistor",
        "=============================================",
        "",
        "ngspice drops the body coefficient of res_xhigh_po, whose resistance is an",
        "expression of the voltage across it, and keeps only the heads' small one. The",
        "simulated PTAT string therefore changes by "
        f"{100 * (sizing.resistance(LENGTH_UM, celsius=45) / sizing.resistance(LENGTH_UM, celsius=25) - 1):+.3f} % "
        "from 25 to 45 °C, while the model card gives",
        f"{100 * (sizing.resistance(LENGTH_UM, celsius=45, card=True) / sizing.resistance(LENGTH_UM, celsius=25, card=True) - 1):+.2f} %"
        f" (tc1 {sizing.BODY_TC1:.3g}/K, tc2 {sizing.BODY_TC2:.2g}/K²). The nominal temp and supply",
        "benches were rerun with each segment replaced by a plain resistor of the same value",
        "at 25 °C that carries the card's coefficient, to see what silicon with that",
        "coefficient does to the rows. The branch current then rises faster with temperature, which",
        "bends VBE. ΔVBE depends mainly on the current ratio, and its slope moves by at most",
        f"{max(abs(row[5] - row[4]) for row in rows):.2f} points.",
        "",
        "The trim error is given with the committed batch coefficients, which were fitted",
        "on the simulated resistor, and with coefficients fitted again on the typical",
        "run with the card's coefficient, as production would fit them on silicon.",
        "",
        ".. list-table:: Rows at the nominal corners",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - trim error, simulated resistor (°C)",
        "     - trim error, card coefficient (°C)",
        "     - the same, coefficients refitted (°C)",
        "     - slope error, simulated / card (%)",
        "     - supply shift, simulated / card (°C)",
    ]
    for corner, trim, card, refit_trim, slope, card_slope, shift, card_shift in rows:
        lines += [f"   * - {corner}", f"     - {trim:+.3f}", f"     - {card:+.3f}", f"     - {refit_trim:+.3f}",
                  f"     - {slope:+.3f} / {card_slope:+.3f}", f"     - {shift:.3f} / {card_shift:.3f}"]
    lines += ["", "The specification's limits are ±1 °C for the trim error, ±3 % for the slope",
              "and 0.5 °C for the supply shift.", "",
              "Mismatch samples",
              "----------------",
              "",
              f"The trim row's {count} fixed-seed samples at each corner were rerun with the card's",
              "coefficient. A plain resistor draws no mismatch and shifts the draws of every",
              "device after it, so for the samples each segment is a copy of the kit's",
              "res_xhigh_po whose body expression carries the card's coefficient (the corner's",
              "own tc1). The copy draws the same values as the kit's segment, so sample n is",
              "the same die with either resistor, and every rerun must match its kit run within",
              f"{SAME_DIE_V * 1e6:g} µV at {CARD_TNOM_C} °C, where the coefficient is zero. The refitted coefficients",
              "come from the copy's typical run without mismatch.",
              "",
              f".. list-table:: Trim error over {count} samples (°C)",
              "   :header-rows: 1",
              "",
              "   * - corner",
              "     - copy, no mismatch",
              "     - simulated resistor",
              "     - card coefficient",
              "     - worst sample, card coefficient",
              "     - card coefficient, coefficients refitted"]
    for corner, nominal, simulated, card, card_refit in samples:
        number, worst = worst_sample(card)
        lines += [f"   * - {corner}", f"     - {nominal:+.3f}", f"     - {spread(simulated)}", f"     - {spread(card)}",
                  f"     - {worst:+.3f} (sample {number})", f"     - {spread(card_refit)}"]
    corner, number, worst = worst_die([(corner, card) for corner, _, _, card, _ in samples])
    lines += ["",
              f"The worst of the {count * len(samples)} samples with the card's coefficient is sample {number} at",
              f"{corner}, {worst:+.3f} °C.",
              "",
              f"Generated by studies/tsense/resistor_tc.py (make resistor-tc) at commit {commit.removesuffix('-dirty')},",
              "on a working tree with uncommitted edits," if commit.endswith("-dirty") else "on a clean working tree,",
              "from the schematic's runs that ``signoff sim --schematic`` left at tt, ss and ff,",
              f"with segments of {LENGTH_UM:g} µm from {DESIGN.relative_to(ROOT)}."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"resistor_tc: wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
