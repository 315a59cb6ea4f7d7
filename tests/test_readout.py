import json
import math

import pytest

from readout import COEFFICIENTS, Readout, ReadoutError, check_outputs, read_records, read_values
from readout import printed_values, signed_worst, trimmed_errors


# reading

def test_reading_matches_hand_calculation():
    # alpha 15, gain 500 °C, offset -270 °C at VBE 0.6 V and ΔVBE 0.06 V:
    # alpha ΔVBE = 0.9, mu = 0.9 / 1.5 = 0.6, T = 500 * 0.6 - 270 = 30 °C
    # (VBE + alpha ΔVBE)² = 2.25
    # dT/dVBE = -500 * 15 * 0.06 / 2.25 = -200 °C/V
    # dT/dΔVBE = 500 * 15 * 0.6 / 2.25 = 2000 °C/V
    readout = Readout(15.0, 500.0, -270.0)
    assert readout.mu(0.6, 0.06) == pytest.approx(0.6, rel=1e-9)
    assert readout.celsius(0.6, 0.06) == pytest.approx(30.0, rel=1e-9)
    by_vbe, by_dvbe = readout.sensitivities(0.6, 0.06)
    assert by_vbe == pytest.approx(-200.0, rel=1e-9)
    assert by_dvbe == pytest.approx(2000.0, rel=1e-9)


def test_sensitivities_match_finite_difference():
    readout = Readout.load()
    vbe, dvbe, step = 0.596, 0.0564, 1e-6
    by_vbe, by_dvbe = readout.sensitivities(vbe, dvbe)
    assert by_vbe == pytest.approx(
        (readout.celsius(vbe + step, dvbe) - readout.celsius(vbe - step, dvbe)) / (2 * step), rel=1e-6)
    assert by_dvbe == pytest.approx(
        (readout.celsius(vbe, dvbe + step) - readout.celsius(vbe, dvbe - step)) / (2 * step), rel=1e-6)


# output limits

@pytest.mark.parametrize("vbe, vbe8", [(0.3, 0.25), (0.299999, 0.25), (0.9, 0.85), (0.900001, 0.85),
                                       (0.6, 0.6), (0.6, 0.600001), (0.6, 0.499999)])
def test_check_outputs_refuses_past_limits(vbe, vbe8):
    with pytest.raises(ReadoutError, match="not a live core"):
        check_outputs(vbe, vbe8, "here")


@pytest.mark.parametrize("vbe, vbe8", [(0.300001, 0.25), (0.899999, 0.85), (0.6, 0.599999), (0.6, 0.500001)])
def test_check_outputs_accepts_inside_limits(vbe, vbe8):
    check_outputs(vbe, vbe8, "here")


# data files

def test_read_values_takes_ngspice_names(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("* comment\n\nconst.supply = 1.8000000000e+00\nop12.v(vbe) = 5.9e-01\n"
                    "v(xdut.rtop) = 6.0e-01\n  segment = 7e4  \n")
    assert read_values(path) == [("supply", 1.8), ("v(vbe)", 0.59), ("v(xdut.rtop)", 0.6), ("segment", 7e4)]


@pytest.mark.parametrize("line, message", [
    ("v(vbe) 0.59", "unparsed line"),
    ("v(vbe) = 0.59 0.53", "unparsed line"),
    ("v(vbe) =", "unparsed line"),
    ("v(vbe) = 0.59V", "not a number"),
    ("v(vbe) = nan", "is nan"),
    ("v(vbe) = inf", "is inf"),
    ("v(vbe) = -inf", "is -inf"),
    ("v(vbe) = 5_9e-1", "not a number"),
    ("v(vbe) = 0x1p-1", "not a number"),
])
def test_read_values_refuses_bad_lines(tmp_path, line, message):
    path = tmp_path / "run.dat"
    path.write_text(f"* comment\nv(vbe8) = 0.53\n{line}\n")
    with pytest.raises(ReadoutError, match=f"run.dat:3: .*{message}"):
        read_values(path)


def test_read_values_refuses_missing_file(tmp_path):
    with pytest.raises(ReadoutError, match="no such data file"):
        read_values(tmp_path / "absent.dat")


def test_read_records_splits_head_and_records(tmp_path, write):
    path = write(tmp_path / "run.dat", [("a", 1), ("x", 2), ("y", 3), ("x", 4), ("y", 5)])
    assert read_records(path, ("x", "y"), head=("a",)) == ({"a": 1.0}, [{"x": 2.0, "y": 3.0}, {"x": 4.0, "y": 5.0}])


@pytest.mark.parametrize("pairs, message", [
    ([("a", 1), ("y", 3), ("x", 2)], "record 1 holds y x"),
    ([("a", 1), ("x", 2), ("y", 3), ("y", 5), ("x", 4)], "record 2 holds y x"),
    ([("a", 1), ("x", 2), ("y", 3), ("x", 4)], "record 2 holds x, expected"),
    ([("x", 2), ("y", 3)], "does not start with a"),
    ([("x", 2), ("a", 1), ("y", 3)], "does not start with a"),
    ([("a", 1)], "no records"),
    ([], "does not start with a"),
])
def test_read_records_refuses_bad_order(tmp_path, write, pairs, message):
    path = write(tmp_path / "run.dat", pairs)
    with pytest.raises(ReadoutError, match=message):
        read_records(path, ("x", "y"), head=("a",))


def test_read_records_refuses_empty_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("* nothing\n")
    with pytest.raises(ReadoutError, match="no records"):
        read_records(path, ("x", "y"))


# coefficients

def test_load_reads_committed_coefficients():
    table = json.loads(COEFFICIENTS.read_text())
    readout = Readout.load()
    assert (readout.alpha, readout.gain, readout.offset) == (table["alpha"], table["gain_c"], table["offset_c"])


@pytest.mark.parametrize("text, message", [
    ("{", "unreadable"),
    ("[1, 2, 3]", "unreadable"),
    ('{"alpha": 12.6, "gain_c": 608}', "unreadable"),
    ('{"alpha": "twelve", "gain_c": 608, "offset_c": -294}', "unreadable"),
    ('{"alpha": 12.6, "gain_c": 608, "offset_c": NaN}', "out of range"),
    ('{"alpha": 12.6, "gain_c": Infinity, "offset_c": -294}', "out of range"),
    ('{"alpha": 0, "gain_c": 608, "offset_c": -294}', "out of range"),
    ('{"alpha": -12.6, "gain_c": 608, "offset_c": -294}', "out of range"),
    ('{"alpha": 12.6, "gain_c": 0, "offset_c": -294}', "out of range"),
    ('{"alpha": true, "gain_c": 608, "offset_c": -294}', "unreadable"),
    ('{"alpha": "12.6", "gain_c": 608, "offset_c": -294}', "unreadable"),
])
def test_load_refuses_bad_coefficients(tmp_path, text, message):
    path = tmp_path / "coefficients.json"
    path.write_text(text)
    with pytest.raises(ReadoutError, match=message):
        Readout.load(path)


def test_load_accepts_smallest_positive_coefficients(tmp_path):
    path = tmp_path / "coefficients.json"
    path.write_text('{"alpha": 1e-9, "gain_c": 1e-9, "offset_c": -294}')
    readout = Readout.load(path)
    assert (readout.alpha, readout.gain, readout.offset) == (1e-9, 1e-9, -294)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(ReadoutError, match="no coefficients"):
        Readout.load(tmp_path / "coefficients.json")


# worst and trim

@pytest.mark.parametrize("values, worst", [
    ([-0.3, 0.2], -0.3), ([0.2, -0.3], -0.3), ([0.3, -0.2], 0.3), ([-0.2, 0.3], 0.3),
    ([0.1, -0.3, 0.2], -0.3), ([0.3, -0.3], 0.3), ([-0.3, 0.3], -0.3), ([0.05], 0.05),
])
def test_signed_worst(values, worst):
    assert signed_worst(values) == worst


def test_signed_worst_refuses_no_values():
    with pytest.raises(ReadoutError):
        signed_worst([])


def test_trim_leaves_gain_error_only(outputs):
    # readings of 1.01 T + 0.5 °C: the trim at 37 °C takes off 0.87 °C and leaves 0.01 (T - 37)
    readout = Readout.load()
    temperatures = [0, 5, 10, 15, 20, *range(25, 46), 50, 55]
    points = [(celsius, *outputs(readout, 1.01 * celsius + 0.5, celsius)) for celsius in temperatures]
    errors = dict(trimmed_errors(readout, points))
    assert errors[37] == pytest.approx(0.0, abs=1e-9)
    assert errors[25] == pytest.approx(-0.12, abs=1e-9)
    assert errors[45] == pytest.approx(0.08, abs=1e-9)
    assert errors[0] == pytest.approx(-0.37, abs=1e-9)
    assert errors[55] == pytest.approx(0.18, abs=1e-9)


@pytest.mark.parametrize("temperatures", [[25, 36, 38, 45], [25, 37.000000002, 45], [25, 37, 37, 45]])
def test_trim_refuses_without_one_trim_point(outputs, temperatures):
    readout = Readout.load()
    points = [(celsius, *outputs(readout, celsius, celsius)) for celsius in temperatures]
    with pytest.raises(ReadoutError, match="trim point at 37"):
        trimmed_errors(readout, points)


def test_trim_point_matches_within_a_nanokelvin(outputs):
    readout = Readout.load()
    points = [(celsius, *outputs(readout, celsius + 0.2, celsius)) for celsius in (25, 37.0000000005, 45)]
    assert all(math.isclose(error, 0.0, abs_tol=1e-8) for _, error in trimmed_errors(readout, points))


def test_printed_values_read_only_the_named_lines():
    text = "Circuit: op\nidd_na = 2.28e2\nother = 1\n  branch_na = 89.4\n"
    assert printed_values(text, ["idd_na", "branch_na"]) == {"idd_na": 228.0, "branch_na": 89.4}


@pytest.mark.parametrize("text", ("idd_na = 1\n", "idd_na = 1\nbranch_na = 2\nidd_na = 3\n",
                                  "idd_na = 1\nbranch_na = nan\n", "idd_na = 1\nbranch_na = 2x\n"))
def test_printed_values_refuse_missing_repeated_or_garbled(text):
    with pytest.raises(ReadoutError):
        printed_values(text, ["idd_na", "branch_na"])
