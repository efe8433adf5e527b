v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {strongarm latch} -100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 630 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail switch, decision within about 2 ns} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M1 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -180 430 0 0 {name=l6 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -220 400 0 0 {name=l7 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -180 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, W/L = 20/4 for an offset sigma near 0.5 mV, own instance} -140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l9 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 220 430 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 400 0 0 {name=l11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same as M1} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -180 230 0 0 {name=l14 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -220 200 0 0 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -180 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cross-coupled nFET, L = 0.5 for matching} -140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 220 230 0 0 {name=l18 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l19 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as M3} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 30 0 0 {name=l22 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -220 0 0 0 {name=l23 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -180 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled pFET, L = 0.5 for matching} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l26 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 180 0 0 0 {name=l27 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {same as M5} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l30 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {reset of OP while CLK is low} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l34 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {reset of ON} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 430 0 0 {name=l38 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 580 400 0 0 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset of XP, clears the memory of the last decision} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l43 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {reset of XN} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 400 0 0 {name=CXP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 370 0 0 {name=l45 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -600 430 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {keeps XP within about 0.15 V of VDD at the strobe edge, where the input pair draws part of its new channel charge from the drain} -560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 600 0 0 {name=CXN model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 570 0 0 {name=l47 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -600 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {same as CXP} -560 580 0 0 0.2 0.2 {}
T {output buffers, equal load on OP and ON whatever the latch holds} 1100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l50 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {small inverter, input load far below the latch's own node capacitance} 1260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l53 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l55 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {small inverter} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l58 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l59 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {same as M11} 1660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l61 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l63 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {same as M12} 1660 -120 0 0 0.2 0.2 {}
T {nor sr latch, holds the decision while CLK is low} 1100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l66 sig_type=std_logic lab=PQ}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l67 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {series pFET of the NOR, twice the nFET width} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l69 sig_type=std_logic lab=PQ}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l70 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l71 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {series pFET of the NOR, drives one buf_1 input} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l75 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {minimum NOR} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l79 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {minimum NOR} 1460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l82 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l83 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {mirror of M15} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l85 sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l86 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {mirror of M16} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l89 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l91 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {mirror of M17} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l95 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {mirror of M18} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CWO model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire load estimate, route to the logic's buffer (about 10 fF)} 2440 -20 0 0 0.2 0.2 {}
