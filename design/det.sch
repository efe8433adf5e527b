v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RFOUT}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=TGT}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TGTREF}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=DETP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=DETN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {tap divider} -200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=TAP}
T {10 x 10 um top of the tap divider. With C2 and the gates it sets k_tap near 0.33 and about 140 fF on RFOUT} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {11 x 11 um bottom of the divider, larger than the gates so that k_tap moves little with the FET corner} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CW1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l5 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire load estimate, tap route to the pair gates (about 10 fF)} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -100 0 0 {name=RB1 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l7 sig_type=std_logic lab=TGT}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l8 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {about 3 kohm, gate bias from TGT. Kept low because the gates draw a small dc current under rf in the kit model, and the tap must stay within a fraction of a millivolt of the midpoint} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=RB2 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l10 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 400 130 0 0 {name=l11 sig_type=std_logic lab=TGTREF}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {equal to RB1, so the tap sits at the midpoint of TGT and TGTREF} 440 80 0 0 0.2 0.2 {}
T {detector pair, gates on the tap} 800 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MD1 W=4.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l13 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l15 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W/L = 4.5/3 gives about 0.9 mV Vth sigma with gates that fit the divider and 0.4 mW for both pairs. Own instance so that each device mismatches on its own} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MD2 W=4.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l17 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 920 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 100 0 0 {name=l19 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 920 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same as MD1} 960 80 0 0 0.2 0.2 {}
T {replica pair, gates at TGT and TGTREF} 800 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MR1 W=4.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l21 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 920 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l23 sig_type=std_logic lab=TGT}
C {devices/lab_pin.sym} 920 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as MD1, replica at TGT} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MR2 W=4.5 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l25 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 920 630 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l27 sig_type=std_logic lab=TGTREF}
C {devices/lab_pin.sym} 920 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {same as MD1, replica at TGTREF} 960 580 0 0 0.2 0.2 {}
T {loads and two-section filters} 1600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -100 0 0 {name=RLN W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l30 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {about 4.3 kohm load, 0.35 to 0.5 V drop at the trip across corners} 1740 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 100 0 0 {name=RLP W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l33 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {equal to RLN} 1740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=CLN model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l35 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {first section at the load node, with RLN about 3 ns} 2140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CLP model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l37 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {equal to CLN} 2140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -100 0 0 {name=RFN W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l39 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l40 sig_type=std_logic lab=DETN}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {second section, about 3 kohm} 2540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 100 0 0 {name=RFP W=1 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l42 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l43 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {equal to RFN} 2540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -100 0 0 {name=CFN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -130 0 0 {name=l45 sig_type=std_logic lab=DETN}
C {devices/lab_pin.sym} 2900 -70 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {second section, about 3 ns with RFN and large against the comparator's kickback} 2940 -120 0 0 0.2 0.2 {}
T {the sections load each other, so the slow pole is about 10 ns at tt and 12 ns at ss_cold} 2940 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=CFP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 70 0 0 {name=l47 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 2900 130 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {equal to CFN} 2940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -100 0 0 {name=CWN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -130 0 0 {name=l49 sig_type=std_logic lab=DETN}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {wire load estimate, route to the comparator (about 10 fF)} 3340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 100 0 0 {name=CWP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 70 0 0 {name=l51 sig_type=std_logic lab=DETP}
C {devices/lab_pin.sym} 3300 130 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {wire load estimate, route to the comparator (about 10 fF)} 3340 80 0 0 0.2 0.2 {}
