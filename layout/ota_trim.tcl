# Layout of ota_trim, the integrator OTA core with its 6-bit trim current DAC.
#
# Run from the project root (make layout does this):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota_trim.tcl
#
# The script reads the devices, sizes and nets from build/cells/ota_trim.spice
# (make cells), places every finger with Magic's IHP generator, joins the nets
# with straight straps on a fixed track grid and writes build/layout/ota_trim.gds.
#
# How the cell is built:
# - Rows of devices. Each row has a Metal1 vdd rail at its top and a vss rail at
#   its bottom, n-well taps under the vdd rail of vdd wells and substrate taps
#   under every vss rail. Fingers stand side by side with vertical gates and
#   share their source and drain strips, so an island of fingers is one piece
#   of diffusion. In a PMOS row the source and drain strips run up and the gates
#   are contacted below; an NMOS row is the mirror image.
# - Between the rails and the devices are two channels of Metal2 tracks, one for
#   the source and drain strips and one for the gates. Strips and gate stubs are
#   Metal1 and drop a via on their net's track.
# - A net that meets more than one channel gets a vertical Metal3 column, which
#   drops a via on each of its tracks. Ports run their column down to the bottom
#   edge, where they are labelled in the schematic's port order.
# - The input pair and MA1/MA2 sit in separate n-wells at tail and ta, each
#   ringed by its own taps on its own net.
#
# To add a device: it comes from the netlist on its own; give it a finger list
# in one of the rows below (an island of its own is the simplest).

# ---------------------------------------------------------------- settings

set cellname ota_trim
set netlist build/cells/ota_trim.spice
set outdir build/layout
file mkdir $outdir

set ports {inp inn out ibias cal t0 t1 t2 t3 t4 t5 vdd vss}

# Geometry, in um
set G(pitch)     0.5    ;# Metal2 track and Metal3 column pitch
set G(wire)      0.26   ;# Metal1 strip, Metal2 track and Metal3 column width
set G(rail)      0.6    ;# Metal1 supply rail height
set G(rowgap)    0.6    ;# space between rows
set G(islandgap) 1.0    ;# between the outer strips of neighbouring islands
set G(chgap)     0.5    ;# from a rail, or from the devices, to a channel
set G(ringgap)   2.3    ;# from a rail to the channel in rows with tap rings
set G(segspace)  0.45   ;# least space between two tracks on one level
set G(x0)        3.0    ;# left end of the devices
set G(sdc)       0.19   ;# gate edge to source/drain contact centre (generator)

# ---------------------------------------------------------------- helpers

proc snap {v} {
    # Magic's grid is 5 nm
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Via from Metal1 to Metal2 at (x, y). The Metal1 pad runs along y, the Metal2
# pad along x, so each meets a vertical strip and a horizontal track.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via from Metal2 to Metal3: a horizontal track meets a vertical column
proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A column lands on a Metal1 rail or ring through both vias
proc viastack {x y} {
    # A lone Metal2 pad needs 0.144 um2
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via2 $x $y
}

# Strap a net: a horizontal wire on Metal1 or Metal2, a vertical one on Metal1 or Metal3
proc hstrap {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}
proc vstrap {layer x y0 y1} {
    rect $layer [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Label a port on Metal3 at the cell edge
proc port_label {name index x y} {
    box values [snap [expr {$x - 0.13}]]um [snap $y]um [snap [expr {$x + 0.13}]]um [snap [expr {$y + 0.4}]]um
    label $name c m3
    port make $index
}

# Bounding box of one layer in a cell, in um
proc measure {cell layer {area {-500 -500 500 500}}} {
    load $cell
    box values {*}[lmap v $area {format %sum $v}]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return $b
}

# ---------------------------------------------------------------- devices

# Devices, nets and sizes from the schematic netlist
proc read_devices {path} {
    set devices [dict create]
    set f [open $path]
    while {[gets $f line] >= 0} {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name d g s b model rest]} {
            if {[regexp {^[A-Za-z]} $line] && ![regexp {^\.} $line]} {
                error "netlist line not understood (only sg13_lv MOS devices are drawn): $line"
            }
            continue
        }
        set p [dict create]
        foreach word $rest {
            if {[regexp {^(\w+)=([0-9.eE+-]+)(u?)$} $word -> key value unit]} {
                dict set p $key $value
            }
        }
        dict set devices $name [dict create type [expr {$model eq "sg13_lv_pmos" ? "p" : "n"}] \
            d $d g $g s $s b $b w [dict get $p w] l [dict get $p l] ng [dict get $p ng]]
    }
    close $f
    return $devices
}

set devices [read_devices $netlist]

# ---------------------------------------------------------------- floorplan

# A row is {name type groups}; a group is {well gap islands}; an island is
# {fingers strips}: fingers from left to right, and the nets of the strips
# between and around them (one more than fingers). DUM is a dummy finger:
# gate and both strips on the same net, which LVS drops.

# A chain of finger pairs that share their drain, sources on net s, with a
# dummy at each end that asks for one: pairs is a list of {device drain}.
proc pair_chain {s pairs {left 1} {right 1}} {
    set fingers {}
    set strips [list $s]
    if {$left} {
        lappend fingers DUM
        lappend strips $s
    }
    foreach pair $pairs {
        lassign $pair dev drain
        lappend fingers $dev $dev
        lappend strips $drain $s
    }
    if {$right} {
        lappend fingers DUM
        lappend strips $s
    }
    return [list $fingers $strips]
}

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
    lappend rows [list dac$r p [list [list vdd 0 [dac_row $slots]]]]
    incr r
}

# Input pair M1/M2: AABBBBAA in one row over BBAAAABB in the next, each in
# an n-well at tail with dummies on tail at both ends. MA1/MA2 sit beside it
# in their own n-well at ta. Then the PMOS load M7/M8, its cascodes M9/M10,
# the small bias mirrors, the DAC's switches and the half step as one chain
# of shared strips, and the PMOS halves of the code inverters.
lappend rows [list sw p [list \
    [list tail 0 [list {{DUM M1 M1 M2 M2 M2 M2 M1 M1 DUM} {tail tail folda tail foldb tail foldb tail folda tail tail}}]] \
    [list ta 0 [list {{MA1 MA2} {na ta g6}}]] \
    [list vdd 0 [list \
        {{M9} {x pa}} \
        {{M7 M8} {pa vdd pb}} \
        {{M10} {pb out}} \
        {{MPC MAT} {vbnc vdd ta}} \
        {{MPCD} {vbpc vdd}} \
        {{MSD MSH MSA0 MSB0 MSB1 MSA1 MSA2 MSB2 MSB3 MSA3 MSA4 MSB4 MSB5 MSA5}
         {vss dh folda d0 foldb d1 folda d2 foldb d3 folda d4 foldb d5 folda}} \
        {{MIP6} {calb vdd}} \
        {{MIP0 MIP1} {t0b vdd t1b}} \
        {{MIP2 MIP3} {t2b vdd t3b}} \
        {{MIP4 MIP5} {t4b vdd t5b}} \
    ]] \
]]

# The second row of the input pair, and the tail source MT with its diode
# MPB in the middle (all 0.5/2.4 um fingers, as the schematic has them)
set pb_pairs {}
foreach dev {MT MT MT MT MT MT MT MT MPB MPB MT MT MT MT MT MT MT MT} {
    lappend pb_pairs [list $dev [expr {$dev eq "MT" ? "tail" : "vbp"}]]
}
lappend rows [list pbias p [list \
    [list tail 0 [list {{DUM M2 M2 M1 M1 M1 M1 M2 M2 DUM} {tail tail foldb tail folda tail folda tail foldb tail tail}}]] \
    [list vdd 0 [list [pair_chain vdd $pb_pairs]]] \
]]

# NMOS: the cascodes M5/M6 (ABBA), the regulation amplifier's mirror
# MA3/MA4, the bias cascodes and helpers, and the NMOS halves of the code
# inverters
lappend rows [list nmos n [list [list {} 0 [list \
    {{M5} {x folda}} \
    {{M6 M6} {out foldb out}} \
    {{M5} {folda x}} \
    {{MA3 MA4} {na vss g6}} \
    {{MBC MBC} {ibias nb ibias}} \
    {{MBPC} {vbp np}} \
    {{MNC} {vbnc vss}} \
    {{MSU} {vbp vbnc}} \
    {{MBDC} {vbpd nd}} \
    {{MIN6} {calb vss}} \
    {{MIN0 MIN1} {t0b vss t1b}} \
    {{MIN2 MIN3} {t2b vss t3b}} \
    {{MIN4 MIN5} {t4b vss t5b}} \
]]]]

# NMOS mirror from ibias, all 1.08/1.8 um fingers: the folding sinks M3/M4
# (A/B) interdigitated ABBA in pairs, the reference MB (R) and MBP (P) in the
# middle, and the single fingers in two short islands at the centre
set half {}
foreach s {A B B A A B B A A B B A R R P} {
    lappend half [dict get {A {M3 folda} B {M4 foldb} R {MB nb} P {MBP np}} $s]
}
lappend rows [list nmir n [list [list {} 0 [list \
    [pair_chain vss $half 1 0] \
    {{M3 M4} {folda vss foldb}} \
    {{MBQ MBD} {vbpc vss nd}} \
    [pair_chain vss [lreverse $half] 0 1] \
]]]]

# Nets that move against each other: their tracks and columns keep apart
set apart {{folda foldb}}

# ---------------------------------------------------------------- fingers

# Every device is drawn with all its width: count its fingers and check that
# each finger meets the device's own source and drain nets
set count [dict create]
foreach row $rows {
    foreach group [lindex $row 2] {
        foreach island [lindex $group 2] {
            lassign $island fingers strips
            if {[llength $strips] != [llength $fingers] + 1} {
                error "[lindex $row 0]: $fingers needs one strip more than fingers"
            }
            foreach dev $fingers a [lrange $strips 0 end-1] b [lrange $strips 1 end] {
                if {$dev eq "DUM"} {
                    if {$a ne $b} {error "[lindex $row 0]: a dummy between $a and $b"}
                    continue
                }
                if {![dict exists $devices $dev]} {error "$dev is not in $netlist"}
                set d [dict get $devices $dev]
                if {[lsort [list $a $b]] ne [lsort [list [dict get $d d] [dict get $d s]]]} {
                    error "$dev lies between $a and $b, but its drain and source are [dict get $d d] and [dict get $d s]"
                }
                dict incr count $dev
            }
        }
    }
}
foreach dev [dict keys $devices] {
    if {![dict exists $count $dev]} {error "$dev of $netlist is not placed"}
}

# Width of one finger of a device
proc finger_w {dev} {
    global devices count
    return [snap [expr {double([dict get $devices $dev w]) / [dict get $count $dev]}]]
}

# One generator cell for each type, size and gate contact side; its gate and
# poly contact, as the generator drew them, relative to its origin
array set CELL {}
proc finger_cell {type w l side} {
    global CELL
    set key $type,$w,$l,$side
    if {![info exists CELL($key)]} {
        set top [expr {$side eq "top"}]
        set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $l nf 1 m 1 \
            guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]]
        set CELL($key) $cell
        set CELL($key,gate) [measure $cell [expr {$type eq "p" ? "pfet" : "nfet"}]]
        set CELL($key,pc) [measure $cell pc]
    }
    return $key
}

# ---------------------------------------------------------------- placement in x

# Each island's fingers and strips get their x; the devices' connections are
# collected for the channels: CONN(net) holds {row zone xlo xhi}, where a via
# may go anywhere from xlo to xhi (a gate bar) or at one x (a strip or stub).
array set CONN {}
set islands {}
set groups {}
set nrows [llength $rows]
set xmax 0

# Space that a group needs around its devices for its well and taps
proc well_margin {type well} {
    if {$type eq "n"} {return 0.0}
    if {$well eq "vdd"} {return 0.6}
    return 1.4
}

set r 0
foreach row $rows {
    lassign $row name type rowgroups
    set ROW($r,name) $name
    set ROW($r,type) $type
    set railnet [expr {$type eq "p" ? "vdd" : "vss"}]
    set x $G(x0)
    set prevwell ""
    set prevmargin 0.0
    set first 1
    foreach group $rowgroups {
        lassign $group well gap groupislands
        if {$type eq "n"} {set well ""}
        set margin [well_margin $type $well]
        if {!$first} {
            set sep [expr {$prevmargin + $margin + ($prevwell eq $well ? 0.7 : 1.8)}]
            set x [expr {$x + max($gap, $sep)}]
        }
        set gx0 $x
        foreach island $groupislands {
            lassign $island fingers strips
            set real [lsearch -all -inline -not -exact $fingers DUM]
            set dev0 [lindex $real 0]
            set w [finger_w $dev0]
            set l [dict get $devices $dev0 l]
            foreach dev $real {
                if {[finger_w $dev] != $w || [dict get $devices $dev l] != $l || [dict get $devices $dev type] ne $type} {
                    error "$name: $dev does not fit the fingers of $dev0 in one island"
                }
            }
            set pitch [expr {$l + 2 * $G(sdc)}]
            set stripx {}
            set fingerx {}
            for {set k 0} {$k <= [llength $fingers]} {incr k} {
                lappend stripx [snap [expr {$x + $k * $pitch}]]
            }
            for {set k 0} {$k < [llength $fingers]} {incr k} {
                lappend fingerx [snap [expr {$x + ($k + 0.5) * $pitch}]]
            }
            # Source and drain strips: those on the rail's net go to the rail
            foreach sx $stripx net $strips {
                if {$net ne $railnet} {lappend CONN($net) [list $r sd $sx $sx]}
            }
            # Gates: one bar when every real finger has the same gate
            set gates {}
            foreach dev $fingers {
                if {$dev ne "DUM"} {lappend gates [dict get $devices $dev g]}
            }
            set realx {}
            foreach dev $fingers fx $fingerx {
                if {$dev ne "DUM"} {lappend realx $fx}
            }
            set bar [expr {[llength [lsort -unique $gates]] == 1 && [llength $gates] > 1}]
            if {$bar} {
                lappend CONN([lindex $gates 0]) [list $r g [lindex $realx 0] [lindex $realx end]]
            } else {
                foreach g $gates fx $realx {lappend CONN($g) [list $r g $fx $fx]}
            }
            lappend islands [dict create row $r type $type w $w l $l fingers $fingers \
                strips $strips stripx $stripx fingerx $fingerx bar $bar group [llength $groups]]
            set x [expr {[lindex $stripx end] + $G(islandgap)}]
        }
        set gx1 [expr {$x - $G(islandgap)}]
        lappend groups [list $r $well $gx0 $gx1]
        if {$well ne "" && $well ne "vdd"} {
            # A tap ring on the well's own net: its top side is a landing
            lappend CONN($well) [list $r ring [expr {$gx0 - 0.5}] [expr {$gx1 + 0.5}]]
        }
        set prevwell $well
        set prevmargin $margin
        set first 0
    }
    set xmax [expr {max($xmax, $x - $G(islandgap) + [well_margin $type vdd] + 1.4)}]
    incr r
}
set xmax [snap [expr {$xmax + 1.0}]]
puts "placed [llength $islands] islands in $nrows rows, [format %.1f $xmax] um wide"

# ---------------------------------------------------------------- columns

# A Metal3 column joins the channels of one net. Columns at less than a pitch
# from each other must not share a row.
set columns {}
# Whether two nets are to keep apart
proc apart {a b} {
    global apart
    return [expr {[lsearch -exact $apart [list $a $b]] >= 0 || [lsearch -exact $apart [list $b $a]] >= 0}]
}
proc col_free {net x rlo rhi} {
    global columns G
    foreach c $columns {
        set space [expr {[apart $net [dict get $c net]] ? 2.0 : $G(pitch)}]
        if {abs([dict get $c x] - $x) < $space - 1e-6 && [dict get $c rlo] <= $rhi && $rlo <= [dict get $c rhi]} {
            return 0
        }
    }
    return 1
}
# The free place nearest to pref, within lo to hi
proc col_place {net pref lo hi rlo rhi} {
    set pref [snap [expr {min(max($pref, $lo), $hi)}]]
    for {set k 0} {$k < 4000} {incr k} {
        foreach x [list [expr {$pref + $k * 0.05}] [expr {$pref - $k * 0.05}]] {
            set x [snap $x]
            if {$x >= $lo && $x <= $hi && [col_free $net $x $rlo $rhi]} {return $x}
        }
    }
    error "no room for a column of $net between $lo and $hi"
}
proc add_column {net x rlo rhi landings {port 0}} {
    global columns
    lappend columns [dict create net $net x $x rlo $rlo rhi $rhi landings $landings port $port]
}

# The supply spines at both edges land on every rail
set vddx 1.0
set vssx [expr {$xmax - 1.0}]
set vddl {}
set vssl {}
for {set r 0} {$r < $nrows} {incr r} {
    lappend vddl [list $r rail]
    lappend vssl [list $r rail]
}
add_column vdd $vddx 0 $nrows $vddl 1
add_column vss $vssx 0 $nrows $vssl 1

# The zones of each net: {row zone} -> intervals
proc zones_of {net} {
    global CONN
    set z [dict create]
    foreach c $CONN($net) {
        lassign $c r zone a b
        dict lappend z [list $r $zone] [list $a $b]
    }
    return $z
}
proc zone_centre {intervals} {
    set sum 0.0
    foreach i $intervals {set sum [expr {$sum + ([lindex $i 0] + [lindex $i 1]) / 2.0}]}
    return [expr {$sum / [llength $intervals]}]
}

set xlo [expr {$vddx + $G(pitch)}]
set xhi [expr {$vssx - $G(pitch)}]
set wanted {}
foreach net [lsort [array names CONN]] {
    set zones [zones_of $net]
    if {$net in {vdd vss}} {
        # A supply strip off its rail: a short column to this row's rail
        dict for {key intervals} $zones {
            lassign $key r zone
            set x [col_place $net [zone_centre $intervals] $xlo $xhi $r $r]
            add_column $net $x $r $r [list $key [list $r rail]]
        }
        continue
    }
    set isport [expr {$net in $ports}]
    if {[dict size $zones] < 2 && !$isport} continue
    set rlo $nrows
    set rhi 0
    set sum 0.0
    set lo $xlo
    set hi $xhi
    dict for {key intervals} $zones {
        lassign $key r zone
        set rlo [expr {min($rlo, $r)}]
        set rhi [expr {max($rhi, $r)}]
        set sum [expr {$sum + [zone_centre $intervals]}]
        if {$zone eq "ring"} {
            set lo [expr {max($lo, [lindex $intervals 0 0])}]
            set hi [expr {min($hi, [lindex $intervals 0 1])}]
        }
    }
    if {$isport} {set rhi $nrows}
    lappend wanted [list $net [expr {$sum / [dict size $zones]}] $lo $hi $rlo $rhi [dict keys $zones] $isport]
}

# Ports first, in the schematic's order from left to right, then the longest
foreach port $ports {
    foreach want $wanted {
        lassign $want net pref lo hi rlo rhi keys isport
        if {$net ne $port} continue
        if {[info exists lastport]} {set lo [expr {max($lo, $lastport + $G(pitch))}]}
        set lastport [col_place $net $pref $lo $hi $rlo $rhi]
        add_column $net $lastport $rlo $rhi $keys 1
    }
}
foreach want [lsort -decreasing -command {apply {{a b} {
    expr {([lindex $a 5] - [lindex $a 4]) - ([lindex $b 5] - [lindex $b 4])}}}} $wanted] {
    lassign $want net pref lo hi rlo rhi keys isport
    if {$isport} continue
    add_column $net [col_place $net $pref $lo $hi $rlo $rhi] $rlo $rhi $keys
}
puts "[llength $columns] columns"

# ---------------------------------------------------------------- channels

# The column of each net in each zone, then one track for each net in each
# zone, packed onto levels from the left (no two on a level overlap)
array set COLX {}
foreach c $columns {
    foreach key [dict get $c landings] {
        lassign $key r zone
        if {$zone in {sd g}} {set COLX([dict get $c net],$r,$zone) [dict get $c x]}
    }
}
array set SEG {}    ;# row,zone -> list of {net x0 x1 level vias}
array set NLEV {}   ;# row,zone -> number of levels
for {set r 0} {$r < $nrows} {incr r} {
    foreach zone {sd g} {
        set segs {}
        foreach net [lsort [array names CONN]] {
            set fixed {}
            set bars {}
            foreach c $CONN($net) {
                lassign $c cr cz a b
                if {$cr != $r || $cz ne $zone} continue
                if {$a == $b} {lappend fixed $a} else {lappend bars [list $a $b]}
            }
            if {[llength $fixed] + [llength $bars] == 0} continue
            set col [expr {[info exists COLX($net,$r,$zone)] ? $COLX($net,$r,$zone) : ""}]
            if {$col eq "" && [llength $fixed] + [llength $bars] < 2} continue
            # A bar takes its via where the rest of the net is nearest
            set vias $fixed
            foreach bar $bars {
                lassign $bar a b
                if {$col ne ""} {
                    set aim $col
                } elseif {[llength $fixed]} {
                    set aim [expr {([tcl::mathfunc::min {*}$fixed] + [tcl::mathfunc::max {*}$fixed]) / 2.0}]
                } else {
                    set aim [expr {($a + $b) / 2.0}]
                }
                lappend vias [list bar [snap [expr {min(max($aim, $a), $b)}]]]
            }
            set xs [lmap v $vias {lindex $v end}]
            if {$col ne ""} {lappend xs $col}
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$x1 - $x0 < 0.6} {
                set mid [expr {($x0 + $x1) / 2.0}]
                set x0 [expr {$mid - 0.3}]
                set x1 [expr {$mid + 0.3}]
            }
            lappend segs [list $net [snap $x0] [snap $x1] $vias $col]
        }
        # Left edge packing
        set ends {}
        set placed {}
        foreach seg [lsort -real -index 1 $segs] {
            set level -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] + $G(segspace) <= [lindex $seg 1]} {
                    set level $k
                    break
                }
            }
            if {$level < 0} {
                set level [llength $ends]
                lappend ends 0
            }
            lset ends $level [lindex $seg 2]
            lappend placed [linsert $seg 3 $level]
        }
        set nlev [llength $ends]
        # Nets kept apart take the outer levels, with at least one level
        # between them
        foreach pair $apart {
            lassign $pair a b
            set la [lsearch -inline -index 0 $placed $a]
            set lb [lsearch -inline -index 0 $placed $b]
            if {$la eq "" || $lb eq ""} continue
            set la [lindex $la 3]
            set lb [lindex $lb 3]
            if {$la == $lb} continue
            if {$nlev < 3} {set nlev 3}
            set order [list $la]
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {$k != $la && $k != $lb} {lappend order $k}
            }
            while {[llength $order] < $nlev - 1} {lappend order -1}
            lappend order $lb
            set placed [lmap seg $placed {lset seg 3 [lsearch -exact $order [lindex $seg 3]]}]
        }
        set SEG($r,$zone) $placed
        set NLEV($r,$zone) $nlev
    }
}

# ---------------------------------------------------------------- placement in y

# Generator cells: the fingers have their gate contact on the side away from
# their source and drain channel, dummies on the channel side
set k 0
foreach island $islands {
    set type [dict get $island type]
    set side [expr {$type eq "p" ? "bot" : "top"}]
    set dside [expr {$type eq "p" ? "top" : "bot"}]
    dict set island key [finger_cell $type [dict get $island w] [dict get $island l] $side]
    dict set island dkey [finger_cell $type [dict get $island w] [dict get $island l] $dside]
    lset islands $k $island
    incr k
}

# Where a cell's poly contact lies against its gate: {below above} the gate
# edge that faces it, as the generator drew it
proc pc_offsets {key} {
    global CELL
    lassign $CELL($key,gate) gx0 gy0 gx1 gy1
    lassign $CELL($key,pc) px0 py0 px1 py1
    if {$py0 >= $gy1} {return [list [expr {$py0 - $gy1}] [expr {$py1 - $gy1}]]}
    return [list [expr {$py0 - $gy0}] [expr {$py1 - $gy0}]]
}

# Rows from the top down; y = 0 is the top of the first row
set hasring {}
foreach group $groups {
    lassign $group r well
    if {$well ne "" && $well ne "vdd"} {lappend hasring $r}
}
set y 0.0
for {set r 0} {$r < $nrows} {incr r} {
    set gap [expr {$r in $hasring ? $G(ringgap) : $G(chgap)}]
    set ROW($r,top) $y
    set ROW($r,vdd) [expr {$y - $G(rail) / 2}]
    set y [expr {$y - $G(rail) - $gap}]
    set mine {}
    foreach island $islands {
        if {[dict get $island row] == $r} {lappend mine $island}
    }
    if {$ROW($r,type) eq "p"} {
        set ROW($r,sd) $y
        set y [expr {$y - $NLEV($r,sd) * $G(pitch) - $G(chgap)}]
        set ROW($r,band) $y
        set low $y
        foreach island $mine {
            set pc [pc_offsets [dict get $island key]]
            set low [expr {min($low, $y - [dict get $island w] + [lindex $pc 0])}]
        }
        set y [expr {$low - 0.4}]
        set ROW($r,g) $y
        set y [expr {$y - $NLEV($r,g) * $G(pitch)}]
    } else {
        set ROW($r,g) $y
        set y [expr {$y - $NLEV($r,g) * $G(pitch) - 0.4}]
        set high 0.0
        foreach island $mine {
            set pc [pc_offsets [dict get $island key]]
            set high [expr {max($high, [dict get $island w] + [lindex $pc 1])}]
        }
        set y [expr {$y - $high}]
        set ROW($r,band) $y
        set y [expr {$y - $G(chgap)}]
        set ROW($r,sd) $y
        set y [expr {$y - $NLEV($r,sd) * $G(pitch)}]
    }
    set y [expr {$y - $gap - $G(rail)}]
    set ROW($r,vss) [expr {$y + $G(rail) / 2}]
    set ROW($r,bottom) $y
    set y [expr {$y - $G(rowgap)}]
}
# Shift so that the cell's bottom edge (the ports' ends) is at y = 0
set ybottom [expr {$ROW([expr {$nrows - 1}],bottom) - 1.0}]
for {set r 0} {$r < $nrows} {incr r} {
    foreach key {top vdd sd band g vss bottom} {
        set ROW($r,$key) [snap [expr {$ROW($r,$key) - $ybottom}]]
    }
}
set ytop $ROW(0,top)
puts "cell [format %.1f $xmax] x [format %.1f $ytop] um"

# Centre of level k of a channel
proc level_y {r zone k} {
    global ROW G
    return [expr {$ROW($r,$zone) - $G(pitch) / 2 - $k * $G(pitch)}]
}

# The tap ring of a group at a non-vdd well: centre lines {xl yb xr yt}
proc ring_of {group} {
    global ROW G
    lassign $group r well gx0 gx1
    return [list [expr {$gx0 - 0.9}] [expr {$ROW($r,vss) + $G(rail) / 2 + 1.5}] \
                 [expr {$gx1 + 0.9}] [expr {$ROW($r,vdd) - $G(rail) / 2 - 1.5}]]
}

# ---------------------------------------------------------------- drawing

cellname create ${cellname}_h
load ${cellname}_h
box values 0 0 0 0

# Fingers, strips, dummies' ties and gate bars
foreach island $islands {
    set r [dict get $island row]
    set type [dict get $island type]
    set w [dict get $island w]
    set railnet [expr {$type eq "p" ? "vdd" : "vss"}]
    set band $ROW($r,band)
    foreach dev [dict get $island fingers] fx [dict get $island fingerx] \
            a [lrange [dict get $island strips] 0 end-1] \
            ax [lrange [dict get $island stripx] 0 end-1] bx [lrange [dict get $island stripx] 1 end] {
        set key [dict get $island [expr {$dev eq "DUM" ? "dkey" : "key"}]]
        lassign $CELL($key,gate) gx0 gy0 gx1 gy1
        set ox [expr {$fx - ($gx0 + $gx1) / 2.0}]
        set oy [expr {$type eq "p" ? $band - $gy1 : $band - $gy0}]
        box values 0 0 0 0
        getcell $CELL($key) child 0 0 parent [snap $ox]um [snap $oy]um
        if {$dev eq "DUM"} {
            # Tie the dummy's gate to its strips on the channel side
            lassign [pc_offsets $key] p0 p1
            set y0 [expr {$band + $p0}]
            set y1 [expr {$band + $p1}]
            rect m1 [expr {$ax - 0.13}] $y0 [expr {$bx + 0.13}] $y1
        }
    }
    # Strips on the rail's net run to the rail
    foreach net [dict get $island strips] sx [dict get $island stripx] {
        if {$net ne $railnet} continue
        if {$type eq "p"} {
            vstrap m1 $sx [expr {$band - 0.1}] [expr {$ROW($r,vdd)}]
        } else {
            vstrap m1 $sx $ROW($r,vss) [expr {$band + 0.1}]
        }
    }
    # One gate bar across the poly contacts when all fingers share the gate
    if {[dict get $island bar]} {
        set key [dict get $island key]
        lassign [pc_offsets $key] p0 p1
        lassign $CELL($key,pc) px0 py0 px1 py1
        lassign $CELL($key,gate) gx0 gy0 gx1 gy1
        set xs {}
        foreach dev [dict get $island fingers] fx [dict get $island fingerx] {
            if {$dev ne "DUM"} {lappend xs $fx}
        }
        set half [expr {($px1 - $px0) / 2.0 + 0.05}]
        if {$type eq "p"} {
            set y0 [expr {$band - $w + $p0}]
            set y1 [expr {$band - $w + $p1}]
        } else {
            set y0 [expr {$band + $w + $p0}]
            set y1 [expr {$band + $w + $p1}]
        }
        rect m1 [expr {[lindex $xs 0] - $half}] $y0 [expr {[lindex $xs end] + $half}] $y1
    }
}

# The island of row r that holds x
proc island_at {r x} {
    global islands
    foreach island $islands {
        if {[dict get $island row] == $r && $x >= [lindex [dict get $island stripx] 0] - 0.01 \
                && $x <= [lindex [dict get $island stripx] end] + 0.01} {
            return $island
        }
    }
    error "no island at x = $x in row $r"
}

# Tracks, with the strips and gate stubs that drop onto them
array set TRACKY {}
for {set r 0} {$r < $nrows} {incr r} {
    set type $ROW($r,type)
    set band $ROW($r,band)
    foreach zone {sd g} {
        foreach seg $SEG($r,$zone) {
            lassign $seg net x0 x1 level vias col
            set ly [level_y $r $zone $level]
            set TRACKY($net,$r,$zone) $ly
            hstrap m2 $x0 $x1 $ly
            foreach v $vias {
                set x [lindex $v end]
                if {$zone eq "sd"} {
                    if {$type eq "p"} {
                        vstrap m1 $x [expr {$band - 0.1}] [expr {$ly + 0.15}]
                    } else {
                        vstrap m1 $x [expr {$ly - 0.15}] [expr {$band + 0.1}]
                    }
                } else {
                    set island [island_at $r $x]
                    set w [dict get $island w]
                    lassign [pc_offsets [dict get $island key]] p0 p1
                    if {$type eq "p"} {
                        vstrap m1 $x [expr {$ly - 0.15}] [expr {$band - $w + $p1}]
                    } else {
                        vstrap m1 $x [expr {$band + $w + $p0}] [expr {$ly + 0.15}]
                    }
                }
                via1 $x $ly
            }
        }
    }
}

# Rails, taps and wells
for {set r 0} {$r < $nrows} {incr r} {
    rect m1 0.4 [expr {$ROW($r,vdd) - 0.3}] [expr {$xmax - 0.4}] [expr {$ROW($r,vdd) + 0.3}]
    rect m1 0.4 [expr {$ROW($r,vss) - 0.3}] [expr {$xmax - 0.4}] [expr {$ROW($r,vss) + 0.3}]
    # Substrate taps along every vss rail
    rect psd 2.0 [expr {$ROW($r,vss) - 0.2}] [expr {$xmax - 2.0}] [expr {$ROW($r,vss) + 0.2}]
    rect psc 2.1 [expr {$ROW($r,vss) - 0.08}] [expr {$xmax - 2.1}] [expr {$ROW($r,vss) + 0.08}]
}
foreach group $groups {
    lassign $group r well gx0 gx1
    if {$well eq ""} continue
    set wmax 0.0
    foreach island $islands {
        if {[dict get $island group] == [lsearch -exact $groups $group]} {set wmax [expr {max($wmax, [dict get $island w])}]}
    }
    if {$well eq "vdd"} {
        # n-well taps along the vdd rail
        rect nwell [expr {$gx0 - 0.6}] [expr {$ROW($r,band) - $wmax - 0.5}] [expr {$gx1 + 0.6}] [expr {$ROW($r,top) + 0.2}]
        rect nsd [expr {$gx0 - 0.3}] [expr {$ROW($r,vdd) - 0.2}] [expr {$gx1 + 0.3}] [expr {$ROW($r,vdd) + 0.2}]
        rect nsc [expr {$gx0 - 0.2}] [expr {$ROW($r,vdd) - 0.08}] [expr {$gx1 + 0.2}] [expr {$ROW($r,vdd) + 0.08}]
    } else {
        # A separate n-well, ringed by taps on its own net
        lassign [ring_of $group] xl yb xr yt
        rect nwell [expr {$xl - 0.48}] [expr {$yb - 0.48}] [expr {$xr + 0.48}] [expr {$yt + 0.48}]
        foreach {a b c d} [list $xl $yb $xr $yb  $xl $yt $xr $yt] {
            rect nsd [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        }
        foreach {a b c d} [list $xl $yb $xl $yt  $xr $yb $xr $yt] {
            rect nsd [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        }
        foreach {a b c d} [list $xl $yb $xr $yb  $xl $yt $xr $yt  $xl $yb $xl $yt  $xr $yb $xr $yt] {
            rect nsc [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
            rect m1 [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
        }
    }
}

# Columns, with a via onto each of their tracks, rails and rings
foreach c $columns {
    set net [dict get $c net]
    set x [dict get $c x]
    set ys {}
    foreach key [dict get $c landings] {
        lassign $key r zone
        switch $zone {
            sd - g {
                set ly $TRACKY($net,$r,$zone)
                via2 $x $ly
            }
            rail {
                set ly $ROW($r,$net)
                viastack $x $ly
            }
            ring {
                foreach group $groups {
                    if {[lindex $group 0] == $r && [lindex $group 1] eq $net} {
                        set ly [lindex [ring_of $group] 3]
                    }
                }
                viastack $x $ly
            }
        }
        lappend ys $ly
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {[dict get $c port]} {set y0 0.0}
    vstrap m3 $x $y0 $y1
}

# ---------------------------------------------------------------- output

# The flat cell, with each port labelled at the bottom edge in the
# schematic's order
select top cell
flatten $cellname
load $cellname
set index 1
foreach port $ports {
    foreach c $columns {
        if {[dict get $c net] eq $port && [dict get $c port]} {
            port_label $port $index [dict get $c x] 0.0
            break
        }
    }
    incr index
}
select top cell
puts "bounding box [box values]"
gds write $outdir/$cellname.gds
puts "wrote $outdir/$cellname.gds"
quit -noprompt
