v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply current with EN low} -300 -460 0 0 0.4 0.4 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
T {EN is tied to VSS. The operating point starts from the zero state set by the nodesets
(every core node at VSS, the PMOS gates and en_b at VDD), because the PTAT resistor's
model allows false solutions with its string at hundreds of volts. figures.py refuses a
state that no off core gives.} -300 -120 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -300 60 0 0 {name=control only_toplevel=true value="
* zero state with EN low
.nodeset v(vbe)=0 v(vbe8)=0 v(xdut.ngate)=0 v(xdut.nbias)=0 v(xdut.rtop)=0 v(xdut.kick)=0 v(xdut.pullup)=0
.nodeset v(xdut.ptat1)=0 v(xdut.ptat2)=0 v(xdut.ptat3)=0 v(xdut.ptat4)=0 v(xdut.ptat5)=0
.nodeset v(xdut.ptat6)=0 v(xdut.ptat7)=0 v(xdut.ptat8)=0 v(xdut.ptat9)=0
.nodeset v(xdut.pgate)=\{vdd\} v(xdut.cascode)=\{vdd\} v(xdut.mirror_in)=\{vdd\} v(xdut.mirror_out)=\{vdd\}
.nodeset v(xdut.en_b)=\{vdd\}
.control
set numdgt=10
op
let supply = -i(Vdd)
echo * supply current with EN low, then the node voltages of the zero state > off.dat
print supply v(vdd) >> off.dat
print v(vbe) v(vbe8) v(xdut.ngate) v(xdut.nbias) v(xdut.rtop) v(xdut.kick) v(xdut.pullup) >> off.dat
print v(xdut.ptat1) v(xdut.ptat2) v(xdut.ptat3) v(xdut.ptat4) v(xdut.ptat5) >> off.dat
print v(xdut.ptat6) v(xdut.ptat7) v(xdut.ptat8) v(xdut.ptat9) >> off.dat
print v(xdut.pgate) v(xdut.cascode) v(xdut.mirror_in) v(xdut.mirror_out) v(xdut.en_b) >> off.dat
* CACE: the figures of this run, in SI units, to the data file that CACE reads
shell python3 CACE\{root\}/cace/row.py off CACE\{filename\}_CACE\{N\}.data idd_off_pa:1e-12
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
