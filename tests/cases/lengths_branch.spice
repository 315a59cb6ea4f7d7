* lengths_branch
.subckt lengths_branch A1 A2 B1 B2 VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X1 mid B1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X2 A2 A1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X3 mid B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X5 mid B2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5
.ends lengths_branch
