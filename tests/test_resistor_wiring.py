import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "res_array"))

import wiring  # noqa: E402

# Group A of two units: port A1, junction A_1 on a jumper of two wires in
# series, port A2 through two equal wires in parallel. A dummy sits on VSS.
NETLIST = """* case, extracted by Magic
.subckt case A1 A2 VSS
X0 a1_in mid_a VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.51
X1 mid_b a2_in VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.51
X2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=0.51
Rw0 A1 a1_in 2.0
Rw1 mid_a mid_c 3.0
Rw2 mid_c mid_b 7.0
Rw3 A2 a2_in 8.0
Rw4 A2 a2_in 8
Rsubstrate untied_substrate 0 1m
.ends case
"""

TABLE = "slope 2681 offset -1 port_bottom 22.05 port_top 21.96 jumper_bottom 33.07 jumper_top 52.93 jumper_tapped 53.11"


def build_log(cells=("wiring_1_w0p35",), extra=""):
    lines = ['Loading "wiring.tcl" from command line.']
    for cell in cells:
        lines += [f"wiring: group {cell} A units 1 w 0.35 l 0.51 estimate 34.6000 tapped 34.6000",
                  f"wiring: item {cell} A1 port_bottom 17.3900 0.0000",
                  f"wiring: item {cell} A2 port_top 17.2100 0.0000",
                  f"wiring: built {cell}"]
    lines += [f"wiring: width {w} {TABLE}" for w in wiring.WIDTHS]
    lines += ["wiring: share 0.0025", extra]
    return "\n".join(lines)


# RESISTANCE

def test_effective_series_and_parallel():
    wires = [("a", "b", 10.0), ("b", "c", 20.0), ("c", "d", 6.0), ("c", "d", 3.0)]
    assert wiring.effective(wires, "a", "c") == pytest.approx(30.0)
    assert wiring.effective(wires, "a", "d") == pytest.approx(32.0)
    assert wiring.effective(wires, "d", "a") == pytest.approx(32.0)


def test_effective_bridge():
    # a balanced bridge carries nothing across its middle wire
    wires = [("a", "b", 1.0), ("a", "c", 1.0), ("b", "d", 1.0), ("c", "d", 1.0), ("b", "c", 5.0)]
    assert wiring.effective(wires, "a", "d") == pytest.approx(1.0)


def test_effective_one_node():
    assert wiring.effective([], "a", "a") == 0.0


def test_effective_apart_fails():
    with pytest.raises(wiring.WiringError):
        wiring.effective([("a", "b", 1.0), ("c", "d", 1.0)], "a", "d")


def test_effective_missing_node_fails():
    with pytest.raises(wiring.WiringError):
        wiring.effective([("a", "b", 1.0)], "a", "z")


def test_spice_number():
    assert wiring.spice_number("1m") == pytest.approx(1e-3)
    assert wiring.spice_number("2.5K") == pytest.approx(2500.0)
    assert wiring.spice_number("1meg") == pytest.approx(1e6)
    assert wiring.spice_number("12.3") == pytest.approx(12.3)
    assert wiring.spice_number("ohm") is None
    assert wiring.spice_number("1e999") is None


# NETLIST

def test_chain_wiring():
    cell = wiring.read_subcircuits(NETLIST)["case"]
    assert wiring.chain_wiring(cell, "A", 2) == pytest.approx({"A1": 2.0, "A_1": 10.0, "A2": 4.0})


def test_chain_wiring_short_chain_fails():
    cell = wiring.read_subcircuits(NETLIST)["case"]
    with pytest.raises(wiring.WiringError):
        wiring.chain_wiring(cell, "A", 1)


def test_chain_wiring_missing_port_fails():
    cell = wiring.read_subcircuits(NETLIST)["case"]
    with pytest.raises(wiring.WiringError):
        wiring.chain_wiring(cell, "B", 2)


def test_chain_wiring_open_fails():
    cell = wiring.read_subcircuits(NETLIST.replace("Rw2 mid_c mid_b 7.0\n", ""))["case"]
    with pytest.raises(wiring.WiringError):
        wiring.chain_wiring(cell, "A", 2)


def test_garbled_resistor_fails():
    with pytest.raises(wiring.WiringError):
        wiring.read_subcircuits(NETLIST.replace("Rw0 A1 a1_in 2.0", "Rw0 A1 a1_in two"))
    with pytest.raises(wiring.WiringError):
        wiring.read_subcircuits(NETLIST.replace("Rw0 A1 a1_in 2.0", "Rw0 A1 a1_in 0"))


# LOGS

def test_build_log():
    groups, items, widths, share = wiring.read_build_log(build_log(), ["wiring_1_w0p35"])
    assert groups[("wiring_1_w0p35", "A")]["estimate"] == pytest.approx(34.6)
    assert items[("wiring_1_w0p35", "A2")] == ("port_top", 17.21, 0.0)
    assert widths["5.73"]["jumper_tapped"] == pytest.approx(53.11)
    assert share == pytest.approx(0.0025)


def test_build_log_missing_cell_fails():
    with pytest.raises(wiring.WiringError):
        wiring.read_build_log(build_log(), ["wiring_1_w0p35", "wiring_3_w0p35"])


def test_build_log_garbled_fails():
    with pytest.raises(wiring.WiringError):
        wiring.read_build_log(build_log(extra="wiring: item wiring_1_w0p35 A1 port_side 1.0 0.0"),
                              ["wiring_1_w0p35"])
    with pytest.raises(wiring.WiringError):
        wiring.read_build_log(build_log().replace("estimate 34.6000", "estimate many"), ["wiring_1_w0p35"])


def test_build_log_without_table_fails():
    text = "\n".join(line for line in build_log().splitlines() if "width 5.73" not in line)
    with pytest.raises(wiring.WiringError):
        wiring.read_build_log(text, ["wiring_1_w0p35"])


def test_figures_by_cell():
    text = "wiring_1_w0p35\nerror_pct = 1.25e+00\nwiring_3_w0p35\nerror_pct = -0.5\n"
    assert wiring.read_figures(text, "error_pct") == {"wiring_1_w0p35": 1.25, "wiring_3_w0p35": -0.5}


def test_figures_without_cell_fail():
    with pytest.raises(wiring.WiringError):
        wiring.read_figures("error_pct = 1.0\n", "error_pct")
    with pytest.raises(wiring.WiringError):
        wiring.read_figures("r_w0p35_l1 = 1.0\nr_w0p35_l1 = 2.0\n", None)


# COMPARISONS

def test_fit_table():
    fitted = wiring.fit_table([("port_top", 12.0, 1.0), ("port_top", 13.0, 1.5), ("jumper_top", 30.0, 0.0)])
    assert fitted["port_top"] == pytest.approx((11.25, 0.25, 2))
    assert fitted["jumper_top"] == pytest.approx((30.0, 0.0, 1))


def test_table_limit():
    assert wiring.table_failure("0.69", "port_top", 22.0, 22.03, 0.019) is None
    assert wiring.table_failure("0.69", "port_top", 22.0, 22.03, 0.021) is not None
    assert wiring.table_failure("0.69", "port_top", 22.0, 21.97, 0.021) is not None


def test_segment_limit():
    assert wiring.segment_failure("0.69", 1.0, 0.0) is None
    assert wiring.segment_failure("0.69", 1.0, 1e-6) is not None


def test_group_and_bench_limits():
    assert wiring.limit_failure("wiring", "case", wiring.GROUP_OHMS, wiring.GROUP_OHMS) is None
    assert wiring.limit_failure("wiring", "case", wiring.GROUP_OHMS + 0.001, wiring.GROUP_OHMS) is not None
    assert wiring.limit_failure("bench", "case", wiring.BENCH_POINTS - 0.0001, wiring.BENCH_POINTS) is None
    assert wiring.limit_failure("bench", "case", wiring.BENCH_POINTS + 0.0001, wiring.BENCH_POINTS) is not None


def test_worst_either_order():
    assert wiring.worst([("a", 1.0), ("b", 2.0)]) == ("b", 2.0)
    assert wiring.worst([("b", 2.0), ("a", 1.0)]) == ("b", 2.0)
    assert wiring.worst([("a", 2.0), ("b", 2.0)]) == ("a", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(wiring.WiringError):
        wiring.worst([])


def test_predicted_error():
    table = {"slope": 100.0, "offset": 0.0}
    assert wiring.predicted_error({"A": 1.0, "B": 2.0}, table, 1.0) == pytest.approx(1.0)
    assert wiring.predicted_error({"A": 2.0, "B": 1.0}, table, 1.0) == pytest.approx(-1.0)
    assert wiring.predicted_error({"A": 3.0}, table, 1.0) == pytest.approx(3.0)
    with pytest.raises(wiring.WiringError):
        wiring.predicted_error({"A": 1.0, "B": 1.0, "C": 1.0}, table, 1.0)


def test_sweep_lists_every_plan_at_every_width():
    lines = wiring.cell_list().splitlines()
    assert len(lines) == len(wiring.PLANS) * len(wiring.WIDTHS)
    assert lines[0].split()[:3] == ["wiring_12c_w0p35", "generator", "res_array"]


def test_segment_deck_names_every_segment():
    deck = wiring.segment_deck("wiring_1_w0p35")
    assert deck.startswith("* ")
    assert "Xarray 0 0 0 wiring_1_w0p35" in deck
    assert deck.count("print r_w") == len(wiring.WIDTHS) * len(wiring.SEGMENT_LENGTHS)
    assert "print r_w5p73_l10p51" in deck


def test_schematics_past_the_bound(tmp_path):
    listed = tmp_path / "cells.txt"
    listed.write_text("wiring_short  generator res_array  groups {A 1 B 2}  w 5.73  l 0.51  pattern centroid\n")
    done = subprocess.run(["tclsh", str(ROOT / "studies" / "res_array" / "schematics.tcl"), str(listed),
                           str(tmp_path / "spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "spice" / "wiring_short.spice").read_text().splitlines()[1] == \
        ".subckt wiring_short A1 A2 B1 B2 VSS"


def test_writer_refuses_past_the_bound(tmp_path):
    listed = tmp_path / "cells.txt"
    listed.write_text("wiring_short  generator res_array  groups {A 1 B 2}  w 5.73  l 0.51  pattern centroid\n")
    done = subprocess.run(["tclsh", str(ROOT / "schematic" / "primitives.tcl"), str(listed),
                           str(tmp_path / "spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "l must be at least 8.85 um" in done.stderr
