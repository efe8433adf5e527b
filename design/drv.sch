v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=RFO}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=VB}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=N1}
T {5 pF dc block, 13 ohm at 2.4 GHz} 260 -60 0 0 0.2 0.2 {}
C {design/ind.sym} 620 0 0 0 {name=L1 L=5.7n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l3 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l4 sig_type=std_logic lab=G}
T {series arm of the input L-match, 200 to 50 ohm} 680 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {shunt arm of the L-match with the gate capacitance} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1460 0 0 0 {name=R1 W=1 L=4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l8 sig_type=std_logic lab=T}
T {200 ohm input termination, sets S11 and the gate Q} 1520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 220 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 190 0 1 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 200 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {5 pF returns the termination to ground at RF only} 260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 220 0 0 {name=R2 W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 190 0 1 {name=l11 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 620 250 0 1 {name=l12 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 600 220 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {2 kohm bias feed at the grounded end of the termination, settles the gate in about 20 ns} 680 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=M1 W=70 L=0.15 nf=14 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l15 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {60 uA/um at 4.2 mA keeps gm/Id near 7; the current sets the largest feed swing, which must carry the segments to their load line at ss_hot} 1100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 220 0 0 {name=M2 W=210 L=0.5 nf=21 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l18 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l20 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {3x M1 width holds X near 0.5 V so M1 stays saturated; drain swings above VDD} 1520 160 0 0 0.2 0.2 {}
C {design/ind.sym} 200 440 0 0 {name=L2 L=3.9n}
C {devices/lab_pin.sym} 200 410 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 470 0 1 {name=l23 sig_type=std_logic lab=DD}
T {resonates the drain and gate-feed capacitance at 2.4 GHz} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 440 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 1 {name=l24 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 620 470 0 1 {name=l25 sig_type=std_logic lab=RFO}
T {2.5 pF coupling to the gate feed, which sits at VBFEED; larger values slow the return of the feed dc level after a code change} 680 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 440 0 0 {name=C5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l26 sig_type=std_logic lab=RFO}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {wire load estimate, 40 um of met3 to the feed} 1100 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 440 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 410 0 1 {name=l28 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {wire load estimate, drain to inductor} 1520 380 0 0 0.2 0.2 {}
C {devices/code.sym} -300 -400 0 0 {name=s1 only_toplevel=false value=".include design/ind.spice"}
