# numbers shared by layout/pa_core.tcl and design/lines.py, in um
# lines.py reads the plain "set name number" lines below

# segments in the row, each with its own gate and drain tap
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

# gate feed on met3 below the row, drain feed on met4 above it, at the planned widths; the
# gate feed stays far below its resistance budget of 0.23 R_u/16 at this pitch
set gate_feed_width 10
set drain_feed_width 16

# connectors from the feed centreline to the cell edge, one square each
set gate_conn_length 20
set gate_conn_width 20
set drain_conn_length 20
set drain_conn_width 20
