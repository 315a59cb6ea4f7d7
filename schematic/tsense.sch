v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=VBE}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=VBE8}
T {PTAT core} 560 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -850 0 0 {name=M4 L=1 W=20 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -850 0 0 {name=M3 L=1 W=20 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M6 L=1 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M5 L=1 W=20 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -520 0 0 {name=M2 L=4 W=10 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -520 0 0 {name=M1 L=4 W=10 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 -380 0 0 {name=R1 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -380 0 0 {name=R2 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 -380 0 0 {name=R3 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 660 -380 0 0 {name=R4 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 -380 0 0 {name=R5 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 480 -260 0 0 {name=R6 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -260 0 0 {name=R7 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 -260 0 0 {name=R8 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 660 -260 0 0 {name=R9 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 -260 0 0 {name=R10 L=20.01 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 600 -40 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 900 -40 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {PTAT resistor: 10 x 29 squares} 460 -120 0 0 0.3 0.3 {}
T {Cascode bias} 60 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -850 0 0 {name=M7 L=1 W=20 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -520 0 0 {name=M8 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -850 0 0 {name=M10 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=M9 L=4 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Start-up} 1260 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -850 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -700 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -520 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -520 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M11 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {M11 is the start-up device} 1260 -150 0 0 0.3 0.3 {}
T {Enable} 1760 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -850 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -850 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -850 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -520 0 0 {name=M20 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -520 0 0 {name=M21 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=M22 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=M23 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Hold capacitors} 2460 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -700 0 0 {name=C1 model=cap_mim_m3_1 W=27 L=27 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -700 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=4 spiceprefix=X}
N 620 -880 620 -900 {lab=VDD}
N 580 -850 560 -850 {lab=pgate}
N 620 -820 620 -800 {lab=mirror_in}
N 620 -850 640 -850 {lab=VDD}
N 920 -880 920 -900 {lab=VDD}
N 880 -850 860 -850 {lab=pgate}
N 920 -820 920 -800 {lab=mirror_out}
N 920 -850 940 -850 {lab=VDD}
N 620 -730 620 -750 {lab=mirror_in}
N 580 -700 560 -700 {lab=cascode}
N 620 -670 620 -650 {lab=pgate}
N 620 -700 640 -700 {lab=VDD}
N 920 -730 920 -750 {lab=mirror_out}
N 880 -700 860 -700 {lab=cascode}
N 920 -670 920 -650 {lab=ngate}
N 920 -700 940 -700 {lab=VDD}
N 620 -550 620 -570 {lab=pgate}
N 580 -520 560 -520 {lab=ngate}
N 620 -490 620 -470 {lab=rtop}
N 620 -520 640 -520 {lab=VSS}
N 920 -550 920 -570 {lab=ngate}
N 880 -520 860 -520 {lab=ngate}
N 920 -490 920 -470 {lab=VBE}
N 920 -520 940 -520 {lab=VSS}
N 480 -410 480 -430 {lab=rtop}
N 480 -350 480 -330 {lab=ptat1}
N 460 -380 440 -380 {lab=VSS}
N 540 -410 540 -430 {lab=ptat1}
N 540 -350 540 -330 {lab=ptat2}
N 520 -380 500 -380 {lab=VSS}
N 600 -410 600 -430 {lab=ptat2}
N 600 -350 600 -330 {lab=ptat3}
N 580 -380 560 -380 {lab=VSS}
N 660 -410 660 -430 {lab=ptat3}
N 660 -350 660 -330 {lab=ptat4}
N 640 -380 620 -380 {lab=VSS}
N 720 -410 720 -430 {lab=ptat4}
N 720 -350 720 -330 {lab=ptat5}
N 700 -380 680 -380 {lab=VSS}
N 480 -290 480 -310 {lab=ptat5}
N 480 -230 480 -210 {lab=ptat6}
N 460 -260 440 -260 {lab=VSS}
N 540 -290 540 -310 {lab=ptat6}
N 540 -230 540 -210 {lab=ptat7}
N 520 -260 500 -260 {lab=VSS}
N 600 -290 600 -310 {lab=ptat7}
N 600 -230 600 -210 {lab=ptat8}
N 580 -260 560 -260 {lab=VSS}
N 660 -290 660 -310 {lab=ptat8}
N 660 -230 660 -210 {lab=ptat9}
N 640 -260 620 -260 {lab=VSS}
N 720 -290 720 -310 {lab=ptat9}
N 720 -230 720 -210 {lab=VBE8}
N 700 -260 680 -260 {lab=VSS}
N 620 -70 620 -90 {lab=VBE8}
N 580 -40 560 -40 {lab=VSS}
N 620 -10 620 10 {lab=VSS}
N 920 -70 920 -90 {lab=VBE}
N 880 -40 860 -40 {lab=VSS}
N 920 -10 920 10 {lab=VSS}
N 120 -880 120 -900 {lab=VDD}
N 80 -850 60 -850 {lab=pgate}
N 120 -820 120 -800 {lab=nbias}
N 120 -850 140 -850 {lab=VDD}
N 120 -550 120 -570 {lab=nbias}
N 80 -520 60 -520 {lab=nbias}
N 120 -490 120 -470 {lab=VSS}
N 120 -520 140 -520 {lab=VSS}
N 320 -880 320 -900 {lab=VDD}
N 280 -850 260 -850 {lab=cascode}
N 320 -820 320 -800 {lab=cascode}
N 320 -850 340 -850 {lab=VDD}
N 320 -550 320 -570 {lab=cascode}
N 280 -520 260 -520 {lab=nbias}
N 320 -490 320 -470 {lab=VSS}
N 320 -520 340 -520 {lab=VSS}
N 1320 -880 1320 -900 {lab=VDD}
N 1280 -850 1260 -850 {lab=en_b}
N 1320 -820 1320 -800 {lab=pullup}
N 1320 -850 1340 -850 {lab=VDD}
N 1320 -730 1320 -750 {lab=pullup}
N 1280 -700 1260 -700 {lab=ngate}
N 1320 -670 1320 -650 {lab=kick}
N 1320 -700 1340 -700 {lab=VDD}
N 1320 -550 1320 -570 {lab=kick}
N 1280 -520 1260 -520 {lab=ngate}
N 1320 -490 1320 -470 {lab=VSS}
N 1320 -520 1340 -520 {lab=VSS}
N 1520 -550 1520 -570 {lab=kick}
N 1480 -520 1460 -520 {lab=en_b}
N 1520 -490 1520 -470 {lab=VSS}
N 1520 -520 1540 -520 {lab=VSS}
N 1520 -280 1520 -300 {lab=pgate}
N 1480 -250 1460 -250 {lab=kick}
N 1520 -220 1520 -200 {lab=VSS}
N 1520 -250 1540 -250 {lab=VSS}
N 1820 -880 1820 -900 {lab=VDD}
N 1780 -850 1760 -850 {lab=EN}
N 1820 -820 1820 -800 {lab=en_b}
N 1820 -850 1840 -850 {lab=VDD}
N 1820 -730 1820 -750 {lab=en_b}
N 1780 -700 1760 -700 {lab=EN}
N 1820 -670 1820 -650 {lab=VSS}
N 1820 -700 1840 -700 {lab=VSS}
N 2020 -880 2020 -900 {lab=VDD}
N 1980 -850 1960 -850 {lab=EN}
N 2020 -820 2020 -800 {lab=pgate}
N 2020 -850 2040 -850 {lab=VDD}
N 2220 -880 2220 -900 {lab=VDD}
N 2180 -850 2160 -850 {lab=EN}
N 2220 -820 2220 -800 {lab=cascode}
N 2220 -850 2240 -850 {lab=VDD}
N 2020 -550 2020 -570 {lab=VBE}
N 1980 -520 1960 -520 {lab=en_b}
N 2020 -490 2020 -470 {lab=VSS}
N 2020 -520 2040 -520 {lab=VSS}
N 2220 -550 2220 -570 {lab=VBE8}
N 2180 -520 2160 -520 {lab=en_b}
N 2220 -490 2220 -470 {lab=VSS}
N 2220 -520 2240 -520 {lab=VSS}
N 2020 -280 2020 -300 {lab=ngate}
N 1980 -250 1960 -250 {lab=en_b}
N 2020 -220 2020 -200 {lab=VSS}
N 2020 -250 2040 -250 {lab=VSS}
N 2220 -280 2220 -300 {lab=nbias}
N 2180 -250 2160 -250 {lab=en_b}
N 2220 -220 2220 -200 {lab=VSS}
N 2220 -250 2240 -250 {lab=VSS}
N 2500 -730 2500 -750 {lab=VBE}
N 2500 -670 2500 -650 {lab=VSS}
N 2700 -730 2700 -750 {lab=VBE8}
N 2700 -670 2700 -650 {lab=VSS}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -850 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l8 sig_type=std_logic lab=mirror_in}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -850 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l12 sig_type=std_logic lab=mirror_out}
C {devices/lab_pin.sym} 940 -850 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l14 sig_type=std_logic lab=mirror_in}
C {devices/lab_pin.sym} 560 -700 0 0 {name=l15 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l16 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l18 sig_type=std_logic lab=mirror_out}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l19 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 920 -650 0 1 {name=l20 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 940 -700 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l22 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 560 -520 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l24 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 640 -520 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l26 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l28 sig_type=std_logic lab=VBE}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l30 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l31 sig_type=std_logic lab=ptat1}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l33 sig_type=std_logic lab=ptat1}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l34 sig_type=std_logic lab=ptat2}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l36 sig_type=std_logic lab=ptat2}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l37 sig_type=std_logic lab=ptat3}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -430 0 1 {name=l39 sig_type=std_logic lab=ptat3}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l40 sig_type=std_logic lab=ptat4}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l42 sig_type=std_logic lab=ptat4}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l43 sig_type=std_logic lab=ptat5}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l45 sig_type=std_logic lab=ptat5}
C {devices/lab_pin.sym} 480 -210 0 1 {name=l46 sig_type=std_logic lab=ptat6}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -310 0 1 {name=l48 sig_type=std_logic lab=ptat6}
C {devices/lab_pin.sym} 540 -210 0 1 {name=l49 sig_type=std_logic lab=ptat7}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -310 0 1 {name=l51 sig_type=std_logic lab=ptat7}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l52 sig_type=std_logic lab=ptat8}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -310 0 1 {name=l54 sig_type=std_logic lab=ptat8}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l55 sig_type=std_logic lab=ptat9}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l57 sig_type=std_logic lab=ptat9}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l58 sig_type=std_logic lab=VBE8}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l60 sig_type=std_logic lab=VBE8}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l63 sig_type=std_logic lab=VBE}
C {devices/lab_pin.sym} 860 -40 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 10 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -850 0 0 {name=l67 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l68 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 140 -850 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -520 0 0 {name=l71 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -520 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -850 0 0 {name=l75 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l76 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 340 -850 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l78 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 260 -520 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -520 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -850 0 0 {name=l83 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l84 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1340 -850 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l86 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1260 -700 0 0 {name=l87 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l88 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1340 -700 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l90 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1260 -520 0 0 {name=l91 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -520 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l94 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1460 -520 0 0 {name=l95 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -520 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l98 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1460 -250 0 0 {name=l99 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -850 0 0 {name=l103 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l104 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1840 -850 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l106 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1760 -700 0 0 {name=l107 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -700 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1960 -850 0 0 {name=l111 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l112 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2040 -850 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -850 0 0 {name=l115 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l116 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 2240 -850 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l118 sig_type=std_logic lab=VBE}
C {devices/lab_pin.sym} 1960 -520 0 0 {name=l119 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -520 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l122 sig_type=std_logic lab=VBE8}
C {devices/lab_pin.sym} 2160 -520 0 0 {name=l123 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -520 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l126 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1960 -250 0 0 {name=l127 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -250 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l130 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2160 -250 0 0 {name=l131 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -250 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 -750 0 1 {name=l134 sig_type=std_logic lab=VBE}
C {devices/lab_pin.sym} 2500 -650 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2700 -750 0 1 {name=l136 sig_type=std_logic lab=VBE8}
C {devices/lab_pin.sym} 2700 -650 0 1 {name=l137 sig_type=std_logic lab=VSS}
