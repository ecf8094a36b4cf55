# ota_trim core layout

set cellname ota_trim
set netlist build/cells/ota_trim.spice
source layout/rows.tcl

# ---------------------------------------------------------------- floorplan

# Trim DAC: 72 units of 0.5/10 um in six rows of six slots, each slot two
# units around a shared drain. Each bit's slots are point-symmetric about the
# array centre: bit 5 in the outer ring, the reference MDR (R) spread across
# the centre, bit 1 and the slot of bit 0 and the half step (S) at the centre.
set dac_grid {
    {5 5 5 5 5 5}
    {4 3 4 4 3 4}
    {5 R 1 R 2 5}
    {5 2 R S R 5}
    {4 3 4 4 3 4}
    {5 5 5 5 5 5}
}
proc dac_row {slots} {
    set islands {}
    set fingers DUM
    set strips {vdd vdd}
    foreach slot $slots {
        if {$slot eq "S"} {
            # Bit 0 and the half step have one unit each, so their drains end
            # two islands that face each other
            lappend fingers MD0
            lappend strips d0
            lappend islands [list $fingers $strips]
            set fingers MDH
            set strips {dh vdd}
            continue
        }
        if {$slot eq "R"} {
            set dev MDR
            set drain vbpd
        } else {
            set dev MD$slot
            set drain d$slot
        }
        lappend fingers $dev $dev
        lappend strips $drain vdd
    }
    lappend fingers DUM
    lappend strips vdd
    lappend islands [list $fingers $strips]
    return $islands
}

set rows {}
set r 0
foreach slots $dac_grid {
    lappend rows [list dac$r [list [list vdd [dac_row $slots]]]]
    incr r
}

# First row of the input pair, AABBBBAA, in an n-well at tail with dummies on
# tail at both ends; MA1/MA2 beside it in their own n-well at ta; the NMOS
# cascodes M5/M6 (ABBA), the regulation amplifier's mirror MA3/MA4 and the
# cascode of the ibias diode; the small PMOS mirrors, the DAC's switches and
# the half step in one chain of shared strips, and the PMOS halves of the
# code inverters; the other NMOS bias helpers and the NMOS halves of the
# code inverters. The order lets the ports' columns come down in the
# schematic's order.
lappend rows [list core [list \
    [list tail [list {{DUM M1 M1 M2 M2 M2 M2 M1 M1 DUM} {tail tail folda tail foldb tail foldb tail folda tail tail}}]] \
    [list ta [list {{MA1 MA2} {na ta g6}}]] \
    [list {} [list \
        {{M5} {x folda}} \
        {{M6 M6} {out foldb out}} \
        {{M5} {folda x}} \
        {{MA3 MA4} {na vss g6}} \
        {{MBC} {ibias nb}} \
        {{MSU} {vbp vbnc}} \
    ]] \
    [list vdd [list \
        {{MPC MAT} {vbnc vdd ta}} \
        {{MSD MSH MSA0 MSB0 MSB1 MSA1 MSA2 MSB2 MSB3 MSA3 MSA4 MSB4 MSB5 MSA5}
         {vss dh folda d0 foldb d1 folda d2 foldb d3 folda d4 foldb d5 folda}} \
        {{MIP6} {calb vdd}} \
        {{MIP0 MIP1} {t0b vdd t1b}} \
        {{MIP2 MIP3} {t2b vdd t3b}} \
        {{MIP4 MIP5} {t4b vdd t5b}} \
    ]] \
    [list {} [list \
        {{MBPC} {vbp np}} \
        {{MNC} {vbnc vss}} \
        {{MBDC} {vbpd nd}} \
        {{MIN6} {calb vss}} \
        {{MIN0 MIN1} {t0b vss t1b}} \
        {{MIN2 MIN3} {t2b vss t3b}} \
        {{MIN4 MIN5} {t4b vss t5b}} \
    ]] \
]]

# Second row of the input pair, BBAAAABB, under the first; the PMOS load
# M7/M8 with its cascodes M9/M10; and the tail source MT with its diode MPB
# in the middle (all 0.5/2.4 um fingers, as the schematic has them)
set pb_pairs {}
foreach dev {MT MT MT MT MT MT MT MT MPB MPB MT MT MT MT MT MT MT MT} {
    lappend pb_pairs [list $dev [expr {$dev eq "MT" ? "tail" : "vbp"}]]
}
lappend rows [list pbias [list \
    [list tail [list {{DUM M2 M2 M1 M1 M1 M1 M2 M2 DUM} {tail tail foldb tail folda tail folda tail foldb tail tail}}]] \
    [list vdd [list \
        {{M9} {x pa}} \
        {{M7 M8} {pa vdd pb}} \
        {{M10} {pb out}} \
        {{MPCD} {vbpc vdd}} \
        [pair_chain vdd $pb_pairs] \
    ]] \
]]

# NMOS mirror from ibias, all 1.08/1.8 um fingers: the folding sinks M3/M4
# (A/B) interdigitated ABBA in pairs, the reference MB (R) and MBP (P) in the
# middle, and the single fingers in two short islands at the centre
set half {}
foreach s {A B B A A B B A A B B A R R P} {
    lappend half [dict get {A {M3 folda} B {M4 foldb} R {MB nb} P {MBP np}} $s]
}
lappend rows [list nmir [list [list {} [list \
    [pair_chain vss $half 1 0] \
    {{M3 M4} {folda vss foldb}} \
    {{MBQ MBD} {vbpc vss nd}} \
    [pair_chain vss [lreverse $half] 0 1] \
]]]]

# Nets that move against each other: their tracks and columns keep apart
# pair by pair, which keeps the channels of the signed-off extraction
set apart {{folda foldb} {x out}}
set apartmode pairs

lappend elsewhere CB
source layout/rows_place.tcl

# ---------------------------------------------------------------- bias decoupling

# CB sits at the right end of the core row, clear of the devices and of the
# supply spines, centred on the row
set r [lsearch -exact [lmap row $rows {lindex $row 0}] core]
set half [expr {[dict get $devices CB w] / 2.0 + 0.6}]
set mx [snap [expr {$xmax - 3.6 - $half}]]
set my [snap [expr {($ROW($r,top) + $ROW($r,bottom)) / 2.0}]]
set used 0.0
foreach group $groups {
    if {[lindex $group 0] == $r} {set used [expr {max($used, [lindex $group 3])}]}
}
if {$mx - $half < $used + 2.0} {error "CB does not fit at the end of the core row"}
if {[dict get $devices CB top] ne "ibias" || [dict get $devices CB bottom] ne "vss"} {
    error "CB is not from ibias to vss"
}
set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $devices CB w] \
    l [dict get $devices CB l] nx 1 ny 1 doports 0]
load ${cellname}_h
box values 0 0 0 0
getcell $cell child 0 0 parent ${mx}um ${my}um

# Strap the vss bottom plate to its spine on Metal5
foreach dy {-1.5 0 1.5} {
    upstack $vssx [expr {$my + $dy}]
}
rect m5 $mx [expr {$my - 2.0}] [expr {$vssx + 0.4}] [expr {$my + 2.0}]

# Take the ibias column up to TopMetal1 and across to the top plate
foreach c $columns {
    if {[dict get $c net] eq "ibias"} {set ibiasx [dict get $c x]}
}
upstack $ibiasx $my 1
rect m6 [expr {$ibiasx - 0.82}] [expr {$my - 0.82}] $mx [expr {$my + 0.82}]

# ---------------------------------------------------------------- output

finish_cell
quit -noprompt
