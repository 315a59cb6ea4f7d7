* an inverter and a pull-up on EN, extracted by Magic
.subckt tsense VDD VSS EN VBE VBE8
X0 out EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 out EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X2 pullup EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X3 VBE out VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
Cw0 EN VSS 2e-15
Cw1 EN out 1e-15
Cw2 VBE VSS 1e-15
.ends
