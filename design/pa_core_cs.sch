v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=G1}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=G2}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=G3}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=G4}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=G5}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=G6}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=G7}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=G8}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=G9}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=G10}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=G11}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=G12}
C {devices/ipin.sym} -300 360 0 0 {name=p13 lab=G13}
C {devices/ipin.sym} -300 390 0 0 {name=p14 lab=G14}
C {devices/ipin.sym} -300 420 0 0 {name=p15 lab=G15}
C {devices/ipin.sym} -300 450 0 0 {name=p16 lab=G16}
C {devices/iopin.sym} -300 480 0 0 {name=p17 lab=D1}
C {devices/iopin.sym} -300 510 0 0 {name=p18 lab=D2}
C {devices/iopin.sym} -300 540 0 0 {name=p19 lab=D3}
C {devices/iopin.sym} -300 570 0 0 {name=p20 lab=D4}
C {devices/iopin.sym} -300 600 0 0 {name=p21 lab=D5}
C {devices/iopin.sym} -300 630 0 0 {name=p22 lab=D6}
C {devices/iopin.sym} -300 660 0 0 {name=p23 lab=D7}
C {devices/iopin.sym} -300 690 0 0 {name=p24 lab=D8}
C {devices/iopin.sym} -300 720 0 0 {name=p25 lab=D9}
C {devices/iopin.sym} -300 750 0 0 {name=p26 lab=D10}
C {devices/iopin.sym} -300 780 0 0 {name=p27 lab=D11}
C {devices/iopin.sym} -300 810 0 0 {name=p28 lab=D12}
C {devices/iopin.sym} -300 840 0 0 {name=p29 lab=D13}
C {devices/iopin.sym} -300 870 0 0 {name=p30 lab=D14}
C {devices/iopin.sym} -300 900 0 0 {name=p31 lab=D15}
C {devices/iopin.sym} -300 930 0 0 {name=p32 lab=D16}
C {devices/iopin.sym} -300 960 0 0 {name=p33 lab=S1}
C {devices/iopin.sym} -300 990 0 0 {name=p34 lab=S2}
C {devices/iopin.sym} -300 1020 0 0 {name=p35 lab=S3}
C {devices/iopin.sym} -300 1050 0 0 {name=p36 lab=S4}
C {devices/iopin.sym} -300 1080 0 0 {name=p37 lab=S5}
C {devices/iopin.sym} -300 1110 0 0 {name=p38 lab=S6}
C {devices/iopin.sym} -300 1140 0 0 {name=p39 lab=S7}
C {devices/iopin.sym} -300 1170 0 0 {name=p40 lab=S8}
C {devices/iopin.sym} -300 1200 0 0 {name=p41 lab=S9}
C {devices/iopin.sym} -300 1230 0 0 {name=p42 lab=S10}
C {devices/iopin.sym} -300 1260 0 0 {name=p43 lab=S11}
C {devices/iopin.sym} -300 1290 0 0 {name=p44 lab=S12}
C {devices/iopin.sym} -300 1320 0 0 {name=p45 lab=S13}
C {devices/iopin.sym} -300 1350 0 0 {name=p46 lab=S14}
C {devices/iopin.sym} -300 1380 0 0 {name=p47 lab=S15}
C {devices/iopin.sym} -300 1410 0 0 {name=p48 lab=S16}
C {devices/iopin.sym} -300 1440 0 0 {name=p49 lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSUB}
T {common-source device, 40 um carries 3 mA peak per segment near saturation; 4 um fingers keep the feed small against the finger resistance} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN2 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 640 30 0 1 {name=l7 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN3 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MN4 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l13 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l14 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l15 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l16 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MN5 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 190 0 1 {name=l17 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 180 220 0 0 {name=l18 sig_type=std_logic lab=G5}
C {devices/lab_pin.sym} 220 250 0 1 {name=l19 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 220 220 0 1 {name=l20 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MN6 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 190 0 1 {name=l21 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 600 220 0 0 {name=l22 sig_type=std_logic lab=G6}
C {devices/lab_pin.sym} 640 250 0 1 {name=l23 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 640 220 0 1 {name=l24 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MN7 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l25 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l26 sig_type=std_logic lab=G7}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l27 sig_type=std_logic lab=S7}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l28 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MN8 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l29 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l30 sig_type=std_logic lab=G8}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l31 sig_type=std_logic lab=S8}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l32 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MN9 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 410 0 1 {name=l33 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 180 440 0 0 {name=l34 sig_type=std_logic lab=G9}
C {devices/lab_pin.sym} 220 470 0 1 {name=l35 sig_type=std_logic lab=S9}
C {devices/lab_pin.sym} 220 440 0 1 {name=l36 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=MN10 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 410 0 1 {name=l37 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 600 440 0 0 {name=l38 sig_type=std_logic lab=G10}
C {devices/lab_pin.sym} 640 470 0 1 {name=l39 sig_type=std_logic lab=S10}
C {devices/lab_pin.sym} 640 440 0 1 {name=l40 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MN11 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 410 0 1 {name=l41 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l42 sig_type=std_logic lab=G11}
C {devices/lab_pin.sym} 1060 470 0 1 {name=l43 sig_type=std_logic lab=S11}
C {devices/lab_pin.sym} 1060 440 0 1 {name=l44 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=MN12 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 410 0 1 {name=l45 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 1440 440 0 0 {name=l46 sig_type=std_logic lab=G12}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l47 sig_type=std_logic lab=S12}
C {devices/lab_pin.sym} 1480 440 0 1 {name=l48 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MN13 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 630 0 1 {name=l49 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 180 660 0 0 {name=l50 sig_type=std_logic lab=G13}
C {devices/lab_pin.sym} 220 690 0 1 {name=l51 sig_type=std_logic lab=S13}
C {devices/lab_pin.sym} 220 660 0 1 {name=l52 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 620 660 0 0 {name=MN14 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 630 0 1 {name=l53 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 600 660 0 0 {name=l54 sig_type=std_logic lab=G14}
C {devices/lab_pin.sym} 640 690 0 1 {name=l55 sig_type=std_logic lab=S14}
C {devices/lab_pin.sym} 640 660 0 1 {name=l56 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MN15 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 630 0 1 {name=l57 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l58 sig_type=std_logic lab=G15}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l59 sig_type=std_logic lab=S15}
C {devices/lab_pin.sym} 1060 660 0 1 {name=l60 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=MN16 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l61 sig_type=std_logic lab=D16}
C {devices/lab_pin.sym} 1440 660 0 0 {name=l62 sig_type=std_logic lab=G16}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l63 sig_type=std_logic lab=S16}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l64 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MDNL W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 850 0 1 {name=l65 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 180 880 0 0 {name=l66 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 220 910 0 1 {name=l67 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 220 880 0 1 {name=l68 sig_type=std_logic lab=VSUB}
T {row-end dummy, gate off} 260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MDNR W=40 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 850 0 1 {name=l69 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 600 880 0 0 {name=l70 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 640 910 0 1 {name=l71 sig_type=std_logic lab=VSUB}
C {devices/lab_pin.sym} 640 880 0 1 {name=l72 sig_type=std_logic lab=VSUB}
