v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Verilog-A model against the front end after an ADC sample} -300 -460 0 0 0.4 0.4 {}
T {The compiled model (Nmodel, views/tsense.va) runs beside xdut on a supply of its own. Each takes
the adc bench's sample: a discharged 1 pF switched through 1 kOhm onto one output at 5 us, with
20 pA drawn from the other. Sampled 0 takes VBE, sampled 1 takes VBE8.} -300 -120 0 0 0.25 0.25 {}
C {schematic/tsense.sym} 0 -240 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l4 sig_type=std_logic lab=vbe}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l5 sig_type=std_logic lab=vbe8}
C {devices/vsource.sym} -260 -240 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -260 -210 0 0 {name=l7 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 -40 0 0 {name=control only_toplevel=true value="
Vmodel model_vdd 0 \{vdd\}
Nmodel model_vdd 0 model_vdd model_vbe model_vbe8 tsense_model
.model tsense_model tsense
* the measure times in the control block follow first
.param sampled = 0 sampler = 1p leak = 20p first = 5u
Vclear clear 0 PWL(0 1 \{first - 2u\} 1 \{first - 2u + 1n\} 0)
Vpick_vbe pick_vbe 0 PWL(0 0 \{first\} 0 \{first + 1n\} \{1 - sampled\})
Vpick_vbe8 pick_vbe8 0 PWL(0 0 \{first\} 0 \{first + 1n\} \{sampled\})
.model sampling_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
* NETLIST
Cs cs 0 \{sampler\}
S0 cs 0 clear 0 sampling_switch
S1 vbe cs pick_vbe 0 sampling_switch
S2 vbe8 cs pick_vbe8 0 sampling_switch
Ileak_vbe vbe 0 \{sampled * leak\}
Ileak_vbe8 vbe8 0 \{(1 - sampled) * leak\}
* MODEL
Cs_model cs_model 0 \{sampler\}
S0_model cs_model 0 clear 0 sampling_switch
S1_model model_vbe cs_model pick_vbe 0 sampling_switch
S2_model model_vbe8 cs_model pick_vbe8 0 sampling_switch
Ileak_model_vbe model_vbe 0 \{sampled * leak\}
Ileak_model_vbe8 model_vbe8 0 \{(1 - sampled) * leak\}
* nodesets at the sized operating point, 1.8 V and 37 C
.nodeset v(vbe)=0.595 v(vbe8)=0.539 v(xdut.ngate)=1.126 v(xdut.pgate)=1.13 v(xdut.cascode)=0.868
.nodeset v(xdut.nbias)=0.428 v(xdut.mirror_in)=1.621 v(xdut.mirror_out)=1.621
.nodeset v(xdut.rtop)=0.595 v(xdut.ptat1)=0.589 v(xdut.ptat2)=0.584 v(xdut.ptat3)=0.578 v(xdut.ptat4)=0.572 v(xdut.ptat5)=0.567 v(xdut.ptat6)=0.561 v(xdut.ptat7)=0.556 v(xdut.ptat8)=0.55 v(xdut.ptat9)=0.544
.nodeset v(xdut.pullup)=1.8 v(xdut.kick)=0 v(xdut.en_b)=0
.control
set numdgt=10
echo * outputs of the netlist and the model 0.1 us before the sample and 10 us after it > recovery.dat
foreach sampled 0 1
  alterparam sampled = $sampled
  reset
  tran 0.1u 15.5u
  meas tran vbe_before find v(vbe) at=4.9u
  meas tran vbe8_before find v(vbe8) at=4.9u
  meas tran model_vbe_before find v(model_vbe) at=4.9u
  meas tran model_vbe8_before find v(model_vbe8) at=4.9u
  meas tran vbe_after find v(vbe) at=15u
  meas tran vbe8_after find v(vbe8) at=15u
  meas tran model_vbe_after find v(model_vbe) at=15u
  meas tran model_vbe8_after find v(model_vbe8) at=15u
  let sampled = $sampled
  print sampled vbe_before vbe8_before model_vbe_before model_vbe8_before >> recovery.dat
  print vbe_after vbe8_after model_vbe_after model_vbe8_after >> recovery.dat
  destroy all
end
.endc
"}
