# draws pa_core, pa_core_cs and pa_feed, and writes their GDS into $LAYOUT_OUT (build/layout)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
    set out $env(LAYOUT_OUT)
}
file mkdir $out

# the kit generator's finger pitch at these lengths, and the cascode's row pitch
set cs_finger_pitch 0.48
set cc_finger_pitch 0.79
set cc_row_pitch 5.09

# segment outline, bottom to top
set xc [expr {$pitch / 2.0}]
set pad_height 2.0
set pad_half 0.3
set y_cs 5.6
set y_cc 20.0
set vss_bus {8.2 9.6}
set vcas_bus {31.1 31.9}
set drain_pad {32.4 34.4}
set cs_drain_pad {10.2 12.2}

# Both common-source straps start 0.15 um from the device centre, and the drain strap ends
# 1.2 um below it, about 1 um clear of the gate bar, because gate-to-drain coupling is what
# costs the most fmax.
set cs_strap {0.15 1.2}

# drain columns on metal 3 either side of the centre, under 3 um wide to keep the narrow spacing
# and 2 um apart, because the cascode's drain-to-source coupling detunes the output
set column_inner 1.0
set column_outer 3.15

# the cascode's source and drain straps are 0.8 um apart for the same reason
set strap_gap 0.8

# gate spine outside the common-source ring, vcas spine beside the cascode
set x_gate [expr {$xc + 3.4}]
set x_vcas [expr {$xc - 3.60}]
set spine_half 0.15

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias on finger stripes get their extra metal 1 along the stripe, where there is room
proc via1 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect m2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc via2 {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via2_draw
}

proc via3 {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via3_draw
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

# devices, drawn once by the kit generator and placed by every segment
# Guard rings tie the substrate. The common-source ring has metal on its top side only, and
# the cascode ring on its bottom side only, so the gate bar and the vcas spine can cross the
# other sides. The cascode rings of neighbours abut, so only their left sides carry contacts,
# which would otherwise sit closer than the contact spacing.
proc generate {scratch args} {
    load $scratch
    box values 0 0 0 0
    magic::gencell {*}$args
    return [lindex [cellname list children $scratch] 0]
}
# Metal 1 covers the middle 60 % of each diffusion, clear of the gate bar and the poly ends.
# The generator's drains are the outer diffusions.
set cs_device [generate pa_gen_cs sky130::sky130_fd_pr__nfet_01v8 cs \
    w $cs_finger_width l $cs_length nf $cs_fingers guard 1 viagt 100 viadrn 60 viasrc 60]

# At this length the generator contacts the gates top and bottom in turn. Its top contacts
# are replaced by a poly bar along the bottom ends, so the gate needs one metal bar and a
# short spine, which keeps its capacitance low. The fingers fed through the bar add about
# 3 % to the segment's gate resistance. The numbers are the generator's, about the device
# centre, and the top ends keep the kit's minimum 0.13 um past the diffusion.
load $cs_device
rect poly -2.325 -2.44 2.235 -2.13
box values [um -2.6] [um 2.0] [um 2.6] [um 2.6]
foreach layer {m1 mcon li pc poly} {
    erase $layer
}
for {set i 0} {$i < $cs_fingers} {incr i} {
    set x [expr {($i - ($cs_fingers - 1) / 2.0) * $cs_finger_pitch}]
    rect poly [expr {$x - $cs_length / 2.0}] 2.0 [expr {$x + $cs_length / 2.0}] 2.13
}
set cc_device [generate pa_gen_cc sky130::sky130_fd_pr__nfet_g5v0d10v5 cc \
    w $cc_finger_width l $cc_length nf $cc_fingers_per_row m $cc_rows guard 1 viagb 100 grc 0 \
    viadrn +45 viasrc -45]

# Matching: the segments must carry equal currents, so that every code adds the same step and
# the feed sees equal loads. Every segment is an instance of one cell at one pitch and one
# orientation, and the dummy segments at both row ends give the end segments the same
# neighbours as the middle ones. Only tie-offs differ between a segment and a dummy.
proc segment {cell kind} {
    global cs_device cc_device xc pitch y_cs y_cc cs_fingers cs_finger_pitch cc_fingers_per_row
    global cc_finger_pitch cc_rows cc_row_pitch pad_height vss_bus vcas_bus drain_pad
    global cs_drain_pad x_gate x_vcas spine_half column_inner column_outer strap_gap
    global cs_strap pad_half
    load $cell
    set dummy [string match *dummy $kind]
    set cascoded [string match core* $kind]

    # common-source device
    place $cs_device $xc $y_cs
    set cs_half [expr {$cs_fingers * $cs_finger_pitch / 2.0}]
    rect m1 [expr {$xc - $cs_half + 0.095}] [expr {$y_cs - 2.39}] [expr {$x_gate + $spine_half}] \
        [expr {$y_cs - 2.16}]
    set strap_left [expr {$xc - $cs_half - 0.2}]
    set strap_right [expr {$xc + $cs_half + 0.2}]
    # the vss strap joins the bus and is wider than 3 um, so it keeps 0.3 um from the drain strap
    lassign $cs_strap strap_near strap_far
    rect m2 $strap_left [expr {$y_cs - $strap_far}] $strap_right [expr {$y_cs - $strap_near}]
    rect m2 $strap_left [expr {$y_cs + $strap_near}] $strap_right [lindex $vss_bus 0]
    for {set i 0} {$i <= $cs_fingers} {incr i} {
        set x [expr {$xc - $cs_half + $i * $cs_finger_pitch}]
        # outer diffusions to vss, inner ones to the drain, so the drain has the smaller junction
        if {$i % 2 == 0} {
            via1 [expr {$x - 0.13}] [expr {$y_cs + $strap_near + 0.05}] [expr {$x + 0.13}] \
                [expr {$y_cs + $strap_far - 0.05}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$y_cs - $strap_far + 0.05}] [expr {$x + 0.13}] \
                [expr {$y_cs - $strap_near - 0.05}]
        }
    }

    # gate spine down to the tap pad, or up into the vss bus for a dummy
    # The pad is only the via landing, because the gate feed covers it in pa_feed.
    set spine_left [expr {$x_gate - $spine_half}]
    set spine_right [expr {$x_gate + $spine_half}]
    set bus_bottom [lindex $vss_bus 0]
    if {$dummy} {
        rect m1 $spine_left [expr {$y_cs - 2.39}] $spine_right [expr {$bus_bottom + 0.6}]
        via1 $spine_left [expr {$bus_bottom + 0.1}] $spine_right [expr {$bus_bottom + 0.5}]
    } else {
        set pad_bottom [expr {$pad_height - 2 * $pad_half}]
        rect m1 $spine_left $pad_bottom $spine_right [expr {$y_cs - 2.16}]
        rect m1 [expr {$x_gate - $pad_half}] $pad_bottom [expr {$x_gate + $pad_half}] $pad_height
        via1 [expr {$x_gate - 0.15}] [expr {$pad_bottom + 0.15}] [expr {$x_gate + 0.15}] \
            [expr {$pad_height - 0.15}]
        via2 [expr {$x_gate - 0.15}] [expr {$pad_bottom + 0.15}] [expr {$x_gate + 0.15}] \
            [expr {$pad_height - 0.15}]
        rect m3 [expr {$x_gate - $pad_half}] $pad_bottom [expr {$x_gate + $pad_half}] $pad_height
    }

    # vss bus over the rings' metal, continuous from segment to segment
    lassign $vss_bus bus_bottom bus_top
    rect m2 0 $bus_bottom $pitch $bus_top
    set cs_ring [expr {$y_cs + 2.785}]
    foreach x [list [expr {$xc - 2.0}] $xc [expr {$xc + 2.0}]] {
        via1 [expr {$x - 0.4}] [expr {$cs_ring - 0.13}] [expr {$x + 0.4}] [expr {$cs_ring + 0.13}]
    }

    # the thin-drain column, left of centre, from the common-source drains upward
    set m_left [expr {$xc - $column_outer}]
    set m_right [expr {$xc - $column_inner}]
    via2 [expr {$strap_left + 0.1}] [expr {$y_cs - $strap_far + 0.05}] [expr {$m_right - 0.1}] \
        [expr {$y_cs - $strap_near - 0.05}]

    if {!$cascoded} {
        if {$dummy} {
            rect m3 $m_left [expr {$y_cs - $strap_far}] $m_right $bus_top
            via2 [expr {$m_left + 0.1}] [expr {$bus_bottom + 0.1}] [expr {$m_right - 0.1}] [expr {$bus_top - 0.1}]
        } else {
            lassign $cs_drain_pad pad_bottom pad_top
            rect m3 $m_left [expr {$y_cs - $strap_far}] $m_right $pad_top
            via3 [expr {$m_left + 0.1}] [expr {$pad_bottom + 0.1}] [expr {$m_right - 0.1}] [expr {$pad_top - 0.1}]
            rect m4 $m_left $pad_bottom $m_right $pad_top
        }
        return
    }

    # cascode; the rings abut, and local interconnect and metal 1 bridge the narrow gaps that
    # the ring ends leave between neighbours
    place $cc_device $xc $y_cc
    set cc_ring [expr {$y_cc - 10.6}]
    rect m1 0 [expr {$cc_ring - 0.115}] $pitch [expr {$cc_ring + 0.115}]
    rect li [expr {$pitch - 0.15}] [expr {$y_cc - 10.685}] [expr {$pitch + 0.15}] [expr {$y_cc + 10.685}]
    foreach x [list [expr {$xc - 2.0}] $xc [expr {$xc + 2.0}]] {
        via1 [expr {$x - 0.4}] [expr {$cc_ring - 0.13}] [expr {$x + 0.4}] [expr {$cc_ring + 0.13}]
    }

    set cc_half [expr {$cc_fingers_per_row * $cc_finger_pitch / 2.0}]
    set d_left [expr {$xc + $column_inner}]
    set d_right [expr {$xc + $column_outer}]
    set row_bottom [expr {$y_cc - ($cc_rows - 1) * $cc_row_pitch / 2.0}]
    for {set row 0} {$row < $cc_rows} {incr row} {
        set y [expr {$row_bottom + $row * $cc_row_pitch}]
        set inner [expr {$strap_gap / 2.0}]
        rect m2 [expr {$xc - 3.35}] [expr {$y - 1.9}] [expr {$xc + 3.35}] [expr {$y - $inner}]
        rect m2 [expr {$xc - 3.35}] [expr {$y + $inner}] [expr {$xc + 3.35}] [expr {$y + 1.9}]
        for {set i 0} {$i <= $cc_fingers_per_row} {incr i} {
            set x [expr {$xc - $cc_half + $i * $cc_finger_pitch}]
            # outer diffusions to the thin drain below, inner ones to the output drain
            if {$i % 2 == 0} {
                via1 [expr {$x - 0.13}] [expr {$y - 1.85}] [expr {$x + 0.13}] [expr {$y - $inner - 0.05}]
            } else {
                via1 [expr {$x - 0.13}] [expr {$y + $inner + 0.05}] [expr {$x + 0.13}] [expr {$y + 1.85}]
            }
        }
        via2 [expr {$m_left + 0.1}] [expr {$y - 1.85}] [expr {$m_right - 0.1}] [expr {$y - $inner - 0.05}]
        via2 [expr {$d_left + 0.1}] [expr {$y + $inner + 0.05}] [expr {$d_right - 0.1}] [expr {$y + 1.85}]
    }
    set row_top [expr {$row_bottom + ($cc_rows - 1) * $cc_row_pitch}]
    rect m3 $m_left [expr {$y_cs - $strap_far}] $m_right [expr {$row_top - 0.1}]

    # A grounded line on each segment boundary keeps a drain column from coupling into the
    # neighbour's thin drain. Without it the last segment, whose neighbour is a dummy, carries
    # about 2 % more small-signal current than the others.
    rect m3 -0.3 [expr {$bus_bottom + 0.1}] 0.3 [expr {[lindex $vcas_bus 0] - 0.2}]
    via2 -0.14 [expr {$bus_bottom + 0.2}] 0.14 [expr {$bus_top - 0.2}]

    # cascode gate bars between the rows, joined by the vcas spine
    set bar_right [expr {$xc + $cc_half - 0.165}]
    set spine_left [expr {$x_vcas - $spine_half}]
    set spine_right [expr {$x_vcas + $spine_half}]
    rect m1 $spine_left [expr {$row_bottom - 2.39}] $bar_right [expr {$row_bottom - 2.16}]
    rect m1 $spine_left [expr {$row_top + 2.16}] $bar_right [expr {$row_top + 2.39}]
    for {set row 1} {$row < $cc_rows} {incr row} {
        set y [expr {$row_bottom + ($row - 0.5) * $cc_row_pitch}]
        rect m1 $spine_left [expr {$y - 0.385}] $bar_right [expr {$y + 0.385}]
    }

    # vcas bus, continuous from segment to segment
    lassign $vcas_bus vcas_bottom vcas_top
    rect m2 0 $vcas_bottom $pitch $vcas_top
    if {$dummy} {
        rect m1 $spine_left [expr {$cc_ring - 0.1}] $spine_right [expr {$row_top + 2.39}]
        rect m3 $d_left $bus_bottom $d_right [expr {$row_top + 1.9}]
        via2 [expr {$d_left + 0.1}] [expr {$bus_bottom + 0.1}] [expr {$d_right - 0.1}] [expr {$bus_top - 0.1}]
    } else {
        rect m1 $spine_left [expr {$row_bottom - 2.39}] $spine_right $vcas_top
        via1 [expr {$x_vcas - 0.13}] [expr {$vcas_bottom + 0.1}] [expr {$x_vcas + 0.13}] [expr {$vcas_top - 0.1}]
        lassign $drain_pad pad_bottom pad_top
        rect m3 $d_left [expr {$row_bottom + 0.1}] $d_right $pad_top
        via3 [expr {$d_left + 0.1}] [expr {$pad_bottom + 0.1}] [expr {$d_right - 0.1}] [expr {$pad_top - 0.1}]
        rect m4 $d_left $pad_bottom $d_right $pad_top
    }
}

segment pa_seg core
segment pa_seg_dummy core_dummy
segment pa_seg_cs cs
segment pa_seg_cs_dummy cs_dummy

# rows: a dummy, 16 segments, a dummy
proc row {cell unit dummy cascoded} {
    global segments pitch x_gate pad_height pad_half xc vss_bus vcas_bus drain_pad cs_drain_pad
    global port_index
    global column_inner column_outer
    load $cell
    set port_index 0
    place $dummy 0 0
    for {set k 1} {$k <= $segments} {incr k} {
        place $unit [expr {$k * $pitch}] 0
    }
    place $dummy [expr {($segments + 1) * $pitch}] 0

    for {set k 1} {$k <= $segments} {incr k} {
        set x [expr {$k * $pitch + $x_gate}]
        label_port G$k m3 [expr {$x - $pad_half}] [expr {$pad_height - 2 * $pad_half}] \
            [expr {$x + $pad_half}] $pad_height
    }
    if {$cascoded} {
        lassign $drain_pad pad_bottom pad_top
        set left $column_inner
        set right $column_outer
    } else {
        lassign $cs_drain_pad pad_bottom pad_top
        set left -$column_outer
        set right -$column_inner
    }
    for {set k 1} {$k <= $segments} {incr k} {
        set x [expr {$k * $pitch + $xc}]
        label_port D$k m4 [expr {$x + $left}] $pad_bottom [expr {$x + $right}] $pad_top
    }
    set middle [expr {($segments / 2 + 1) * $pitch}]
    if {$cascoded} {
        label_port VCAS m2 $middle [lindex $vcas_bus 0] [expr {$middle + 1.0}] [lindex $vcas_bus 1]
    }
    label_port VSS m2 $middle [lindex $vss_bus 0] [expr {$middle + 1.0}] [lindex $vss_bus 1]
}

row pa_core pa_seg pa_seg_dummy 1
row pa_core_cs pa_seg_cs pa_seg_cs_dummy 0

# feed metal, centre fed; each feed is a cell with its origin at the centre of its line, so
# design/lines.py can extract it alone and cut its connector off at a known place
proc feed {cell layer width conn_length conn_width taps overhang tap_height end centre_name} {
    global port_index
    load $cell
    set port_index 0
    set half [expr {$width / 2.0}]
    set first [expr {[lindex $taps 0 1] - $overhang}]
    set last [expr {[lindex $taps end 1] + $overhang}]
    rect $layer $first -$half $last $half
    if {$conn_length < 0} {
        rect $layer [expr {-$conn_width / 2.0}] $conn_length [expr {$conn_width / 2.0}] 0
        set edge [expr {$conn_length + 0.5}]
    } else {
        rect $layer [expr {-$conn_width / 2.0}] 0 [expr {$conn_width / 2.0}] $conn_length
        set edge [expr {$conn_length - 0.5}]
    }
    foreach tap $taps {
        lassign $tap name x
        label_port $name $layer [expr {$x - 0.5}] [expr {$tap_height - 0.5}] [expr {$x + 0.5}] [expr {$tap_height + 0.5}]
    }
    label_port $end $layer -0.5 [expr {$edge - 0.5}] 0.5 [expr {$edge + 0.5}]
    label_port $centre_name $layer -0.5 -0.5 0.5 0.5
}

# gate taps at the pads' centres, the line's top edge on the pads' top edge
set centre [expr {($segments + 1) * $pitch / 2.0 + $x_gate}]
set gate_line [expr {$pad_height - $gate_feed_width / 2.0}]
set taps {}
for {set k 1} {$k <= $segments} {incr k} {
    lappend taps [list G$k [expr {$k * $pitch + $x_gate - $centre}]]
}
feed pa_gate_feed m3 $gate_feed_width -$gate_conn_length $gate_conn_width $taps 1.0 \
    [expr {$pad_height / 2.0 - $gate_line}] GIN GC

# drain taps over the pads, the line's bottom edge on the pads' bottom edge
set column [expr {($column_inner + $column_outer) / 2.0}]
set drain_centre [expr {($segments + 1) * $pitch / 2.0 + $xc + $column}]
set drain_line [expr {[lindex $drain_pad 0] + $drain_feed_width / 2.0}]
set column_half [expr {($column_outer - $column_inner) / 2.0}]
set taps {}
for {set k 1} {$k <= $segments} {incr k} {
    lappend taps [list D$k [expr {$k * $pitch + $xc + $column - $drain_centre}]]
}
feed pa_drain_feed m4 $drain_feed_width $drain_conn_length $drain_conn_width $taps $column_half \
    [expr {[lindex $drain_pad 0] + 1.0 - $drain_line}] DOUT DC

load pa_feed
place pa_core 0 0
place pa_gate_feed $centre $gate_line
place pa_drain_feed $drain_centre $drain_line

foreach cell {pa_core pa_core_cs pa_feed} {
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
