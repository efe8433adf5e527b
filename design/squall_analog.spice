* analog top: bias, driver, power cell, output network, detector and comparator
.subckt squall_analog RFIN RFOUT IREF TGT TGTREF
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ CMPCLK CMP VDD VSS

xbias IREF VBDRV VBFEED VBPA VDD VSS bias
xdrv RFIN GIN VBDRV VDD VSS drv

* enable buffers; each drives only the static thick-oxide gates of one seg_sw
xbuf_en0 EN0 VSS VSS VDD VDD ENB0 sky130_fd_sc_hd__buf_2
xbuf_en1 EN1 VSS VSS VDD VDD ENB1 sky130_fd_sc_hd__buf_2
xbuf_en2 EN2 VSS VSS VDD VDD ENB2 sky130_fd_sc_hd__buf_2
xbuf_en3 EN3 VSS VSS VDD VDD ENB3 sky130_fd_sc_hd__buf_2
xbuf_en4 EN4 VSS VSS VDD VDD ENB4 sky130_fd_sc_hd__buf_2
xbuf_en5 EN5 VSS VSS VDD VDD ENB5 sky130_fd_sc_hd__buf_2
xbuf_en6 EN6 VSS VSS VDD VDD ENB6 sky130_fd_sc_hd__buf_2
xbuf_en7 EN7 VSS VSS VDD VDD ENB7 sky130_fd_sc_hd__buf_2
xbuf_en8 EN8 VSS VSS VDD VDD ENB8 sky130_fd_sc_hd__buf_2
xbuf_en9 EN9 VSS VSS VDD VDD ENB9 sky130_fd_sc_hd__buf_2
xbuf_en10 EN10 VSS VSS VDD VDD ENB10 sky130_fd_sc_hd__buf_2
xbuf_en11 EN11 VSS VSS VDD VDD ENB11 sky130_fd_sc_hd__buf_2
xbuf_en12 EN12 VSS VSS VDD VDD ENB12 sky130_fd_sc_hd__buf_2
xbuf_en13 EN13 VSS VSS VDD VDD ENB13 sky130_fd_sc_hd__buf_2
xbuf_en14 EN14 VSS VSS VDD VDD ENB14 sky130_fd_sc_hd__buf_2
xbuf_en15 EN15 VSS VSS VDD VDD ENB15 sky130_fd_sc_hd__buf_2

xpa GIN DOUT ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 ENB8 ENB9 ENB10 ENB11 ENB12 ENB13 ENB14 ENB15
+ VBFEED VBPA VDD VDD VSS pa_cell
xout DOUT RFOUT VDD VSS omatch

* detector and comparator
xdet RFOUT TGT TGTREF DETP DETN VDD VSS det
xbuf_clk CMPCLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__buf_2
xcmp DETP DETN CLKB CMPO VDD VSS cmp
xbuf_cmp CMPO VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_1
.ends squall_analog
