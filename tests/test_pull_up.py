import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "tsense"))

import pull_up  # noqa: E402

OP_LINE = ("op ff temp=55.0 vdd=2.0: idd_na=300.44, branch_na=113.36, headroom_m1=0.49839, headroom_m2=0.81291, "
           "headroom_m3=0.18832, headroom_m4=0.18768, headroom_m5=0.75552, headroom_m6=0.44045\n")
PROBED = ("idd_na = 3.004403729e+02\nbranch_na = 1.133597164e+02\nheadroom_m1 = 4.983918e-01\n"
          "v(xdut.ngate) = 1.056208601e+00\n@m.xdut.xm12.msky130_fd_pr__pfet_01v8[id] = -1.044587303e-08\n")


# SIGNOFF'S OP LINE

def test_op_line_is_read():
    figures = pull_up.op_figures("row idd, met on the schematic: 300.4404 nA\n" + OP_LINE)
    assert figures["idd_na"] == 300.44 and figures["branch_na"] == 113.36 and len(figures) == 8


@pytest.mark.parametrize("text", ("", OP_LINE.replace("ff", "tt"), OP_LINE.replace("temp=55.0", "temp=25.0"),
                                  OP_LINE + OP_LINE))
def test_no_single_op_line_at_the_corner_fails(text):
    with pytest.raises(SystemExit, match="op lines at ff"):
        pull_up.op_figures(text)


@pytest.mark.parametrize("text", (OP_LINE.replace("300.44", "300.4x"), OP_LINE.replace("=300.44", " 300.44"),
                                  OP_LINE.replace("branch_na=113.36", "idd_na=113.36"),
                                  OP_LINE.replace("idd_na=300.44", "idd_na=")))
def test_garbled_op_figure_fails(text):
    with pytest.raises(SystemExit, match="does not parse"):
        pull_up.op_figures(text)


def test_op_line_without_the_current_fails():
    with pytest.raises(SystemExit, match="lacks idd_na"):
        pull_up.op_figures(OP_LINE.replace("idd_na=300.44, ", ""))


# PROBED RERUN

def test_probe_goes_before_the_end_of_the_control_block():
    deck = pull_up.probed_deck("* op\n.control\nop\nprint idd_na\n.endc\n.end\n")
    assert deck == (f"* op\n.control\nop\nprint idd_na\nprint {pull_up.GATE} {pull_up.PROBE}\n.endc\n.end\n")


@pytest.mark.parametrize("deck", ("* op\n.control\nop\n.end\n", "* op\n.control\nop\n.endc\n.control\n.endc\n.end\n"))
def test_deck_without_one_control_block_fails(deck):
    with pytest.raises(SystemExit, match="no single .endc"):
        pull_up.probed_deck(deck)


def test_probed_values_are_read():
    values = pull_up.probed_values("Circuit: op\n" + PROBED)
    assert values == {"idd_na": 300.4403729, "branch_na": 113.3597164, pull_up.GATE: 1.056208601,
                      pull_up.PROBE: -1.044587303e-08}


@pytest.mark.parametrize("name", ("idd_na", "branch_na", "v(xdut.ngate)", "@m.xdut.xm12"))
def test_probed_run_without_a_value_fails(name):
    text = "".join(line + "\n" for line in PROBED.splitlines() if not line.startswith(name))
    with pytest.raises(SystemExit, match="printed no"):
        pull_up.probed_values(text)


@pytest.mark.parametrize("text", (PROBED.replace("1.056208601e+00", "nan"), PROBED + "idd_na = 3.0e+02\n"))
def test_garbled_or_repeated_probed_value_fails(text):
    with pytest.raises(SystemExit, match="twice or not as a number"):
        pull_up.probed_values(text)


FIGURES = {"idd_na": 300.0, "branch_na": 100.0}


@pytest.mark.parametrize("name", ("idd_na", "branch_na"))
@pytest.mark.parametrize("sign", (1, -1))
def test_rerun_just_inside_the_bound_is_the_same_run(name, sign):
    values = {**FIGURES, name: FIGURES[name] * (1 + sign * 0.99 * pull_up.SAME_RUN)}
    pull_up.check_same_run(FIGURES, values)


@pytest.mark.parametrize("name", ("idd_na", "branch_na"))
@pytest.mark.parametrize("sign", (1, -1))
def test_rerun_just_past_the_bound_fails(name, sign):
    values = {**FIGURES, name: FIGURES[name] * (1 + sign * 1.01 * pull_up.SAME_RUN)}
    with pytest.raises(SystemExit, match=f"gives {name} .* not the bench's run"):
        pull_up.check_same_run(FIGURES, values)


# REPORT

def test_report_by_hand():
    # 10 nA of 300 nA is 3.3 %, and 11 nA against 10 nA is +10 %
    model = {"ngate": 1.040, "pull_up_a": 11e-9, "branch_a": 90e-9}
    run = {"ngate": 1.050, "pull_up_a": 10e-9, "idd_a": 300e-9, "branch_a": 110e-9}
    lines = pull_up.report("abc1234", model, run, 10.1e-9)
    assert lines[0] == "pull_up: M12 at ff, 55 °C and 2.0 V, at commit abc1234"
    assert lines[2].startswith("model/sizing.py") and lines[2].split()[-2:] == ["1.040", "11.0"]
    assert lines[3].startswith("op bench on") and lines[3].split()[-2:] == ["1.050", "10.0"]
    assert lines[4] == "op bench: idd_na 300.0 nA, of which M12 takes 3.3 %, branch_na 110.0 nA"
    assert lines[5] == "open-loop core: 90.0 nA a branch, NMOS gate -10.0 mV and M12 +10.0 % against the bench"
    assert lines[6] == "M12 to M14 at the bench's NMOS gate: 10.10 nA, +1.00 % against the bench"
