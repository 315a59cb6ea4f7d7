magic
tech sky130A
timestamp 1797712581
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40  q_r0_c0
timestamp 1756970231
transform 1 0 0 0 one 0
box 0 0 1340 1340
<< end >>
