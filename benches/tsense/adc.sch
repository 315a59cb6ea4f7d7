v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ADC sampling load: 1 pF, 20 pA leakage, 100 us acquisition} -300 -460 0 0 0.4 0.4 {}
C {schematic/tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
T {Cs is discharged by S0, then switched onto one output for 100 us, and then, holding that
sample, onto the other output for 100 us. Order 0 takes VBE first and leaks from VBE8, order 1
the reverse. The reference is the unloaded operating point.} -300 -120 0 0 0.25 0.25 {}
C {devices/code_shown.sym} -300 20 0 0 {name=control only_toplevel=true value="
* the sample times in the control block follow first and acquire
.param order = 0 loaded = 0 sampler = 1p leak = 20p acquire = 100u
.param first = 20u second = \{first + acquire + 5u\}
.param vbe_on = \{first + order * (second - first)\} vbe8_on = \{second - order * (second - first)\}
Cs cs 0 \{sampler\}
Vclear clear 0 PWL(0 \{loaded\} \{first - 2u\} \{loaded\} \{first - 2u + 1n\} 0)
Vpick_vbe pick_vbe 0 PWL(0 0 \{vbe_on\} 0 \{vbe_on + 1n\} \{loaded\} \{vbe_on + acquire\} \{loaded\} \{vbe_on + acquire + 1n\} 0)
Vpick_vbe8 pick_vbe8 0 PWL(0 0 \{vbe8_on\} 0 \{vbe8_on + 1n\} \{loaded\} \{vbe8_on + acquire\} \{loaded\} \{vbe8_on + acquire + 1n\} 0)
S0 cs 0 clear 0 sampling_switch
S1 vbe cs pick_vbe 0 sampling_switch
S2 vbe8 cs pick_vbe8 0 sampling_switch
Ileak_vbe vbe 0 \{loaded * order * leak\}
Ileak_vbe8 vbe8 0 \{loaded * (1 - order) * leak\}
.model sampling_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
* nodesets at the sized operating point, 1.8 V and 37 C
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868
.nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621
.nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544
.nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
op
echo * unloaded operating point, then each order with its first and second sample > adc.dat
print v(vbe) v(vbe8) >> adc.dat
foreach order 0 1
  alterparam order = $order
  alterparam loaded = 1
  reset
  tran 0.2u 240u
  meas tran sample_first find v(cs) at=120u
  meas tran sample_second find v(cs) at=225u
  let order = $order
  print order sample_first sample_second >> adc.dat
  destroy all
end
.endc
"}
