v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Verilog-A model against the front end, EN high} -300 -460 0 0 0.4 0.4 {}
T {The compiled model (Nmodel, views/tsense.va) runs beside xdut on a supply of its own,
so each draws its own current. Both are solved in the same operating point.} -300 -120 0 0 0.25 0.25 {}
C {tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 -60 0 0 {name=control only_toplevel=true value="
Vmodel model_vdd 0 \{vdd\}
Nmodel model_vdd 0 model_vdd model_vbe model_vbe8 tsense_model
.model tsense_model tsense
* Each step starts from the previous solution on every node of the core, as in the
* supply bench. A first solution straight at 40 C and 1.6 V from the sized nodesets
* is a false one, 0.16 V off in VBE.
.param ns_vbe=0.595 ns_vbe8=0.539 ns_ngate=1.126 ns_pgate=1.13 ns_cascode=0.868 ns_nbias=0.428 ns_mirror_in=1.621 ns_mirror_out=1.621
.param ns_rtop=0.595 ns_ptat1=0.589 ns_ptat2=0.584 ns_ptat3=0.578 ns_ptat4=0.572 ns_ptat5=0.567
.param ns_ptat6=0.561 ns_ptat7=0.556 ns_ptat8=0.55 ns_ptat9=0.544 ns_pullup=1.8
.nodeset v(vbe)=\{ns_vbe\} v(vbe8)=\{ns_vbe8\} v(xdut.ngate)=\{ns_ngate\} v(xdut.pgate)=\{ns_pgate\} v(xdut.cascode)=\{ns_cascode\} v(xdut.nbias)=\{ns_nbias\} v(xdut.mirror_in)=\{ns_mirror_in\} v(xdut.mirror_out)=\{ns_mirror_out\}
.nodeset v(xdut.rtop)=\{ns_rtop\} v(xdut.ptat1)=\{ns_ptat1\} v(xdut.ptat2)=\{ns_ptat2\} v(xdut.ptat3)=\{ns_ptat3\} v(xdut.ptat4)=\{ns_ptat4\} v(xdut.ptat5)=\{ns_ptat5\}
.nodeset v(xdut.ptat6)=\{ns_ptat6\} v(xdut.ptat7)=\{ns_ptat7\} v(xdut.ptat8)=\{ns_ptat8\} v(xdut.ptat9)=\{ns_ptat9\} v(xdut.pullup)=\{ns_pullup\}
.nodeset v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
* the run's conditions, read before the first solution
let target_celsius = $temp
let target_supply = @Vdd[dc]
let celsius = 37
let supply = 1.8
let stride = 0
let walking = 1
while walking
  set temp = $&celsius
  alter Vdd dc = $&supply
  alter Vmodel dc = $&supply
  op
  let walking = abs(celsius - target_celsius) gt 1e-6 or abs(supply - target_supply) gt 1e-9
  if walking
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
    reset
    * 5 C steps to the run's temperature, then 50 mV steps to its supply
    if abs(celsius - target_celsius) gt 1e-6
      let stride = target_celsius - celsius
      if abs(stride) gt 5
        let stride = 5 * stride / abs(stride)
      end
      let celsius = celsius + stride
    else
      let stride = target_supply - supply
      if abs(stride) gt 0.05
        let stride = 0.05 * stride / abs(stride)
      end
      let supply = supply + stride
    end
  end
end
let vbe_diff_mv = 1e3 * abs(v(model_vbe) - v(vbe))
let dvbe_diff_mv = 1e3 * abs(v(model_vbe) - v(model_vbe8) - v(vbe) + v(vbe8))
let idd_diff_pct = 100 * abs(i(Vmodel) / i(Vdd) - 1)
print vbe_diff_mv dvbe_diff_mv idd_diff_pct
* CACE: the figures of this run, in SI units, to the data file that CACE reads
print vbe_diff_mv dvbe_diff_mv idd_diff_pct >> printed.txt
shell python3 CACE\{root\}/cace/row.py va CACE\{filename\}_CACE\{N\}.data vbe_diff_mv:0.001 dvbe_diff_mv:0.001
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
.control
pre_osdi CACE\{root\}/build/osdi/tsense.osdi
.endc
"}
