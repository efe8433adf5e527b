* analog top: bias, driver, power cell, output network, detector and comparator
.subckt squall_analog RFIN RFOUT IREF TGT TGTREF
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ CMPCLK CMP VDD VSSD VSSP

xbias IREF VBDRV VBFEED VBPA VDDA VSSD bias
xdrv RFIN GIN VBDRV VDDR VSSD drv

* enable buffers
* buf_4 rather than buf_2: the buf_2 pulls up through about 2.5 kohm at ss_hot, as much as a
* filter section, and the trial settled several ns later with it.
xbuf_en0 EN0 VSSD VSSD VDDE VDDE ENB0 sky130_fd_sc_hd__buf_4
xbuf_en1 EN1 VSSD VSSD VDDE VDDE ENB1 sky130_fd_sc_hd__buf_4
xbuf_en2 EN2 VSSD VSSD VDDE VDDE ENB2 sky130_fd_sc_hd__buf_4
xbuf_en3 EN3 VSSD VSSD VDDE VDDE ENB3 sky130_fd_sc_hd__buf_4
xbuf_en4 EN4 VSSD VSSD VDDE VDDE ENB4 sky130_fd_sc_hd__buf_4
xbuf_en5 EN5 VSSD VSSD VDDE VDDE ENB5 sky130_fd_sc_hd__buf_4
xbuf_en6 EN6 VSSD VSSD VDDE VDDE ENB6 sky130_fd_sc_hd__buf_4
xbuf_en7 EN7 VSSD VSSD VDDE VDDE ENB7 sky130_fd_sc_hd__buf_4
xbuf_en8 EN8 VSSD VSSD VDDE VDDE ENB8 sky130_fd_sc_hd__buf_4
xbuf_en9 EN9 VSSD VSSD VDDE VDDE ENB9 sky130_fd_sc_hd__buf_4
xbuf_en10 EN10 VSSD VSSD VDDE VDDE ENB10 sky130_fd_sc_hd__buf_4
xbuf_en11 EN11 VSSD VSSD VDDE VDDE ENB11 sky130_fd_sc_hd__buf_4
xbuf_en12 EN12 VSSD VSSD VDDE VDDE ENB12 sky130_fd_sc_hd__buf_4
xbuf_en13 EN13 VSSD VSSD VDDE VDDE ENB13 sky130_fd_sc_hd__buf_4
xbuf_en14 EN14 VSSD VSSD VDDE VDDE ENB14 sky130_fd_sc_hd__buf_4
xbuf_en15 EN15 VSSD VSSD VDDE VDDE ENB15 sky130_fd_sc_hd__buf_4

* enable filters
* The drawn switch couples about 1 fF of its output onto its enable pin, and each enable strap
* of the drawn power cell about 5 fF of the gate feed and the coupling MIMs' plates (pa_cell).
* Each enable reaches its switch through 0.6 pF at the buffer's output and two sections of
* about 2.2 kohm (tt) and 0.4 pF, so the coupled RF closes on die and the buffers' outputs,
* which sit at a rail, stay quiet, while the enable still settles within a few ns of the code.
* One section of the same attenuation would take about 20 ns and hold the trial's output past
* its strobe.
xceb0 ENB0 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren0 ENB0 ENM0 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem0 ENM0 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens0 ENM0 ENS0 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen0 ENS0 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb1 ENB1 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren1 ENB1 ENM1 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem1 ENM1 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens1 ENM1 ENS1 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen1 ENS1 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb2 ENB2 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren2 ENB2 ENM2 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem2 ENM2 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens2 ENM2 ENS2 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen2 ENS2 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb3 ENB3 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren3 ENB3 ENM3 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem3 ENM3 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens3 ENM3 ENS3 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen3 ENS3 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb4 ENB4 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren4 ENB4 ENM4 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem4 ENM4 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens4 ENM4 ENS4 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen4 ENS4 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb5 ENB5 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren5 ENB5 ENM5 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem5 ENM5 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens5 ENM5 ENS5 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen5 ENS5 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb6 ENB6 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren6 ENB6 ENM6 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem6 ENM6 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens6 ENM6 ENS6 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen6 ENS6 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb7 ENB7 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren7 ENB7 ENM7 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem7 ENM7 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens7 ENM7 ENS7 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen7 ENS7 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb8 ENB8 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren8 ENB8 ENM8 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem8 ENM8 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens8 ENM8 ENS8 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen8 ENS8 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb9 ENB9 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren9 ENB9 ENM9 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem9 ENM9 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens9 ENM9 ENS9 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen9 ENS9 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb10 ENB10 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren10 ENB10 ENM10 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem10 ENM10 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens10 ENM10 ENS10 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen10 ENS10 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb11 ENB11 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren11 ENB11 ENM11 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem11 ENM11 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens11 ENM11 ENS11 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen11 ENS11 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb12 ENB12 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren12 ENB12 ENM12 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem12 ENM12 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens12 ENM12 ENS12 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen12 ENS12 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb13 ENB13 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren13 ENB13 ENM13 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem13 ENM13 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens13 ENM13 ENS13 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen13 ENS13 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb14 ENB14 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren14 ENB14 ENM14 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem14 ENM14 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens14 ENM14 ENS14 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen14 ENS14 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xceb15 ENB15 VSSP sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xren15 ENB15 ENM15 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcem15 ENM15 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrens15 ENM15 ENS15 VSSD sky130_fd_pr__res_high_po w=0.35 l=1
xcen15 ENS15 VSSP sky130_fd_pr__cap_mim_m3_1 w=14 l=14

xpa GIN DOUT ENS0 ENS1 ENS2 ENS3 ENS4 ENS5 ENS6 ENS7 ENS8 ENS9 ENS10 ENS11 ENS12 ENS13 ENS14 ENS15 VBFEED VBPA VCAS VDD VSSP pa_cell
xout DOUT RFOUT VDD VSSP omatch

* cascode gates
* The drawn cascode gates carry about 36 mA rms of displacement current at ff_cold, so VCAS is
* a low-impedance node of its own: 5 ohm from VDD and 80 pF straight to the power cell's
* ground. A series damping resistor there left 0.1 V of RF on the gates and cost 2 dB of P1dB.
XRCAS VDD VCAS sky130_fd_pr__res_generic_po w=10 l=1
XCCAS VCAS VSSP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=16

* supply decoupling
* 80 pF to the power cell's ground closes the choke's current on die
XCDP VDD VSSP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=16
* The driver's supply is decoupled to the power cell's ground, because the driver's output
* current returns through the power cell's gates. Decoupled to VSSD it closes a loop through
* both ground bonds and oscillates near 2.4 GHz.
* 5 ohm drops about 20 mV of the driver's 4.2 mA
XRDR VDD VDDR sky130_fd_pr__res_generic_po w=10 l=1
* 40 pF, 1.7 ohm at 2.4 GHz against the 5 ohm feed
XCDR VDDR VSSP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=8
* 19 ohm drops about 40 mV of the bias, detector and comparator current
XRDA VDD VDDA sky130_fd_pr__res_generic_po w=10 l=4
* 40 pF to their own ground
XCDA VDDA VSSD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=8
* 19 ohm: the buffers draw only leakage when static, but a code edge charges up to eight
* enable filters (8 x 1.4 pF) from this node at once. 10 kohm here let VDDE sag by 0.2 V and
* recover over 400 ns, so the enables rose late and low, and 110 ohm still cost 1.5 ns of
* the trial's settling. 19 ohm with 40 pF is 0.8 ns.
XRDE VDD VDDE sky130_fd_pr__res_generic_po w=10 l=4
* 40 pF to their own ground
XCDE VDDE VSSD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=8

* detector and comparator
xdet RFOUT TGT TGTREF DETP DETN VDDA VSSD det
xbuf_clk CMPCLK VSSD VSSD VDDA VDDA CLKB sky130_fd_sc_hd__buf_2
xcmp DETP DETN CLKB CMPO VDDA VSSD cmp
xbuf_cmp CMPO VSSD VSSD VDDA VDDA CMP sky130_fd_sc_hd__buf_1
.ends squall_analog
