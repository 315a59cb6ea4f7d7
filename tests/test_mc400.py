import statistics

import pytest

import mc400
from readout import ReadoutError

ROWS = {
    "slope_err_pct": {"name": "slope", "min": -3, "max": 3, "unit": "%"},
    "trim_error_c": {"name": "trim", "min": -1, "max": 1, "unit": "°C"},
    "wide_error_c": {"name": "wide", "min": -1, "max": 1, "unit": "°C", "stretch": True},
    "dvbe_mv": {"name": "offset", "max": 0.333, "unit": "mV", "about": "spread"},
}


def sample(slope=0.5, trim=0.1, wide=0.2, dvbe=56.0):
    return {"slope_err_pct": slope, "trim_error_c": trim, "wide_error_c": wide, "dvbe_mv": dvbe}


def table_of(corner, figures):
    table = {}
    for seed, figure in enumerate(figures, 1):
        table[("trim", f"{corner} sample {seed}")] = figure["trim_error_c"]
        table[("wide", f"{corner} sample {seed}")] = figure["wide_error_c"]
    return table


def write_samples(work, corner, figures, seeds=None):
    for index, figure in enumerate(figures, 1):
        folder = work / corner / "spec" / "temp" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figure.items()))
        (folder / "run.sp").write_text(f"* run\n.option seed={(seeds or {}).get(index, index)} reltol=1e-5\n")


@pytest.fixture
def small(monkeypatch, tmp_path):
    monkeypatch.setattr(mc400, "SAMPLES", 3)
    monkeypatch.setattr(mc400, "WORK", tmp_path)
    return tmp_path


def test_limits_rows_of_the_project_cover_the_temperature_figures():
    corners, rows = mc400.limits_rows()
    assert corners == ["tt", "ss", "ff"]
    assert rows["trim_error_c"]["max"] == 1 and rows["dvbe_mv"]["statistic"] == "sigma"
    assert rows["trim_error_c"]["name"] == "trim"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_finds_worst_and_every_sample_past_a_limit(order):
    figures = [sample(trim=-0.3), sample(trim=1.001, wide=-1.2), sample(trim=0.999, slope=-3.01)][::order]
    summary = mc400.corner_summary("tt", figures, ROWS, table_of("tt", figures))
    worst_seed = 2 if order == 1 else 2
    assert summary["trim_error_c"][:2] == (1.001, worst_seed)
    assert summary["wide_error_c"][0] == -1.2
    misses = sorted((name, value) for _, name, value, _ in summary["misses"])
    assert misses == [("slope", -3.01), ("trim", 1.001), ("wide", -1.2)]


def test_offset_spread_matches_hand_calculation():
    # 55, 56 and 57 mV: sample standard deviation 1 mV, 3 sigma 3 mV
    figures = [sample(dvbe=55.0), sample(dvbe=56.0), sample(dvbe=57.0)]
    summary = mc400.corner_summary("tt", figures, ROWS, table_of("tt", figures))
    assert summary["dvbe_sigma"] == pytest.approx(1.0)
    assert summary["dvbe_mean"] == pytest.approx(56.0)
    assert summary["dvbe_sigma"] == pytest.approx(statistics.stdev([55.0, 56.0, 57.0]))


def test_summary_fails_where_signoff_wrote_another_value():
    figures = [sample(), sample()]
    table = table_of("tt", figures)
    table[("trim", "tt sample 2")] = 0.2
    with pytest.raises(ReadoutError, match="tt sample 2"):
        mc400.corner_summary("tt", figures, ROWS, table)
    del table[("trim", "tt sample 2")]
    with pytest.raises(ReadoutError, match="tt sample 2"):
        mc400.corner_summary("tt", figures, ROWS, table)


def test_samples_are_read_in_seed_order(small):
    write_samples(small, "tt", [sample(trim=0.1), sample(trim=0.2), sample(trim=0.3)])
    assert [figure["trim_error_c"] for figure in mc400.samples_of("tt")] == [0.1, 0.2, 0.3]


def test_a_missing_sample_fails(small):
    write_samples(small, "tt", [sample(), sample()])
    with pytest.raises(ReadoutError, match="tt_sample_3"):
        mc400.samples_of("tt")


def test_a_sample_on_another_seed_fails(small):
    write_samples(small, "tt", [sample(), sample(), sample()], seeds={2: 7})
    with pytest.raises(ReadoutError, match="seed 7"):
        mc400.samples_of("tt")


def test_a_garbled_sample_log_fails(small):
    write_samples(small, "tt", [sample(), sample(), sample()])
    (small / "tt" / "spec" / "temp" / "tt_sample_2" / "post.log").write_text("trim_error_c = lots\n")
    with pytest.raises(ReadoutError):
        mc400.samples_of("tt")


def test_an_extra_sample_fails(small):
    write_samples(small, "tt", [sample(), sample(), sample(), sample()])
    with pytest.raises(ReadoutError, match="beyond"):
        mc400.samples_of("tt")


def test_values_csv_missing_fails(small):
    with pytest.raises(ReadoutError, match="values.csv"):
        mc400.values_csv("tt")


def test_report_without_a_run_fails(small, capsys):
    assert mc400.main(["--report-only"]) == 1
    assert "run.txt" in capsys.readouterr().err


def test_report_lists_each_miss_with_its_limit():
    figures = [sample(), sample(trim=-1.5)]
    summary = mc400.corner_summary("ss", figures, ROWS, table_of("ss", figures))
    text = mc400.report([summary], ROWS, {"ss": (600.0, 8)}, "test run")
    assert "   * - ss\n     - 2\n     - trim\n     - -1.5 °C\n     - at least -1 and at most 1" in text
    assert "     - 10.0" in text


LIMITS_CORNERS = "".join(f'[[corner]]\nname = "{name}"\nprocess = "{name}"\n' for name in ("tt", "ss", "ff", "sf"))
TEMP_ROWS = {
    "slope": 'name = "slope"\nfigure = "temp.slope_err_pct"\nmax = 3\n',
    "trim": 'name = "trim"\nfigure = "temp.trim_error_c"\nmax = 1\ncorners = ["tt", "ss"]\nsamples = 3\n',
    "trim_skew": 'name = "trim_skew"\nfigure = "temp.trim_error_c"\nmax = 1\ncorners = ["sf"]\n',
    "wide": 'name = "wide"\nfigure = "temp.wide_error_c"\nmax = 1\ncorners = ["tt", "ss"]\nsamples = 3\n',
    "offset": 'name = "offset"\nfigure = "temp.dvbe_mv"\nmax = 1\ncorners = ["tt"]\nsamples = 3\n',
}


@pytest.mark.parametrize("order", [["trim", "trim_skew"], ["trim_skew", "trim"]])
def test_the_sampled_row_of_a_figure_is_read_in_either_order(monkeypatch, tmp_path, order):
    names = ["slope", *order, "wide", "offset"]
    (tmp_path / "signoff").mkdir()
    (tmp_path / mc400.CONFIGURATION).write_text('include = "signoff/limits.toml"\n')
    (tmp_path / "signoff" / "limits.toml").write_text(
        LIMITS_CORNERS + "".join(f"[[spec]]\n{TEMP_ROWS[name]}" for name in names))
    monkeypatch.setattr(mc400, "ROOT", tmp_path)
    corners, rows = mc400.limits_rows()
    assert corners == ["tt", "ss"]
    assert rows["trim_error_c"]["name"] == "trim"


def test_limits_without_a_sampled_row_fail(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / mc400.CONFIGURATION).write_text('include = "signoff/limits.toml"\n')
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS_CORNERS + "".join(
        f"[[spec]]\n{TEMP_ROWS[name]}".replace("samples = 3\n", "") for name in ("slope", "trim", "wide", "offset")))
    monkeypatch.setattr(mc400, "ROOT", tmp_path)
    with pytest.raises(mc400.ReadoutError, match="no temperature row with mismatch samples"):
        mc400.limits_rows()
