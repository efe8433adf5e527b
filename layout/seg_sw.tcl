# draws seg_sw as one column of the power cell and writes its GDS into $LAYOUT_OUT (build/layout)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/seg_sw.tcl

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
    set out $env(LAYOUT_OUT)
}
file mkdir $out

# the native dummy and its switch M8 share one finger length, which balances the extracted
# tap, and every row above them rises with it
set dummy_finger 12.75
set lift [expr {$dummy_finger - 10}]

proc up {y} {
    global lift
    return [expr {$y + $lift}]
}

# column outline; IN and OUT sit on the segment's gate spine
set width $pitch
set height [up 46.6]
set x_pad [expr {$pitch / 2.0 + 3.4}]
set pad_half 0.3

# coupling MIM between metal 4 and metal 5, so that its bottom plate A lies well above the
# metal 2 rails
# Unrelated metal 4 must keep 1.34 um from a capm2, and abutted columns' bottom plates 1.2 um
# from each other. The bottom plate therefore encloses the capm2 by only 0.15 um at the sides,
# which keeps the neighbour's plate 1.4 um from the capm2 and 1.25 um from the plate, and the
# capm2 ends 3 um below the top edge to leave room for OUT's metal 4 island.
set mim_width 6.4
set mim_length 30
set mim_left 0.775
set mim_enclosure 0.4
set mim_side 0.15
set mim_top [expr {$height - 3.0}]
set mim_bottom [expr {$mim_top - $mim_length}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mcon {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

proc via1 {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via3_draw
}

# single cuts centred on a point
proc cut1 {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc label_port {name layer x1 y1 x2 y2} {
    global port_index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

proc generate {scratch args} {
    load $scratch
    box values 0 0 0 0
    magic::gencell {*}$args
    return [lindex [cellname list children $scratch] 0]
}

# resistor heads carry only local interconnect, so each gets a contact strip to metal 1
proc head {x y} {
    mcon [expr {$x + 0.09}] [expr {$y + 0.15}] [expr {$x + 0.26}] [expr {$y + 1.9}]
}

# tracks on metal 1 along both sides carry the signals that cross the rows; rails and
# stubs run across on metal 2, so the two never meet on one layer
set enf_track {0.07 0.43}
set eni_track {0.57 0.93}
set enb_track {7.02 7.38}
set out_track {7.52 7.88}

proc track {span y1 y2} {
    rect m1 [lindex $span 0] $y1 [lindex $span 1] $y2
}

proc track_cut {span y} {
    cut1 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] $y
}

# a stub from a point to a track, with a cut at each end
proc stub {x y span} {
    set xt [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    cut1 $x $y
    cut1 $xt $y
    rect m2 [expr {min($x, $xt) - 0.13}] [expr {$y - 0.18}] [expr {max($x, $xt) + 0.13}] [expr {$y + 0.18}]
}

proc rail {name y} {
    global width
    rect m2 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# p and n taps, contacted up to metal 1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect mvpsd $x1 $y1 $x2 $y2
        set contact mvpsc
    } else {
        rect mvnsd $x1 $y1 $x2 $y2
        set contact mvnsc
    }
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    set inset 0.12
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$x2 - 0.2}] [expr {$y2 - 0.1}]
}

# devices, drawn by the kit generators; gate contacts only on the side away from the rail
# that the device's sources reach
set nmos_hv sky130::sky130_fd_pr__nfet_g5v0d10v5
set pmos_hv sky130::sky130_fd_pr__pfet_g5v0d10v5
set hires sky130::sky130_fd_pr__res_high_po_0p35
set d_m5 [generate gen_m5 sky130::sky130_fd_pr__nfet_01v8 m5 w 2 l 0.15 nf 4 guard 0]
set d_c6 [generate gen_c6 $nmos_hv c6 w 2.6 l 2.5 nf 1 guard 0 botc 0]
set d_c2 [generate gen_c2 sky130::sky130_fd_pr__nfet_03v3_nvt c2 w $dummy_finger l 0.5 nf 4 guard 0 topc 0]
set d_m8 [generate gen_m8 $nmos_hv m8 w $dummy_finger l 0.5 nf 2 guard 0 topc 0]
set d_c5 [generate gen_c5 $pmos_hv c5 w 2.6 l 3 nf 1 guard 0 topc 0]
set d_m9 [generate gen_m9 $pmos_hv m9 w 1 l 0.5 nf 1 guard 0 botc 0]
set d_m1 [generate gen_m1 $pmos_hv m1 w 2 l 0.5 nf 1 guard 0 botc 0]
set d_c4 [generate gen_c4 $nmos_hv c4 w 4 l 1 nf 1 guard 0 botc 0]
set d_m2 [generate gen_m2 $nmos_hv m2 w 1 l 0.5 nf 1 guard 0 botc 0]
set d_m7 [generate gen_m7 $nmos_hv m7 w 3 l 0.5 nf 2 guard 0 topc 0]
set d_c7 [generate gen_c7 sky130::sky130_fd_pr__nfet_01v8 c7 w 4.5 l 1.5 nf 1 guard 0 botc 0]
set d_m6 [generate gen_m6 sky130::sky130_fd_pr__nfet_01v8_lvt m6 w 2 l 0.35 nf 2 guard 0 botc 0]
set d_r1 [generate gen_r1 $hires r1 w 0.35 l 9.5 nx 6 snake 1 guard 0]
set d_r2 [generate gen_r2 $hires r2 w 0.35 l 9.5 nx 2 snake 1 guard 0]
set d_r3 [generate gen_r3 $hires r3 w 0.35 l 6 nx 2 snake 1 guard 0]
set d_c1 [generate gen_c1 sky130::sky130_fd_pr__cap_mim_m3_2 c1 w $mim_width l $mim_length]

# The generator brings the bottom plate up to metal 5 in a strip beside the capm2, which would
# leave the column. The strip is erased and the plate is reached by via3 from below instead.
load $d_c1
select top cell
set plate_left [magic::i2u [lindex [box values] 0]]
set capm_left [expr {$plate_left + $mim_enclosure}]
set strip_left [expr {$capm_left + $mim_width + $mim_side}]
box values [um $strip_left] [um -20] [um [expr {$strip_left + 5.0}]] [um 20]
foreach layer {m5 via4 m4} {
    erase $layer
}
box values [um $plate_left] [um -20] [um [expr {$capm_left - $mim_side}]] [um 20]
erase m4

# The thin switch's fingers alternate their gate contacts; a poly bar across the top ends
# puts every finger on the top contacts.
load $d_m5
rect poly -0.885 1.13 0.885 1.44

load seg_sw
set port_index 0

# row 0: series switch beside the IN pad, ENI filter capacitor
set m5_x 5.68
set row0 1.75
place $d_m5 $m5_x $row0
place $d_c6 2.65 $row0
rail VSS 1.65
foreach x {1.255 4.045} {
    cut1 $x 1.65
}

# IN on stripes 1, 3 and 5 of the switch, A on 2 and 4
set in_y 1.1
set a_y 2.18
foreach k {-2 0 2} {
    cut1 [expr {$m5_x + $k * 0.48}] $in_y
}
foreach k {-1 1} {
    cut1 [expr {$m5_x + $k * 0.48}] $a_y
}
rect m2 [expr {$m5_x - 1.09}] [expr {$in_y - 0.18}] [lindex $out_track 1] [expr {$in_y + 0.18}]
rect m2 [expr {$m5_x - 0.61}] [expr {$a_y - 0.18}] [lindex $enb_track 1] [expr {$a_y + 0.18}]
track_cut $out_track $in_y
track_cut $enb_track $a_y

# IN pad on the gate feed's top edge
rect m3 [expr {$x_pad - $pad_half}] 0 [expr {$x_pad + $pad_half}] 1.4
via2 [expr {$x_pad - 0.15}] [expr {$in_y - 0.15}] [expr {$x_pad + 0.15}] [expr {$in_y + 0.15}]
label_port IN m3 [expr {$x_pad - $pad_half}] 0 [expr {$x_pad + $pad_half}] 1.0

# switch gate: top contacts to R1's head above
rect m1 [expr {$m5_x - 0.865}] 0.36 [expr {$m5_x + 0.385}] 0.59
rect m1 5.09 2.91 [expr {$m5_x + 0.865}] 3.14
rect m1 5.09 2.91 5.32 4.4

# C6's gate to the ENI track
rect m1 [lindex $eni_track 0] 3.21 3.63 3.44

# row 1: bootstrap resistor R1 (ENI at leg 1, GS at leg 6) and the dc keeper R2 (IN, A)
set res_bottom 4.2
place $d_r1 3.13 [expr {$res_bottom + 4.75}]
place $d_r2 6.45 [expr {$res_bottom + 4.75}]
foreach x {0.88 5.03 5.86 6.69} {
    head $x $res_bottom
}
rect m1 [lindex $eni_track 0] 4.2 1.2 6.2
rect m1 6.75 4.2 [lindex $enb_track 1] 6.2
stub 6.035 5.6 $out_track

# A reaches the MIM's bottom plate through a tab below the capm2
set tab_y 13.55
track_cut $enb_track $tab_y
via2 7.0 [expr {$tab_y - 0.15}] 7.3 [expr {$tab_y + 0.15}]
set tab_top [expr {$mim_bottom - 0.3}]
rect m3 6.9 [expr {$tab_y - 0.25}] 7.35 $tab_top
via3 6.97 [expr {$tab_top - 0.38}] 7.29 [expr {$tab_top - 0.06}]
rect m4 6.9 [expr {$tab_top - 0.45}] 7.35 [expr {$mim_bottom - $mim_enclosure + 0.1}]
track $enb_track $a_y [expr {$tab_y + 0.13}]

# substrate tap between the resistors and the dummy
tap p 1.2 14.2 6.6 14.7
rail VSS 14.45
foreach x {1.6 3.0 4.4 5.8} {
    cut1 $x 14.45
}

# row 2: native dummy capacitor (gates on IN) and its switch M8 (gates on ENB)
set c2_x 2.85
set m8_x 5.86
set row2 [expr {20.4 + $lift / 2.0}]
place $d_c2 $c2_x $row2
place $d_m8 $m8_x $row2
set pad_y [expr {$row2 - $dummy_finger / 2.0 - 0.12}]
rect m1 [expr {$c2_x - 1.415}] [expr {$pad_y - 0.115}] 4.33 [expr {$pad_y + 0.115}]
stub 4.2 $pad_y $out_track
rect m1 [expr {$m8_x - 0.625}] [expr {$pad_y - 0.115}] [lindex $enb_track 1] [expr {$pad_y + 0.115}]

# dummy channel DS: every native stripe and M8's drain, then up to M9
foreach k {-2 -1 0 1 2} {
    cut1 [expr {$c2_x + $k * 0.79}] $row2
}
cut1 $m8_x $row2
rect m2 [expr {$c2_x - 1.76}] [expr {$row2 - 0.18}] [expr {$m8_x + 0.18}] [expr {$row2 + 0.18}]
rail VSS [up 24.8]
foreach x [list [expr {$m8_x - 0.79}] [expr {$m8_x + 0.79}]] {
    cut1 $x [up 24.8]
}
rect m1 5.49 [up 25.4] 5.975 [up 25.7]
rect m1 [expr {$m8_x - 0.115}] [up 25.4] [expr {$m8_x + 0.115}] [up 25.7]

# row 3: the pfets share one well with its tap
set row3a [up 27.9]
set row3b [up 31.1]
place $d_c5 3.2 $row3a
place $d_m9 6.0 $row3a
place $d_m1 2.2 $row3b
place $d_m1 4.2 $row3b
rect nwell 1.0 [up 25.95] 6.95 [up 32.5]
rect m1 5.49 [up 25.4] 5.72 [expr {$row3a - 0.5}]
rail VDD [expr {$row3a}]
foreach x {1.555 4.845 6.395} {
    cut1 $x $row3a
}
stub 4.45 [expr {$row3a - 1.62}] $enb_track
rect m1 5.77 [expr {$row3a + 0.705}] [lindex $enb_track 1] [expr {$row3a + 0.935}]
tap n 5.3 [up 29.9] 6.5 [up 31.9]
rail VDD [up 30.55]
rect m1 1.44 [up 29.3] 1.92 [up 30.0]
foreach x {1.805 3.805 5.9} {
    cut1 $x [up 30.55]
}
stub 4.595 [up 31.2] $eni_track
stub 2.595 [up 31.75] $enb_track
stub 2.2 [up 32.42] $enf_track
stub 4.2 [up 32.42] $enb_track

# substrate tap between the well and row 4
tap p 1.2 [up 32.7] 6.6 [up 33.2]
rail VSS [up 32.95]
foreach x {1.6 3.0 4.4 5.8} {
    cut1 $x [up 32.95]
}

# row 4: ENF filter, the inverters' nfets and the gate pull-down M7
set c4_x 1.9
set m7_x 5.6
place $d_c4 $c4_x [up 35.8]
place $d_m2 3.55 [up 34.3]
place $d_m2 3.55 [up 36.4]
place $d_m7 $m7_x [up 35.35]
rail VSS [up 34.45]
foreach x [list 1.255 2.545 3.945 [expr {$m7_x - 0.79}] [expr {$m7_x + 0.79}]] {
    cut1 $x [up 34.45]
}
stub 3.155 [up 33.83] $enb_track
rect m1 3.37 [up 34.96] 3.73 [up 35.43]
stub 3.55 [up 35.25] $enf_track
stub 3.155 [up 36.05] $eni_track
cut1 3.945 [up 36.6]
rect m2 3.825 [up 34.45] 4.065 [up 36.73]
stub 3.55 [up 37.175] $enb_track
stub $m7_x [up 35.3] $out_track
rect m1 [expr {$m7_x - 0.625}] [up 33.46] [lindex $enb_track 1] [up 33.69]
stub $c4_x [up 38.075] $enf_track

# row 5: ENF and OUT resistors, bias filter C7 and bias pass M6
set res5_bottom [up 38.75]
place $d_r3 1.67 [expr {$res5_bottom + 3.0}]
place $d_r3 3.08 [expr {$res5_bottom + 3.0}]
foreach x {1.08 1.91 2.49 3.32} {
    head $x $res5_bottom
}
stub 1.255 [up 39.05] $enf_track
stub 2.665 [up 39.05] $out_track
set c7_x 5.8
place $d_c7 $c7_x [up 40.1]
# C7's sources reach VSS through M7's
rect m1 4.695 [up 36.7] [expr {$c7_x - 0.78}] [up 37.8]
rect m1 6.275 [up 36.7] [expr {$c7_x + 1.01}] [up 37.8]
rect m1 [expr {$c7_x + 0.78}] [up 36.7] [expr {$c7_x + 1.01}] [up 37.8]

# B: R3's head, C7's gate and M6's sources
rect m1 3.38 $res5_bottom 3.61 [up 42.74]
rect m1 3.38 [up 42.51] 5.2 [up 42.74]
set m6_y [up 44.2]
place $d_m6 $c7_x $m6_y
foreach k {-1 1} {
    set x [expr {$c7_x + $k * 0.64}]
    rect m1 [expr {$x - 0.115}] [up 42.51] [expr {$x + 0.115}] [expr {$m6_y - 1.0}]
}
rail VBPA $m6_y
cut1 $c7_x $m6_y
rect m1 [expr {$c7_x - 0.475}] [expr {$m6_y + 1.16}] [expr {$c7_x + 0.475}] [expr {$m6_y + 1.39}]
stub $c7_x [expr {$m6_y + 1.275}] $eni_track

# EN from R4's head up to its pad
set en_y [up 46.05]
rect m1 1.97 $res5_bottom 2.2 [expr {$en_y + 0.18}]
cut1 2.085 $en_y
via2 1.945 [expr {$en_y - 0.14}] 2.225 [expr {$en_y + 0.14}]
rect m3 0.9 [up 45.6] 2.4 [expr {$height - 0.15}]
via3 1.0 [up 45.75] 1.32 [up 46.07]
label_port EN m4 0.9 [up 45.6] 2.4 [expr {$height - 0.15}]

# tracks, each in the span of its net
track $enf_track [up 32.24] [up 39.23]

# VSS rails joined on the free lengths of two tracks
track $enf_track 1.47 [up 24.98]
foreach y [list 1.65 14.45 [up 24.8]] {
    track_cut $enf_track $y
}
track $out_track [up 24.62] [up 34.63]
foreach y [list [up 24.8] [up 32.95] [up 34.45]] {
    track_cut $out_track $y
}
track $eni_track 3.21 [up 45.655]
track $enb_track [expr {$pad_y - 0.115}] [up 37.355]
track $out_track 0.92 [expr {$pad_y + 0.18}]
track $out_track [up 35.12] [up 46.03]

# coupling MIM over the whole column, OUT on its top plate
place $d_c1 [expr {$mim_left - $capm_left}] [expr {($mim_top + $mim_bottom) / 2.0}]

# OUT: the top plate runs up on metal 5 past the bottom plate, down to a metal 4 island and
# into the pad, and metal 2 from the pad serves R3 and M7
# The metal 5 strap keeps the top plate's right edge, which is 1.71 um from the neighbour's.
set out_bottom [expr {$height - 1.0}]
set strap_right [expr {$mim_left + $mim_width - 0.08}]
rect m5 [expr {$strap_right - 1.6}] [expr {$mim_top - 1.0}] $strap_right [expr {$mim_top + 2.65}]
rect m4 5.75 [expr {$mim_top + 1.35}] [expr {$x_pad + $pad_half}] [expr {$height - 0.05}]
box values [um 5.75] [um [expr {$mim_top + 1.35}]] [um 6.93] [um [expr {$mim_top + 2.53}]]
sky130::via4_draw
rect m3 6.3 $out_bottom 7.8 [expr {$height - 0.15}]
via2 7.45 [expr {$out_bottom + 0.1}] 7.75 [expr {$out_bottom + 0.4}]
cut1 7.7 [expr {$out_bottom + 0.25}]
via3 6.36 [expr {$out_bottom + 0.07}] 7.35 [expr {$height - 0.22}]
label_port OUT m3 [expr {$x_pad - $pad_half}] $out_bottom [expr {$x_pad + $pad_half}] $height

# supply and bias rails, labelled at the left edge
label_port VBPA m2 0 [expr {$m6_y - 0.2}] 0.5 [expr {$m6_y + 0.2}]
label_port VDD m2 0 [expr {$row3a - 0.2}] 0.5 [expr {$row3a + 0.2}]
label_port VSS m2 0 1.45 0.5 1.85

select top cell
gds write [file join $out seg_sw.gds]
quit -noprompt
