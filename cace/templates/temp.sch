v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Temperature sweep, 0 to 55 C, in 1 C steps over 25 to 45 C and 5 C steps outside} -300 -460 0 0 0.4 0.4 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
T {The sweep runs down from 37 C to 0 C, then up from 38 C, as operating points in a loop,
because a .dc temp sweep starts each point afresh. The 5 C steps outside 25 to 45 C keep the runs on the
extracted netlist short.} -300 -120 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -300 0 0 0 {name=control only_toplevel=true value="
* Nodesets start at the sized operating point at 1.8 V and 37 C, and each point
* then starts from the previous one on every node of the core. With the nodesets
* of some nodes left at 37 C, the solver settled now and then on false solutions
* with the PTAT string at gigavolts, which the resistor model allows because its
* resistance turns negative past about 160 V across a segment.
.param ns_vbe=0.595 ns_vbe8=0.539 ns_ngate=1.126 ns_pgate=1.13 ns_cascode=0.868 ns_nbias=0.428 ns_mirror_in=1.621 ns_mirror_out=1.621
.param ns_rtop=0.595 ns_ptat1=0.589 ns_ptat2=0.584 ns_ptat3=0.578 ns_ptat4=0.572 ns_ptat5=0.567
.param ns_ptat6=0.561 ns_ptat7=0.556 ns_ptat8=0.55 ns_ptat9=0.544 ns_pullup=1.8
.nodeset v(vbe)=\{ns_vbe\} v(vbe8)=\{ns_vbe8\} v(xdut.ngate)=\{ns_ngate\} v(xdut.pgate)=\{ns_pgate\} v(xdut.cascode)=\{ns_cascode\} v(xdut.nbias)=\{ns_nbias\} v(xdut.mirror_in)=\{ns_mirror_in\} v(xdut.mirror_out)=\{ns_mirror_out\}
.nodeset v(xdut.rtop)=\{ns_rtop\} v(xdut.ptat1)=\{ns_ptat1\} v(xdut.ptat2)=\{ns_ptat2\} v(xdut.ptat3)=\{ns_ptat3\} v(xdut.ptat4)=\{ns_ptat4\} v(xdut.ptat5)=\{ns_ptat5\}
.nodeset v(xdut.ptat6)=\{ns_ptat6\} v(xdut.ptat7)=\{ns_ptat7\} v(xdut.ptat8)=\{ns_ptat8\} v(xdut.ptat9)=\{ns_ptat9\} v(xdut.pullup)=\{ns_pullup\}
.nodeset v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
echo * temperature, then VBE and VBE8 at it > temp.dat
compose points values 37 36 35 34 33 32 31 30 29 28 27 26 25 20 15 10 5 0 38 39 40 41 42 43 44 45 50 55
let index = 0
while index < length(points)
  let point = points[index]
  set temp = $&point
  op
  let temperature = point
  print temperature v(vbe) v(vbe8) >> temp.dat
  if point = 0
    alterparam ns_vbe = 0.595
    alterparam ns_vbe8 = 0.539
    alterparam ns_ngate = 1.126
    alterparam ns_pgate = 1.13
    alterparam ns_cascode = 0.868
    alterparam ns_nbias = 0.428
    alterparam ns_mirror_in = 1.621
    alterparam ns_mirror_out = 1.621
    alterparam ns_rtop = 0.595
    alterparam ns_ptat1 = 0.589
    alterparam ns_ptat2 = 0.584
    alterparam ns_ptat3 = 0.578
    alterparam ns_ptat4 = 0.572
    alterparam ns_ptat5 = 0.567
    alterparam ns_ptat6 = 0.561
    alterparam ns_ptat7 = 0.556
    alterparam ns_ptat8 = 0.55
    alterparam ns_ptat9 = 0.544
    alterparam ns_pullup = 1.8
  else
    alterparam ns_vbe = $&v(vbe)
    alterparam ns_vbe8 = $&v(vbe8)
    alterparam ns_ngate = $&v(xdut.ngate)
    alterparam ns_pgate = $&v(xdut.pgate)
    alterparam ns_cascode = $&v(xdut.cascode)
    alterparam ns_nbias = $&v(xdut.nbias)
    alterparam ns_mirror_in = $&v(xdut.mirror_in)
    alterparam ns_mirror_out = $&v(xdut.mirror_out)
    alterparam ns_rtop = $&v(xdut.rtop)
    alterparam ns_ptat1 = $&v(xdut.ptat1)
    alterparam ns_ptat2 = $&v(xdut.ptat2)
    alterparam ns_ptat3 = $&v(xdut.ptat3)
    alterparam ns_ptat4 = $&v(xdut.ptat4)
    alterparam ns_ptat5 = $&v(xdut.ptat5)
    alterparam ns_ptat6 = $&v(xdut.ptat6)
    alterparam ns_ptat7 = $&v(xdut.ptat7)
    alterparam ns_ptat8 = $&v(xdut.ptat8)
    alterparam ns_ptat9 = $&v(xdut.ptat9)
    alterparam ns_pullup = $&v(xdut.pullup)
  end
  reset
  let index = index + 1
end
* CACE: the figures of this run, in SI units, to the data file that CACE reads
shell python3 CACE\{root\}/cace/row.py temp CACE\{filename\}_CACE\{N\}.data slope_err_pct:0.01 trim_error_c:1 wide_error_c:1 dvbe_mv:0.001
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
