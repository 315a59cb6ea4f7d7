* lengths_taps_missing: the second junction has no port
.subckt lengths_taps_missing A1 A_1 A2 VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X1 A_1 A1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X2 A_1 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X3 A2 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
.ends lengths_taps_missing
