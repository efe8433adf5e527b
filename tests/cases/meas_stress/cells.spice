* cells of the stress case, with a stand-in standard cell
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

** xschem style leaf cell
.SUBCKT Seg IN OUT VB VSS params: wf=1 NF=2
XM1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={wf*2} nf=NF ad='int((NF+1)/2) * wf/NF * 0.29'
* a comment between a line and its continuation
+ as='int((NF+2)/2) * wf/NF * 0.29' mult=1
XM2 OUT VB mid VSS sky130_fd_pr__nfet_01v8 L = 0.15 W=2 ; cascode stand-in
R1 mid a_1_2# 1k $ drain tap
C1 a_1_2# gnd 10f
.ends Seg

.subckt core in out vb vss vdd en
x1 in out vb vss seg
x2 in out vb vss seg wf=2
xinv en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
rbias en_b in 100k
.ends
