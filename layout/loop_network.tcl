# loop_network layout

set cellname loop_network
set netlist build/cells/loop_network.spice
source layout/rows.tcl

# ---------------------------------------------------------------- resistor array

# Every rppd unit of the schematic is drawn as a chain of equal straight
# segments in series. The array is a row of groups, each group one segment
# of every chain in the order below, so R_in (A) and R_f (B) lie alike on
# both sides of R_f/2 (C) with one centroid. A chain runs out along its
# place in the groups and, for the two-unit resistors, back along a second
# place. The end groups get a dummy segment on vss outside them.
set R(segments) 25      ;# segments of one unit
set R(pitch)    0.98    ;# segment pitch, the generator's own (0.48 um apart)
set R(level)    0.5     ;# jumper track pitch
set R(ringgap)  2.0     ;# from the outer segments and heads to the tap ring
set group_order {A B C Bb Ab}
set chains {
    A  {R1 in ri1}
    B  {R3 fb rf1}
    C  {R5 rh vss}
    Bb {R4 rf1 rf}
    Ab {R2 ri1 ri}
}

# Check the chains against the schematic
foreach {place chain} $chains {
    lassign $chain dev a b
    set d [dict get $devices $dev]
    if {[dict get $d type] ne "r" || [lsort [list $a $b]] ne [lsort [list [dict get $d a] [dict get $d b]]]} {
        error "$dev is not a resistor from $a to $b"
    }
    if {[dict get $d body] ne "vss"} {error "$dev has its body on [dict get $d body]"}
    lappend elsewhere $dev
}
set unit [dict get $devices R1]
foreach dev {R2 R3 R4 R5} {
    if {[dict get $devices $dev w] != [dict get $unit w] || [dict get $devices $dev l] != [dict get $unit l]} {
        error "$dev differs from R1"
    }
}
set R(w) [dict get $unit w]
set R(l) [snap [expr {[dict get $unit l] / $R(segments)}]]
if {abs($R(l) * $R(segments) - [dict get $unit l]) > 1e-6} {
    error "[dict get $unit l] um does not split into $R(segments) segments on the grid"
}

# The segment: one generator cell, heads without vias, no guard ring
set segment [magic::gencell_makecell sg13g2::rppd w $R(w) l $R(l) nx 1 m 1 \
    guard 0 bar 0 snake 0 vias 0 doports 0]
lassign [measure $segment pres] bodyx0 body0 bodyx1 body1
lassign [measure $segment m1] headx0 head0 headx1 head1

# ---------------------------------------------------------------- integrating capacitor

# CINT is two MIM units side by side, from one generator cell, with their
# plates joined. CCOMP, the output load with its bottom plate on vss, lies
# over the right end of the switch row.
set mimdevs {}
foreach dev [dict keys $devices] {
    if {[dict get $devices $dev type] ne "c"} continue
    if {[dict get $devices $dev bottom] eq "vss"} {
        set ccomp $dev
    } else {
        lappend mimdevs $dev
    }
}
if {[llength $mimdevs] != 2 || ![info exists ccomp]} {error "expected two CINT units and CCOMP"}
lassign $mimdevs cap0 cap1
foreach key {w l top bottom} {
    if {[dict get $devices $cap0 $key] ne [dict get $devices $cap1 $key]} {error "$cap0 and $cap1 differ in $key"}
}
lappend elsewhere $cap0 $cap1
set capnet(top) [dict get $devices $cap0 top]
set capnet(bottom) [dict get $devices $cap0 bottom]
set mimcell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $devices $cap0 w] \
    l [dict get $devices $cap0 l] nx 2 ny 1 doports 0]
lassign [measure $mimcell m5] m5x0 m5y0 m5x1 m5y1
lassign [measure $mimcell mimcc] m6x0 m6y0 m6x1 m6y1
lappend elsewhere $ccomp
set compnet [dict get $devices $ccomp top]
set compcell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $devices $ccomp w] \
    l [dict get $devices $ccomp l] nx 1 ny 1 doports 0]
lassign [measure $compcell m5] c5x0 c5y0 c5x1 c5y1
lassign [measure $compcell mimcc] c6x0 c6y0 c6x1 c6y1

# ---------------------------------------------------------------- floorplan in x

# Array from the left edge, then CINT; index 0 and the last are the dummies
set groups_n $R(segments)
set nseg [expr {$groups_n * [llength $group_order] + 2}]
set ring(xl) 1.0
set xa0 [expr {$ring(xl) + $R(ringgap) + 0.5}]
proc seg_x {i} {
    global xa0 R
    return [snap [expr {$xa0 + $i * $R(pitch)}]]
}
set ring(xr) [expr {[seg_x [expr {$nseg - 1}]] + $R(ringgap) + 0.5}]
set mimx [snap [expr {$ring(xr) + 2.5 - $m5x0}]]
set width [snap [expr {$mimx + $m5x1 + 1.5}]]

# The index of place k in group g: group 0 at the right end of the array,
# where the terminals come down to the switches
proc seg_index {g k} {
    global groups_n group_order
    return [expr {1 + [llength $group_order] * ($groups_n - 1 - $g) + $k}]
}

# ---------------------------------------------------------------- switch row

# One row under the array's terminals and CINT: the resistor switches under
# their terminals, then the tie, reset and plate switches, and the
# complements; PMOS in the vdd well at the right
lappend rows [list sw [list \
    [list {} [list \
        {{MR3} {rh vg}} \
        {{MR2 MR1} {rf vg ri}} \
        {{MTIE} {vmid vg}} \
        {{MRN} {vg out}} \
        {{MPN} {out plate}} \
        {{MPAR} {plate vmid}} \
        {{MIN0 MIN1} {calb vss rstb}} \
    ]] \
    [list vdd [list \
        {{MRP} {vg out}} \
        {{MPP} {out plate}} \
        {{MIP0 MIP1} {calb vdd rstb}} \
    ]] \
]]
set G(width) $width
set G(x0) [snap [expr {[seg_x [seg_index 0 0]] - 9.0}]]

# Terminals drop straight onto their columns; the CINT plates are met under
# its left end; the array's ring reaches the vss rail at its left end
foreach {place chain} $chains {
    lassign $chain dev a b
    if {$place in {A B C}} {
        lappend tops [list $a [seg_x [seg_index 0 [lsearch $group_order $place]]] [seg_x [seg_index 0 [lsearch $group_order $place]]]]
    } else {
        lappend tops [list $b [seg_x [seg_index 0 [lsearch $group_order $place]]] [seg_x [seg_index 0 [lsearch $group_order $place]]]]
    }
}
# The top plate's TopMetal1 strap keeps inside the plate's left edge
set capx0 [expr {$mimx + $m5x0}]
lappend tops [list $capnet(top) [expr {$mimx + $m6x0 + 1.0}] [expr {$capx0 + 12.0}]]
lappend tops [list $capnet(bottom) [expr {$capx0 + 1.0}] [expr {$capx0 + 12.0}]]
lappend tops [list vss [expr {$ring(xl) + 1.0}] [expr {$ring(xl) + 6.0}]]
set compx [snap [expr {$capx0 + 30.0 - $c5x0}]]
lappend tops [list $compnet [expr {$compx + $c6x0 + 1.0}] [expr {$compx + $c6x0 + 4.0}]]

source layout/rows_place.tcl

# ---------------------------------------------------------------- floorplan in y

# Above the row: the ring's lower side, the terminals' vias, the lower
# jumpers, the segments, the upper jumpers and the ring's upper side
set levels [llength $group_order]
set ytop_rows $ytop
set ring(yb) [snap [expr {$ytop + 1.5}]]
set yterm [snap [expr {$ring(yb) + 1.2}]]
set ylow0 [snap [expr {$yterm + 0.9}]]
set segy [snap [expr {$ylow0 + ($levels - 1) * $R(level) + 0.9 - $head0}]]
set yhigh0 [snap [expr {$segy + $head1 + 0.9}]]
set ring(yt) [snap [expr {$yhigh0 + ($levels - 1) * $R(level) + 1.5}]]
set mimy [snap [expr {$ring(yb) + 3.0 - $m5y0}]]
set ytop [snap [expr {max($ring(yt), $mimy + $m5y1) + 1.0}]]

# Level k of the lower or upper jumpers
proc jumper_y {side k} {
    global ylow0 yhigh0 R
    if {$side eq "bottom"} {return [expr {$ylow0 + $k * $R(level)}]}
    return [expr {$yhigh0 + $k * $R(level)}]
}

# A head's Metal1 reaches out to y
proc head_stub {i side y} {
    global segy head0 head1 body0 body1
    set x [seg_x $i]
    if {$side eq "bottom"} {
        vstrap m1 $x $y [expr {$segy + ($head0 + $body0) / 2.0}]
    } else {
        vstrap m1 $x [expr {$segy + ($head1 + $body1) / 2.0}] $y
    }
}

# ---------------------------------------------------------------- drawing

load ${cellname}_h

# Segments and dummies
for {set i 0} {$i < $nseg} {incr i} {
    box values 0 0 0 0
    getcell $segment child 0 0 parent [seg_x $i]um ${segy}um
}

# Chains: segment g of a chain runs up when g is even; neighbouring groups
# are joined on top after an even group and below after an odd one, each
# place on its own jumper level. The out chains end on top of the last
# group, where A and B turn into Ab and Bb and C ends on the ring.
foreach {place chain} $chains {
    set k [lsearch $group_order $place]
    for {set g 0} {$g < $groups_n - 1} {incr g} {
        set side [expr {$g % 2 ? "bottom" : "top"}]
        set y [jumper_y $side $k]
        set i0 [seg_index $g $k]
        set i1 [seg_index [expr {$g + 1}] $k]
        head_stub $i0 $side $y
        head_stub $i1 $side $y
        via1 [seg_x $i0] $y
        via1 [seg_x $i1] $y
        hstrap m2 [seg_x $i1] [seg_x $i0] $y
    }
}
set last [expr {$groups_n - 1}]
foreach {out back level} {A Ab 0 B Bb 1} {
    set y [jumper_y top $level]
    set i0 [seg_index $last [lsearch $group_order $out]]
    set i1 [seg_index $last [lsearch $group_order $back]]
    head_stub $i0 top $y
    head_stub $i1 top $y
    via1 [seg_x $i0] $y
    via1 [seg_x $i1] $y
    hstrap m2 [seg_x $i0] [seg_x $i1] $y
}
head_stub [seg_index $last [lsearch $group_order C]] top $ring(yt)
foreach i [list 0 [expr {$nseg - 1}]] {
    head_stub $i bottom $ring(yb)
    head_stub $i top $ring(yt)
}

# Terminals: from the head down to a via stack onto the net's column
foreach {place chain} $chains {
    lassign $chain dev a b
    set net [expr {$place in {A B C} ? $a : $b}]
    set x $TOPX($net)
    head_stub [seg_index 0 [lsearch $group_order $place]] bottom [expr {$yterm - 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$yterm - 0.1}] [expr {$x + 0.1}] [expr {$yterm + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$yterm - 0.2}] [expr {$x + 0.2}] [expr {$yterm + 0.2}]
    via2 $x $yterm
    vstrap m3 $x $ytop_rows [expr {$yterm + 0.15}]
}

# Substrate tap ring on vss around the array, met by the vss column
foreach {a b c d} [list $ring(xl) $ring(yb) $ring(xr) $ring(yb)  $ring(xl) $ring(yt) $ring(xr) $ring(yt) \
        $ring(xl) $ring(yb) $ring(xl) $ring(yt)  $ring(xr) $ring(yb) $ring(xr) $ring(yt)] {
    rect psd [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    rect psc [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    rect m1 [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
}
viastack $TOPX(vss) $ring(yb)
vstrap m3 $TOPX(vss) $ytop_rows [expr {$ring(yb) + 0.15}]

# CINT, its bottom plates joined on Metal5 and its top plates on TopMetal1
box values 0 0 0 0
getcell $mimcell child 0 0 parent ${mimx}um ${mimy}um
rect m5 [expr {$mimx + $m5x0}] [expr {$mimy + $m5y0}] [expr {$mimx + $m5x1}] [expr {$mimy + $m5y1}]
rect m6 [expr {$mimx + $m6x0}] [expr {$mimy + $m6y0}] [expr {$mimx + $m6x1}] [expr {$mimy + $m6y1}]

# The bottom plate comes down on Metal5 to its column; the top plate's
# column goes up to TopMetal1 beside it, clear of the bottom plate
set x $TOPX($capnet(bottom))
set y [expr {$mimy + $m5y0 - 0.2}]
vstrap m3 $x $ytop_rows [expr {$y + 0.15}]
upstack $x $y
rect m5 [expr {$x - 0.4}] $y [expr {$x + 0.4}] [expr {$mimy + $m5y0 + 0.5}]
set x $TOPX($capnet(top))
set y [expr {$mimy + $m5y0 - 1.5}]
vstrap m3 $x $ytop_rows [expr {$y + 0.15}]
upstack $x $y 1
rect m6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$mimy + $m6y0 + 1.0}]

# CCOMP over the row, under its output's via stack; its bottom plate reaches
# the vss spine on Metal5
foreach group $groups {
    if {[lindex $group 3] + 3.0 > $compx + $c5x0} {error "CCOMP overlaps the devices of the row"}
}
set compy [snap [expr {$ytop_rows + 0.35 - $c5y1}]]
if {$compy + $c5y0 < 0.5} {error "CCOMP is taller than the row"}
box values 0 0 0 0
getcell $compcell child 0 0 parent ${compx}um ${compy}um
set x $TOPX($compnet)
set y [expr {$ytop_rows + 1.0}]
vstrap m3 $x $ytop_rows [expr {$y + 0.15}]
upstack $x $y 1
rect m6 [expr {$x - 0.82}] [expr {$compy + $c6y1 - 1.64}] [expr {$x + 0.82}] $y
vstrap m3 $vssx 0 [expr {$compy + 3.15}]
foreach dy {-3.0 0.0 3.0} {
    upstack $vssx [expr {$compy + $dy}]
}
rect m5 [expr {$compx + $c5x1 - 1.0}] [expr {$compy - 3.4}] [expr {$vssx + 0.4}] [expr {$compy + 3.4}]

# ---------------------------------------------------------------- output

set xmax $width
finish_cell
quit -noprompt
