import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "tsense"))

import noise_share  # noqa: E402
from noise_share import StudyError  # noqa: E402
from readout import ReadoutError  # noqa: E402

SCHEMATIC = """.subckt tsense VDD VSS EN VBE VBE8
XM4 mirror_in pgate VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=24 m=24
XM3 mirror_out pgate VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=24 m=24
XR1 ptat1 rtop VSS sky130_fd_pr__res_xhigh_po_0p69 L=20.01 mult=1 m=1
XQ1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
XC1 VBE VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=4 m=4
.ends
"""

EXTRACTED = """.subckt tsense VDD VSS EN VBE VBE8
X1 mirror_in pgate VDD VDD sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 w=20 l=1
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 w=0.42 l=1
X5 VDD pgate mirror_in VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X10 mirror_out pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
X7 rtop ptat1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=20.01
X31 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 VBE VSS sky130_fd_pr__cap_mim_m3_1 l=27 w=27
.ends
"""

NAMES = {"x1": "M4", "x5": "M4", "x10": "M3", "x7": "R1", "x31": "Q1", "x2": "dummies"}


def printed(total, sources):
    lines = [f"onoise_total = {total}"]
    lines += [f"onoise_total{name} = {value}" for name, value in sources]
    return "\n".join(lines) + "\n"


# 3 and 4 make 5: Q1 holds 3 of flicker and 0 of white, M4 2 white and 2 flicker over two fingers
SOURCES = [
    ("_q.xdut.x31.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 3.0),
    ("_q.xdut.x31.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf", 3.0),
    ("_q.xdut.x31.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic", 0.0),
    (".m.xdut.x1.msky130_fd_pr__pfet_01v8", 8 ** 0.5),
    (".m.xdut.x1.msky130_fd_pr__pfet_01v8.id", 2.0),
    (".m.xdut.x1.msky130_fd_pr__pfet_01v8.1overf", 2.0),
    (".m.xdut.x5.msky130_fd_pr__pfet_01v8", 8 ** 0.5),
    (".m.xdut.x5.msky130_fd_pr__pfet_01v8.id", 2.0),
    (".m.xdut.x5.msky130_fd_pr__pfet_01v8.1overf", 2.0),
]


# DEVICES

def test_extracted_fingers_map_to_their_schematic_device():
    schematic = noise_share.schematic_devices(SCHEMATIC)
    assert sorted(schematic.values()) == ["M3", "M4", "Q1", "R1"]
    assert noise_share.extracted_devices(EXTRACTED, schematic) == NAMES


def test_a_finger_of_another_size_matches_nothing():
    schematic = noise_share.schematic_devices(SCHEMATIC)
    with pytest.raises(StudyError, match="X10 .* matches no schematic device"):
        noise_share.extracted_devices(EXTRACTED.replace("X10 mirror_out pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20",
                                                        "X10 mirror_out pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10"),
                                      schematic)


def test_two_schematic_devices_alike_fail():
    with pytest.raises(StudyError, match="look alike"):
        noise_share.schematic_devices(SCHEMATIC.replace("XM3 mirror_out", "XM3 mirror_in"))


def test_a_schematic_without_devices_fails():
    with pytest.raises(StudyError, match="no devices"):
        noise_share.schematic_devices(".subckt tsense VDD VSS\n.ends\n")


# CONTRIBUTIONS

def test_contributions_add_each_device_and_split_flicker():
    total, shares = noise_share.contributions(printed(5.0, SOURCES), NAMES)
    assert total == 5.0
    assert shares == {"Q1": {"flicker": 9.0, "white": 0.0}, "M4": {"flicker": 8.0, "white": 8.0}}


@pytest.mark.parametrize("total, passes", [(5.0 * 1.0049, True), (5.0 * 0.9951, True),
                                           (5.0 * 1.0051, False), (5.0 * 0.9949, False)])
def test_devices_must_add_up_to_the_total(total, passes):
    # 1 % of the variance is about 0.5 % of the rms total
    text = printed(total, SOURCES)
    if passes:
        noise_share.contributions(text, NAMES)
    else:
        with pytest.raises(StudyError, match="add up"):
            noise_share.contributions(text, NAMES)


def test_a_garbled_or_missing_value_fails():
    with pytest.raises(StudyError, match="not a number"):
        noise_share.contributions(printed(5.0, SOURCES[:-1] + [(SOURCES[-1][0], "2.0x")]), NAMES)
    with pytest.raises(ReadoutError, match="printed no onoise_total"):
        noise_share.contributions(printed(5.0, SOURCES).split("\n", 1)[1], NAMES)
    with pytest.raises(StudyError, match="no device's noise"):
        noise_share.contributions(printed(5.0, []), NAMES)


def test_a_source_outside_the_front_end_fails():
    names = {key: value for key, value in NAMES.items() if key != "x31"}
    with pytest.raises(StudyError, match="no extracted device"):
        noise_share.contributions(printed(5.0, SOURCES), names)


@pytest.mark.parametrize("ours, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_weighted_output_must_match_the_bench(ours, passes):
    if passes:
        noise_share.check_same_figure(ours, 1.0)
    else:
        with pytest.raises(StudyError, match="bench's"):
            noise_share.check_same_figure(ours, 1.0)


# DECK

def test_weighted_deck_reads_vbe_and_vbe8_with_the_readout_signs():
    deck = "* noise\nxdut vdd 0 vdd vbe vbe8 tsense\n.control\nop\nnoise v(vbe) Vdd dec 20 1 1e9\n.endc\n.end\n"
    # by_vbe is negative and by_dvbe positive, so VBE gains by_vbe + by_dvbe and VBE8 -by_dvbe
    written = noise_share.weighted_deck(deck, -254.0, 2713.0, "q.xdut.x31.q")
    assert "Ereading_vbe reading_vbe 0 vbe 0 2459\n" in written
    assert "Ereading reading reading_vbe vbe8 0 -2713\n" in written
    assert "noise v(reading) Vdd dec 20 1 1e9 1" in written and "noise v(vbe)" not in written
    assert "let q1_beta = @q.xdut.x31.q[ic] / @q.xdut.x31.q[ib]" in written


def test_a_deck_without_one_control_block_fails():
    with pytest.raises(StudyError, match="single control block"):
        noise_share.weighted_deck("* noise\n.end\n", -254.0, 2713.0, "q")
