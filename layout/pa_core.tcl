# draws pa_core, pa_core_cs and pa_feed, and writes their GDS into $LAYOUT_OUT (build/layout);
# pa_feed places the seg_sw columns that layout/seg_sw.tcl writes there first
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pa_core.tcl

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

set out build/layout
if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
    set out $env(LAYOUT_OUT)
}
file mkdir $out

# both straps span the row with its dummies
foreach length {return_length vcas_length} {
    if {abs([set $length] - ($segments + 2) * $pitch) > 1e-6} {
        error "$length is [set $length], not the row's [expr {($segments + 2) * $pitch}] um"
    }
}

# layers, counts and pins that the drawing does not vary
foreach {name value} {gate_bar_ends 2 source_pad_metal 5 return_metal 5 vcas_metal 4 vcas_pins 2
    return_pins 2 substrate_bus_metal 2} {
    if {[set $name] != $value} {
        error "$name is [set $name], and the drawing holds only $value"
    }
}
foreach {name value} [list source_diffusions [expr {$cs_fingers / 2 + 1}] \
    drain_diffusions [expr {$cs_fingers / 2}] \
    cc_source_diffusions_per_row [expr {$cc_fingers_per_row / 2 + 1}] \
    cc_drain_diffusions_per_row [expr {$cc_fingers_per_row / 2}]] {
    if {[set $name] != $value} {
        error "$name is [set $name], while the fingers give $value"
    }
}

# the kit generator's finger pitch at these lengths, and the cascode's row pitch
set cs_finger_pitch 0.48
set cc_finger_pitch 0.79
set cc_row_pitch 5.09

# cut size, cut spacing and the border that Magic keeps inside a contact area
array set cut_rule {
    pc {0.17 0.17 0}
    mcon {0.17 0.19 0}
    via1 {0.15 0.17 0.055}
    via2 {0.2 0.2 0.04}
    via3 {0.2 0.2 0.06}
    via4 {0.8 0.8 0.19}
}

# segment outline
set xc [expr {$pitch / 2.0}]
set y_cs $cs_centre
set y_cc $cc_centre
set cs_half [expr {$cs_fingers * $cs_finger_pitch / 2.0}]
set x_gate [expr {$xc + $gate_pad_offset}]
set pad_half [expr {$gate_pad_width / 2.0}]
set spine_half [expr {$gate_spine_width / 2.0}]
set vss_bus [list $substrate_bus_bottom [expr {$substrate_bus_bottom + $substrate_bus_height}]]
set vcas_bus [list $vcas_bottom [expr {$vcas_bottom + $vcas_width}]]
set drain_pad [list $drain_pad_bottom [expr {$drain_pad_bottom + $drain_pad_height}]]
set cs_drain_pad [list $cs_drain_pad_bottom [expr {$cs_drain_pad_bottom + $cs_drain_pad_height}]]

# The drain strap ends 1.2 um below the device centre, about 1 um clear of the lower gate bar,
# because gate-to-drain coupling is what costs the most fmax. The source strap lies above it.
set drain_strap_bottom [expr {$y_cs - 1.2}]
set drain_strap_top [expr {$drain_strap_bottom + $drain_strap_height}]
set source_strap_bottom [expr {$drain_strap_top + 0.3}]
set source_strap_top [expr {$source_strap_bottom + $source_strap_height}]
set drain_strap_right [expr {$xc + $cs_half + 0.2}]
set source_strap_left [expr {$xc - $cs_half - 0.2}]

# drain columns on metal 3 either side of the centre, under 3 um wide to keep the narrow spacing
# and 2 um apart, because the cascode's drain-to-source coupling detunes the output
set column_inner 1.0
set column_outer [expr {$column_inner + $thin_column_width}]
set drain_outer [expr {$column_inner + $drain_column_width}]

# the cascode's source and drain straps are 0.8 um apart for the same reason
set strap_gap 0.8

# the vcas spine's right edge stays clear of the cascode's first diffusion, and the spine
# widens to the left over the ring to carry the gates' displacement current
set vcas_spine_right [expr {$xc - 3.45}]
set vcas_spine_left [expr {$vcas_spine_right - $vcas_spine_width}]
set vcas_stack_x 1.6

proc um {value} {
    return [format %.3fum $value]
}

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# length of a contact area holding count cuts in a line; the extra 0.01 um keeps Magic's
# rounding from dropping a cut
proc cut_span {kind count} {
    global cut_rule
    lassign $cut_rule($kind) size space border
    return [expr {2 * $border + $count * $size + ($count - 1) * $space + 0.01}]
}

# columns by rows cuts centred on x y, with the kit's metal around them
proc cuts {kind x y columns rows} {
    set width [cut_span $kind $columns]
    set height [cut_span $kind $rows]
    set x1 [on_grid [expr {$x - $width / 2.0}]]
    set y1 [on_grid [expr {$y - $height / 2.0}]]
    set area [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $height}]]
    box values {*}[lmap value $area {um $value}]
    if {$kind eq "pc"} {
        paint pc
    } else {
        sky130::${kind}_draw
    }
    return $area
}

# via1 on a finger stripe, its extra metal 1 along the stripe where there is room
proc stripe_via1 {x y_bottom count} {
    set top [expr {$y_bottom + [cut_span via1 $count]}]
    rect via1 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] $top
    rect m1 [expr {$x - 0.13}] [expr {$y_bottom - 0.05}] [expr {$x + 0.13}] [expr {$top + 0.05}]
    rect m2 [expr {$x - 0.18}] $y_bottom [expr {$x + 0.18}] $top
}

# via1 from a ring's metal 1 into the substrate bus, its extra metal 1 across the ring
proc ring_via1 {x y} {
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.18}] [expr {$x + 0.4}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.45}] [expr {$y - 0.13}] [expr {$x + 0.45}] [expr {$y + 0.13}]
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
# the cascode ring on its bottom side only, so the gate bars and the vcas spine can cross the
# other sides. The cascode rings of neighbours abut, so only their left sides carry contacts,
# which would otherwise sit closer than the contact spacing.
proc generate {scratch args} {
    load $scratch
    box values 0 0 0 0
    magic::gencell {*}$args
    return [lindex [cellname list children $scratch] 0]
}
# Metal 1 covers the middle 60 % of each diffusion, clear of the gate bars and the poly ends.
# The generator's drains are the outer diffusions.
set cs_device [generate pa_gen_cs sky130::sky130_fd_pr__nfet_01v8 cs \
    w $cs_finger_width l $cs_length nf $cs_fingers guard 1 viagt 100 viadrn 60 viasrc 60]

# At this length the generator contacts the gates top and bottom in turn. Its contacts are
# replaced by a poly bar across each end of the fingers with a contact row over it, so every
# finger is fed from both ends. The numbers are the generator's, about the device centre: the
# bars keep the kit's 0.13 um poly end past the diffusion and the contacts 0.19 um from it.
load $cs_device
set bar_half [expr {$gate_bar_length / 2.0}]
foreach side {-1 1} {
    box values [um -2.6] [um [expr {min(2.0 * $side, 2.6 * $side)}]] [um 2.6] \
        [um [expr {max(2.0 * $side, 2.6 * $side)}]]
    foreach layer {m1 mcon li pc poly} {
        erase $layer
    }
    set inner [expr {2.13 * $side}]
    for {set i 0} {$i < $cs_fingers} {incr i} {
        set x [expr {($i - ($cs_fingers - 1) / 2.0) * $cs_finger_pitch}]
        rect poly [expr {$x - $cs_length / 2.0}] [expr {min(2.0 * $side, $inner)}] \
            [expr {$x + $cs_length / 2.0}] [expr {max(2.0 * $side, $inner)}]
    }
    set outer [expr {$inner + $gate_bar_height * $side}]
    rect poly -$bar_half [expr {min($inner, $outer)}] $bar_half [expr {max($inner, $outer)}]
    set y_contact [expr {2.28 * $side}]
    cuts pc 0 $y_contact $gate_licon_per_bar 1
    rect li -$bar_half [expr {$y_contact - 0.09}] $bar_half [expr {$y_contact + 0.09}]
    cuts mcon 0 $y_contact $gate_mcon_per_bar 1
}

set cc_device [generate pa_gen_cc sky130::sky130_fd_pr__nfet_g5v0d10v5 cc \
    w $cc_finger_width l $cc_length nf $cc_fingers_per_row m $cc_rows guard 1 viagb 100 grc 0 \
    viadrn +45 viasrc -45]

# Matching: the segments must carry equal currents, so that every code adds the same step and
# the feed sees equal loads. Every segment is an instance of one cell at one pitch and one
# orientation, and the dummy segments at both row ends give the end segments the same
# neighbours as the middle ones. Only tie-offs differ between a segment and a dummy.
proc segment {cell kind} {
    foreach name {cs_device cc_device xc pitch y_cs y_cc cs_fingers cs_finger_pitch cs_half
        cc_fingers_per_row cc_finger_pitch cc_rows cc_row_pitch vss_bus vcas_bus drain_pad
        cs_drain_pad x_gate pad_half spine_half column_inner column_outer drain_outer strap_gap
        gate_stack_height gate_pad_via1_rows gate_pad_via2_rows drain_strap_bottom
        drain_strap_top source_strap_bottom source_strap_top drain_strap_right
        source_strap_left drain_strap_width source_strap_width source_via1_per_diffusion
        drain_via1_per_diffusion drain_via2_columns drain_via2_rows source_via2_columns
        source_via2_rows source_via3_columns source_via3_rows source_via4_columns
        source_via4_rows source_pad_width source_pad_height source_pad_centre
        cc_via1_per_diffusion cc_row_via2_columns cc_row_via2_rows drain_pad_via3_columns
        drain_pad_via3_rows cs_drain_pad_via3_columns cs_drain_pad_via3_rows
        vcas_spine_left vcas_spine_right vcas_stack_x vcas_via1_columns vcas_via1_rows
        vcas_via2_columns vcas_via2_rows vcas_via3_columns vcas_via3_rows source_pad_metal} {
        global $name
    }
    load $cell
    set dummy [string match *dummy $kind]
    set cascoded [string match core* $kind]
    lassign $vss_bus bus_bottom bus_top

    # common-source device and its gate bars
    place $cs_device $xc $y_cs
    foreach side {-1 1} {
        set y_bar [expr {$y_cs + 2.28 * $side}]
        rect m1 [expr {$xc - $cs_half + 0.095}] [expr {$y_bar - 0.12}] [expr {$x_gate + $spine_half}] \
            [expr {$y_bar + 0.12}]
    }

    # source and drain straps; outer diffusions are sources, inner ones drains, so the drain
    # has the smaller junction
    rect m2 [expr {$drain_strap_right - $drain_strap_width}] $drain_strap_bottom $drain_strap_right \
        $drain_strap_top
    if {$dummy} {
        rect m2 $source_strap_left $source_strap_bottom [expr {$source_strap_left + $source_strap_width}] \
            $bus_bottom
    } else {
        rect m2 $source_strap_left $source_strap_bottom [expr {$source_strap_left + $source_strap_width}] \
            $source_strap_top
    }
    for {set i 0} {$i <= $cs_fingers} {incr i} {
        set x [expr {$xc - $cs_half + $i * $cs_finger_pitch}]
        if {$i % 2 == 0} {
            stripe_via1 $x [expr {$source_strap_bottom + 0.05}] $source_via1_per_diffusion
        } else {
            stripe_via1 $x [expr {$drain_strap_bottom + 0.05}] $drain_via1_per_diffusion
        }
    }

    # source stack up to the met5 pad; a dummy's sources stay on the substrate bus, so it
    # stops at metal 4
    rect m3 [expr {$xc - 0.7}] $source_strap_bottom [expr {$xc + 3.3}] [expr {$source_strap_top - 0.1}]
    set stack_x [expr {$xc + 1.3}]
    cuts via2 $stack_x [expr {$source_strap_bottom + 0.45}] $source_via2_columns $source_via2_rows
    set upper [cuts via3 $stack_x [expr {$source_strap_top - 0.52}] $source_via3_columns \
        $source_via3_rows]
    set pad_bottom [expr {$source_pad_centre - $source_pad_height / 2.0}]
    set pad_top [expr {$source_pad_centre + $source_pad_height / 2.0}]
    set via4_top [expr {$source_pad_centre + [cut_span via4 $source_via4_rows] / 2.0}]
    rect m4 [expr {$xc - 3.0}] [lindex $upper 1] [expr {$xc + 3.0}] [expr {$via4_top + 0.01}]
    if {!$dummy} {
        cuts via4 $xc $source_pad_centre $source_via4_columns $source_via4_rows
        rect m$source_pad_metal [expr {$xc - $source_pad_width / 2.0}] $pad_bottom [expr {$xc + $source_pad_width / 2.0}] \
            $pad_top
    }

    # gate spine from the pad stack to both bars, or up into the substrate bus for a dummy;
    # only the met3 pad reaches the cell's bottom edge, where seg_sw's output lands
    set spine_left [expr {$x_gate - $spine_half}]
    set spine_right [expr {$x_gate + $spine_half}]
    if {$dummy} {
        rect m1 $spine_left [expr {$y_cs - 2.4}] $spine_right [expr {$bus_bottom + 0.6}]
        rect via1 $spine_left [expr {$bus_bottom + 0.1}] $spine_right [expr {$bus_bottom + 0.5}]
    } else {
        set stack_y [expr {$gate_stack_height / 2.0 + 0.15}]
        rect m3 [expr {$x_gate - $pad_half}] 0 [expr {$x_gate + $pad_half}] $gate_stack_height
        cuts via2 $x_gate $stack_y 1 $gate_pad_via2_rows
        set stack [cuts via1 $x_gate $stack_y 1 $gate_pad_via1_rows]
        rect m1 $spine_left [lindex $stack 1] $spine_right [expr {$y_cs + 2.4}]
    }

    # substrate bus over the rings' metal, continuous from segment to segment
    rect m2 0 $bus_bottom $pitch $bus_top
    set cs_ring [expr {$y_cs + 2.785}]
    foreach x [list [expr {$xc - 2.0}] $xc [expr {$xc + 2.0}]] {
        ring_via1 $x $cs_ring
    }

    # the thin-drain column, left of centre, from the common-source drains upward
    set m_left [expr {$xc - $column_outer}]
    set m_right [expr {$xc - $column_inner}]
    set m_centre [expr {($m_left + $m_right) / 2.0}]
    cuts via2 $m_centre [expr {($drain_strap_bottom + $drain_strap_top) / 2.0}] $drain_via2_columns \
        $drain_via2_rows

    if {!$cascoded} {
        if {$dummy} {
            rect m3 $m_left $drain_strap_bottom $m_right $bus_top
            rect via2 [expr {$m_left + 0.1}] [expr {$bus_bottom + 0.1}] [expr {$m_right - 0.1}] \
                [expr {$bus_top - 0.1}]
        } else {
            lassign $cs_drain_pad pad_bottom pad_top
            rect m3 $m_left $drain_strap_bottom $m_right $pad_top
            cuts via3 $m_centre [expr {($pad_bottom + $pad_top) / 2.0}] $cs_drain_pad_via3_columns \
                $cs_drain_pad_via3_rows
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
        ring_via1 $x $cc_ring
    }

    set cc_half [expr {$cc_fingers_per_row * $cc_finger_pitch / 2.0}]
    set d_left [expr {$xc + $column_inner}]
    set d_right [expr {$xc + $drain_outer}]
    set d_centre [expr {($d_left + $d_right) / 2.0}]
    set row_bottom [expr {$y_cc - ($cc_rows - 1) * $cc_row_pitch / 2.0}]
    set inner [expr {$strap_gap / 2.0}]
    set via_offset [expr {[cut_span via1 $cc_via1_per_diffusion] / 2.0 + 0.535}]
    for {set row 0} {$row < $cc_rows} {incr row} {
        set y [expr {$row_bottom + $row * $cc_row_pitch}]
        rect m2 [expr {$xc - 3.35}] [expr {$y - 1.9}] [expr {$xc + 3.35}] [expr {$y - $inner}]
        rect m2 [expr {$xc - 3.35}] [expr {$y + $inner}] [expr {$xc + 3.35}] [expr {$y + 1.9}]
        for {set i 0} {$i <= $cc_fingers_per_row} {incr i} {
            set x [expr {$xc - $cc_half + $i * $cc_finger_pitch}]
            # outer diffusions to the thin drain below, inner ones to the output drain
            if {$i % 2 == 0} {
                stripe_via1 $x [expr {$y - $via_offset - [cut_span via1 $cc_via1_per_diffusion] / 2.0}] \
                    $cc_via1_per_diffusion
            } else {
                stripe_via1 $x [expr {$y + $via_offset - [cut_span via1 $cc_via1_per_diffusion] / 2.0}] \
                    $cc_via1_per_diffusion
            }
        }
        cuts via2 $m_centre [expr {$y - 1.15}] $cc_row_via2_columns $cc_row_via2_rows
        cuts via2 $d_centre [expr {$y + 1.15}] $cc_row_via2_columns $cc_row_via2_rows
    }
    set row_top [expr {$row_bottom + ($cc_rows - 1) * $cc_row_pitch}]
    rect m3 $m_left $drain_strap_bottom $m_right [expr {$row_top - 0.1}]

    # A grounded line on each segment boundary keeps a drain column from coupling into the
    # neighbour's thin drain. Without it the last segment, whose neighbour is a dummy, carries
    # about 2 % more small-signal current than the others.
    rect m3 -0.3 [expr {$bus_bottom + 0.1}] 0.3 [expr {$row_top + 1.95}]
    rect via2 -0.14 [expr {$bus_bottom + 0.2}] 0.14 [expr {$bus_top - 0.2}]

    # cascode gate bars between the rows, joined by the vcas spine
    set bar_right [expr {$xc + $cc_half - 0.165}]
    rect m1 $vcas_spine_left [expr {$row_bottom - 2.39}] $bar_right [expr {$row_bottom - 2.16}]
    rect m1 $vcas_spine_left [expr {$row_top + 2.16}] $bar_right [expr {$row_top + 2.39}]
    for {set row 1} {$row < $cc_rows} {incr row} {
        set y [expr {$row_bottom + ($row - 0.5) * $cc_row_pitch}]
        rect m1 $vcas_spine_left [expr {$y - 0.385}] $bar_right [expr {$y + 0.385}]
    }

    # vcas stack from the spine up to the met4 strap, which the row draws
    lassign $vcas_bus vcas_bottom vcas_top
    set vcas_centre [expr {($vcas_bottom + $vcas_top) / 2.0}]
    if {$dummy} {
        rect m1 $vcas_spine_left [expr {$cc_ring - 0.1}] $vcas_spine_right [expr {$row_top + 2.39}]
        rect m3 $d_left $bus_bottom $d_right [expr {$row_top + 1.9}]
        rect via2 [expr {$d_left + 0.1}] [expr {$bus_bottom + 0.1}] [expr {$d_right - 0.1}] \
            [expr {$bus_top - 0.1}]
    } else {
        set vcas_pad_half [expr {[cut_span via1 $vcas_via1_rows] / 2.0}]
        set pad_right [expr {$vcas_stack_x + [cut_span via1 $vcas_via1_columns] / 2.0 + 0.05}]
        rect m1 $vcas_spine_left [expr {$row_bottom - 2.39}] $vcas_spine_right [expr {$vcas_centre + $vcas_pad_half}]
        rect m1 $vcas_spine_left [expr {$vcas_centre - $vcas_pad_half}] $pad_right [expr {$vcas_centre + $vcas_pad_half}]
        cuts via1 $vcas_stack_x $vcas_centre $vcas_via1_columns $vcas_via1_rows
        cuts via2 $vcas_stack_x $vcas_centre $vcas_via2_columns $vcas_via2_rows
        cuts via3 $vcas_stack_x $vcas_centre $vcas_via3_columns $vcas_via3_rows
        lassign $drain_pad pad_bottom pad_top
        rect m3 $d_left [expr {$row_bottom + 0.1}] $d_right $pad_top
        cuts via3 $d_centre [expr {($pad_bottom + $pad_top) / 2.0}] $drain_pad_via3_columns \
            $drain_pad_via3_rows
        rect m4 $d_left $pad_bottom $d_right $pad_top
    }
}

segment pa_seg core
segment pa_seg_dummy core_dummy
segment pa_seg_cs cs
segment pa_seg_cs_dummy cs_dummy

# rows: a dummy, 16 segments, a dummy
proc row {cell unit dummy cascoded} {
    foreach name {segments pitch x_gate pad_half gate_pad_height xc vss_bus vcas_bus drain_pad
        cs_drain_pad column_inner column_outer drain_outer source_pad_width source_pad_height
        source_pad_centre source_pad_metal vcas_length vcas_pin_length vcas_metal port_index} {
        global $name
    }
    load $cell
    set port_index 0
    place $dummy 0 0
    for {set k 1} {$k <= $segments} {incr k} {
        place $unit [expr {$k * $pitch}] 0
    }
    place $dummy [expr {($segments + 1) * $pitch}] 0

    for {set k 1} {$k <= $segments} {incr k} {
        set x [expr {$k * $pitch + $x_gate}]
        label_port G$k m3 [expr {$x - $pad_half}] 0 [expr {$x + $pad_half}] $gate_pad_height
    }
    if {$cascoded} {
        lassign $drain_pad pad_bottom pad_top
        set left $column_inner
        set right $drain_outer
    } else {
        lassign $cs_drain_pad pad_bottom pad_top
        set left -$column_outer
        set right -$column_inner
    }
    for {set k 1} {$k <= $segments} {incr k} {
        set x [expr {$k * $pitch + $xc}]
        label_port D$k m4 [expr {$x + $left}] $pad_bottom [expr {$x + $right}] $pad_top
    }
    for {set k 1} {$k <= $segments} {incr k} {
        set x [expr {$k * $pitch + $xc}]
        label_port S$k m$source_pad_metal [expr {$x - $source_pad_width / 2.0}] \
            [expr {$source_pad_centre - $source_pad_height / 2.0}] [expr {$x + $source_pad_width / 2.0}] \
            [expr {$source_pad_centre + $source_pad_height / 2.0}]
    }
    # vcas strap with a pin at each end of the row, on one port
    if {$cascoded} {
        lassign $vcas_bus vcas_bottom vcas_top
        rect m$vcas_metal 0 $vcas_bottom $vcas_length $vcas_top
        label_port VCAS m$vcas_metal 0 $vcas_bottom $vcas_pin_length $vcas_top
        rect m$vcas_metal [expr {$vcas_length - $vcas_pin_length}] $vcas_bottom $vcas_length $vcas_top
        label VCAS c m$vcas_metal
        port make $port_index
    }
    set middle [expr {($segments / 2 + 1) * $pitch}]
    label_port VSUB m2 $middle [lindex $vss_bus 0] [expr {$middle + 1.0}] [lindex $vss_bus 1]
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

# gate taps under the switch cells' inputs, the line's top edge on the switch row's bottom edge
set centre [expr {($segments + 1) * $pitch / 2.0 + $x_gate}]
set gate_line [expr {-$switch_height - $gate_feed_width / 2.0}]
set taps {}
for {set k 1} {$k <= $segments} {incr k} {
    lappend taps [list G$k [expr {$k * $pitch + $x_gate - $centre}]]
}
feed pa_gate_feed m3 $gate_feed_width -$gate_conn_length $gate_conn_width $taps 1.0 \
    [expr {$gate_feed_width / 2.0 - 0.5}] GIN GC

# drain taps over the pads, the line's bottom edge on the pads' bottom edge
set column [expr {($column_inner + $drain_outer) / 2.0}]
set drain_centre [expr {($segments + 1) * $pitch / 2.0 + $xc + $column}]
set drain_line [expr {[lindex $drain_pad 0] + $drain_feed_width / 2.0}]
set column_half [expr {($drain_outer - $column_inner) / 2.0}]
set taps {}
for {set k 1} {$k <= $segments} {incr k} {
    lappend taps [list D$k [expr {$k * $pitch + $xc + $column - $drain_centre}]]
}
feed pa_drain_feed m4 $drain_feed_width $drain_conn_length $drain_conn_width $taps $column_half \
    [expr {[lindex $drain_pad 0] + 1.0 - $drain_line}] DOUT DC

# Return strap over the whole row, its origin at the row's centre on its centreline. Its pins
# are at the row's ends, where the return can leave on met5 without crossing the feeds'
# connectors, and each pin carries the half of the row nearer to it. With the drain fed from
# the centre, every segment's path from the drain feed's connector to a pin is then about
# equally long.
load pa_return
set port_index 0
set return_half [expr {$return_length / 2.0}]
set return_middle [expr {($segments + 2) * $pitch / 2.0}]
rect m$return_metal -$return_half [expr {-$return_width / 2.0}] $return_half [expr {$return_width / 2.0}]
for {set k 1} {$k <= $segments} {incr k} {
    set x [expr {$k * $pitch + $xc + $return_tap_offset - $return_middle}]
    label_port S$k m$return_metal [expr {$x - 0.5}] -0.5 [expr {$x + 0.5}] 0.5
}
label_port VSS m$return_metal -$return_half [expr {-$return_width / 2.0}] \
    [expr {-$return_half + $return_pin_length}] [expr {$return_width / 2.0}]
rect m$return_metal [expr {$return_half - $return_pin_length}] [expr {-$return_width / 2.0}] \
    $return_half [expr {$return_width / 2.0}]
label VSS c m$return_metal
port make $port_index

# gate switches, one column under each segment, drawn by layout/seg_sw.tcl into the same folder
set switch_gds [file join $out seg_sw.gds]
if {![file exists $switch_gds]} {
    error "$switch_gds is missing; layout/seg_sw.tcl draws it"
}
gds read $switch_gds
load seg_sw
select top cell
lassign [box values] left bottom right top
select clear
if {$right - $left != round($pitch / 0.005) || $top - $bottom != round($switch_height / 0.005)} {
    error "seg_sw is [expr {($right - $left) * 0.005}] by [expr {($top - $bottom) * 0.005}] um, not the pitch by switch_height"
}

load pa_feed
set port_index 0
place pa_core 0 0
for {set k 1} {$k <= $segments} {incr k} {
    place seg_sw [expr {$k * $pitch}] -$switch_height
}
place pa_gate_feed $centre $gate_line
place pa_drain_feed $drain_centre $drain_line
place pa_return $return_middle $return_centre

# feed connectors
set half [expr {$gate_conn_width / 2.0}]
set bottom [expr {$gate_line - $gate_conn_length}]
label_port GIN m3 [expr {$centre - $half}] $bottom [expr {$centre + $half}] [expr {$bottom + 1.0}]
set half [expr {$drain_conn_width / 2.0}]
set top [expr {$drain_line + $drain_conn_length}]
label_port DOUT m4 [expr {$drain_centre - $half}] [expr {$top - 1.0}] [expr {$drain_centre + $half}] $top

# seg_sw's EN pad and its rails, as layout/seg_sw.tcl draws them
set en_pad {0.9 48.35 2.4 49.2}
set switch_rails {
    VSS {1.45 1.85} VSS {14.25 14.65} VSS {27.35 27.75} VSS {35.5 35.9} VSS {37.0 37.4}
    VDD {30.45 30.85} VDD {33.1 33.5} VBPA {46.75 47.15}
}

# Each enable runs down its column's left boundary on metal 3, midway between the coupling MIMs'
# bottom plates, and crosses the gate feed on metal 4 to a pin 2 um below the feed.
set en_left -0.2
set en_right 0.2
set en_crossing 0.3
set en_turn 47.5
set en_via 2.0
set switch_bottom [expr {-$switch_height}]
set pin_bottom [expr {$gate_line - $gate_feed_width / 2.0 - 2.0}]
lassign $en_pad pad_left pad_bottom
for {set k 1} {$k <= $segments} {incr k} {
    set x [expr {$k * $pitch}]
    set y_turn [expr {$switch_bottom + $en_turn}]
    set y_via [expr {$switch_bottom + $en_via}]
    rect m3 [expr {$x + $en_left}] [expr {$y_via - 0.2}] [expr {$x + $en_right}] [expr {$y_turn + 0.4}]
    rect m3 [expr {$x + $en_left}] $y_turn [expr {$x + $pad_left + 0.3}] [expr {$y_turn + 0.4}]
    rect m3 [expr {$x + $pad_left}] $y_turn [expr {$x + $pad_left + 0.3}] \
        [expr {$switch_bottom + $pad_bottom}]
    set x_strap [expr {$x + ($en_left + $en_right) / 2.0}]
    cuts via3 $x_strap $y_via 1 1
    set half [expr {$en_crossing / 2.0}]
    rect m4 [expr {$x_strap - $half}] $pin_bottom [expr {$x_strap + $half}] [expr {$y_via + 0.2}]
    label_port EN$k m4 [expr {$x_strap - $half}] $pin_bottom [expr {$x_strap + $half}] \
        [expr {$pin_bottom + 1.0}]
}

# grounded metal 3 lines beside each enable strap, under the bottom plates' edges, so the
# plates' RF closes on the switches' ground rather than on the enables
set shield_inner 0.55
set shield_outer 0.89
set shield_bottom 16.35
set shield_top 47.2
set shield_rails {27.55 35.7 37.2}
for {set k 1} {$k <= $segments + 1} {incr k} {
    set x [expr {$k * $pitch}]
    foreach side {-1 1} {
        set x1 [expr {$x + $side * $shield_inner}]
        set x2 [expr {$x + $side * $shield_outer}]
        rect m3 [expr {min($x1, $x2)}] [expr {$switch_bottom + $shield_bottom}] [expr {max($x1, $x2)}] \
            [expr {$switch_bottom + $shield_top}]
        foreach y $shield_rails {
            cuts via2 [expr {($x1 + $x2) / 2.0}] [expr {$switch_bottom + $y}] 1 1
        }
    }
}

# The abutted switches' rails end at the first and last columns, and are carried on metal 2
# to a strap beyond each end of the row, where the switches' ground rises on metal 3 to the
# substrate bus. An off switch returns its dummy's RF current through that ground, about what
# an on switch passes to its gate pad (0.6 mA rms with the pads' margin), so either end alone
# carries 15 columns' 9 mA rms on five rails of 0.4 um with five via2 cuts each.
set strap_width 2.3
set row_left 0
set row_right [expr {($segments + 2) * $pitch}]
set ends [list [expr {$row_left - $strap_width}] $row_left $pitch \
    $row_right [expr {$row_right + $strap_width}] [expr {($segments + 1) * $pitch}]]
set strap_bottom [expr {$switch_bottom + [lindex $switch_rails 1 0]}]
lassign $vss_bus bus_bottom bus_top
set vss_strap {}
foreach {left right column_edge} $ends {
    foreach {name rail} $switch_rails {
        lassign $rail rail_bottom rail_top
        set y1 [expr {$switch_bottom + $rail_bottom}]
        set y2 [expr {$switch_bottom + $rail_top}]
        rect m2 [expr {min($left, $column_edge)}] $y1 [expr {max($right, $column_edge)}] $y2
        if {$name eq "VSS"} {
            cuts via2 [expr {($left + $right) / 2.0}] [expr {($y1 + $y2) / 2.0}] 5 1
        }
    }
    # the left strap takes in the end dummy's shield line
    rect m3 $left $strap_bottom [expr {$right + ($left < $row_left ? 0.3 : 0)}] $bus_top
    rect m2 $left $bus_bottom $right $bus_top
    cuts via2 [expr {($left + $right) / 2.0}] [expr {($bus_bottom + $bus_top) / 2.0}] 4 2
    lappend vss_strap [list $left $strap_bottom $right [expr {$strap_bottom + 1.0}]]
}

# rail pins at both ends
foreach name {VBPA VDD} {
    set rail [dict get $switch_rails $name]
    set y1 [expr {$switch_bottom + [lindex $rail 0]}]
    set y2 [expr {$switch_bottom + [lindex $rail 1]}]
    label_port $name m2 [lindex $ends 0] $y1 [expr {[lindex $ends 0] + 1.0}] $y2
    rect m2 [expr {[lindex $ends 4] - 1.0}] $y1 [lindex $ends 4] $y2
    label $name c m2
    port make $port_index
}

# return, cascode and substrate pins at the row's ends
set half [expr {$return_width / 2.0}]
set y1 [expr {$return_centre - $half}]
set y2 [expr {$return_centre + $half}]
label_port VSS m$return_metal 0 $y1 $return_pin_length $y2
rect m$return_metal [expr {$return_length - $return_pin_length}] $y1 $return_length $y2
label VSS c m$return_metal
port make $port_index
lassign $vcas_bus y1 y2
label_port VCAS m$vcas_metal 0 $y1 $vcas_pin_length $y2
rect m$vcas_metal [expr {$vcas_length - $vcas_pin_length}] $y1 $vcas_length $y2
label VCAS c m$vcas_metal
port make $port_index
label_port VSUB m3 {*}[lindex $vss_strap 0]
rect m3 {*}[lindex $vss_strap 1]
label VSUB c m3
port make $port_index

foreach cell {pa_core pa_core_cs pa_feed} {
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
