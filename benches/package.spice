* package and pads around the die; VDD and VSS are the board's side
.subckt squall_packaged RFIN RFOUT IREF TGT TGTREF
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ CMPCLK CMP VDD VSS

xdie PADIN PADOUT IREF TGT TGTREF
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ CMPCLK CMP VDDDIE VSSD VSSP squall_analog

* supply and RF bond wires
LVDD VDD VDDW 1n
RVDD VDDW VDDDIE 0.1
LRFIN RFIN RFINW 1n
RRFIN RFINW PADIN 0.1
LRFOUT RFOUT RFOUTW 1n
RRFOUT RFOUTW PADOUT 0.1

* Each ground return is five down-bonds of 1 nH and 0.1 ohm to the exposed pad, and the two
* returns are joined only on the board.
LVSSD VSS VSSDW 0.2n
RVSSD VSSDW VSSD 0.02
LVSSP VSS VSSPW 0.2n
RVSSP VSSPW VSSP 0.02

* The kit has no pad device, so each RF pad's metal over the substrate is this capacitor.
CPADIN PADIN VSSD 100f
CPADOUT PADOUT VSSP 100f

* Each clamp diode is four stripes of 30 by 1.5 um, whose 250 um of junction edge carries
* the 1.3 A peak of a 2 kV human-body pulse at about 5 mA/um.

* input clamps; RFIN stays within a few hundred millivolts of ground
XDINDN VSSD PADIN sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDINUP PADIN VDDDIE sky130_fd_pr__diode_pd2nw_05v5 area=180 perim=252

* RFOUT has no dc path on die and swings either side of ground, so the clamp to VSSP is five
* diodes, each in its own p-well over deep n-well, and stays off at -1.9 V at 105 C. Two diodes
* to VDD keep the clamp off when the swing's positive peak passes VDD at ss_hot.
XDOUTDN1 VSSP NDN1 sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDOUTDN2 NDN1 NDN2 sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDOUTDN3 NDN2 NDN3 sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDOUTDN4 NDN3 NDN4 sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDOUTDN5 NDN4 PADOUT sky130_fd_pr__diode_pw2nd_05v5 area=180 perim=252
XDOUTUP1 PADOUT NUP1 sky130_fd_pr__diode_pd2nw_05v5 area=180 perim=252
XDOUTUP2 NUP1 VDDDIE sky130_fd_pr__diode_pd2nw_05v5 area=180 perim=252
.ends squall_packaged
