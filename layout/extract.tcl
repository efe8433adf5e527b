# flat, capacitance-only extraction of the drawn cells into $LAYOUT_OUT/CELL_fingers.spice
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl

set out build/layout
if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
    set out $env(LAYOUT_OUT)
}
cd $out

foreach cell {pa_core pa_core_cs pa_feed} {
    gds read $cell.gds
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract style ngspice(si)
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice format ngspice
    ext2spice -o ${cell}_fingers.spice
}
quit -noprompt
