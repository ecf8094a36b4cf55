# comparator layout

set cellname comparator
set netlist build/cells/comparator.spice
source layout/rows.tcl

# ---------------------------------------------------------------- floorplan

# Top row: M7 alone, an NMOS over the output mirror. Its drain pm rises to M8 from
# here, so no pm column crosses the NMOS row's gate channel, where na runs to M10:
# pm and na move together, and a crossing there couples them by about 45 aF
set xout 36.5
lappend rows [list nmos_pm [list \
    [list {} [list \
        {{M7} {pm vss}} \
    ] $xout] \
]]

# PMOS row: the tail source MT in two and three fingers around its
# reference MB2 and the input pair M1/M2 as two islands AB and BA about one
# axis (common centroid, each drain on two end strips); right of them, over
# their NMOS partners, the output mirror M8/M9 and the PMOS halves of the
# buffer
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
# fingers each allow no common centroid), then M10 of the output stage and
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
        {{M10} {vss o1}} \
        {{M12} {o2 vss}} \
        {{M14} {out vss}} \
    ] $xout] \
]]

# Each net swings against the next one in the chain
set apart {{na nb} {nb pm} {pm o1} {o1 o2} {o2 out}}

# Bring ibias down at the left edge beside the bias pair, so that its short
# tracks stay clear of the switching nodes
set portorder {ibias inp inn out vdd vss}

# na and nb move against each other; M7 pulls pm down as nb rises, and each
# inverter flips the phase, so na, pm and o2 move together, and so do nb, o1
# and out. A capacitance within one set is positive feedback across the gain
# of the buffer, so their metal never runs side by side or across: the placer
# parts facing columns of a set with a vss column and keeps their tracks apart
set inphase {{na pm o2} {nb o1 out}}

lappend elsewhere CB
source layout/rows_place.tcl

# ---------------------------------------------------------------- bias decoupling

# CB covers the PMOS row (row 1) from beside the ibias column to short of the
# output group. Its vss bottom plate on Metal5 lies between the ibias top plate
# and the wiring.
foreach c $columns {
    if {[dict get $c net] eq "ibias"} {set ibiasx [dict get $c x]}
}
lassign [place_mim CB [expr {$ibiasx + 1.4}] $ROW(1,bottom)] plate top
lassign $plate px0 py0 px1 py1
if {$py1 > $ROW(1,top) || $px1 > $xout - 1.0} {error "CB reaches past the PMOS row's bias and input devices"}
if {[dict get $devices CB top] ne "ibias" || [dict get $devices CB bottom] ne "vss"} {
    error "CB is not from ibias to vss"
}

# Take the top plate down on TopMetal1 onto the ibias column
set y $TRACKY(ibias,2,up)
upstack $ibiasx $y 1
rect m6 [expr {$ibiasx - 0.82}] [expr {$y - 0.82}] [expr {$ibiasx + 0.82}] [expr {[lindex $top 1] + 1.64}]
rect m6 [expr {$ibiasx - 0.82}] [lindex $top 1] [expr {[lindex $top 0] + 1.0}] [expr {[lindex $top 1] + 1.64}]

# Run the bottom plate along its top edge to the vss spine, raised to meet it
set y [expr {$py1 - 0.5}]
upstack $vssx $y
rect m5 [expr {$px1 - 1.0}] [expr {$py1 - 1.0}] [expr {$vssx + 0.4}] $py1

# ---------------------------------------------------------------- output

finish_cell
quit -noprompt
