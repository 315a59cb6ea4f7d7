* lengths_wires
.subckt lengths_wires A1 A2 B1 B2 VSS
X0 VSS_1 VSS_2 VSS_3 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X1 mid_1 B1_1 VSS_4 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X2 A2_1 A1_1 VSS_5 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X3 mid_2 B2_1 VSS_6 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X4 VSS_7 VSS_8 VSS_9 sky130_fd_pr__res_xhigh_po_0p35 l=3.5
R0 A1 A1_1 22.3
R1 A2 A2_1 22.2
R2 B1 B1_1 22.3
R3 B2 B2_1 22.3
R4 mid_1 mid_3 34.0
R5 mid_3 mid_2 1.2e1
R6 VSS VSS_1 43.7
R7 VSS_1 VSS_2 461.1
R8 VSS_4 VSS 963.6
R9 VSS_3 VSS_4 1.1e3
R10 VSS VSS_5 604.1
R11 VSS_6 VSS_5 369.1
R12 VSS_7 VSS 35.6
R13 VSS_8 VSS_7 323.0
R14 VSS VSS_9 1m
C0 A1_1 VSS 3.04e-16
C1 mid_1 mid_2 6.26e-18
.ends lengths_wires
