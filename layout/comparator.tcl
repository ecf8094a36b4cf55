# comparator layout

set cellname comparator
set netlist build/cells/comparator.spice
source layout/rows.tcl

# ---------------------------------------------------------------- floorplan

# PMOS row: the tail source MT in two pairs around its reference MB2, the
# input pair M1/M2 as two islands AB and BA about one axis (common centroid,
# each drain on two end strips), the output mirror M8/M9 and the PMOS halves
# of the buffer
lappend rows [list pmos [list [list vdd [list \
    {{MT MT} {tail vdd tail}} \
    {{MB2} {pbias vdd}} \
    {{MT MT} {tail vdd tail}} \
    {{M1 M2} {na tail nb}} \
    {{M2 M1} {nb tail na}} \
    {{M8 M9} {pm vdd o1}} \
    {{M11} {o2 vdd}} \
    {{M13} {out vdd}} \
]]]]

# NMOS row: the bias pair, the diode loads M3/M6 as AB and BA about the same
# axis as the input pair, the cross-coupled loads M4/M5 interdigitated
# ABBAAB (three fingers each allow no common centroid), the output stage
# M7/M10 and the NMOS halves of the buffer
lappend rows [list nmos [list [list {} [list \
    {{MB0 MB1} {ibias vss pbias}} \
    {{M3 M6} {na vss nb}} \
    {{M6 M3} {nb vss na}} \
    {{M4 M5 M5 M4 M4 M5} {na vss nb vss na vss nb}} \
    {{M7 M10} {pm vss o1}} \
    {{M12} {o2 vss}} \
    {{M14} {out vss}} \
]]]]

# The regenerative nodes swing against each other
set apart {{na nb}}

source layout/rows_place.tcl

# ---------------------------------------------------------------- output

finish_cell
quit -noprompt
