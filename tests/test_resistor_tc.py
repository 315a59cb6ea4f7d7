import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tsense"))

import resistor_tc  # noqa: E402
import sizing  # noqa: E402

LENGTH = 20.01


def segment_lines(count):
    return "".join(f"XR{k} ptat{k} ptat{k - 1} VSS sky130_fd_pr__res_xhigh_po_0p69 L={LENGTH} mult=1 m=1\n"
                   for k in range(1, count + 1))


def test_segment_at_tt_is_the_sizing_resistance():
    assert resistor_tc.segment_ohm(LENGTH, "tt") == pytest.approx(sizing.resistance(LENGTH, celsius=25.0), rel=1e-12)


def test_corners_follow_the_sheet_resistance():
    # the body dominates, so the corners stand about 15 % either side
    typical = resistor_tc.segment_ohm(LENGTH, "tt")
    assert resistor_tc.segment_ohm(LENGTH, "ss") / typical == pytest.approx(1.15, abs=0.002)
    assert resistor_tc.segment_ohm(LENGTH, "ff") / typical == pytest.approx(0.85, abs=0.002)


def test_ten_segments_are_replaced():
    text = resistor_tc.with_card_coefficient(".subckt tsense\n" + segment_lines(10) + ".ends\n", "tt")
    assert "sky130_fd_pr__res_xhigh_po" not in text
    assert text.count(" card_resistor\n") == 10
    assert ".model card_resistor r tnom=25" in text


@pytest.mark.parametrize("count", (9, 11, 0))
def test_other_segment_counts_fail(count):
    with pytest.raises(SystemExit, match=f"found {count} PTAT segments"):
        resistor_tc.with_card_coefficient(segment_lines(count), "tt")


def test_card_resistor_matches_the_card_in_ngspice(tmp_path):
    # a second simulation of the replacement: ngspice with the plain resistor
    # against the card's equation at 45 °C
    deck = resistor_tc.with_card_coefficient(segment_lines(10), "tt")
    line = [entry for entry in deck.splitlines() if entry.startswith("R1 ")][0]
    model = [entry for entry in deck.splitlines() if entry.startswith(".model")][0]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "card.sp").write_text(f"* card resistor\n.temp 45\nV1 ptat1 0 0.05\nV0 ptat0 0 0\n{line}\n{model}\n"
                                      ".control\nset numdgt=10\nop\nprint i(V1)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "card.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    current = [float(entry.split("=")[1]) for entry in done.stdout.splitlines() if entry.startswith("i(v1)")]
    assert current, done.stdout + done.stderr
    body_and_heads = sizing.resistance(LENGTH, celsius=45.0, card=True)
    # the replacement puts the card's coefficient on the heads as well, which are 0.3 % of the segment
    assert 0.05 / abs(current[0]) == pytest.approx(body_and_heads, rel=0.003)
