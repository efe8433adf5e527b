v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=VBPA}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R4 L=7.97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {9.4 kohm and C4 keep RF off the enable buffer, whose thin nfet sits at the rail} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 0 {name=C4 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {12 fF, inverted while enabled, which is when RF reaches ENF} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {thick-oxide inverter, so EN sees only a static thick gate} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=ENF}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {minimum thick-oxide pull-down of ENB} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 220 0 0 {name=C5 W=2.6 L=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 250 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 220 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {22 fF to VDD, inverted while ENB is low; soaks the RF that M7 and M8 couple onto ENB} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 220 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 190 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 250 0 1 {name=l21 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 600 220 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 640 220 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {second inverter drives the switch gates} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l24 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {ENI carries the bootstrap ripple, thick oxide} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 220 0 0 {name=C6 W=2.6 L=2.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l30 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {19 fF holds the bootstrap ripple coming back through R1} 1520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 440 0 0 {name=R1 L=53.49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 1 {name=l32 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 200 470 0 1 {name=l33 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 180 440 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {60 kohm lets the switch gate follow its channel at RF; the switch's Vgd at ff_hot rises as it shrinks} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=M5 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 410 0 1 {name=l35 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 640 470 0 1 {name=l36 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 440 0 0 {name=l37 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 640 440 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {series switch, 60 ohm on, small off capacitance} 680 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 440 0 0 {name=R2 L=14.97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l39 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l40 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {17 kohm keeps A at the feed dc level while off} 1100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1460 440 0 0 {name=C1 model=cap_mim_m3_2 W=6.4 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l42 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l43 sig_type=std_logic lab=A}
T {0.40 pF, five times the segment gate, sets the gain; 6.4 um is the widest that the column holds. OUT is the top plate, so the bottom plate's parasitic sits on A, ahead of the divider. Metal 4 to metal 5, because a metal 3 bottom plate over the rails put about 19 fF on A, and this one about 10 fF} 1520 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 660 0 0 {name=R3 L=7.97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 630 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 200 690 0 1 {name=l45 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 660 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {9.4 kohm bias feed; the gate settles within 5 ns of enable} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 660 0 0 {name=M6 W=4 L=0.35 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 630 0 1 {name=l47 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 640 690 0 1 {name=l48 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 600 660 0 0 {name=l49 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 640 660 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {bias pass, low vt and 4 um so it still conducts at ss_cold with its source at VBPA; C7 keeps RF off it, so it does not rectify} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 660 0 0 {name=M7 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {holds an off segment gate at VSS} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=C7 W=4.5 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {47 fF, thin oxide because B is a static level near VBPA, where it is inverted; keeps RF off the pass, so it does not rectify} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 880 0 0 {name=C2 W=51 L=0.5 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 850 0 1 {name=l59 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 220 910 0 1 {name=l60 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 180 880 0 0 {name=l61 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 220 880 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {dummy, a native MOS capacitor: inverted with its channel at VSS while the segment is off, cut off with it at VDD while on. Its gate capacitance tracks the segment's over the corners, which a MIM dummy does not (up to 14 % apart at ss_cold and ff_hot). 51 um balances the extracted layout, where A's plate and the wiring add about 14 fF that the tap sees only while on, so the schematic alone reads 16 to 23 % heavier off} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 880 0 0 {name=M8 W=25.5 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 850 0 1 {name=l63 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 640 910 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 880 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 640 880 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {grounds the dummy's channel when off; its fingers are as long as the dummy's, because at half the width its resistance would hide 11 fF of the dummy at tt} 680 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 880 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 850 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l68 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l69 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {lifts the dummy's channel to VDD when on, and leaves it floating at RF} 1100 820 0 0 0.2 0.2 {}
