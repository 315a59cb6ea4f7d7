import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "tsense"))

import resistor_tc  # noqa: E402
import sizing  # noqa: E402

LENGTH = json.loads((ROOT / "model" / "design.json").read_text())["ptat_length_um"]


def segment_lines(count, length=LENGTH):
    return "".join(f"XR{k} ptat{k} ptat{k - 1} VSS sky130_fd_pr__res_xhigh_po_0p69 L={length} mult=1 m=1\n"
                   for k in range(1, count + 1))


# SEGMENT LENGTH

def test_study_length_is_design_json():
    assert resistor_tc.LENGTH_UM == LENGTH


def test_design_length_is_read():
    assert resistor_tc.design_length('{"ptat_length_um": 20.01, "ptat_squares": 29}') == 20.01


@pytest.mark.parametrize("text", ('{"ptat_squares": 29}', '{"ptat_length_um": "20.01"}', '{"ptat_length_um": 0}',
                                  '{"ptat_length_um": -20.01}', '{"ptat_length_um": NaN}', '{"ptat_length_um": true}',
                                  '{"ptat_length_um": 20.01', '[20.01]'))
def test_missing_or_garbled_design_length_fails(text):
    with pytest.raises(SystemExit, match="ptat_length_um"):
        resistor_tc.design_length(text)


@pytest.mark.parametrize("replace", (resistor_tc.with_card_coefficient,
                                     lambda cells, corner: resistor_tc.with_card_segment(cells, "")))
@pytest.mark.parametrize("length", (19.32, round(LENGTH + 0.01, 2), round(LENGTH - 0.01, 2)))
def test_segments_of_another_length_fail(replace, length):
    cells = segment_lines(10).replace(f"L={LENGTH} ", f"L={length} ", 1)
    with pytest.raises(SystemExit, match=f"has l={length} against {LENGTH:g} um in design.json"):
        replace(cells, "tt")


def test_segment_length_not_a_number_fails():
    with pytest.raises(SystemExit, match="has l=20.0l, not a number"):
        resistor_tc.with_card_coefficient(segment_lines(10, "20.0l"), "tt")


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


# COPY OF THE KIT'S SEGMENT

KIT_MODELS = sizing.KIT_LIBRARY.parent / "continuous" / "models_resistors.spice"


@pytest.fixture(scope="module")
def segment():
    return resistor_tc.card_segment(KIT_MODELS.read_text())


def test_copy_is_renamed_and_carries_the_card(segment):
    assert ".subckt card_res_xhigh_po r0" in segment
    assert ".subckt card_res_xhigh_po_0p69 r0" in segment
    assert not re.search(r"^\.(subckt|ends)\s+sky130_fd_pr__res_xhigh_po\b", segment, re.M)
    assert "(temper-25)" in segment


@pytest.mark.parametrize("cut", ("subcircuit", "body", "model"))
def test_kit_text_of_another_form_fails(cut):
    text = KIT_MODELS.read_text()
    if cut == "subcircuit":
        text = text.replace("sky130_fd_pr__res_xhigh_po r0", "sky130_fd_pr__res_other r0")
    elif cut == "body":
        text = text.replace("rbody t1 t2 resbody r = {", "rbody t1 t2 r = {")
    else:
        text = text.replace(".model resbody r tc1 = {", ".model resbody r tc1 = -1e-3 {")
    with pytest.raises(SystemExit, match="res_xhigh_po"):
        resistor_tc.card_segment(text)


def test_ten_segments_take_the_copy(segment):
    text = resistor_tc.with_card_segment(segment_lines(10), segment)
    assert len(re.findall(r"^XR\d+ .* card_res_xhigh_po_0p69 ", text, re.M)) == 10
    assert "sky130_fd_pr__res_xhigh_po_0p69" not in text


@pytest.mark.parametrize("count", (9, 11, 0))
def test_other_segment_counts_fail_for_the_copy(segment, count):
    with pytest.raises(SystemExit, match=f"found {count} PTAT segments"):
        resistor_tc.with_card_segment(segment_lines(count), segment)


def segment_ohms(segment, device, corner, celsius):
    body = (f"{segment}\nV1 top1 0 0.05\nXR1 0 top1 0 {device} l={LENGTH}\n"
            f"V2 top2 0 0.05\nXR2 0 top2 0 {device} l={LENGTH}")
    values = sizing.Simulator().run(body, corner, celsius, "op\nprint i(V1) i(V2)")
    return [0.05 / abs(values[name]) for name in ("i(v1)", "i(v2)")]


def test_copy_follows_the_card_in_ngspice(segment):
    assert segment_ohms(segment, "card_res_xhigh_po_0p69", "tt", 45.0)[0] == pytest.approx(
        sizing.resistance(LENGTH, celsius=45.0, card=True), rel=5e-4)


def test_copy_draws_the_kit_mismatch(segment):
    # at 25 °C the card's factor is one, so a mismatch sample must give the copy
    # the kit's two segments, which differ from each other
    kit = segment_ohms(segment, "sky130_fd_pr__res_xhigh_po_0p69", "tt_mm", 25.0)
    copy = segment_ohms(segment, "card_res_xhigh_po_0p69", "tt_mm", 25.0)
    assert copy == pytest.approx(kit, rel=1e-9)
    assert abs(kit[0] / kit[1] - 1) > 1e-4


# RUN FOLDERS AND THE TRIM ROW

def test_deck_names_its_resistor_models():
    deck = f".include /nowhere/parameters_res_nom.spice\n.include {KIT_MODELS}\n.temp 37\n"
    assert resistor_tc.resistor_models(deck) == KIT_MODELS.read_text()


@pytest.mark.parametrize("deck", ("* no include\n", f".include {KIT_MODELS}\n.include {KIT_MODELS}\n",
                                  ".include /nowhere/models_resistors.spice\n"))
def test_deck_without_one_resistor_model_file_fails(deck):
    with pytest.raises(SystemExit, match="resistor model files"):
        resistor_tc.resistor_models(deck)


def test_trim_row_of_the_limits():
    assert resistor_tc.trim_samples(resistor_tc.LIMITS.read_text()) == (["tt", "ss", "ff"], 40)


def trim_row(samples='1', corners='["tt", "ss"]'):
    return f'[[spec]]\nname = "trim"\nfigure = "temp.trim_error_c"\ncorners = {corners}\nsamples = {samples}\n'


def test_one_sample_is_enough():
    assert resistor_tc.trim_samples(trim_row()) == (["tt", "ss"], 1)


@pytest.mark.parametrize("text", (trim_row(samples="0"), trim_row(samples='"40"'), trim_row(samples="true"),
                                  trim_row(samples="40.0"), trim_row(corners='["tt", "sf"]'), trim_row(corners="[]"),
                                  trim_row().replace('"trim"', '"slope"'), trim_row() + trim_row(),
                                  trim_row().replace("samples = 1\n", ""), "[[spec]\nname = trim"))
def test_garbled_trim_row_fails(text):
    with pytest.raises(SystemExit, match="resistor_tc: "):
        resistor_tc.trim_samples(text)


def make_samples(folder, corner, numbers):
    for number in numbers:
        (folder / f"{corner}_sample_{number}").mkdir()


def test_all_samples_are_found(tmp_path):
    make_samples(tmp_path, "ss", (1, 2, 3))
    make_samples(tmp_path, "tt", (4,))
    assert [path.name for path in resistor_tc.sample_folders(tmp_path, "ss", 3)] == ["ss_sample_1", "ss_sample_2", "ss_sample_3"]


@pytest.mark.parametrize("numbers", ((1, 2), (1, 2, 3, 4), (0, 1, 2), (1, 3, 4)))
def test_missing_or_extra_samples_fail(tmp_path, numbers):
    make_samples(tmp_path, "ss", numbers)
    with pytest.raises(SystemExit, match="samples at ss, expected 1 to 3"):
        resistor_tc.sample_folders(tmp_path, "ss", 3)


# WORST AND SPREAD

@pytest.mark.parametrize("errors, expected", (({1: -0.3, 2: 0.2}, (1, -0.3)), ({1: 0.2, 2: -0.3}, (2, -0.3)),
                                              ({1: 0.1, 2: 0.3}, (2, 0.3)), ({1: 0.3, 2: 0.1}, (1, 0.3)),
                                              ({2: 0.2, 1: -0.2}, (1, -0.2))))
def test_worst_sample(errors, expected):
    assert resistor_tc.worst_sample(errors) == expected


def test_worst_of_no_samples_fails():
    with pytest.raises(SystemExit, match="no sample errors"):
        resistor_tc.worst_sample({})


@pytest.mark.parametrize("samples, expected", (
    ([("tt", {1: 0.2, 2: 0.3}), ("ss", {1: -0.1, 2: 0.36})], ("ss", 2, 0.36)),
    ([("ss", {1: -0.1, 2: 0.36}), ("tt", {1: 0.2, 2: 0.3})], ("ss", 2, 0.36)),
    ([("tt", {1: -0.4, 2: 0.3}), ("ss", {1: 0.1, 2: 0.36})], ("tt", 1, -0.4)),
    ([("ss", {1: 0.1, 2: 0.36}), ("tt", {1: -0.4, 2: 0.3})], ("tt", 1, -0.4)),
    ([("tt", {3: 0.3}), ("ss", {1: -0.3})], ("tt", 3, 0.3))))
def test_worst_die_over_the_corners(samples, expected):
    assert resistor_tc.worst_die(samples) == expected


def test_worst_die_of_no_corners_fails():
    with pytest.raises(SystemExit, match="no corners"):
        resistor_tc.worst_die([])


@pytest.mark.parametrize("errors", ({1: 0.1, 2: -0.2}, {1: -0.2, 2: 0.1}))
def test_spread_takes_least_and_greatest(errors):
    assert resistor_tc.spread(errors) == "-0.200 to +0.100"


def test_spread_of_no_samples_fails():
    with pytest.raises(ValueError):
        resistor_tc.spread({})


# SAME DIE WITH EITHER RESISTOR

def points(vbe=0.6, vbe8=0.54, celsius=(24, 25, 26)):
    return [(float(t), vbe + 1e-3 * (25 - t), vbe8 + 1e-3 * (25 - t)) for t in celsius]


@pytest.mark.parametrize("shift, expected", (((2e-6, 1e-6), 2e-6), ((1e-6, 2e-6), 2e-6), ((-3e-6, 1e-6), 3e-6)))
def test_die_difference_takes_the_larger_output(shift, expected):
    copy = points(0.6 + shift[0], 0.54 + shift[1])
    assert resistor_tc.die_difference(points(), copy) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("celsius", ((24, 26), (24, 25, 25, 26)))
def test_die_difference_needs_one_point_at_tnom(celsius):
    with pytest.raises(SystemExit, match="points at 25 °C, expected one"):
        resistor_tc.die_difference(points(celsius=celsius), points())
    with pytest.raises(SystemExit, match="points at 25 °C, expected one"):
        resistor_tc.die_difference(points(), points(celsius=celsius))


def write_points(folder, rows):
    folder.mkdir()
    (folder / "temp.dat").write_text("* temperature, then VBE and VBE8 at it\n" + "".join(
        f"temperature = {t:.10e}\nv(vbe) = {vbe:.10e}\nv(vbe8) = {vbe8:.10e}\n" for t, vbe, vbe8 in rows))


@pytest.mark.parametrize("factor, fails", ((0.99, False), (1.01, True)))
def test_copy_rerun_holds_the_die(tmp_path, monkeypatch, factor, fails):
    write_points(tmp_path / "kit", points())
    write_points(tmp_path / "copy", points(0.6 + factor * resistor_tc.SAME_DIE_V))
    monkeypatch.setattr(resistor_tc, "kit_copy", lambda deck: None)
    monkeypatch.setattr(resistor_tc, "rerun", lambda source, name, replace: tmp_path / "copy")
    (tmp_path / "kit" / "run.sp").write_text("* deck\n")
    if fails:
        with pytest.raises(SystemExit, match="did not draw the kit's mismatch"):
            resistor_tc.copy_rerun(tmp_path / "kit", "copy")
    else:
        assert resistor_tc.copy_rerun(tmp_path / "kit", "copy") == tmp_path / "copy"
