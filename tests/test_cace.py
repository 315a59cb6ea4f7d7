import copy
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "cace")]

import datasheet  # noqa: E402
import generate  # noqa: E402
import row  # noqa: E402
import sigma  # noqa: E402
from generate import DatasheetError  # noqa: E402

CORNERS = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 37},
           {"name": "ss", "process": "ss", "vdd": 1.8, "temp": 37, "res": "high", "cap": "high"}]


def limits(*rows):
    return {"corner": copy.deepcopy(CORNERS), "spec": [dict(r) for r in rows]}


IDD = {"name": "idd", "figure": "op.idd_na", "max": 800, "unit": "nA"}


# the generated files

def test_committed_datasheet_and_templates_are_current():
    assert generate.main(["--check"]) == 0


def test_every_limit_of_the_limits_file_is_in_the_datasheet_once():
    configuration = generate.load_toml(ROOT / generate.CONFIGURATION)
    rows = generate.rows_of(generate.load_toml(ROOT / configuration["include"]))
    sheet = yaml.safe_load((ROOT / generate.DATASHEET).read_text())
    entries = [(entry["display"], entry) for parameter in sheet["parameters"].values()
               for entry in parameter["spec"].values() if entry["display"] in {r["name"] for r in rows}]
    assert sorted(name for name, _ in entries) == sorted(r["name"] for r in rows)
    for r in rows:
        entry = dict(entries)[r["name"]]
        for key, side in (("min", "minimum"), ("max", "maximum")):
            assert entry[side]["value"] == (r[key] if r[key] is not None else "any"), r["name"]
            assert entry[side].get("fail", True) is (not r["stretch"] or r[key] is None), r["name"]


def test_templates_keep_the_bench_and_add_the_run():
    bench = (ROOT / "benches" / "tsense" / "op.sch").read_text()
    written = (ROOT / "cace" / "templates" / "op.sch").read_text()
    assert "C {tsense.sym}" in written and "schematic/tsense.sym" not in written
    assert "print idd_na branch_na >> printed.txt" in written
    assert "row.py op CACE\\{filename\\}_CACE\\{N\\}.data idd_na:1e-09" in written
    # every line of the bench but the symbol's stays
    missing = [line for line in bench.splitlines() if line not in written.splitlines() and "tsense.sym" not in line]
    assert missing == []


# limits rows

@pytest.mark.parametrize("change, message", [
    ({"figure": "idd_na"}, "not BENCH.NAME"),
    ({"figure": "op.idd na"}, "not BENCH.NAME"),
    ({"unit": "fA"}, "unit"),
    ({"max": None}, "no limit"),
    ({"max": "800"}, "not a number"),
    ({"max": float("nan")}, "not a number"),
    ({"corners": ["tt", "nokit"]}, "unknown corner"),
    ({"at": {"pressure": [1]}}, "unknown condition"),
    ({"at": {"temp": ["hot"]}}, "not a list of numbers"),
    ({"statistic": "mean", "samples": 4}, "no CACE form"),
    ({"statistic": "sigma"}, "two samples or more"),
    ({"statistic": "sigma", "samples": 1}, "two samples or more"),
    ({"samples": -1}, "not a count"),
    ({"samples": 1000}, "more than 999 samples"),
    ({"name": ""}, "without a name"),
])
def test_garbled_rows_fail(change, message):
    bad = dict(IDD)
    bad.update(change)
    bad = {key: value for key, value in bad.items() if value is not None}
    with pytest.raises(DatasheetError, match=message):
        generate.rows_of(limits(bad))


def test_own_rows_of_the_duty_cycle_benches_join_the_locked_rows():
    own = [{"name": "ready", "figure": "ready.ready_us", "max": 100, "unit": "us", "at": {"temp": [0, 55]}},
           {"name": "live", "figure": "op.branch_na", "min": 44, "unit": "nA"},
           {"name": "off_current", "figure": "off.idd_off_pa", "max": 1000, "unit": "pA"}]
    rows = generate.all_rows(limits(IDD), {"spec": own})
    assert [row["name"] for row in rows] == ["idd", "ready", "off_current"]
    with pytest.raises(DatasheetError, match="rows named twice: idd"):
        generate.all_rows(limits(IDD), {"spec": [dict(own[2], name="idd")]})
    with pytest.raises(DatasheetError, match="unit"):
        generate.all_rows(limits(IDD), {"spec": [dict(own[0], unit="fs")]})


def test_the_committed_datasheet_holds_the_duty_cycle_rows():
    sheet = yaml.safe_load((ROOT / generate.DATASHEET).read_text())["parameters"]
    assert sheet["off"]["conditions"]["temperature"]["enumerate"] == [55]
    assert sheet["off"]["conditions"]["vdd"]["enumerate"] == [2.0]
    assert set(sheet["ready"]["spec"]) == {"ready_us", "energy_nj"}
    assert sheet["ready"]["spec"]["energy_nj"]["maximum"] == {"value": 0.05, "fail": False}


def test_a_sigma_over_two_samples_is_taken():
    generate.rows_of(limits(dict(IDD, statistic="sigma", samples=2)))


def test_the_seed_expression_gives_each_sample_its_own_seed_up_to_the_bound():
    def seed(sample):
        return sample + 1 - math.ceil(sample / 1000)
    assert [seed(k) for k in (0, 1, 2, 40, 999)] == [1, 1, 2, 40, 999]
    assert "+ 1 - ceil(CACE\\{sample\\} / 1000)" in generate.SETUP
    generate.rows_of(limits(dict(IDD, samples=generate.MAX_SAMPLES)))


def test_no_rows_or_no_corners_fail():
    with pytest.raises(DatasheetError, match="no rows"):
        generate.rows_of(limits())
    with pytest.raises(DatasheetError, match="no corners"):
        generate.rows_of({"spec": [IDD]})


def test_rows_share_a_parameter_only_with_the_same_conditions_corners_and_samples():
    rows = generate.rows_of(limits(
        IDD,
        {"name": "trim", "figure": "temp.trim_error_c", "min": -1, "max": 1, "unit": "°C", "samples": 4,
         "corners": ["tt"]},
        {"name": "slope", "figure": "temp.slope_err_pct", "min": -3, "max": 3, "unit": "%"},
        {"name": "trim_skew", "figure": "temp.trim_error_c", "min": -1, "max": 1, "unit": "°C", "corners": ["ss"]},
        {"name": "wide", "figure": "temp.wide_error_c", "min": -1, "max": 1, "unit": "°C", "samples": 4,
         "corners": ["tt"]},
        {"name": "hot", "figure": "op.idd_na", "max": 900, "unit": "nA", "at": {"temp": [45]}},
    ))
    parameters = generate.parameters_of(rows, generate.corner_table(limits(IDD)))
    assert list(parameters) == ["op", "temp", "slope", "trim_skew", "hot"]
    assert [r["name"] for r in parameters["temp"]["rows"]] == ["trim", "wide"]
    assert (parameters["temp"]["corners"], parameters["temp"]["samples"]) == (["tt"], 4)
    assert (parameters["slope"]["corners"], parameters["slope"]["samples"]) == (["tt", "ss"], 0)
    assert (parameters["trim_skew"]["corners"], parameters["trim_skew"]["samples"]) == (["ss"], 0)
    assert parameters["hot"]["at"] == {"temp": (45,), "vdd": (1.8,)}

    # one template a bench writes every figure, and each parameter reads its own
    assert generate.bench_variables(parameters, "temp") == ["trim_error_c", "wide_error_c", "slope_err_pct"]
    assert generate.columns_of(parameters["trim_skew"], parameters) == ["trim_error_c", None, None]
    assert generate.columns_of(parameters["slope"], parameters) == [None, None, "slope_err_pct"]


def test_a_row_named_as_another_parameter_fails():
    rows = generate.rows_of(limits(
        {"name": "slope", "figure": "temp.slope_err_pct", "min": -3, "max": 3, "unit": "%"},
        {"name": "temp", "figure": "temp.slope_err_pct", "min": -3, "max": 3, "unit": "%", "samples": 2},
    ))
    with pytest.raises(DatasheetError, match="both name the parameter temp"):
        generate.parameters_of(rows, generate.corner_table(limits(IDD)))


def test_the_locked_trim_rows_are_two_parameters():
    sheet = yaml.safe_load((ROOT / generate.DATASHEET).read_text())["parameters"]
    trim, skew = sheet["trim"], sheet["trim_skew"]
    assert trim["conditions"]["corner"]["enumerate"] == ["tt", "ss", "ff"]
    assert trim["conditions"]["sample"]["enumerate"] == list(range(41))
    assert skew["conditions"]["corner"]["enumerate"] == ["sf", "fs"]
    assert skew["conditions"]["sample"]["enumerate"] == [0]
    assert trim["tool"]["ngspice"]["template"] == skew["tool"]["ngspice"]["template"] == "temp.sch"


def test_corners_must_share_supply_and_temperature():
    hot = limits(IDD)
    hot["corner"][1]["temp"] = 45
    with pytest.raises(DatasheetError, match="differ"):
        generate.corner_table(hot)


def test_corner_needs_both_or_neither_of_res_and_cap():
    odd = limits(IDD)
    del odd["corner"][1]["cap"]
    with pytest.raises(DatasheetError, match="both"):
        generate.corner_table(odd)


# templates

BENCH = """v {xschem version=3.4.5 file_version=1.2}
C {schematic/tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/code_shown.sym} -300 40 0 0 {name=control only_toplevel=true value="
.control
op
let idd_na = 1
print idd_na
.endc
"}
"""


def test_template_of_a_small_bench():
    text = generate.template(BENCH, "op", ["idd_na"], [1e-9], "reltol=1e-5", [])
    assert "print idd_na >> printed.txt\nshell python3 CACE\\{root\\}/cace/row.py op" in text
    assert ".option seed=CACE[CACE\\{sample\\} + 1 - ceil(CACE\\{sample\\} / 1000)] reltol=1e-5" in text
    assert "pre_osdi" not in text
    with_model = generate.template(BENCH, "op", ["idd_na"], [1e-9], "", ["build/osdi/tsense.osdi"])
    assert "pre_osdi CACE\\{root\\}/build/osdi/tsense.osdi" in with_model


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("schematic/tsense.sym", "other.sym"), "once"),
    (BENCH + "C {schematic/tsense.sym} 0 0 0 0 {name=x2}\n", "once"),
    (BENCH.replace(".endc\n", ".endc\n.control\n.endc\n"), "one control block"),
    (BENCH.replace("print idd_na", "while 1\n  print idd_na\nend"), "inside a loop"),
    (BENCH.replace("op\n", "op CACE\\{corner\\}\n"), "placeholder"),
])
def test_template_refuses_benches_it_cannot_follow(text, message):
    with pytest.raises(DatasheetError, match=message):
        generate.template(text, "op", ["idd_na"], [1e-9], "", [])


def test_corner_library_names_each_corner_and_fails_on_a_missing_kit(tmp_path):
    models = Path("/opt/pdk/sky130A/libs.tech/combined")
    if not models.is_dir():
        pytest.fail(f"{models}: the kit is missing")
    text = generate.corner_library(limits(IDD), models)
    assert ".lib tt\n" in text and ".lib ss\n" in text
    assert f".include {models}/rescap/res_high__cap_high.spice" in text
    assert f".include {models}/continuous/parameters_res_high.spice" in text
    with pytest.raises(DatasheetError, match="no "):
        generate.corner_library(limits(IDD), tmp_path / "nokit")


# one run's row

def test_row_writes_si_values_in_the_order_asked(tmp_path):
    (tmp_path / "printed.txt").write_text("idd_na = 2.28e+02\nbranch_na = 8.9e+01\n")
    assert row.main(["op", "a.data", "idd_na:1e-9", "branch_na:1e-9"], tmp_path) == 0
    assert [float(v) for v in (tmp_path / "a.data").read_text().split()] == pytest.approx([2.28e-7, 8.9e-8])
    assert row.main(["op", "b.data", "branch_na:1e-9", "idd_na:1e-9"], tmp_path) == 0
    assert [float(v) for v in (tmp_path / "b.data").read_text().split()] == pytest.approx([8.9e-8, 2.28e-7])


@pytest.mark.parametrize("printed, pairs", [
    (None, ["idd_na:1e-9"]),
    ("branch_na = 1\n", ["idd_na:1e-9"]),
    ("idd_na = nan\n", ["idd_na:1e-9"]),
    ("idd_na = 1\nidd_na = 2\n", ["idd_na:1e-9"]),
    ("idd_na = 1\n", ["idd_na"]),
    ("idd_na = 1\n", ["idd_na:big"]),
    ("idd_na = 1\n", ["idd_na:1", "idd_na:1"]),
], ids=["no file", "missing", "nan", "twice", "no scale", "word scale", "asked twice"])
def test_row_writes_nothing_on_a_missing_or_garbled_figure(tmp_path, printed, pairs):
    if printed is not None:
        (tmp_path / "printed.txt").write_text(printed)
    assert row.main(["op", "a.data", *pairs], tmp_path) == 1
    assert not (tmp_path / "a.data").exists()


def test_row_reads_a_figures_bench_through_figures_py(tmp_path, write):
    # the temp bench's figures come from temp.dat, not from printed values
    assert row.main(["temp", "a.data", "trim_error_c:1"], tmp_path) == 1
    assert not (tmp_path / "a.data").exists()


# spread over samples

def test_sigma_leaves_out_sample_zero_and_matches_hand_calculation():
    # samples 1 to 3 at 1, 2 and 3 mV: mean 2, sample variance (1 + 0 + 1) / 2 = 1
    spreads = sigma.postprocess({"dvbe_mv": [100e-3, 1e-3, 2e-3, 3e-3]}, {"sample": ["0", "1", "2", "3"]})
    assert spreads == {"dvbe_mv_sigma": [pytest.approx(1e-3)]}
    reordered = sigma.postprocess({"dvbe_mv": [3e-3, 1e-3, 100e-3, 2e-3]}, {"sample": [3, 1, 0, 2]})
    assert reordered["dvbe_mv_sigma"] == [pytest.approx(1e-3)]


@pytest.mark.parametrize("values, samples", [([1.0, 2.0], [0, 1, 2]), ([1.0, 2.0], [0, 1])])
def test_sigma_fails_on_uneven_or_too_few_samples(values, samples):
    with pytest.raises(ValueError):
        sigma.postprocess({"dvbe_mv": values}, {"sample": samples})


# the datasheet's reading of a run

TRIM = {"name": "trim", "bench": "temp", "figure": "trim_error_c", "unit": "°C", "min": -1, "max": 1,
        "about": "trim", "corners": ["tt", "ss"], "at": {}, "samples": 2, "statistic": None, "stretch": False}
NOMINAL = {"temp": 37, "vdd": 1.8}


def runs_of(values):
    """(conditions, values) for each (corner, sample, value)."""
    return [({"corner": corner, "sample": sample, "temp": 37.0, "vdd": 1.8, "folder": Path(".")},
             {"trim_error_c": value}) for corner, sample, value in values]


def test_margin_just_past_each_limit():
    assert datasheet.margin(TRIM, 1.001) == pytest.approx(-0.001)
    assert datasheet.margin(TRIM, -1.001) == pytest.approx(-0.001)
    assert datasheet.margin(TRIM, 0.999) == pytest.approx(0.001)
    assert datasheet.margin(dict(TRIM, min=None), -5) == pytest.approx(6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    values = [("tt", 1, -0.2), ("tt", 2, 0.3), ("ss", 1, -0.4), ("ss", 2, 0.1), ("tt", 0, 0.0), ("ss", 0, 0.9)]
    figures = datasheet.row_figures(TRIM, runs_of(values[::order]), NOMINAL, None)
    assert (figures["worst"], figures["where"]) == (-0.4, "ss sample 1")
    assert (figures["least"], figures["greatest"], figures["typical"], figures["count"]) == (-0.4, 0.3, 0.0, 4)


def test_a_row_without_samples_takes_only_the_runs_without_mismatch():
    values = [("tt", 0, 0.5), ("ss", 0, -0.6), ("tt", 1, 0.99), ("ss", 2, -0.99)]
    figures = datasheet.row_figures(dict(TRIM, samples=0), runs_of(values), NOMINAL, None)
    assert (figures["worst"], figures["where"], figures["count"]) == (-0.6, "ss", 2)


def test_missing_runs_fail():
    with pytest.raises(DatasheetError, match="3 runs, where its conditions give 4"):
        datasheet.row_figures(TRIM, runs_of([("tt", 1, 0.1), ("tt", 2, 0.1), ("ss", 1, 0.1)]), NOMINAL, None)


def test_sigma_row_matches_hand_calculation():
    offset = dict(TRIM, name="offset", figure="trim_error_c", min=None, max=0.333, statistic="sigma",
                  corners=["tt"], samples=3)
    figures = datasheet.row_figures(offset, runs_of([("tt", 0, 9.0), ("tt", 1, 1.0), ("tt", 2, 2.0), ("tt", 3, 3.0)]),
                                    NOMINAL, None)
    assert figures["worst"] == pytest.approx(1.0)
    assert figures["where"] == "tt, sigma of 3 samples"


@pytest.mark.parametrize("theirs, passes", [(100.0, True), (100.49, True), (99.51, True), (100.51, False), (99.49, False)])
def test_comparison_with_signoff_within_half_a_percent(theirs, passes):
    rows = [dict(TRIM, name="idd", unit="nA", figures={"worst": 100.0})]
    ok, line, difference = datasheet.compare({"spec.idd": theirs}, rows, "report.json")
    assert ok is passes
    assert difference == pytest.approx(100 * (100.0 / theirs - 1))


def test_comparison_fails_without_the_figure():
    rows = [dict(TRIM, name="idd", unit="nA", figures={"worst": 100.0})]
    with pytest.raises(DatasheetError, match="spec.idd"):
        datasheet.compare({"spec.trim": 1.0}, rows, "report.json")


@pytest.mark.parametrize("text", ["{", "[]", '{"figures": {}}', '{"verdict": "PASS"}', '{"figures": [], "verdict": 1}'])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.signoff_report(tmp_path / "report.json")


def test_run_folder_must_be_one(tmp_path):
    with pytest.raises(DatasheetError, match="0 runs"):
        datasheet.run_folder(tmp_path)
    (tmp_path / "RUN_1").mkdir()
    assert datasheet.run_folder(tmp_path).name == "RUN_1"
    (tmp_path / "RUN_2").mkdir()
    with pytest.raises(DatasheetError, match="2 runs"):
        datasheet.run_folder(tmp_path)


SHEET = {"parameters": {"op": {"tool": {"ngspice": {"template": "op.sch", "variables": ["idd_na"]}}}}}


def write_run(folder, index, conditions, data):
    run = folder / "parameters" / "op" / f"run_{index}"
    run.mkdir(parents=True)
    (run / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    if data is not None:
        (run / f"op_{index}.data").write_text(data)


def test_records_read_conditions_and_values(tmp_path):
    write_run(tmp_path, 0, {"corner": "tt", "sample": 0, "temperature": "37", "vdd": "1.8"}, "2.28e-07\n")
    (conditions, values), = datasheet.records(tmp_path, "op", SHEET)
    assert (conditions["corner"], conditions["sample"], conditions["temp"], values["idd_na"]) == ("tt", 0, 37.0, 2.28e-7)


def test_records_leave_out_the_columns_of_other_parameters(tmp_path):
    sheet = {"parameters": {"op": {"tool": {"ngspice": {"template": "op.sch", "variables": [None, "idd_na"]}}}}}
    write_run(tmp_path, 0, {"corner": "tt", "sample": 0, "temperature": "37", "vdd": "1.8"}, "8.9e-08 2.28e-07\n")
    (_, values), = datasheet.records(tmp_path, "op", sheet)
    assert values == {"idd_na": 2.28e-7}
    write_run(tmp_path, 1, {"corner": "ss", "sample": 0, "temperature": "37", "vdd": "1.8"}, "2.28e-07\n")
    with pytest.raises(DatasheetError, match="not one row of 2 figures"):
        datasheet.records(tmp_path, "op", sheet)


@pytest.mark.parametrize("data, message", [(None, "no data file"), ("1 2\n", "not one row"), ("", "not one row"),
                                           ("abc\n", "not a number"), ("nan\n", "nan")])
def test_records_fail_on_a_missing_or_garbled_data_file(tmp_path, data, message):
    write_run(tmp_path, 0, {"corner": "tt", "sample": 0, "temperature": "37", "vdd": "1.8"}, data)
    with pytest.raises(DatasheetError, match=message):
        datasheet.records(tmp_path, "op", SHEET)


def test_layout_area_reads_one_magic_line(tmp_path):
    folder = tmp_path / "parameters" / "layout"
    folder.mkdir(parents=True)
    log = folder / "magic_stdout.out"
    log.write_text("microns:  133.400 x 198.680  (-10.500, -0.500), ( 122.900,  198.180)  26503.912\n")
    assert datasheet.layout_area(tmp_path, "layout") == pytest.approx(26503.912)
    assert 133.4 * 198.68 == pytest.approx(26503.912, rel=1e-6)
    log.write_text("no box\n")
    with pytest.raises(DatasheetError, match="0 'microns:' lines"):
        datasheet.layout_area(tmp_path, "layout")


def test_cace_status_needs_its_summary(tmp_path):
    with pytest.raises(DatasheetError, match="summary.md"):
        datasheet.cace_status(tmp_path)
    (tmp_path / "summary.md").write_text(
        "| Parameter | Tool | Result | a | b | c | d | e | f | Status |\n"
        "| :-- | :-- | :-- | --: | --: | --: | --: | --: | --: | :-: |\n"
        "| idd | ngspice | idd_na | any | 1 nA | any | 1 nA | 800 nA | 1 nA |   Pass ✅    |\n")
    assert datasheet.cace_status(tmp_path) == {("idd", "idd_na"): "Pass"}


# the runner's runs

RECORD = ("runner: cace/runner.tcl\nsource: pex\nruns:\n  op: 5\ntcl: 8.6.16\nngspice: ngspice-45\n"
          "xschem: 'XSCHEM V3.4.7'\nmagic: '8.3.629'\n")


def test_the_run_names_what_made_it(tmp_path):
    with pytest.raises(DatasheetError, match="neither summary.md nor runner.yaml"):
        datasheet.source_of(tmp_path)
    (tmp_path / "runner.yaml").write_text(RECORD)
    assert datasheet.source_of(tmp_path) == "runner"
    (tmp_path / "summary.md").write_text("| Parameter |\n")
    with pytest.raises(DatasheetError, match="both summary.md and runner.yaml"):
        datasheet.source_of(tmp_path)
    (tmp_path / "runner.yaml").unlink()
    assert datasheet.source_of(tmp_path) == "CACE"


@pytest.mark.parametrize("text", ["runner: [", "just text\n", RECORD.replace("magic: '8.3.629'\n", "")])
def test_a_garbled_or_short_runner_record_fails(tmp_path, text):
    (tmp_path / "runner.yaml").write_text(text)
    with pytest.raises(DatasheetError, match="runner.yaml"):
        datasheet.runner_record(tmp_path)


def test_a_runner_page_says_what_made_it_and_has_no_verdicts(tmp_path):
    (tmp_path / "runner.yaml").write_text(RECORD)
    lines = datasheet.run_rows("runner", tmp_path, "abc1234")
    assert lines[0].startswith("| made by | the Tcl runner cace/runner.tcl (Tcl 8.6.16, ngspice-45, XSCHEM V3.4.7")
    assert f"| runner run | {tmp_path.name} |" in lines


def write_op_run(folder, source, values):
    """A run of the op parameter, made by CACE or by the runner, with the given supply currents in nA."""
    run = folder / "RUN_1"
    for index, (corner, value) in enumerate(values):
        write_run(run, index, {"corner": corner, "sample": "0", "temperature": "37", "vdd": "1.8"}, f"{value * 1e-9}\n")
    if source == "runner":
        (run / "runner.yaml").write_text(RECORD)
    else:
        (run / "summary.md").write_text("| Parameter |\n")
    return folder


@pytest.mark.parametrize("theirs, passes", [(100.49, True), (99.51, True), (100.51, False), (99.49, False)])
def test_the_runner_is_held_to_cace_within_half_a_percent(tmp_path, theirs, passes):
    (tmp_path / "report.json").write_text('{"figures": {"spec.idd": 100.0}, "verdict": "PASS"}')
    ours = write_op_run(tmp_path / "ours", "runner", [("tt", 90.0), ("ss", 100.0), ("ff", 80.0), ("sf", 85.0),
                                                        ("fs", 70.0)])
    other = write_op_run(tmp_path / "other", "CACE", [("tt", theirs), ("ss", 95.0), ("ff", 80.0), ("sf", 85.0),
                                                      ("fs", 70.0)])
    source, comparisons, text = datasheet.build(ours, tmp_path / "report.json", against=other)
    assert (source, text) == ("runner", None)
    assert [ok for ok, _, _ in comparisons] == [True, passes]
    assert "from the Tcl runner" in comparisons[1][1] and "from CACE" in comparisons[1][1]


@pytest.mark.parametrize("order", [1, -1])
def test_the_held_figure_is_the_greatest_current_in_either_order(tmp_path, order):
    (tmp_path / "report.json").write_text('{"figures": {"spec.idd": 268.2}, "verdict": "PASS"}')
    values = [("tt", 228.0), ("ss", 198.2), ("ff", 268.2), ("sf", 227.6), ("fs", 228.3)][::order]
    ours = write_op_run(tmp_path / "ours", "runner", values)
    other = write_op_run(tmp_path / "other", "CACE", values[::-1])
    _, comparisons, _ = datasheet.build(ours, tmp_path / "report.json", against=other)
    assert [round(difference, 9) for _, _, difference in comparisons] == [0, 0]


def test_a_missing_run_to_hold_against_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"spec.idd": 100.0}, "verdict": "PASS"}')
    ours = write_op_run(tmp_path / "ours", "runner", [(corner, 100.0) for corner in ("tt", "ss", "ff", "sf", "fs")])
    with pytest.raises(DatasheetError, match="0 runs"):
        datasheet.build(ours, tmp_path / "report.json", against=tmp_path / "nowhere")


# the datasheet step's choice of CACE or the runner, as make would run it

def datasheet_step(*arguments, hide=False):
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if hide:
        environment["PYTHONPATH"] = str(ROOT / "tests" / "cases" / "hidden_cace")
    done = subprocess.run(["make", "-n", "--no-print-directory", "datasheet", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_the_datasheet_step_takes_the_runner_and_says_so_where_cace_is_hidden():
    status, output = datasheet_step("PARAMETERS=op", hide=True)
    assert status == 0, output
    assert "datasheet: the Tcl runner (cace/runner.tcl) makes this datasheet, because python3 -m cace is missing" in output
    assert "tclsh cace/runner.tcl cace/tsense.yaml -s pex --run-path build/cace/runs" in output
    assert "-p op" in output and "python3 -m cace cace/tsense.yaml" not in output
    assert "--out doc/datasheet.md" not in output


def test_the_datasheet_step_takes_cace_where_it_runs():
    found = subprocess.run([sys.executable, "-m", "cace", "--version"], cwd="/", capture_output=True).returncode == 0
    status, output = datasheet_step()
    assert status == 0, output
    assert ("python3 -m cace cace/tsense.yaml" in output) is found
    assert ("tclsh cace/runner.tcl" in output) is not found
    assert "--out doc/datasheet.md" in output


def test_runner_tcl_forces_the_runner_and_a_wrong_runner_fails():
    status, output = datasheet_step("RUNNER=tcl")
    assert status == 0, output
    assert "because RUNNER=tcl is given" in output and "tclsh cace/runner.tcl" in output
    status, output = datasheet_step("RUNNER=nokit")
    assert status != 0 and "RUNNER must be cace or tcl, not 'nokit'" in output
