v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 690 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=G1 dir=in}
T {G1} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=G2 dir=in}
T {G2} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=G3 dir=in}
T {G3} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=G4 dir=in}
T {G4} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=G5 dir=in}
T {G5} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=G6 dir=in}
T {G6} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=G7 dir=in}
T {G7} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=G8 dir=in}
T {G8} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=G9 dir=in}
T {G9} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=G10 dir=in}
T {G10} -95 184 0 0 0.2 0.2 {}
L 4 -120 210 -100 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=G11 dir=in}
T {G11} -95 204 0 0 0.2 0.2 {}
L 4 -120 230 -100 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=G12 dir=in}
T {G12} -95 224 0 0 0.2 0.2 {}
L 4 -120 250 -100 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=G13 dir=in}
T {G13} -95 244 0 0 0.2 0.2 {}
L 4 -120 270 -100 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=G14 dir=in}
T {G14} -95 264 0 0 0.2 0.2 {}
L 4 -120 290 -100 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=G15 dir=in}
T {G15} -95 284 0 0 0.2 0.2 {}
L 4 -120 310 -100 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=G16 dir=in}
T {G16} -95 304 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=D1 dir=inout}
T {D1} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=D2 dir=inout}
T {D2} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=D3 dir=inout}
T {D3} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=D4 dir=inout}
T {D4} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
B 5 117.5 87.5 122.5 92.5 {name=D5 dir=inout}
T {D5} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
B 5 117.5 107.5 122.5 112.5 {name=D6 dir=inout}
T {D6} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
B 5 117.5 127.5 122.5 132.5 {name=D7 dir=inout}
T {D7} 95 124 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
B 5 117.5 147.5 122.5 152.5 {name=D8 dir=inout}
T {D8} 95 144 0 1 0.2 0.2 {}
L 4 100 170 120 170 {}
B 5 117.5 167.5 122.5 172.5 {name=D9 dir=inout}
T {D9} 95 164 0 1 0.2 0.2 {}
L 4 100 190 120 190 {}
B 5 117.5 187.5 122.5 192.5 {name=D10 dir=inout}
T {D10} 95 184 0 1 0.2 0.2 {}
L 4 100 210 120 210 {}
B 5 117.5 207.5 122.5 212.5 {name=D11 dir=inout}
T {D11} 95 204 0 1 0.2 0.2 {}
L 4 100 230 120 230 {}
B 5 117.5 227.5 122.5 232.5 {name=D12 dir=inout}
T {D12} 95 224 0 1 0.2 0.2 {}
L 4 100 250 120 250 {}
B 5 117.5 247.5 122.5 252.5 {name=D13 dir=inout}
T {D13} 95 244 0 1 0.2 0.2 {}
L 4 100 270 120 270 {}
B 5 117.5 267.5 122.5 272.5 {name=D14 dir=inout}
T {D14} 95 264 0 1 0.2 0.2 {}
L 4 100 290 120 290 {}
B 5 117.5 287.5 122.5 292.5 {name=D15 dir=inout}
T {D15} 95 284 0 1 0.2 0.2 {}
L 4 100 310 120 310 {}
B 5 117.5 307.5 122.5 312.5 {name=D16 dir=inout}
T {D16} 95 304 0 1 0.2 0.2 {}
L 4 100 330 120 330 {}
B 5 117.5 327.5 122.5 332.5 {name=S1 dir=inout}
T {S1} 95 324 0 1 0.2 0.2 {}
L 4 100 350 120 350 {}
B 5 117.5 347.5 122.5 352.5 {name=S2 dir=inout}
T {S2} 95 344 0 1 0.2 0.2 {}
L 4 100 370 120 370 {}
B 5 117.5 367.5 122.5 372.5 {name=S3 dir=inout}
T {S3} 95 364 0 1 0.2 0.2 {}
L 4 100 390 120 390 {}
B 5 117.5 387.5 122.5 392.5 {name=S4 dir=inout}
T {S4} 95 384 0 1 0.2 0.2 {}
L 4 100 410 120 410 {}
B 5 117.5 407.5 122.5 412.5 {name=S5 dir=inout}
T {S5} 95 404 0 1 0.2 0.2 {}
L 4 100 430 120 430 {}
B 5 117.5 427.5 122.5 432.5 {name=S6 dir=inout}
T {S6} 95 424 0 1 0.2 0.2 {}
L 4 100 450 120 450 {}
B 5 117.5 447.5 122.5 452.5 {name=S7 dir=inout}
T {S7} 95 444 0 1 0.2 0.2 {}
L 4 100 470 120 470 {}
B 5 117.5 467.5 122.5 472.5 {name=S8 dir=inout}
T {S8} 95 464 0 1 0.2 0.2 {}
L 4 100 490 120 490 {}
B 5 117.5 487.5 122.5 492.5 {name=S9 dir=inout}
T {S9} 95 484 0 1 0.2 0.2 {}
L 4 100 510 120 510 {}
B 5 117.5 507.5 122.5 512.5 {name=S10 dir=inout}
T {S10} 95 504 0 1 0.2 0.2 {}
L 4 100 530 120 530 {}
B 5 117.5 527.5 122.5 532.5 {name=S11 dir=inout}
T {S11} 95 524 0 1 0.2 0.2 {}
L 4 100 550 120 550 {}
B 5 117.5 547.5 122.5 552.5 {name=S12 dir=inout}
T {S12} 95 544 0 1 0.2 0.2 {}
L 4 100 570 120 570 {}
B 5 117.5 567.5 122.5 572.5 {name=S13 dir=inout}
T {S13} 95 564 0 1 0.2 0.2 {}
L 4 100 590 120 590 {}
B 5 117.5 587.5 122.5 592.5 {name=S14 dir=inout}
T {S14} 95 584 0 1 0.2 0.2 {}
L 4 100 610 120 610 {}
B 5 117.5 607.5 122.5 612.5 {name=S15 dir=inout}
T {S15} 95 604 0 1 0.2 0.2 {}
L 4 100 630 120 630 {}
B 5 117.5 627.5 122.5 632.5 {name=S16 dir=inout}
T {S16} 95 624 0 1 0.2 0.2 {}
L 4 -120 670 -100 670 {}
B 5 -122.5 667.5 -117.5 672.5 {name=VCAS dir=in}
T {VCAS} -95 664 0 0 0.2 0.2 {}
L 4 100 670 120 670 {}
B 5 117.5 667.5 122.5 672.5 {name=VSUB dir=inout}
T {VSUB} 95 664 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} -40 700 0 0 0.2 0.2 {}
