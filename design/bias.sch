v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=VBDRV}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=VBFEED}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=VBPA}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long diode for the 20 uA reference} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1 copy into the pmos diode} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {pmos diode, unit 20 uA} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M4 W=200 L=1 nf=50 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {50 units, 1 mA; the replica then has gm near 20 mS, so VBPA recovers from the 4 pC that enabling 8 segments draws in a few ns} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=M5 W=12 L=1 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 220 250 0 1 {name=l19 sig_type=std_logic lab=VBDRV}
C {devices/lab_pin.sym} 220 220 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3 units, 60 uA into the driver replica} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 220 0 0 {name=M6 W=200 L=1 nf=50 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 220 0 0 {name=l22 sig_type=std_logic lab=PM}
C {devices/lab_pin.sym} 640 250 0 1 {name=l23 sig_type=std_logic lab=VBFEED}
C {devices/lab_pin.sym} 640 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {50 units, 1 mA into the feed resistor} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M7 W=128 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l25 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l26 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {segment replica at 7.8 uA/um, deep class AB: the segments expand with drive as far as the load line, so P1dB is set by the drain swing} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l29 sig_type=std_logic lab=VBDRV}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l30 sig_type=std_logic lab=VBDRV}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {driver replica, 1:70 of the driver} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=R1 W=2.85 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 1 {name=l33 sig_type=std_logic lab=VBFEED}
C {devices/lab_pin.sym} 200 470 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 440 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {about 330 ohm sets the feed near 0.33 V at 1 mA and, with the 1 kohm feed resistor, returns the charge that enabling segments pushes onto the feed with a time constant near 20 ns} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 440 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 1 {name=l36 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 620 470 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {5 pF holds VBPA against ripple and switching charge} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l38 sig_type=std_logic lab=VBDRV}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {1.8 pF bypass} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 440 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l40 sig_type=std_logic lab=VBFEED}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {1.8 pF bypass} 1520 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 660 0 0 {name=C4 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 630 0 1 {name=l42 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 200 690 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {wire load estimate, VBPA along the core} 260 600 0 0 0.2 0.2 {}
