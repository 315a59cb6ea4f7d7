import os
import re
import shutil
import subprocess
import sys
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
SEGMENT = re.compile(r"^X(R\d+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_0p69 l=(\S+).*$", re.M | re.I)


def segment_ohm(length_um, corner):
    """One segment at 25 °C by the kit's equations, at a passive corner."""
    sheet, head_factor = CORNERS[corner]
    return sizing.resistance(length_um, sheet_ohm=sheet, head_factor=head_factor)


def with_card_coefficient(cells, corner):
    """The netlist with each kit segment replaced by a plain resistor that carries the card's body coefficient."""
    def plain(match):
        ohms = segment_ohm(float(match[5]), corner)
        return f"{match[1]} {match[2]} {match[3]} {ohms:.6g} card_resistor"
    text, count = SEGMENT.subn(plain, cells)
    if count != 10:
        raise SystemExit(f"resistor_tc: found {count} PTAT segments in the netlist, expected 10")
    return text + f"\n.model card_resistor r tnom=25 tc1={sizing.BODY_TC1:.6g} tc2={sizing.BODY_TC2:.6g}\n"


def signoff_sim(bench):
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", bench, "--schematic", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"resistor_tc: signoff sim {bench} failed:\n{done.stdout[-800:]}{done.stderr[-800:]}")
    return ROOT / "build" / "signoff" / f"tsense.sim.{bench}"


def rerun(source, name):
    """Reruns a run folder that signoff left, with the card's coefficient on the PTAT string."""
    folder = WORK / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for item in ("run.sp", "cells.spice"):
        shutil.copy(source / item, folder / item)
    corner = name.split("_")[1]
    (folder / "cells.spice").write_text(with_card_coefficient((folder / "cells.spice").read_text(), corner))
    settings = source.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        raise SystemExit(f"resistor_tc: no .spiceinit in {settings}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(settings)})
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted", text, re.M):
        raise SystemExit(f"resistor_tc: ngspice failed in {folder}:\n{text[-800:]}")
    return folder


def main():
    committed = Readout.load()
    temp_runs = signoff_sim("temp") / "spec" / "temp"
    supply_runs = signoff_sim("supply") / "spec" / "supply"
    rows = []
    try:
        folders = {corner: rerun(temp_runs / corner, f"temp_{corner}") for corner in CORNERS}
        refit, _ = calibrate.fit(read_temperature_points(folders["tt"] / "temp.dat"))
        for corner in CORNERS:
            simulated = figures.temp(temp_runs / corner, committed)
            card = figures.temp(folders[corner], committed)
            card_refit = figures.temp(folders[corner], refit)
            shifts = []
            for celsius in (25, 37, 45):
                plain = figures.supply(supply_runs / f"{corner}_temp_{celsius}", committed)["shift_c"]
                coefficient = figures.supply(rerun(supply_runs / f"{corner}_temp_{celsius}", f"supply_{corner}_{celsius}"),
                                             committed)["shift_c"]
                shifts.append((plain, coefficient))
            rows.append((corner, simulated["trim_error_c"], card["trim_error_c"], card_refit["trim_error_c"],
                         simulated["slope_err_pct"], card["slope_err_pct"],
                         max(plain for plain, _ in shifts), max(coefficient for _, coefficient in shifts)))
    except ReadoutError as error:
        raise SystemExit(f"resistor_tc: {error}")

    commit = source_commit(REPORT)
    lines = [
        "Temperature coefficient of the PTAT resistor",
        "=============================================",
        "",
        "ngspice drops the body coefficient of res_xhigh_po, whose resistance is an",
        "expression of the voltage across it, and keeps only the heads' small one. The",
        "simulated PTAT string therefore changes by "
        f"{100 * (sizing.resistance(19.32, celsius=45) / sizing.resistance(19.32, celsius=25) - 1):+.3f} % from 25 to 45 °C, while the model card gives",
        f"{100 * (sizing.resistance(19.32, celsius=45, card=True) / sizing.resistance(19.32, celsius=25, card=True) - 1):+.2f} %"
        f" (tc1 {sizing.BODY_TC1:.3g}/K, tc2 {sizing.BODY_TC2:.2g}/K²). We reran the nominal temp and supply",
        "benches with each segment replaced by a plain resistor of the same value at 25 °C",
        "that carries the card's coefficient, to see what silicon with that coefficient",
        "does to the rows. The branch current then rises faster with temperature, which",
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
    lines += ["", "The limits are ±1 °C for the trim error, ±3 % for the slope and 0.5 °C for the",
              "supply shift. Mismatch samples were not rerun.", "",
              f"Generated by benches/tsense/resistor_tc.py (make resistor-tc) at commit {commit or 'unknown'},",
              "from the schematic's runs that ``signoff sim`` left at tt, ss and ff."]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"resistor_tc: wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
