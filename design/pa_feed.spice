* power cell as drawn in pa_feed: pa_core over its 16 gate switches, with the gate feed,
* drain feed and return strap as plain nets
.subckt pa_feed GIN DOUT EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16
+ VBPA VDD VSS VCAS VSUB

* switch k under segment k, its ground rails on the substrate bus
xsw1 GIN G1 EN1 VBPA VDD VSUB seg_sw
xsw2 GIN G2 EN2 VBPA VDD VSUB seg_sw
xsw3 GIN G3 EN3 VBPA VDD VSUB seg_sw
xsw4 GIN G4 EN4 VBPA VDD VSUB seg_sw
xsw5 GIN G5 EN5 VBPA VDD VSUB seg_sw
xsw6 GIN G6 EN6 VBPA VDD VSUB seg_sw
xsw7 GIN G7 EN7 VBPA VDD VSUB seg_sw
xsw8 GIN G8 EN8 VBPA VDD VSUB seg_sw
xsw9 GIN G9 EN9 VBPA VDD VSUB seg_sw
xsw10 GIN G10 EN10 VBPA VDD VSUB seg_sw
xsw11 GIN G11 EN11 VBPA VDD VSUB seg_sw
xsw12 GIN G12 EN12 VBPA VDD VSUB seg_sw
xsw13 GIN G13 EN13 VBPA VDD VSUB seg_sw
xsw14 GIN G14 EN14 VBPA VDD VSUB seg_sw
xsw15 GIN G15 EN15 VBPA VDD VSUB seg_sw
xsw16 GIN G16 EN16 VBPA VDD VSUB seg_sw

* every drain on the drain feed, every source on the return strap
xcore G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16
+ DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT DOUT
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VCAS VSUB pa_core
.ends pa_feed
