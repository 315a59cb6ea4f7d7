import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches" / "tsense")]

import figures  # noqa: E402
from readout import Readout, printed_values  # noqa: E402

OUT = ROOT / "build" / "signoff" / "ready_energy"
RUN = OUT / "spec" / "ready" / "tt_temp_37.0_vdd_1.8"


def integrated_deck(deck, start, end):
    """The ready deck with ngspice's own integral of VDD times its current over the window."""
    if len(re.findall(r"^\.endc\s*$", deck, re.M)) != 1:
        raise ValueError("the ready deck holds no single .endc line")
    lines = ["let power = v(vdd) * supply", f"meas tran energy_j integ power from={start:.10g} to={end:.10g}",
             "print energy_j"]
    return re.sub(r"^\.endc\s*$", "\n".join(lines) + "\n.endc", deck, flags=re.M)


def test_integrated_deck_adds_the_measure_once():
    deck = integrated_deck("* ready\n.control\ntran 1u 10u\n.endc\n.end\n", 1e-5, 4.52e-5)
    assert "meas tran energy_j integ power from=1e-05 to=4.52e-05\nprint energy_j\n.endc\n" in deck
    with pytest.raises(ValueError):
        integrated_deck("* ready\n.end\n", 1e-5, 2e-5)


def test_energy_agrees_with_ngspice_integral():
    # the post-processed energy against ngspice's own integral over the same window, at tt, 37 °C and 1.8 V
    shutil.rmtree(OUT, ignore_errors=True)
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "ready", "--corner", "tt", "--at", "temp=37",
                           "--at", "vdd=1.8", "-j", "1", "--out", str(OUT.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and (RUN / "ready_wave.dat").is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    result = figures.ready(RUN, Readout.load())
    record = figures.read_record(RUN / "ready.dat", figures.ZERO_FIELDS,
                                 head=("v(vbe)", "v(vbe8)", "v(xdut.rtop)", "segment"))
    start = record["en_rises"]
    end = start + 1e-6 * result["ready_us"]

    folder = OUT / "integrated"
    folder.mkdir()
    shutil.copy(RUN / "cells.spice", folder)
    (folder / "run.sp").write_text(integrated_deck((RUN / "run.sp").read_text(), start, end))
    rerun = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                           env={**os.environ, "SPICE_USERINIT_DIR": str(OUT / "spice")})
    assert rerun.returncode == 0, rerun.stdout[-2000:] + rerun.stderr[-2000:]
    integral = printed_values(rerun.stdout, ["energy_j"])["energy_j"]
    assert 20 < result["ready_us"] < 100
    assert 1e9 * integral == pytest.approx(result["energy_nj"], rel=0.02)
