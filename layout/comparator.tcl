# comparator layout

set cellname comparator
set netlist build/cells/comparator.spice
source layout/rows.tcl

# ---------------------------------------------------------------- floorplan

# PMOS row: the tail source MT in two and three fingers around its
# reference MB2 and the input pair M1/M2 as two islands AB and BA about one
# axis (common centroid, each drain on two end strips); right of them, over
# their NMOS partners, the output mirror M8/M9 and the PMOS halves of the
# buffer
set xout 36.5
lappend rows [list pmos [list \
    [list vdd [list \
        {{MT MT} {tail vdd tail}} \
        {{MB2} {pbias vdd}} \
        {{MT MT MT} {tail vdd tail vdd}} \
        {{M1 M2} {na tail nb}} \
        {{M2 M1} {nb tail na}} \
    ]] \
    [list vdd [list \
        {{M8 M9} {pm vdd o1}} \
        {{M11} {o2 vdd}} \
        {{M13} {out vdd}} \
    ] $xout] \
]]

# NMOS row: the bias pair at the left end, in a group of its own so that the
# pbias column passes clear of the first load strip; the diode loads M3/M6
# as AB and BA, the cross-coupled loads M4/M5 interdigitated ABBAAB (three
# fingers each allow no common centroid), then the output stage M7/M10 and
# the NMOS halves of the buffer
lappend rows [list nmos [list \
    [list {} [list \
        {{MB0 MB1} {ibias vss pbias}} \
    ]] \
    [list {} [list \
        {{M3 M6} {na vss nb}} \
        {{M6 M3} {nb vss na}} \
        {{M4 M5 M5 M4 M4 M5} {na vss nb vss na vss nb}} \
    ]] \
    [list {} [list \
        {{M7 M10} {pm vss o1}} \
        {{M12} {o2 vss}} \
        {{M14} {out vss}} \
    ] $xout] \
]]

# Each net swings against the next one in the chain
set apart {{na nb} {nb pm} {pm o1} {o1 o2} {o2 out}}

# Bring ibias down at the left edge beside the bias pair, so that its short
# tracks stay clear of the switching nodes
set portorder {ibias inp inn out vdd vss}

lappend elsewhere CB
source layout/rows_place.tcl

# ---------------------------------------------------------------- bias decoupling

# CB covers the PMOS row from beside the ibias column to short of the output
# group. Its vss bottom plate on Metal5 lies between the ibias top plate and
# the wiring.
foreach c $columns {
    if {[dict get $c net] eq "ibias"} {set ibiasx [dict get $c x]}
}
lassign [place_mim CB [expr {$ibiasx + 1.4}] $ROW(0,bottom)] plate top
lassign $plate px0 py0 px1 py1
if {$py1 > $ytop || $px1 > $xout - 1.0} {error "CB reaches past the PMOS row's bias and input devices"}
if {[dict get $devices CB top] ne "ibias" || [dict get $devices CB bottom] ne "vss"} {
    error "CB is not from ibias to vss"
}

# Take the top plate down on TopMetal1 onto the ibias column
set y $TRACKY(ibias,1,up)
upstack $ibiasx $y 1
rect m6 [expr {$ibiasx - 0.82}] [expr {$y - 0.82}] [expr {$ibiasx + 0.82}] [expr {[lindex $top 1] + 1.64}]
rect m6 [expr {$ibiasx - 0.82}] [lindex $top 1] [expr {[lindex $top 0] + 1.0}] [expr {[lindex $top 1] + 1.64}]

# Run the bottom plate along the top edge to the vss spine, raised to meet it
set y [expr {$ytop - 0.5}]
vstrap m3 $vssx $ROW(0,vss) [expr {$y + 0.15}]
upstack $vssx $y
rect m5 [expr {$px1 - 1.0}] [expr {$ytop - 1.0}] [expr {$vssx + 0.4}] $ytop

# ---------------------------------------------------------------- output

finish_cell
quit -noprompt
