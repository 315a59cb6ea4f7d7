import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "cap_array" / "weights"))

import bound  # noqa: E402
import fit as weights  # noqa: E402

ARRAY = weights.Array("r1_00", 20.0, 20.0, ("ABA", "BBB"), 1)

NETLIST = """* NGSPICE file created from flat_r1_00.ext - technology: sky130A

.subckt flat_r1_00 A B BOT VSS
X0 A BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 B BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 A BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 B BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 B BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 B BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X6 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 A BOT 80.5f
C1 B BOT 0.16p
C2 A B 2.5f
C3 A VSS 1.0f
C4 BOT VSS 90f
.ends
"""

BUILD_LOG = """Loading "build.tcl" from command line.
weights: sides B A
weights: counts B 4 A 2
weights: lengths B 30.700 A 30.701
weights: in_use finger 0.12 near_own -0.06 outer -0.013
weights: term finger B 120.5 A 99.25
weights: term near_own B 40.0 A 35.5
weights: decision accepted
weights: term outer B 0.0 A 12.0
weights: built r1_00
"""


# FIT

PER_UNIT = {10.0: 11.0, 20.0: 39.0}


def synthetic(weights_by_key, finger=0.12, count=40):
    """Samples whose capacitance into BOT is PER_UNIT a unit and the weighted terms, in fF"""
    generator = np.random.default_rng(7)
    samples = []
    for index in range(count):
        w = (10.0, 20.0)[index % 2]
        units = int(generator.integers(1, 12))
        terms = {"finger": float(generator.uniform(20, 200))}
        terms.update({key: float(generator.uniform(0, 80)) for key in weights_by_key})
        terms["edge_row"] = 0.0
        routing = finger * terms["finger"] + sum(weights_by_key[key] * terms[key] for key in weights_by_key)
        samples.append(weights.Sample(f"s{index}", "AB"[index % 2], w, w, units, terms,
                                      PER_UNIT[w] * units + routing))
    return samples


def test_known_weights_fit_back():
    known = {"near_own": -0.06, "near_other": 0.047, "spine_left": 0.15}
    result = weights.fit(synthetic(known))
    assert result.weights["near_own"] == pytest.approx(-0.06, abs=1e-9)
    assert result.weights["near_other"] == pytest.approx(0.047, abs=1e-9)
    assert result.weights["spine_left"] == pytest.approx(0.15, abs=1e-9)
    assert result.finger == pytest.approx(0.12, rel=1e-9)
    assert result.weights["finger"] == pytest.approx(0.12, rel=1e-9)
    assert result.per_unit == pytest.approx(PER_UNIT)
    assert result.absent == {"edge_row"}
    assert np.abs(result.residuals).max() < 1e-9


def test_block_prints_like_the_generator():
    result = weights.fit(synthetic({"near_own": -0.06, "beside": -0.00004, "outer": -0.0132, "far_own": -0.0612,
                                    "spine_right": 0.163}))
    block = weights.weights_block({1: result, 0: result})
    assert block.splitlines()[1] == "        1 {finger 0.1200 near_own -0.0600 beside 0.0000 outer -0.0132 far_own -0.0612"
    assert block.splitlines()[2] == "           spine_right 0.1630 edge_row 0}"
    assert block.splitlines()[0] == "    variable cap_weights {" and block.splitlines()[-1] == "    }"


def test_too_few_or_dependent_terms_fail():
    samples = synthetic({"near_own": -0.5}, count=3)
    with pytest.raises(weights.WeightsError):
        weights.fit(samples)
    samples = synthetic({"near_own": -0.5})
    for sample in samples:
        sample.terms["far_own"] = 2 * sample.terms["near_own"]
    with pytest.raises(weights.WeightsError):
        weights.fit(samples)


def test_fit_without_a_finger_fails():
    samples = synthetic({"near_own": -0.06})
    for sample in samples:
        del sample.terms["finger"]
    with pytest.raises(weights.WeightsError):
        weights.fit(samples)


def test_difference_from_the_weights_in_use():
    result = weights.fit(synthetic({"near_own": -0.0624}))
    assert weights.compare(result, {"finger": 0.12, "near_own": -0.06, "edge_row": 0}) == \
        ["near_own -0.0624 against -0.0600"]
    assert weights.compare(result, {"finger": 0.12, "near_own": -0.0624, "edge_row": 0}) == []


@pytest.mark.parametrize("pairs", ([("a", 0.1), ("b", -0.3)], [("b", -0.3), ("a", 0.1)]))
def test_worst_in_both_orders(pairs):
    assert weights.worst(pairs) == ("b", -0.3)


@pytest.mark.parametrize("pairs", ([("a", 0.2), ("b", 0.5)], [("b", 0.5), ("a", 0.2)]))
def test_worst_positive_in_both_orders(pairs):
    assert weights.worst(pairs) == ("b", 0.5)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(weights.WeightsError):
        weights.worst([])
    with pytest.raises(weights.WeightsError):
        weights.worst([("a", 0.1), ("b", float("nan"))])


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_balance_error_of_the_worse_array(order):
    samples = [weights.Sample("x", "A", 20.0, 20.0, 2, {}, 100.0), weights.Sample("x", "B", 20.0, 20.0, 4, {}, 200.0),
               weights.Sample("y", "A", 20.0, 20.0, 2, {}, 100.0), weights.Sample("y", "B", 20.0, 20.0, 4, {}, 200.0)]
    predicted = [100.0, 200.0, 100.0, 204.0]
    pairs = [samples[k * 2:k * 2 + 2] for k in order]
    models = [predicted[k * 2:k * 2 + 2] for k in order]
    errors = weights.balance_errors(pairs[0] + pairs[1], models[0] + models[1])
    name, value = weights.worst(errors)
    assert name == "y"
    assert value == pytest.approx(-100 * 1.0 / weights.kit_unit(20.0, 20.0))


# PARSING

def test_netlist_totals():
    """Only the capacitors into BOT count, not those between the groups or to VSS"""
    totals = weights.read_netlist(NETLIST, ARRAY)
    assert totals == pytest.approx({"A": 80.5, "B": 160.0})


@pytest.mark.parametrize("old, new", (("0.16p", "0.16q"), ("C3 A VSS 1.0f", "C3 A VSS"), (".ends", ""),
                                      ("X5 B BOT", "X5 BOT BOT"), ("l=20 w=20\nX6", "l=20 w=27\nX6"),
                                      ("C4 BOT", "R4 BOT"), ("A B BOT VSS", "A B BOT")))
def test_garbled_netlist_fails(old, new):
    assert old in NETLIST
    with pytest.raises(weights.WeightsError):
        weights.read_netlist(NETLIST.replace(old, new), ARRAY)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(weights.WeightsError):
        weights.load_netlist(tmp_path / "r1_00.spice", ARRAY)


def test_build_log():
    build = weights.read_build_log(BUILD_LOG, ARRAY)
    assert build.sides == ["B", "A"]
    assert build.in_use == {"finger": 0.12, "near_own": -0.06, "outer": -0.013}
    assert build.terms["outer"] == {"B": 0.0, "A": 12.0}
    assert build.lengths["A"] == pytest.approx(30.701)
    assert build.accepted is True


def test_build_log_refused():
    assert weights.read_build_log(BUILD_LOG.replace("decision accepted", "decision refused"), ARRAY).accepted is False


@pytest.mark.parametrize("old, new", (("weights: term outer B 0.0 A 12.0\n", ""), ("A 35.5", "A 35.5x"),
                                      ("A 35.5", "A nan"), ("weights: built r1_00\n", ""),
                                      ("counts B 4 A 2", "counts B 3 A 3"), ("lengths B 30.700 ", "lengths "),
                                      ("weights: built", "weights: term outer B 1 A 1\nweights: built"),
                                      ("weights: built", "weights: routing A 1 B 1\nweights: built"),
                                      ("weights: term finger B 120.5 A 99.25\n", ""),
                                      ("in_use finger 0.12 near_own", "in_use near_own"),
                                      ("weights: decision accepted\n", ""), ("decision accepted", "decision maybe"),
                                      ("decision accepted", "decision accepted refused"),
                                      ("weights: built", "weights: decision refused\nweights: built")))
def test_garbled_build_log_fails(old, new):
    assert old in BUILD_LOG
    with pytest.raises(weights.WeightsError):
        weights.read_build_log(BUILD_LOG.replace(old, new), ARRAY)


@pytest.mark.parametrize("script", ("import sys; sys.exit(2)", "print('Error parsing \"build.tcl\": boom')"))
def test_failed_run_fails(tmp_path, script):
    with pytest.raises(weights.WeightsError):
        weights.run_magic([sys.executable, "-c", script], Path("build.tcl"), tmp_path, ARRAY, tmp_path / "run.log")


def test_library_list():
    arrays, ringless = weights.read_library((ROOT / "cells" / "cap_array.txt").read_text())
    hold = [array for array in arrays if array.name == "cap_hold"]
    assert len(hold) == 1 and hold[0].dummies == 0 and hold[0].pattern == ("ABAB", "BABA")
    assert ringless == ["cap_hold_ringless", "cap_1to7_4x4_min_ringless"]
    with pytest.raises(weights.WeightsError):
        weights.read_library("cap_x generator cap_array rows 2 columns 2 w 20 l 20 pattern {AB BB\n")


def test_library_ringless_left_out():
    arrays, ringless = weights.read_library(
        "cap_y generator cap_array rows 2 columns 2 w 20 l 20 pattern {AB BB} dummies 0 ring 0\n"
        "cap_z generator cap_array rows 2 columns 2 w 20 l 20 pattern {AB BB} ring 1\n")
    assert [array.name for array in arrays] == ["cap_z"] and ringless == ["cap_y"]


@pytest.mark.parametrize("line", (
    "cap_y generator cap_array rows 2 columns 2 w 20 l 20 pattern {AB BB} ring 2",
    "cap_y generator cap_array rows 2 columns 2 w 20 l 20 pattern {AB BB} shield 1",
))
def test_library_refuses_unknown_ring_and_keys(line):
    with pytest.raises(weights.WeightsError):
        weights.read_library(line + "\n")


def test_draw_is_fixed():
    first = weights.draw(1, 3, 20, 1)
    assert first == weights.draw(1, 3, 20, 1)
    assert first[0].pattern == ("ABAB", "BBBA")


# BOUND SEARCH


def test_bound_patterns():
    found = bound.patterns()
    assert len(found) == len(set(found)) == 1870
    assert all(set("".join(pattern)) == {"A", "B"} for pattern in found)
    swapped = {tuple(row.translate(str.maketrans("AB", "BA")) for row in pattern) for pattern in found
               if len(pattern) * len(pattern[0]) <= bound.WHOLE}
    assert not swapped & set(found)
    assert all("".join(pattern).count("A") <= bound.MINORITY for pattern in found
               if len(pattern) * len(pattern[0]) > bound.WHOLE)
    assert ("ABB", "BAB") in found and ("BAAA", "AAAA", "AAAA", "BAAA") not in found


DECISIONS = "decision b0000 accepted\ndecision b0001 refused cap_array: w must be at least 4.5 um\ndecision done\n"


def test_bound_decisions():
    accepted, refused = bound.read_decisions(DECISIONS, ["b0000", "b0001"])
    assert accepted == {"b0000"} and refused == {"b0001": "cap_array: w must be at least 4.5 um"}


@pytest.mark.parametrize("text", (
    DECISIONS.replace("decision done\n", ""),
    DECISIONS.replace("accepted", "taken"),
    DECISIONS + "decision b0000 accepted\n",
    DECISIONS.replace("decision b0000 accepted\n", ""),
    DECISIONS + "decision done\n",
    "",
))
def test_bound_garbled_decisions_fail(text):
    with pytest.raises(bound.BoundError):
        bound.read_decisions(text, ["b0000", "b0001"])


@pytest.mark.parametrize("order", ((0, 1), (1, 0)))
def test_bound_report_names_the_worse_array(order):
    results = [(weights.Array("b0000", 4.5, 4.5, ("AB", "BA"), 1), -0.21, 0.0),
               (weights.Array("b0001", 4.5, 4.5, ("ABB", "BAB"), 1), 0.39, 0.0)]
    lines = bound.report([results[index] for index in order], 2, 4.5, 1, 1)
    assert lines[0] == "w = l = 4.5 um, dummies 1: 2 patterns, 2 measured, worst +0.390 % (ABB BAB)"
    assert lines[1].startswith("    +0.390 %  ABB BAB") and len(lines) == 2


def test_bound_report_of_nothing_fails():
    with pytest.raises(weights.WeightsError):
        bound.report([], 0, 4.5, 1, 10)
