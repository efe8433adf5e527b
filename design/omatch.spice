* output network: choke from VDD, dc block, and a low-pass L-section that
* presents about 38 ohm at the cascode drains with the cell's own capacitance
.subckt omatch DRN RFOUT VDD VSS

* choke, resonates the drain capacitance; below about 2.2 nH the output shows |S22| above 1
* near 4.5 GHz at ss_cold, and its 3.6 ohm of series loss drops about 0.1 V dc
XL1 VDD DRN ind l=2.4n

* dc block, 5 pF
XC1 DRN MID sky130_fd_pr__cap_mim_m3_1 w=50 l=50 MF=1 m=1

* series arm with the dc block, 38 to 50 ohm
XL2 MID RFOUT ind l=1.5n

* shunt arm, 0.8 pF less the detector tap
XC2 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 MF=1 m=1
.ends omatch
