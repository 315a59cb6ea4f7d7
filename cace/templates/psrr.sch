v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply rejection of VBE at 1 kHz} -300 -460 0 0 0.4 0.4 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 0 0 0 {name=control only_toplevel=true value="
* nodesets at the sized operating point, 1.8 V and 37 C
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868
.nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621
.nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544
.nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
alter Vdd ac = 1
ac lin 1 1k 1k
let vbe_1k_db = -20 * log10(mag(v(vbe)))
let dvbe_1k_db = -20 * log10(mag(v(vbe) - v(vbe8)))
print vbe_1k_db dvbe_1k_db
* CACE: the figures of this run, in SI units, to the data file that CACE reads
print vbe_1k_db dvbe_1k_db >> printed.txt
shell python3 CACE\{root\}/cace/row.py psrr CACE\{filename\}_CACE\{N\}.data vbe_1k_db:1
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
