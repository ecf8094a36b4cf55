# ota_trim core layout

# Every device of build/cells/ota_trim.spice needs a place in the rows below,
# and the script stops on one that has none.

# ---------------------------------------------------------------- settings

set cellname ota_trim
set netlist build/cells/ota_trim.spice
set outdir build/layout
file mkdir $outdir


# Geometry, in um
set G(pitch)     0.5    ;# Metal2 track and Metal3 column pitch
set G(rail)      0.6    ;# Metal1 supply rail height
set G(rowgap)    0.6    ;# space between rows
set G(islandgap) 1.0    ;# between the outer strips of neighbouring islands
set G(chgap)     0.5    ;# from a rail, or from the diffusion, to a channel
set G(pcgap)     0.4    ;# from a poly contact to a channel
set G(ringgap)   2.3    ;# from a rail to the channel in rows with tap rings
set G(segspace)  0.45   ;# least space between two tracks on one level
set G(x0)        2.0    ;# left end of the devices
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

# Strap a net: a horizontal wire on Metal1 or Metal2, a vertical one on
# Metal1 or Metal3, each 0.26 um wide
proc hstrap {layer x0 x1 y} {
    rect $layer $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}
proc vstrap {layer x y0 y1} {
    rect $layer [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Via from Metal1 to Metal2 at (x, y). The Metal1 pad runs along y and the
# Metal2 pad along x, so each meets a vertical strip and a horizontal track.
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

# Vias from Metal3 up to Metal5, and on to TopMetal1 when top is set
proc upstack {x y {top 0}} {
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$top} {
        # TopVia1 is 0.42 um with 0.1 um of Metal5 around it
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# Label a port on the end of its Metal3 column at the bottom edge
proc port_label {name index x} {
    box values [snap [expr {$x - 0.13}]]um 0um [snap [expr {$x + 0.13}]]um 0.4um
    label $name c m3
    port make $index
}

# Bounding box of one layer in a cell, in um
proc measure {cell layer} {
    load $cell
    box values -500um -500um 500um 500um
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
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> name top bottom rest]} {
            # A MIM capacitor: top plate first; sizes in m
            set p [dict create m 1]
            foreach word $rest {
                if {[regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} {dict set p $key $value}
            }
            if {[dict get $p m] != 1} {error "$name has m=[dict get $p m]"}
            dict set devices $name [dict create type c top $top bottom $bottom \
                w [snap [expr {[dict get $p w] * 1e6}]] l [snap [expr {[dict get $p l] * 1e6}]]]
            continue
        }
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name d g s b model rest]} {
            if {[regexp {^[A-Za-z]} $line]} {
                error "netlist line not understood (only sg13_lv MOS devices and cap_cmim are drawn): $line"
            }
            continue
        }
        set p [dict create]
        foreach word $rest {
            if {[regexp {^(\w+)=([0-9.eE+-]+)u?$} $word -> key value]} {
                dict set p $key $value
            }
        }
        if {[dict exists $p m] && [dict get $p m] != 1} {
            error "$name has m=[dict get $p m]: give it fingers in the schematic instead"
        }
        dict set devices $name [dict create type [expr {$model eq "sg13_lv_pmos" ? "p" : "n"}] \
            d $d g $g s $s b $b w [dict get $p w] l [dict get $p l]]
    }
    close $f
    return $devices
}

set devices [read_devices $netlist]

# The ports, in the schematic's order (xschem writes the .subckt line as a
# comment in the netlist of a top cell)
set f [open $netlist]
if {![regexp -line {^\**\.subckt\s+(\S+)\s+(.*)$} [read $f] -> name ports] || $name ne $cellname} {
    error "$netlist has no .subckt line for $cellname"
}
close $f

# ---------------------------------------------------------------- floorplan

# A row is {name groups}; a group is {well islands}, where well is vdd, the
# net of a separate n-well, or empty for NMOS; an island is {fingers strips}:
# its fingers from left to right and the nets of the strips between and
# around them (one more than fingers). A device's fingers share its width
# equally. DUM is a dummy finger with its gate and both strips on one net,
# which LVS drops.

# A chain of finger pairs that share their drain, sources on net s, with a
# dummy at the ends that ask for one: pairs is a list of {device drain}.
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
set apart {{folda foldb} {x out}}

# MIM capacitors lie on Metal5 and TopMetal1, over the free right end of a
# row: {device row}. CB decouples ibias beside the NMOS bias devices.
set mims {{CB core}}

# ---------------------------------------------------------------- fingers

# Every device is drawn with all its width: count its fingers and check that
# each finger meets the device's own source and drain nets
set count [dict create]
foreach row $rows {
    foreach group [lindex $row 1] {
        foreach island [lindex $group 1] {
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
foreach mim $mims {dict incr count [lindex $mim 0]}
foreach dev [dict keys $devices] {
    if {![dict exists $count $dev]} {error "$dev of $netlist has no place in the floorplan"}
}

# Width of one finger of a device
proc finger_w {dev} {
    global devices count
    return [snap [expr {double([dict get $devices $dev w]) / [dict get $count $dev]}]]
}

# One generator cell for each type, size and side of the gate contact, with
# its gate and poly contact as the generator drew them, against its origin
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

# Where a cell's poly contact lies against the gate edge that faces it:
# {from to}, positive above the gate
proc pc_offsets {key} {
    global CELL
    lassign $CELL($key,gate) gx0 gy0 gx1 gy1
    lassign $CELL($key,pc) px0 py0 px1 py1
    if {$py0 >= $gy1} {return [list [expr {$py0 - $gy1}] [expr {$py1 - $gy1}]]}
    return [list [expr {$py0 - $gy0}] [expr {$py1 - $gy0}]]
}

# ---------------------------------------------------------------- placement in x

# Each island's fingers and strips get their x. The connections go to the
# channels: CONN(net) holds {row zone xlo xhi}, where zone is up (the channel
# under the vdd rail), dn (over the vss rail) or ring, and a via may go
# anywhere from xlo to xhi (a gate bar) or at one x (a strip or a stub).
# PMOS islands meet up with their strips and dn with their gates, NMOS
# islands the other way round.
array set CONN {}
set islands {}
set groups {}
set nrows [llength $rows]
set xmax 0

# Space that a group needs around its devices for its well and taps
proc well_margin {well} {
    if {$well eq ""} {return 0.0}
    if {$well eq "vdd"} {return 0.6}
    return 1.4
}

set r 0
foreach row $rows {
    lassign $row name rowgroups
    set ROW($r,name) $name
    set x $G(x0)
    set first 1
    foreach group $rowgroups {
        lassign $group well groupislands
        set type [expr {$well eq "" ? "n" : "p"}]
        set sdzone [expr {$type eq "p" ? "up" : "dn"}]
        set gzone [expr {$type eq "p" ? "dn" : "up"}]
        set railnet [expr {$type eq "p" ? "vdd" : "vss"}]
        set margin [well_margin $well]
        if {!$first} {
            # Wells of different nets keep 1.8 um apart (NW.b1)
            set x [expr {$x + $prevmargin + $margin + ($prevwell eq $well ? 0.7 : 1.8)}]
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
                    error "$name: $dev does not fit the fingers of $dev0 in one island of its group"
                }
                # The body is the group's well, or the substrate for NMOS
                set body [expr {$type eq "p" ? $well : "vss"}]
                if {[dict get $devices $dev b] ne $body} {
                    error "$name: the body of $dev is [dict get $devices $dev b], but its group sits on $body"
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
            # Source and drain strips; those on the near rail's net go to it
            foreach sx $stripx net $strips {
                if {$net ne $railnet} {lappend CONN($net) [list $r $sdzone $sx $sx]}
            }
            # Gates: one bar when every real finger has the same gate
            set gates {}
            set realx {}
            foreach dev $fingers fx $fingerx {
                if {$dev ne "DUM"} {
                    lappend gates [dict get $devices $dev g]
                    lappend realx $fx
                }
            }
            set bar [expr {[llength [lsort -unique $gates]] == 1 && [llength $gates] > 1}]
            if {$bar} {
                lappend CONN([lindex $gates 0]) [list $r $gzone [lindex $realx 0] [lindex $realx end]]
            } else {
                foreach g $gates fx $realx {lappend CONN($g) [list $r $gzone $fx $fx]}
            }
            set side [expr {$type eq "p" ? "bot" : "top"}]
            set dside [expr {$type eq "p" ? "top" : "bot"}]
            lappend islands [dict create row $r type $type w $w l $l fingers $fingers \
                strips $strips stripx $stripx fingerx $fingerx bar $bar group [llength $groups] \
                key [finger_cell $type $w $l $side] dkey [finger_cell $type $w $l $dside]]
            set x [expr {[lindex $stripx end] + $G(islandgap)}]
        }
        set gx1 [expr {$x - $G(islandgap)}]
        lappend groups [list $r $well $gx0 $gx1]
        if {$well ne "" && $well ne "vdd"} {
            # A tap ring on the well's own net, whose top side is a landing
            lappend CONN($well) [list $r ring [expr {$gx0 - 0.5}] [expr {$gx1 + 0.5}]]
        }
        set prevwell $well
        set prevmargin $margin
        set first 0
    }
    set xmax [expr {max($xmax, $x - $G(islandgap) + 2.0)}]
    incr r
}
# Room for the supply spines at the right edge
set xmax [snap [expr {$xmax + 2.5}]]

# A MIM plate on a signal net is a landing of that net's column, anywhere
# along the row; plates on a supply go to its spine
foreach mim $mims {
    lassign $mim dev rowname
    set r [lsearch -exact [lmap row $rows {lindex $row 0}] $rowname]
    if {$r < 0} {error "$dev: no row $rowname"}
    foreach plate {top bottom} {
        set net [dict get $devices $dev $plate]
        if {$net ni {vdd vss}} {lappend CONN($net) [list $r mim 1.0 $xmax]}
    }
}

# ---------------------------------------------------------------- columns

# A Metal3 column joins the channels of one net. Columns at less than a pitch
# from each other must not share a row.
set columns {}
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

# The supply spines at the right edge land on every rail; with them there,
# the ports lie along the bottom edge in the schematic's order
set vddx [expr {$xmax - 2.0}]
set vssx [expr {$xmax - 1.0}]
set vddl {}
set vssl {}
for {set r 0} {$r < $nrows} {incr r} {
    lappend vddl [list $r rail]
    lappend vssl [list $r rail]
}
add_column vdd $vddx 0 $nrows $vddl 1
add_column vss $vssx 0 $nrows $vssl 1

# The zones of a net: {row zone} -> intervals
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

set xlo 1.0
set xhi [expr {$vddx - $G(pitch)}]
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
    set n 0
    set lo $xlo
    set hi $xhi
    dict for {key intervals} $zones {
        lassign $key r zone
        set rlo [expr {min($rlo, $r)}]
        set rhi [expr {max($rhi, $r)}]
        # A gate bar takes its via anywhere along it, so only fixed points
        # pull the column
        set fixed [lmap i $intervals {expr {[lindex $i 0] == [lindex $i 1] ? $i : [continue]}}]
        if {[llength $fixed] || $zone eq "ring"} {
            set sum [expr {$sum + [zone_centre [expr {[llength $fixed] ? $fixed : $intervals}]]}]
            incr n
        }
        if {$zone eq "ring"} {
            set lo [expr {max($lo, [lindex $intervals 0 0])}]
            set hi [expr {min($hi, [lindex $intervals 0 1])}]
        }
    }
    if {$isport} {set rhi $nrows}
    set pref [expr {$n ? $sum / $n : [zone_centre [lindex [dict values $zones] 0]]}]
    lappend wanted [list $net $pref $lo $hi $rlo $rhi [dict keys $zones] $isport]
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

# ---------------------------------------------------------------- channels

# One track for each net in each channel that it meets, reaching its strips,
# stubs and column; tracks are packed onto levels from the left, and no two
# on a level come closer than G(segspace)
array set COLX {}
foreach c $columns {
    foreach key [dict get $c landings] {
        lassign $key r zone
        if {$zone in {up dn}} {set COLX([dict get $c net],$r,$zone) [dict get $c x]}
    }
}
array set SEG {}    ;# row,zone -> list of {net x0 x1 level vias column}
array set NLEV {}   ;# row,zone -> number of levels
for {set r 0} {$r < $nrows} {incr r} {
    foreach zone {up dn} {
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
                lappend vias [snap [expr {min(max($aim, $a), $b)}]]
            }
            set xs $vias
            if {$col ne ""} {lappend xs $col}
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$x1 - $x0 < 0.6} {
                # A lone Metal2 piece needs 0.144 um2
                set mid [expr {($x0 + $x1) / 2.0}]
                set x0 [expr {$mid - 0.3}]
                set x1 [expr {$mid + 0.3}]
            }
            lappend segs [list $net [snap $x0] [snap $x1] $vias $col]
        }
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

# Rows from the top down, y = 0 at the top of the first row for now. In a
# row: the vdd rail, the up channel, the devices, the dn channel and the vss
# rail. PMOS diffusion tops line up under the up channel, and NMOS diffusion
# bottoms over the dn channel; each poly contact keeps G(pcgap) from the
# channel on its side.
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
    set ROW($r,up) $y
    set y [expr {$y - $NLEV($r,up) * $G(pitch)}]
    set ptop [expr {$y - $G(chgap)}]
    set low $ptop
    set nbot $y
    foreach island $islands {
        if {[dict get $island row] != $r} continue
        set w [dict get $island w]
        lassign [pc_offsets [dict get $island key]] p0 p1
        if {[dict get $island type] eq "p"} {
            set low [expr {min($low, $ptop - $w + $p0 - $G(pcgap))}]
        } else {
            set nbot [expr {min($nbot, $y - $G(pcgap) - $w - $p1)}]
        }
    }
    set y [expr {min($low, $nbot - $G(chgap))}]
    set ROW($r,ptop) $ptop
    set ROW($r,nbot) [expr {$y + $G(chgap)}]
    set ROW($r,dn) $y
    set y [expr {$y - $NLEV($r,dn) * $G(pitch) - $gap - $G(rail)}]
    set ROW($r,vss) [expr {$y + $G(rail) / 2}]
    set ROW($r,bottom) $y
    set y [expr {$y - $G(rowgap)}]
}
# The cell's bottom edge, where the ports end, is y = 0
set ybottom [expr {$ROW([expr {$nrows - 1}],bottom) - 1.0}]
for {set r 0} {$r < $nrows} {incr r} {
    foreach key {top vdd up ptop nbot dn vss bottom} {
        set ROW($r,$key) [snap [expr {$ROW($r,$key) - $ybottom}]]
    }
}
set ytop $ROW(0,top)

# Centre of level k of a channel
proc level_y {r zone k} {
    global ROW G
    return [expr {$ROW($r,$zone) - $G(pitch) / 2 - $k * $G(pitch)}]
}

# Diffusion edge of an island on its channel side, and the poly contact
# (from, to) of its fingers on the other side
proc island_band {island} {
    global ROW
    set r [dict get $island row]
    return [expr {[dict get $island type] eq "p" ? $ROW($r,ptop) : $ROW($r,nbot)}]
}
proc island_pc {island} {
    set band [island_band $island]
    set w [dict get $island w]
    lassign [pc_offsets [dict get $island key]] p0 p1
    if {[dict get $island type] eq "p"} {
        return [list [expr {$band - $w + $p0}] [expr {$band - $w + $p1}]]
    }
    return [list [expr {$band + $w + $p0}] [expr {$band + $w + $p1}]]
}

# The tap ring of a group at a separate well: centre lines {xl yb xr yt}
proc ring_of {group} {
    global ROW G
    lassign $group r well gx0 gx1
    return [list [expr {$gx0 - 0.9}] [expr {$ROW($r,vss) + $G(rail) / 2 + 1.5}] \
                 [expr {$gx1 + 0.9}] [expr {$ROW($r,vdd) - $G(rail) / 2 - 1.5}]]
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

# Each MIM sits at the right end of its row, clear of the devices and of
# the supply spines, centred on the row: MIMC(dev) = {x y}
array set MIMC {}
foreach mim $mims {
    lassign $mim dev rowname
    set r [lsearch -exact [lmap row $rows {lindex $row 0}] $rowname]
    set half [expr {[dict get $devices $dev w] / 2.0 + 0.6}]
    set x [snap [expr {$xmax - 3.6 - $half}]]
    set y [snap [expr {($ROW($r,top) + $ROW($r,bottom)) / 2.0}]]
    set used 0.0
    foreach group $groups {
        if {[lindex $group 0] == $r} {set used [expr {max($used, [lindex $group 3])}]}
    }
    if {$x - $half < $used + 2.0} {error "$dev does not fit at the end of row $rowname"}
    set MIMC($dev) [list $x $y $r]
}

# ---------------------------------------------------------------- drawing

cellname create ${cellname}_h
load ${cellname}_h
box values 0 0 0 0

# Fingers, dummies' ties, strips to the rails and gate bars
foreach island $islands {
    set r [dict get $island row]
    set type [dict get $island type]
    set w [dict get $island w]
    set band [island_band $island]
    foreach dev [dict get $island fingers] fx [dict get $island fingerx] \
            ax [lrange [dict get $island stripx] 0 end-1] bx [lrange [dict get $island stripx] 1 end] {
        set key [dict get $island [expr {$dev eq "DUM" ? "dkey" : "key"}]]
        lassign $CELL($key,gate) gx0 gy0 gx1 gy1
        set ox [expr {$fx - ($gx0 + $gx1) / 2.0}]
        set oy [expr {$type eq "p" ? $band - $gy1 : $band - $gy0}]
        box values 0 0 0 0
        getcell $CELL($key) child 0 0 parent [snap $ox]um [snap $oy]um
        if {$dev eq "DUM"} {
            # A dummy has its gate contact on the strips' side: tie the three
            lassign [pc_offsets $key] p0 p1
            rect m1 [expr {$ax - 0.13}] [expr {$band + $p0}] [expr {$bx + 0.13}] [expr {$band + $p1}]
        }
    }
    foreach net [dict get $island strips] sx [dict get $island stripx] {
        if {$type eq "p" && $net eq "vdd"} {
            vstrap m1 $sx [expr {$band - 0.1}] $ROW($r,vdd)
        } elseif {$type eq "n" && $net eq "vss"} {
            vstrap m1 $sx $ROW($r,vss) [expr {$band + 0.1}]
        }
    }
    if {[dict get $island bar]} {
        # One gate bar across the poly contacts of the real fingers
        lassign $CELL([dict get $island key],pc) px0 py0 px1 py1
        set half [expr {($px1 - $px0) / 2.0 + 0.05}]
        set xs {}
        foreach dev [dict get $island fingers] fx [dict get $island fingerx] {
            if {$dev ne "DUM"} {lappend xs $fx}
        }
        lassign [island_pc $island] y0 y1
        rect m1 [expr {[lindex $xs 0] - $half}] $y0 [expr {[lindex $xs end] + $half}] $y1
    }
}

# Tracks, with the strips and gate stubs that drop onto them
array set TRACKY {}
for {set r 0} {$r < $nrows} {incr r} {
    foreach zone {up dn} {
        foreach seg $SEG($r,$zone) {
            lassign $seg net x0 x1 level vias col
            set ly [level_y $r $zone $level]
            set TRACKY($net,$r,$zone) $ly
            hstrap m2 $x0 $x1 $ly
            foreach x $vias {
                set island [island_at $r $x]
                set strip [expr {($zone eq "up") == ([dict get $island type] eq "p")}]
                if {$strip} {
                    set y [island_band $island]
                    set y [expr {$zone eq "up" ? $y - 0.1 : $y + 0.1}]
                } else {
                    lassign [island_pc $island] y0 y1
                    set y [expr {$zone eq "up" ? $y0 : $y1}]
                }
                if {$zone eq "up"} {
                    vstrap m1 $x $y [expr {$ly + 0.15}]
                } else {
                    vstrap m1 $x [expr {$ly - 0.15}] $y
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
    # Substrate taps along every vss rail, clear of the spines' vias
    rect psd 1.0 [expr {$ROW($r,vss) - 0.2}] [expr {$xmax - 3.0}] [expr {$ROW($r,vss) + 0.2}]
    rect psc 1.1 [expr {$ROW($r,vss) - 0.08}] [expr {$xmax - 3.1}] [expr {$ROW($r,vss) + 0.08}]
}
set k 0
foreach group $groups {
    lassign $group r well gx0 gx1
    if {$well eq ""} {
        incr k
        continue
    }
    set wmax 0.0
    foreach island $islands {
        if {[dict get $island group] == $k} {set wmax [expr {max($wmax, [dict get $island w])}]}
    }
    if {$well eq "vdd"} {
        # The vdd well reaches up under the rail, with n-well taps along it
        rect nwell [expr {$gx0 - 0.6}] [expr {$ROW($r,ptop) - $wmax - 0.5}] [expr {$gx1 + 0.6}] [expr {$ROW($r,top) + 0.2}]
        rect nsd [expr {$gx0 - 0.3}] [expr {$ROW($r,vdd) - 0.2}] [expr {$gx1 + 0.3}] [expr {$ROW($r,vdd) + 0.2}]
        rect nsc [expr {$gx0 - 0.2}] [expr {$ROW($r,vdd) - 0.08}] [expr {$gx1 + 0.2}] [expr {$ROW($r,vdd) + 0.08}]
    } else {
        # A separate n-well, ringed by taps on its own net
        lassign [ring_of $group] xl yb xr yt
        rect nwell [expr {$xl - 0.48}] [expr {$yb - 0.48}] [expr {$xr + 0.48}] [expr {$yt + 0.48}]
        foreach {a b c d} [list $xl $yb $xr $yb  $xl $yt $xr $yt  $xl $yb $xl $yt  $xr $yb $xr $yt] {
            rect nsd [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
        }
        foreach {a b c d} [list $xl $yb $xr $yb  $xl $yt $xr $yt  $xl $yb $xl $yt  $xr $yb $xr $yt] {
            rect nsc [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
            rect m1 [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
        }
    }
    incr k
}

# MIM capacitors, with a plate on a supply strapped to its spine
foreach mim $mims {
    set dev [lindex $mim 0]
    lassign $MIMC($dev) mx my
    set w [dict get $devices $dev w]
    set l [dict get $devices $dev l]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 doports 0]
    load ${cellname}_h
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $mx]um [snap $my]um
    foreach plate {top bottom} {
        set net [dict get $devices $dev $plate]
        if {$net ni {vdd vss}} continue
        set sx [expr {$net eq "vdd" ? $vddx : $vssx}]
        foreach dy {-1.5 0 1.5} {
            set y [expr {$my + $dy}]
            if {$plate eq "top"} {
                upstack $sx $y 1
            } else {
                upstack $sx $y
            }
        }
        if {$plate eq "top"} {
            rect m6 $mx [expr {$my - 2.4}] [expr {$sx + 0.82}] [expr {$my + 2.4}]
        } else {
            rect m5 $mx [expr {$my - 2.0}] [expr {$sx + 0.4}] [expr {$my + 2.0}]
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
            up - dn {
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
            mim {
                # Up to the plate's metal, and along it to the capacitor
                foreach mim $mims {
                    set dev [lindex $mim 0]
                    lassign $MIMC($dev) mx ly mr
                    if {$mr != $r} continue
                    if {[dict get $devices $dev top] eq $net} {
                        upstack $x $ly 1
                        rect m6 [expr {$x - 0.82}] [expr {$ly - 0.82}] $mx [expr {$ly + 0.82}]
                    } elseif {[dict get $devices $dev bottom] eq $net} {
                        upstack $x $ly
                        rect m5 [expr {$x - 0.5}] [expr {$ly - 0.5}] $mx [expr {$ly + 0.5}]
                    }
                }
            }
        }
        lappend ys $ly
    }
    set y0 [expr {[dict get $c port] ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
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
            port_label $port $index [dict get $c x]
            break
        }
    }
    incr index
}
puts "[llength $islands] islands in $nrows rows; cell [format %.1f $xmax] x [format %.1f $ytop] um"
gds write $outdir/$cellname.gds
puts "wrote $outdir/$cellname.gds"
quit -noprompt
