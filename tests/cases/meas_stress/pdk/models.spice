* stand-in kit devices made of resistors, for the stress case only
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rds d s 10k
rgs g s 100k
rgb g b 100k
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b l=0.15 w=1
rds d s 10k
rgs g s 100k
.ends
