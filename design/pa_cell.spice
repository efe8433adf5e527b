.subckt pa_cell GIN DOUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ VBFEED VBPA VCAS VDD VSS

* feed dc level, about 590 ohm: lower values load the feed at RF, higher ones slow its
* return after a code change. Eight switches that turn on at once lift the feed's dc level by
* about 0.19 V (their DS plates and series-switch gates), which slows the switches' series
* devices until it returns through this resistor (about 22 ns with 1 kohm at ss_hot). At
* ss_hot code 0 to 8 settles in 76.4 ns with this resistor and in 88.1 ns with 1 kohm, against
* the 90 ns row (code_step at 10 ps, xmu 0.498), and P1dB at ss_hot is 8.15 dBm against 8.44
* with 1 kohm and 8.02 with 500 ohm (pa_comp). Power cell and switches extracted, other blocks
* schematic.
xrfeed VBFEED GC VSS sky130_fd_pr__res_high_po w=1.2 l=1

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

* drain feed, centre fed, on the far side of each drain pad's vias
xdc DC DOUT VSS drain_conn
xdh8 T8 DC VSS drain_half
xdh9 T9 DC VSS drain_half
xdd7 T7 T8 VSS drain_dist
xdd6 T6 T7 VSS drain_dist
xdd5 T5 T6 VSS drain_dist
xdd4 T4 T5 VSS drain_dist
xdd3 T3 T4 VSS drain_dist
xdd2 T2 T3 VSS drain_dist
xdd1 T1 T2 VSS drain_dist
xdd9 T10 T9 VSS drain_dist
xdd10 T11 T10 VSS drain_dist
xdd11 T12 T11 VSS drain_dist
xdd12 T13 T12 VSS drain_dist
xdd13 T14 T13 VSS drain_dist
xdd14 T15 T14 VSS drain_dist
xdd15 T16 T15 VSS drain_dist

* gate switches, enabled outward from the centre
xsw1 G1 W1 EN14 VBPA VDD VSS seg_sw
xsw2 G2 W2 EN12 VBPA VDD VSS seg_sw
xsw3 G3 W3 EN10 VBPA VDD VSS seg_sw
xsw4 G4 W4 EN8 VBPA VDD VSS seg_sw
xsw5 G5 W5 EN6 VBPA VDD VSS seg_sw
xsw6 G6 W6 EN4 VBPA VDD VSS seg_sw
xsw7 G7 W7 EN2 VBPA VDD VSS seg_sw
xsw8 G8 W8 EN0 VBPA VDD VSS seg_sw
xsw9 G9 W9 EN1 VBPA VDD VSS seg_sw
xsw10 G10 W10 EN3 VBPA VDD VSS seg_sw
xsw11 G11 W11 EN5 VBPA VDD VSS seg_sw
xsw12 G12 W12 EN7 VBPA VDD VSS seg_sw
xsw13 G13 W13 EN9 VBPA VDD VSS seg_sw
xsw14 G14 W14 EN11 VBPA VDD VSS seg_sw
xsw15 G15 W15 EN13 VBPA VDD VSS seg_sw
xsw16 G16 W16 EN15 VBPA VDD VSS seg_sw

* enable straps as drawn in pa_feed (extracted): each runs down its column's edge past two
* coupling MIMs' plates and across the gate feed (3.5 fF in all), beside its own switch's
* output (0.69 fF) and the next column's (0.47 fF)
cef1 EN14 G1 3.5f
cew1 EN14 W1 0.69f
cef2 EN12 G2 3.5f
cew2 EN12 W2 0.69f
cen2 EN12 W1 0.47f
cef3 EN10 G3 3.5f
cew3 EN10 W3 0.69f
cen3 EN10 W2 0.47f
cef4 EN8 G4 3.5f
cew4 EN8 W4 0.69f
cen4 EN8 W3 0.47f
cef5 EN6 G5 3.5f
cew5 EN6 W5 0.69f
cen5 EN6 W4 0.47f
cef6 EN4 G6 3.5f
cew6 EN4 W6 0.69f
cen6 EN4 W5 0.47f
cef7 EN2 G7 3.5f
cew7 EN2 W7 0.69f
cen7 EN2 W6 0.47f
cef8 EN0 G8 3.5f
cew8 EN0 W8 0.69f
cen8 EN0 W7 0.47f
cef9 EN1 G9 3.5f
cew9 EN1 W9 0.69f
cen9 EN1 W8 0.47f
cef10 EN3 G10 3.5f
cew10 EN3 W10 0.69f
cen10 EN3 W9 0.47f
cef11 EN5 G11 3.5f
cew11 EN5 W11 0.69f
cen11 EN5 W10 0.47f
cef12 EN7 G12 3.5f
cew12 EN7 W12 0.69f
cen12 EN7 W11 0.47f
cef13 EN9 G13 3.5f
cew13 EN9 W13 0.69f
cen13 EN9 W12 0.47f
cef14 EN11 G14 3.5f
cew14 EN11 W14 0.69f
cen14 EN11 W13 0.47f
cef15 EN13 G15 3.5f
cew15 EN13 W15 0.69f
cen15 EN13 W14 0.47f
cef16 EN15 G16 3.5f
cew16 EN15 W16 0.69f
cen16 EN15 W15 0.47f

* switch output to the segment's fingers
xgp1 W1 P1 gate_path
xgp2 W2 P2 gate_path
xgp3 W3 P3 gate_path
xgp4 W4 P4 gate_path
xgp5 W5 P5 gate_path
xgp6 W6 P6 gate_path
xgp7 W7 P7 gate_path
xgp8 W8 P8 gate_path
xgp9 W9 P9 gate_path
xgp10 W10 P10 gate_path
xgp11 W11 P11 gate_path
xgp12 W12 P12 gate_path
xgp13 W13 P13 gate_path
xgp14 W14 P14 gate_path
xgp15 W15 P15 gate_path
xgp16 W16 P16 gate_path

* drain pads
xdt1 D1 T1 drain_tap
xdt2 D2 T2 drain_tap
xdt3 D3 T3 drain_tap
xdt4 D4 T4 drain_tap
xdt5 D5 T5 drain_tap
xdt6 D6 T6 drain_tap
xdt7 D7 T7 drain_tap
xdt8 D8 T8 drain_tap
xdt9 D9 T9 drain_tap
xdt10 D10 T10 drain_tap
xdt11 D11 T11 drain_tap
xdt12 D12 T12 drain_tap
xdt13 D13 T13 drain_tap
xdt14 D14 T14 drain_tap
xdt15 D15 T15 drain_tap
xdt16 D16 T16 drain_tap

* source paths up to the return strap
xst1 S1 R1 source_tap
xst2 S2 R2 source_tap
xst3 S3 R3 source_tap
xst4 S4 R4 source_tap
xst5 S5 R5 source_tap
xst6 S6 R6 source_tap
xst7 S7 R7 source_tap
xst8 S8 R8 source_tap
xst9 S9 R9 source_tap
xst10 S10 R10 source_tap
xst11 S11 R11 source_tap
xst12 S12 R12 source_tap
xst13 S13 R13 source_tap
xst14 S14 R14 source_tap
xst15 S15 R15 source_tap
xst16 S16 R16 source_tap

* return strap, a pin at each end of the row
xre1 R1 VSS VSS return_end
xrd1 R1 R2 VSS return_dist
xrd2 R2 R3 VSS return_dist
xrd3 R3 R4 VSS return_dist
xrd4 R4 R5 VSS return_dist
xrd5 R5 R6 VSS return_dist
xrd6 R6 R7 VSS return_dist
xrd7 R7 R8 VSS return_dist
xrd8 R8 R9 VSS return_dist
xrd9 R9 R10 VSS return_dist
xrd10 R10 R11 VSS return_dist
xrd11 R11 R12 VSS return_dist
xrd12 R12 R13 VSS return_dist
xrd13 R13 R14 VSS return_dist
xrd14 R14 R15 VSS return_dist
xrd15 R15 R16 VSS return_dist
xre16 R16 VSS VSS return_end

* power cell; the substrate, guard rings and dummies join the return at the pins
xcore P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 P16
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 VCAS VSS pa_core
.ends pa_cell
