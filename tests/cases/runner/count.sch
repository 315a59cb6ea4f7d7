v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=control only_toplevel=true value="
V1 a 0 1
R1 a 0 1k
.control
op
echo CACE\{corner\} > corner.txt
echo CACE\{temperature\} CACE[CACE\{sample\} + 1 - ceil(CACE\{sample\} / 1000)] > CACE\{filename\}_CACE\{N\}.data
.endc
"}
