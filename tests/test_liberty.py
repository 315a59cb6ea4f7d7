import math
import subprocess
from pathlib import Path

import pytest

import liberty
from liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = {"EN": {"rise": 39.5e-15, "fall": 39.0e-15}, "VBE": 6.53e-12, "VBE8": 6.37e-12}
HAND = {"oxide": 20e-15, "overlap": 0.6e-15, "wiring": 26e-15, "total": 46.6e-15}
FITTED = {"VBE": 6.50e-12, "VBE8": 6.34e-12}
CHARGE = {"q_live": 0.0, "q_off": -0.0702, "q_zero": -0.0700, "q_on": 0.0010, "vbe_live": 0.6195,
          "vbe8_live": 0.5652, "vbe_zero": 1e-9, "en_b_off": 1.8, "en_b_on": 1e-6}


def case_lines(name="liberty_inverter.spice"):
    return liberty.subcircuit((CASES / name).read_text())


# HAND FIGURE

def test_hand_figure_of_an_inverter_and_a_pull_up():
    lines = case_lines()
    hand = liberty.hand_capacitance(liberty.gated_devices(lines, "EN"), liberty.wiring(lines, "EN"))
    # Oxide 8.1634 fF/µm² over 1.34 µm² of pfet and 8.3248 fF/µm² over 0.25 µm² of nfet, overlaps on
    # 1 + 0.42 µm of pfet and 0.5 µm of nfet with the inverter's output side twice, and 2 fF plus twice 1 fF.
    assert hand["oxide"] == pytest.approx(13.0202e-15, rel=1e-4)
    assert hand["overlap"] == pytest.approx(0.56892e-15, rel=1e-4)
    assert hand["wiring"] == pytest.approx(4.0e-15, rel=1e-9)
    assert hand["total"] == pytest.approx(17.5891e-15, rel=1e-4)


def test_only_the_inverter_output_swings_against_the_pin():
    assert liberty.inverted_nodes(liberty.gated_devices(case_lines(), "EN")) == {"out"}


def test_a_gate_without_a_device_or_a_size_fails():
    lines = case_lines()
    with pytest.raises(LibertyError, match="no device"):
        liberty.gated_devices(lines, "VBE8")
    garbled = [line.replace(" w=1 ", " ") for line in lines]
    with pytest.raises(LibertyError, match="no w"):
        liberty.gated_devices(garbled, "EN")


def test_a_garbled_capacitor_or_a_missing_subcircuit_fails():
    with pytest.raises(LibertyError, match="unparsed capacitor"):
        liberty.wiring(case_lines() + ["Cw9 EN"], "EN")
    text = (CASES / "liberty_inverter.spice").read_text()
    with pytest.raises(LibertyError, match="no complete subcircuit"):
        liberty.subcircuit(text.replace(".ends", ""))
    with pytest.raises(LibertyError, match="no complete subcircuit"):
        liberty.subcircuit(text, "other")


# MEASURED FIGURES

def test_edge_capacitances_from_the_charge_run():
    rise, fall = liberty.edge_capacitances(CHARGE)
    assert fall == pytest.approx(0.0702e-12 / 1.8)
    assert rise == pytest.approx(0.0710e-12 / 1.8)


@pytest.mark.parametrize("change", (
    {"q_on": float("nan")}, {"vbe_live": 0.2}, {"vbe8_live": 0.6195}, {"vbe_zero": 0.02},
    {"en_b_off": 0.5}, {"en_b_on": 1.0}, {"q_on": -0.08},
))
def test_a_charge_run_that_is_not_a_live_core_switching_off_and_on_fails(change):
    with pytest.raises(LibertyError):
        liberty.edge_capacitances({**CHARGE, **change})


def test_a_charge_run_without_a_figure_fails():
    values = dict(CHARGE)
    del values["q_zero"]
    with pytest.raises(LibertyError, match="q_zero"):
        liberty.edge_capacitances(values)


def test_output_capacitance_and_its_refusals():
    values = {"vbe_live": 0.62, "vbe8_live": 0.565, "susceptance": 2 * math.pi * 1e7 * 6.5e-12, "conductance": 5e-6}
    assert liberty.output_capacitance(values, "VBE") == pytest.approx(6.5e-12)
    with pytest.raises(LibertyError, match="not capacitive"):
        liberty.output_capacitance({**values, "conductance": values["susceptance"] / 9.9}, "VBE")
    with pytest.raises(LibertyError, match="printed no"):
        liberty.output_capacitance({**values, "susceptance": float("nan")}, "VBE")


def test_the_greater_edge_is_taken_in_either_order():
    assert liberty.greater(2.0, 1.0) == 2.0
    assert liberty.greater(1.0, 2.0) == 2.0


# COMPARISONS

@pytest.mark.parametrize("value, far", ((1.2999, False), (1.3001, True), (0.7001, False), (0.6999, True)))
def test_hand_limit_just_inside_and_past(value, far):
    assert liberty.off_by(1.0, value, liberty.HAND_LIMIT) is far


@pytest.mark.parametrize("reference, value", ((0.0, 1.0), (1.0, float("nan")), (-1.0, 1.0)))
def test_a_comparison_of_values_that_are_not_positive_fails(reference, value):
    with pytest.raises(LibertyError):
        liberty.off_by(reference, value, 0.3)


@pytest.mark.parametrize("scale", (0.5, 2.0))
def test_en_off_by_a_factor_of_two_fails(scale):
    figures = {**FIGURES, "EN": {edge: scale * value for edge, value in FIGURES["EN"].items()}}
    _, failures = liberty.compare(figures, HAND, FITTED)
    assert len(failures) == 1 and "EN" in failures[0]


@pytest.mark.parametrize("scale, failed", ((1.019, False), (1.021, True), (0.981, False), (0.979, True)))
def test_output_held_to_the_fitted_model(scale, failed):
    _, failures = liberty.compare({**FIGURES, "VBE8": scale * FITTED["VBE8"]}, HAND, FITTED)
    assert bool(failures) is failed


def test_fitted_capacitances_and_their_refusals(tmp_path):
    assert liberty.fitted_capacitances() == {"VBE": pytest.approx(6.5e-12, rel=0.05),
                                             "VBE8": pytest.approx(6.34e-12, rel=0.05)}
    with pytest.raises(LibertyError, match="no fitted"):
        liberty.fitted_capacitances(tmp_path / "none.vams")
    garbled = tmp_path / "garbled.vams"
    garbled.write_text("parameter real c_vbe = 6.5e-12;\nparameter real c_vbe8 = six;\n")
    with pytest.raises(LibertyError, match="no c_vbe"):
        liberty.fitted_capacitances(garbled)


# STUB

def test_stub_gives_back_its_figures(tmp_path):
    stub = tmp_path / "stub.lib"
    stub.write_text(liberty.stub_text(FIGURES, 100.0, "abc1234"))
    assert liberty.stub_figures(stub) == {"EN": {"rise": pytest.approx(39.5e-15), "fall": pytest.approx(39.0e-15)},
                                          "VBE": pytest.approx(6.53e-12), "VBE8": pytest.approx(6.37e-12)}
    assert "capacitance : 0.0395 ;" in stub.read_text()
    assert liberty.check_stub(stub, FIGURES, 100.0) == []


@pytest.mark.parametrize("scale, failed", ((1.0009, False), (1.0011, True)))
def test_stub_held_to_the_measurement(tmp_path, scale, failed):
    stub = tmp_path / "stub.lib"
    stub.write_text(liberty.stub_text(FIGURES, 100.0, "abc1234"))
    measured = {**FIGURES, "VBE": FIGURES["VBE"] * scale}
    assert bool(liberty.check_stub(stub, measured, 100.0)) is failed


@pytest.mark.parametrize("old, new", (("area : 100.000", "area : 101.000"), ("dont_use : true ;\n", ""),
                                      ("/* Generated by", "/* Written by")))
def test_an_edited_stub_fails(tmp_path, old, new):
    stub = tmp_path / "stub.lib"
    stub.write_text(liberty.stub_text(FIGURES, 100.0, "abc1234").replace(old, new))
    assert liberty.check_stub(stub, FIGURES, 100.0)


def test_a_stub_without_a_pin_capacitance_or_a_file_fails(tmp_path):
    stub = tmp_path / "stub.lib"
    stub.write_text(liberty.stub_text(FIGURES, 100.0, "abc1234").replace("      capacitance : 6.37 ;\n", ""))
    with pytest.raises(LibertyError, match="VBE8"):
        liberty.stub_figures(stub)
    with pytest.raises(LibertyError, match="no Liberty"):
        liberty.stub_figures(tmp_path / "none.lib")


def test_abstract_size_and_its_refusals(tmp_path):
    assert liberty.abstract_size(CASES / "ports.lef") == (10.0, 10.0)
    with pytest.raises(LibertyError, match="no LEF"):
        liberty.abstract_size(tmp_path / "none.lef")
    with pytest.raises(LibertyError, match="no macro"):
        liberty.abstract_size(CASES / "ports.lef", "other")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert liberty.main([str(tmp_path / "none.spice"), "--check", str(ROOT / "views" / "tsense.lib")]) == 1
    assert "no extracted netlist" in capsys.readouterr().out


# THE FRONT END'S STUB

def test_stub_holds_to_the_extracted_netlist(capsys):
    done = subprocess.run(["signoff", "extract", "signoff/tsense.toml", "tsense"], cwd=ROOT,
                          capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "tsense.spice"
    assert done.returncode == 0 and netlist.is_file(), f"signoff extract failed:\n{done.stdout[-1000:]}{done.stderr[-1000:]}"
    status = liberty.main([str(netlist), "--check", str(ROOT / "views" / "tsense.lib")])
    assert status == 0, capsys.readouterr().out
