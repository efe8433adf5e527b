# numbers shared by layout/pa_core.tcl and design/lines.py, in um unless named otherwise
# lines.py reads the plain "set name number" lines below; heights are taken from pa_core's
# bottom edge, and x offsets from the centre of a segment, whose segment k spans
# k * pitch to (k + 1) * pitch with a dummy segment at each end of the row

# segments in the row, each with its own gate, drain and source tap
set segments 16

# common-source device as in the schematic: 40 um carries 3 mA peak near saturation, and 4 um
# fingers keep the feed small against the finger resistance
set cs_finger_width 4
set cs_fingers 10
set cs_length 0.15

# cascode as in the schematic: 3.2 times wider, so the thin drain stays above 0.3 V at peak
# current; its 32 fingers are folded into 4 rows of 8 so it fits the pitch
set cc_finger_width 4
set cc_fingers_per_row 8
set cc_rows 4
set cc_length 0.5

# segment pitch: the cascode's guard ring width, so neighbouring rings abut; sharing one ring
# side would bring the cascodes' high-voltage implants closer than their 0.7 um spacing
set pitch 7.95

# device centres
set cs_centre 4.2
set cc_centre 18.6

# row of seg_sw cells between the gate feed and pa_core, one a segment at the pitch
set switch_height 49.35

# gate feed on met3 below the switch row, drain feed on met4 above the row, at the planned
# widths; the gate feed stays far below its resistance budget of 0.23 R_u/16 at this pitch
set gate_feed_width 10
set drain_feed_width 16

# connectors from the feed centreline to the cell edge, one square each
set gate_conn_length 20
set gate_conn_width 20
set drain_conn_length 20
set drain_conn_width 20

# gate pad G<k> on met3 at pa_core's bottom edge, where seg_sw's output lands, and its via
# stack down to the met1 spine
# The cuts are sized for 0.6 mA rms, 1.5 times the 0.40 mA that a pad carries at ff_cold and
# -9 dBm, for the absolute maximum drive of +4 dBm.
set gate_pad_offset 3.4
set gate_pad_width 0.6
set gate_pad_height 1
set gate_stack_height 1.6
set gate_pad_via2_rows 3
set gate_pad_via1_rows 4
set gate_spine_width 0.3

# gate bars, one across each end of the fingers, with a poly contact row and an mcon row
set gate_bar_ends 2
set gate_bar_length 4.47
set gate_bar_height 0.31
set gate_licon_per_bar 13
set gate_mcon_per_bar 12

# source path, from each source diffusion through a met2 strap and a via stack to S<k> on met5
# Every cut count here and on the drain path holds 5.34 mA rms a segment, which is 1.5 times
# the array's 57 mA rms at ff_cold and -9 dBm over 16 segments, within the LEF's figure per
# cut; an inner diffusion carries two fingers' share.
set source_diffusions 6
set source_via1_per_diffusion 4
set source_strap_width 5.9
set source_strap_height 1.92
set source_via2_columns 7
set source_via2_rows 2
set source_via3_columns 7
set source_via3_rows 2
set source_via4_columns 4
set source_via4_rows 1
set source_pad_metal 5
set source_pad_width 6.23
set source_pad_height 1.6
set source_pad_centre 7.1

# drain path, from each drain diffusion through a met2 strap into the met3 thin-drain column,
# through each cascode row, and up the met3 drain column to D<k> on met4
set drain_diffusions 5
set drain_via1_per_diffusion 4
set drain_strap_width 5.715
set drain_strap_height 1.33
set drain_via2_columns 5
set drain_via2_rows 3
set thin_column_width 2.15
set cc_source_diffusions_per_row 5
set cc_drain_diffusions_per_row 4
set cc_via1_per_diffusion 4
set cc_row_via2_columns 5
set cc_row_via2_rows 3
set drain_column_width 2.15
set drain_pad_via3_columns 5
set drain_pad_via3_rows 4
set drain_pad_bottom 32.1
set drain_pad_height 2

# drain pads of pa_core_cs, at the top of the thin-drain column
set cs_drain_pad_bottom 8.8
set cs_drain_pad_height 2
set cs_drain_pad_via3_columns 5
set cs_drain_pad_via3_rows 4

# vcas strap across the row in pa_core, a pin at each end, and each segment's stack to it
# The cascode gates carry 36 mA rms of displacement current in the whole array at ff_cold and
# -9 dBm (pa_comp's deck with the VCAS current probed), so the strap and stacks are sized for
# 54 mA rms. The strap keeps within the rms limit of met4 even if only one pin is connected.
set vcas_metal 4
set vcas_width 4
set vcas_bottom 27.6
set vcas_length 143.1
set vcas_pins 2
set vcas_pin_length 2
set vcas_spine_width 0.925
set vcas_via1_columns 6
set vcas_via1_rows 3
set vcas_via2_columns 5
set vcas_via2_rows 2
set vcas_via3_columns 5
set vcas_via3_rows 2

# return strap in pa_feed over the whole row, covering S<k> at k * pitch + pitch / 2 +
# return_tap_offset, with a pin at each end
# It is sized for 57 mA dc and 85.5 mA rms in the whole array, 1.5 times the figures at
# ff_cold and -9 dBm. Met5 carries that on 7 um even through one pin, and the row's centre
# then sits about 3 mV above the pins at ff_cold and -9 dBm.
set return_metal 5
set return_width 7
set return_length 143.1
set return_centre 7.1
set return_tap_offset 0
set return_pins 2
set return_pin_length 4

# substrate bus over the guard rings, joined to every ring, dummy tie-off and shield
set substrate_bus_metal 2
set substrate_bus_bottom 6.8
set substrate_bus_height 1.4
