* lengths_taps_end: the port of the second junction sits on the end of the string
.subckt lengths_taps_end A1 A_1 A_2 A2 VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X1 A_1 A1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X2 A_1 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X3 A2 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
R0 A_2 A2 3.1
.ends lengths_taps_end
