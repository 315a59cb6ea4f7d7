import json
import re

import pytest

import calibrate
from readout import Readout, ReadoutError

KNOWN = Readout(12.5, 600.0, -290.0)
POINTS = [0, 5, 10, 15, 20, *range(25, 46), 50, 55]


def points(outputs, temperatures=POINTS, error=lambda celsius: 0.0):
    return [(celsius, *outputs(KNOWN, celsius + error(celsius), celsius)) for celsius in temperatures]


def test_fit_returns_known_coefficients(outputs):
    readout, residual = calibrate.fit(points(outputs, range(25, 46)))
    assert (readout.alpha, readout.gain, readout.offset) == pytest.approx((12.5, 600.0, -290.0), rel=1e-8)
    assert residual < 1e-6


def test_fit_ignores_points_outside_range(outputs):
    # one degree of error outside 25..45 °C must not move the fit
    readout, residual = calibrate.fit(points(outputs, error=lambda celsius: 0.0 if 25 <= celsius <= 45 else 1.0))
    assert (readout.alpha, readout.gain, readout.offset) == pytest.approx((12.5, 600.0, -290.0), rel=1e-8)
    assert residual < 1e-6


def test_fit_reports_largest_residual(outputs):
    # a 0.05 °C bump at 35 °C: the fit bends toward it by its leverage of about 0.1
    _, residual = calibrate.fit(points(outputs, range(25, 46), lambda celsius: 0.05 * (celsius == 35)))
    assert 0.04 < residual < 0.05


@pytest.mark.parametrize("temperatures", [
    [t for t in range(25, 46) if t != 30], range(26, 46), range(25, 45), range(25, 30), [],
])
def test_fit_refuses_too_few_points(outputs, temperatures):
    with pytest.raises(ReadoutError, match="every degree from 25 to 45"):
        calibrate.fit(points(outputs, temperatures))


# command line

def write_temp(folder, write, pairs):
    write(folder / "temp.dat", [pair for celsius, vbe, vbe8 in pairs
                                for pair in (("temperature", celsius), ("v(vbe)", vbe), ("v(vbe8)", vbe8))])


def test_main_writes_coefficients(tmp_path, write, outputs, capsys):
    write_temp(tmp_path, write, points(outputs))
    output = tmp_path / "coefficients.json"
    assert calibrate.main([str(tmp_path), "--run", "make calibrate", "--output", str(output)]) == 0
    table = json.loads(output.read_text())
    assert (table["alpha"], table["gain_c"], table["offset_c"]) == pytest.approx((12.5, 600.0, -290.0), rel=1e-8)
    assert table["fit_range_c"] == [25, 45] and table["run"] == "make calibrate"
    vbe, vbe8 = outputs(KNOWN, 37, 37)
    assert Readout.load(output).celsius(vbe, vbe - vbe8) == pytest.approx(37, abs=1e-6)
    assert capsys.readouterr().out.startswith("calibrate: alpha 12.5")


@pytest.mark.parametrize("change, message", [
    (None, "temp.dat: no such data file"),
    (lambda text: text.replace("v(vbe8) = ", "v(vbe8) ", 1), "temp.dat:4: unparsed line"),
    (lambda text: text.replace("v(vbe8) = ", "v(vbe8) = V", 1), "temp.dat:4: 'V0."),
    (lambda text: re.sub(r"v\(vbe8\) = \S+", "v(vbe8) = nan", text, count=1), "temp.dat:4: v(vbe8) is nan"),
    (lambda text: re.sub(r"v\(vbe8\) = \S+", "v(vbe8) = -inf", text, count=1), "temp.dat:4: v(vbe8) is -inf"),
    (lambda text: re.sub(r"(v\(vbe\) = \S+)\n(v\(vbe8\) = \S+)", r"\2\n\1", text, count=1), "record 1 holds"),
    (lambda text: text.replace("temperature = 30\n", "temperature = 30.5\n"), "every degree"),
])
def test_main_refuses_bad_data(tmp_path, write, outputs, capsys, change, message):
    if change:
        write_temp(tmp_path, write, points(outputs))
        (tmp_path / "temp.dat").write_text(change((tmp_path / "temp.dat").read_text()))
    output = tmp_path / "coefficients.json"
    assert calibrate.main([str(tmp_path), "--run", "make calibrate", "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("calibrate: ") and message in error
    assert not output.exists()


def test_main_refuses_dead_point(tmp_path, write, outputs, capsys):
    data = points(outputs)
    data[POINTS.index(40)] = (40, 0.6, 0.6)
    write_temp(tmp_path, write, data)
    output = tmp_path / "coefficients.json"
    assert calibrate.main([str(tmp_path), "--run", "make calibrate", "--output", str(output)]) == 1
    assert "temp.dat at 40 °C" in capsys.readouterr().err
    assert not output.exists()
