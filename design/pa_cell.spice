.subckt pa_cell GIN DOUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ VBFEED VBPA VCAS VDD VSS

* feed dc level, about 1 kohm: lower values load the feed at RF, higher ones slow its
* return after a code change
xrfeed VBFEED GC VSS sky130_fd_pr__res_high_po w=0.69 l=1

* gate feed, centre fed
xgc GIN GC VSS gate_conn
xgh8 GC G8 VSS gate_half
xgh9 GC G9 VSS gate_half
xgd7 G8 G7 VSS gate_dist
xgd6 G7 G6 VSS gate_dist
xgd5 G6 G5 VSS gate_dist
xgd4 G5 G4 VSS gate_dist
xgd3 G4 G3 VSS gate_dist
xgd2 G3 G2 VSS gate_dist
xgd1 G2 G1 VSS gate_dist
xgd9 G9 G10 VSS gate_dist
xgd10 G10 G11 VSS gate_dist
xgd11 G11 G12 VSS gate_dist
xgd12 G12 G13 VSS gate_dist
xgd13 G13 G14 VSS gate_dist
xgd14 G14 G15 VSS gate_dist
xgd15 G15 G16 VSS gate_dist

* drain feed, centre fed
xdc DC DOUT VSS drain_conn
xdh8 D8 DC VSS drain_half
xdh9 D9 DC VSS drain_half
xdd7 D7 D8 VSS drain_dist
xdd6 D6 D7 VSS drain_dist
xdd5 D5 D6 VSS drain_dist
xdd4 D4 D5 VSS drain_dist
xdd3 D3 D4 VSS drain_dist
xdd2 D2 D3 VSS drain_dist
xdd1 D1 D2 VSS drain_dist
xdd9 D10 D9 VSS drain_dist
xdd10 D11 D10 VSS drain_dist
xdd11 D12 D11 VSS drain_dist
xdd12 D13 D12 VSS drain_dist
xdd13 D14 D13 VSS drain_dist
xdd14 D15 D14 VSS drain_dist
xdd15 D16 D15 VSS drain_dist

* gate switches, enabled outward from the centre
xsw1 G1 S1 EN14 VBPA VDD VSS seg_sw
xsw2 G2 S2 EN12 VBPA VDD VSS seg_sw
xsw3 G3 S3 EN10 VBPA VDD VSS seg_sw
xsw4 G4 S4 EN8 VBPA VDD VSS seg_sw
xsw5 G5 S5 EN6 VBPA VDD VSS seg_sw
xsw6 G6 S6 EN4 VBPA VDD VSS seg_sw
xsw7 G7 S7 EN2 VBPA VDD VSS seg_sw
xsw8 G8 S8 EN0 VBPA VDD VSS seg_sw
xsw9 G9 S9 EN1 VBPA VDD VSS seg_sw
xsw10 G10 S10 EN3 VBPA VDD VSS seg_sw
xsw11 G11 S11 EN5 VBPA VDD VSS seg_sw
xsw12 G12 S12 EN7 VBPA VDD VSS seg_sw
xsw13 G13 S13 EN9 VBPA VDD VSS seg_sw
xsw14 G14 S14 EN11 VBPA VDD VSS seg_sw
xsw15 G15 S15 EN13 VBPA VDD VSS seg_sw
xsw16 G16 S16 EN15 VBPA VDD VSS seg_sw

* finger resistance
xrf1 S1 P1 finger
xrf2 S2 P2 finger
xrf3 S3 P3 finger
xrf4 S4 P4 finger
xrf5 S5 P5 finger
xrf6 S6 P6 finger
xrf7 S7 P7 finger
xrf8 S8 P8 finger
xrf9 S9 P9 finger
xrf10 S10 P10 finger
xrf11 S11 P11 finger
xrf12 S12 P12 finger
xrf13 S13 P13 finger
xrf14 S14 P14 finger
xrf15 S15 P15 finger
xrf16 S16 P16 finger

* power cell
xcore P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 VCAS VSS pa_core
.ends pa_cell
