* res_1to4_w0p69 as extracted, cut down to one wire path from each segment terminal
.subckt res_1to4_w0p69 A1 A2 B1 B2 VSS
X0 VSS__label4xt9 VSS__label4xt10 VSS__label4xt8 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X1 net_1_19_8_9__a_238_1780t0 B1__label2xt0 VSS__label4xt0 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X2 net_1_19_8_9 net_2_38_0__a_476_0t0 VSS__label4xt4 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X3 A2__label1xt0 A1__label0xt0 VSS__label4xt7 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X4 net_4_76_8_9 net_2_38_0 VSS__label4xt6 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X5 net_4_76_8_9__a_952_1780t0 B2__label3xt0 VSS__label4xt5 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
X6 VSS__label4xt2 VSS__label4xt3 VSS__label4xt1 sky130_fd_pr__res_xhigh_po_0p69 l=6.9
Rw0 B2 B2__label3xt0 22.3044
Rw1 A1 A1__label0xt0 22.3044
Rw2 A2 A2__label1xt0 22.2127
Rw3 B1 B1__label2xt0 22.3044
Rw8 VSS__label4xn36 VSS__label4xt7 604.121
Rw15 VSS__label4xn36 VSS__label4xt6 415.579
Rw16 VSS__label4xn36 VSS__label4xt8 290.538
Rw17 VSS__label4xn36 VSS__label4xt9 35.6417
Rw18 VSS__label4xn36 VSS__label4xt10 31.0599
Rw19 VSS__label4xn36 VSS__label4xt5 441.998
Rw20 VSS VSS__label4xt1 292.718
Rw21 VSS VSS__label4xt0 963.569
Rw22 VSS VSS__label4xt2 43.6513
Rw23 VSS VSS__label4xt3 38.0399
Rw28 VSS VSS__label4xt4 4776.35
Rw31 VSS VSS__label4xn36 0.784283
Rw139 net_4_76_8_9 net_4_76_8_9__a_952_1780t0 53.3908
Rw140 net_2_38_0 net_2_38_0__a_476_0t0 34.0032
Rw141 net_1_19_8_9 net_1_19_8_9__a_238_1780t0 53.3908
Cw0 A1__label0xt0 A2__label1xt0 6.26e-18
Cw1 A1__label0xt0 B1__label2xt0 1.138e-17
Cw2 A1__label0xt0 B2__label3xt0 1.138e-17
Cw3 A1__label0xt0 VSS 3.0402e-16
.ends res_1to4_w0p69
