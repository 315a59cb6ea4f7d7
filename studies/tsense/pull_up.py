import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from provenance import source_commit  # noqa: E402
import readout  # noqa: E402
import sizing  # noqa: E402

CORNER = "ff"
CELSIUS = sizing.HOT_C
VDD = sizing.VDD_HIGH
OUT = ROOT / "build" / "signoff" / "pull_up"
GATE = "v(xdut.ngate)"
PROBE = "@m.xdut.xm12.msky130_fd_pr__pfet_01v8[id]"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# signoff prints five digits, and the probed rerun of the same deck must
# agree with them
SAME_RUN = 1e-4


# OP BENCH

def op_figures(text):
    """The op bench's figures from the line that signoff sim printed at the corner."""
    lines = re.findall(rf"^op {CORNER} temp={CELSIUS:.1f} vdd={VDD:.1f}: (.*)$", text, re.M)
    if len(lines) != 1:
        raise SystemExit(f"pull_up: signoff sim printed {len(lines)} op lines at {CORNER}, {CELSIUS:g} °C "
                         f"and {VDD:g} V, expected one")
    figures = {}
    for item in lines[0].split(", "):
        name, _, value = item.partition("=")
        if not NUMBER.fullmatch(value) or name in figures:
            raise SystemExit(f"pull_up: op figure {item!r} does not parse")
        figures[name] = float(value)
    missing = {"idd_na", "branch_na"} - figures.keys()
    if missing:
        raise SystemExit(f"pull_up: the op line lacks {', '.join(sorted(missing))}")
    return figures


def probed_deck(deck):
    """The bench's deck with the NMOS gate and M12's drain current printed after its own figures."""
    if len(re.findall(r"^\.endc\s*$", deck, re.M)) != 1:
        raise SystemExit("pull_up: the op deck holds no single .endc line")
    return re.sub(r"^\.endc\s*$", f"print {GATE} {PROBE}\n.endc", deck, flags=re.M)


def probed_values(text):
    """The bench's figures, the NMOS gate and M12's drain current as the rerun printed them."""
    try:
        return readout.printed_values(text, ("idd_na", "branch_na", GATE, PROBE))
    except readout.ReadoutError as error:
        raise SystemExit(f"pull_up: the probed run: {error}") from None


def check_same_run(figures, values):
    """Refuses a probed rerun whose bench figures differ from signoff's run of the same deck."""
    for name in ("idd_na", "branch_na"):
        if abs(values[name] / figures[name] - 1) > SAME_RUN:
            raise SystemExit(f"pull_up: the probed run gives {name} {values[name]:.4f} against signoff's "
                             f"{figures[name]:.4f}, so it is not the bench's run")


def bench(out=OUT):
    """The op bench on the schematic at the corner, rerun with M12's current printed."""
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "op", "--schematic", "--corner", CORNER,
                           "--at", f"temp={CELSIUS:g}", "--at", f"vdd={VDD:g}", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    source = Path(out) / "spec" / "op" / f"{CORNER}_temp_{CELSIUS:.1f}_vdd_{VDD:.1f}"
    if done.returncode != 0 or not (source / "run.sp").is_file():
        raise SystemExit(f"pull_up: signoff sim left no op run:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    figures = op_figures(done.stdout)

    # the bench prints no device current, so its deck is run again with one
    folder = Path(out) / "probe"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    shutil.copy(source / "cells.spice", folder)
    (folder / "run.sp").write_text(probed_deck((source / "run.sp").read_text()))
    rerun = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                           env={**os.environ, "SPICE_USERINIT_DIR": str(Path(out) / "spice")})
    if rerun.returncode != 0 or sizing.FAILED.search(rerun.stdout + rerun.stderr):
        raise SystemExit(f"pull_up: ngspice failed in {folder}:\n{rerun.stdout[-1500:]}{rerun.stderr[-1500:]}")
    values = probed_values(rerun.stdout)
    check_same_run(figures, values)
    return {"ngate": values[GATE], "pull_up_a": abs(values[PROBE]), "idd_a": 1e-9 * values["idd_na"],
            "branch_a": 1e-9 * values["branch_na"]}


# SIZING SCRIPT

def sized(simulator):
    """M12 at the NMOS gate of model/sizing.py's open-loop core, which carries the typical resistor's current."""
    current = sizing.branch_at(json.loads(sizing.DESIGN.read_text())["branch_current_a"], CELSIUS)
    ngate = sizing.open_loop(simulator, current, CORNER, CELSIUS, VDD)["ngate"]
    return {"ngate": ngate, "pull_up_a": sizing.pull_up_current(simulator, CORNER, CELSIUS, VDD, ngate),
            "branch_a": current}


def report(commit, model, run, at_bench_gate):
    rows = (("model/sizing.py, M12 to M14 at the open-loop core's NMOS gate", model),
            ("op bench on the schematic", run))
    width = max(len(label) for label, _ in rows)
    lines = [f"pull_up: M12 at {CORNER}, {CELSIUS:g} °C and {VDD:.1f} V, at commit {commit}",
             f"{'source':<{width}}  {'NMOS gate (V)':>13}  {'M12 (nA)':>8}"]
    lines += [f"{label:<{width}}  {figures['ngate']:13.3f}  {1e9 * figures['pull_up_a']:8.1f}" for label, figures in rows]
    lines += [f"op bench: idd_na {1e9 * run['idd_a']:.1f} nA, of which M12 takes "
              f"{100 * run['pull_up_a'] / run['idd_a']:.1f} %, branch_na {1e9 * run['branch_a']:.1f} nA",
              f"open-loop core: {1e9 * model['branch_a']:.1f} nA a branch, NMOS gate "
              f"{1e3 * (model['ngate'] - run['ngate']):+.1f} mV and M12 "
              f"{100 * (model['pull_up_a'] / run['pull_up_a'] - 1):+.1f} % against the bench",
              f"M12 to M14 at the bench's NMOS gate: {1e9 * at_bench_gate:.2f} nA, "
              f"{100 * (at_bench_gate / run['pull_up_a'] - 1):+.2f} % against the bench"]
    return lines


def main():
    commit = source_commit(OUT)
    simulator = sizing.Simulator()
    model = sized(simulator)
    run = bench()
    at_bench_gate = sizing.pull_up_current(simulator, CORNER, CELSIUS, VDD, run["ngate"])
    print("\n".join(report(commit, model, run, at_bench_gate)))


if __name__ == "__main__":
    main()
