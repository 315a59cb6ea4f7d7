v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point with EN high} -300 -460 0 0 0.4 0.4 {}
T {Rreplica is one segment of the PTAT string. The core's branch current is the voltage
across its ten segments over ten times the replica's resistance.} 240 -120 0 0 0.25 0.25 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -20 0 0 {name=Vreplica value=0.05 savecurrent=false}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l8 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 300 10 0 0 {name=l9 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 440 -20 0 0 {name=Rreplica L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l10 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 440 10 0 0 {name=l11 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 40 0 0 {name=control only_toplevel=true value="
* nodesets at the sized operating point, 1.8 V and 37 C
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868
.nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621
.nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544
.nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
op
let idd_na = -1e9 * i(Vdd)
let segment = 0.05 / abs(i(Vreplica))
let branch_na = 1e9 * (v(xdut.rtop) - v(vbe8)) / (10 * segment)
print idd_na branch_na
* headroom of the core devices (V)
let headroom_m1 = v(xdut.ngate) - v(vbe)
let headroom_m2 = v(xdut.pgate) - v(xdut.rtop)
let headroom_m3 = v(vdd) - v(xdut.mirror_out)
let headroom_m4 = v(vdd) - v(xdut.mirror_in)
let headroom_m5 = v(xdut.mirror_out) - v(xdut.ngate)
let headroom_m6 = v(xdut.mirror_in) - v(xdut.pgate)
print headroom_m1 headroom_m2 headroom_m3 headroom_m4 headroom_m5 headroom_m6
* CACE: the figures of this run, in SI units, to the data file that CACE reads
print idd_na branch_na >> printed.txt
print headroom_m1 headroom_m2 headroom_m3 headroom_m4 headroom_m5 headroom_m6 >> printed.txt
shell python3 CACE\{root\}/cace/row.py op CACE\{filename\}_CACE\{N\}.data idd_na:1e-09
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
