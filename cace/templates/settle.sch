v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up from zero state: EN low for 100 us, then high} -300 -460 0 0 0.4 0.4 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
T {The reference is the live operating point with EN high, found from the nodesets in this
deck, so a core that fails to start is compared with a live one. The transient starts
from the zero state given as initial conditions (every core node at VSS, the PMOS gates and
en_b at VDD), which figures.py checks against an off core's just before EN rises.
Rreplica is one segment of the PTAT string, for the live branch current.} -300 -120 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 -240 0 0 {name=Ven value="PWL(0 \{live * vdd\} 100u \{live * vdd\} 101u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -400 -210 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -20 0 0 {name=Vreplica value=0.05 savecurrent=false}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l8 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 300 10 0 0 {name=l9 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 440 -20 0 0 {name=Rreplica L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l10 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 440 10 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 60 0 0 {name=control only_toplevel=true value="
.param live = 1
* nodesets at the sized operating point, 1.8 V and 37 C
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868
.nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621
.nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544
.nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0
* zero state with EN low
.ic v(vbe)=0 v(vbe8)=0 v(xdut.ngate)=0 v(xdut.nbias)=0 v(xdut.rtop)=0 v(xdut.kick)=0 v(xdut.pullup)=0
.ic v(xdut.ptat1)=0 v(xdut.ptat2)=0 v(xdut.ptat3)=0 v(xdut.ptat4)=0 v(xdut.ptat5)=0
.ic v(xdut.ptat6)=0 v(xdut.ptat7)=0 v(xdut.ptat8)=0 v(xdut.ptat9)=0 v(vdd)=\{vdd\}
.ic v(xdut.pgate)=\{vdd\} v(xdut.cascode)=\{vdd\} v(xdut.mirror_in)=\{vdd\} v(xdut.mirror_out)=\{vdd\}
.ic v(xdut.en_b)=\{vdd\} v(en)=0
.control
set numdgt=10
op
let segment = 0.05 / abs(i(Vreplica))
echo * live operating point, then the outputs 500 us after EN rises > settle.dat
print v(vbe) v(vbe8) v(xdut.rtop) segment >> settle.dat
alterparam live = 0
reset
tran 0.5u 610u uic
meas tran vbe_settled find v(vbe) at=601u
meas tran vbe8_settled find v(vbe8) at=601u
print vbe_settled vbe8_settled >> settle.dat
let supply = -i(Vdd)
meas tran zero_supply find supply at=99.9u
meas tran zero_vdd find v(vdd) at=99.9u
meas tran zero_vbe find v(vbe) at=99.9u
meas tran zero_vbe8 find v(vbe8) at=99.9u
meas tran zero_ngate find v(xdut.ngate) at=99.9u
meas tran zero_nbias find v(xdut.nbias) at=99.9u
meas tran zero_rtop find v(xdut.rtop) at=99.9u
meas tran zero_kick find v(xdut.kick) at=99.9u
meas tran zero_ptat1 find v(xdut.ptat1) at=99.9u
meas tran zero_ptat2 find v(xdut.ptat2) at=99.9u
meas tran zero_ptat3 find v(xdut.ptat3) at=99.9u
meas tran zero_ptat4 find v(xdut.ptat4) at=99.9u
meas tran zero_ptat5 find v(xdut.ptat5) at=99.9u
meas tran zero_ptat6 find v(xdut.ptat6) at=99.9u
meas tran zero_ptat7 find v(xdut.ptat7) at=99.9u
meas tran zero_ptat8 find v(xdut.ptat8) at=99.9u
meas tran zero_ptat9 find v(xdut.ptat9) at=99.9u
meas tran zero_pgate find v(xdut.pgate) at=99.9u
meas tran zero_cascode find v(xdut.cascode) at=99.9u
meas tran zero_en_b find v(xdut.en_b) at=99.9u
print zero_supply zero_vdd zero_vbe zero_vbe8 zero_ngate zero_nbias zero_rtop zero_kick >> settle.dat
print zero_ptat1 zero_ptat2 zero_ptat3 zero_ptat4 zero_ptat5 zero_ptat6 zero_ptat7 zero_ptat8 zero_ptat9 >> settle.dat
print zero_pgate zero_cascode zero_en_b >> settle.dat
* CACE: the figures of this run, in SI units, to the data file that CACE reads
shell python3 CACE\{root\}/cace/row.py settle CACE\{filename\}_CACE\{N\}.data vbe_error_pct:0.01 dvbe_error_pct:0.01
.endc
"}
C {devices/code_shown.sym} -760 -460 0 0 {name=cace only_toplevel=true value="
* CACE run: corner models, mismatch, seed, conditions and the netlist under test.
* Sample 0 runs without mismatch on seed 1, as sign-off's runs do; sample k on seed k.
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.param MC_MM_SWITCH=\{min(CACE\{sample\}, 1)\}
.option seed=CACE[CACE\{sample\} + 1 - ceil(CACE\{sample\} / 1000)] reltol=1e-5 vntol=1e-8
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
"}
