# Placement and drawing of the rows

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
foreach dev $elsewhere {dict incr count $dev}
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
# under the vdd rail), dn (over the vss rail), ring, or top (the top edge,
# where the cell script takes the net on), and a via may go anywhere from xlo
# to xhi (a gate bar) or at one x (a strip or a stub). PMOS islands meet up
# with their strips and dn with their gates, NMOS islands the other way round.
array set CONN {}
array set TOPX {}
foreach top $tops {
    lassign $top net x0 x1
    lappend CONN($net) [list -1 top $x0 $x1]
}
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
        lassign $group well groupislands xstart
        set type [expr {$well eq "" ? "n" : "p"}]
        set sdzone [expr {$type eq "p" ? "up" : "dn"}]
        set gzone [expr {$type eq "p" ? "dn" : "up"}]
        set railnet [expr {$type eq "p" ? "vdd" : "vss"}]
        set margin [well_margin $well]
        if {!$first} {
            # Wells of different nets keep 1.8 um apart (NW.b1)
            set x [expr {$x + $prevmargin + $margin + ($prevwell eq $well ? 0.7 : 1.8)}]
        }
        if {$xstart ne ""} {
            if {$x > $xstart + 1e-6} {error "$name: a group asks for x = $xstart, but the devices before it reach $x"}
            set x [snap $xstart]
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
set xmax [snap [expr {max($xmax + 2.5, $G(width))}]]

# ---------------------------------------------------------------- columns

# A Metal3 column joins the channels of one net. Columns at less than a pitch
# from each other must not share a row.
set columns {}

# Put the nets of the apart pairs on two sides, the two nets of every pair
# on different sides
array set SIDE {}
set pending [expr {$apartmode eq "sides" ? $apart : {}}]
while {[llength $pending]} {
    set left {}
    foreach pair $pending {
        lassign $pair a b
        if {[info exists SIDE($a)]} {
            set net $b
            set want [expr {1 - $SIDE($a)}]
        } elseif {[info exists SIDE($b)]} {
            set net $a
            set want [expr {1 - $SIDE($b)}]
        } else {
            lappend left $pair
            continue
        }
        if {[info exists SIDE($net)] && $SIDE($net) != $want} {error "the apart pairs put $net on both sides"}
        set SIDE($net) $want
    }
    if {[llength $left] == [llength $pending]} {
        # No pair meets a net with a side yet: the first one starts
        set SIDE([lindex $left 0 0]) 0
    }
    set pending $left
}
proc side_of {net} {
    global SIDE
    return [expr {[info exists SIDE($net)] ? $SIDE($net) : ""}]
}
proc apart {a b} {
    global apart apartmode
    if {$apartmode eq "pairs"} {
        return [expr {[list $a $b] in $apart || [list $b $a] in $apart}]
    }
    set sa [side_of $a]
    set sb [side_of $b]
    return [expr {$sa ne "" && $sb ne "" && $sa != $sb}]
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
# the ports lie along the bottom edge in the schematic's order, or in
# portorder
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
        # A supply strip off its rail: a short column to this row's rail.
        # A supply wanted at the top edge rises from the first row's rail.
        dict for {key intervals} $zones {
            lassign $key r zone
            if {$zone eq "top"} {
                lassign [lindex $intervals 0] lo hi
                set x [col_place $net [zone_centre $intervals] $lo $hi -1 0]
                add_column $net $x -1 0 [list $key [list 0 rail]]
                continue
            }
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
        if {[llength $fixed] || $zone in {ring top}} {
            set sum [expr {$sum + [zone_centre [expr {[llength $fixed] ? $fixed : $intervals}]]}]
            incr n
        }
        if {$zone in {ring top}} {
            set lo [expr {max($lo, [lindex $intervals 0 0])}]
            set hi [expr {min($hi, [lindex $intervals 0 1])}]
        }
    }
    if {$isport} {set rhi $nrows}
    set pref [expr {$n ? $sum / $n : [zone_centre [lindex [dict values $zones] 0]]}]
    lappend wanted [list $net $pref $lo $hi $rlo $rhi [dict keys $zones] $isport]
}

# Columns held to one x first, then the ports from left to right, then the
# longest
foreach want $wanted {
    lassign $want net pref lo hi rlo rhi keys isport
    if {$lo == $hi && !$isport} {add_column $net [col_place $net $pref $lo $hi $rlo $rhi] $rlo $rhi $keys}
}
if {![llength $portorder]} {set portorder $ports}
if {[lsort $portorder] ne [lsort $ports]} {error "portorder {$portorder} differs from the ports {$ports}"}
foreach port $portorder {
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
    if {$isport || $lo == $hi} continue
    add_column $net [col_place $net $pref $lo $hi $rlo $rhi] $rlo $rhi $keys
}

# ---------------------------------------------------------------- shields

# Nets a and b belong to one in-phase set
proc inphase {a b} {
    global inphase
    foreach set $inphase {
        if {$a ne $b && $a in $set && $b in $set} {return 1}
    }
    return 0
}

# A vss column between two facing columns of one in-phase set that have nothing
# between them over the rows they share; it takes the rows of both, lands on the vss
# rail of each, and reaches as far as both columns (see the drawing of the columns)
set shielded {}
foreach c $columns {
    foreach d $columns {
        set a [dict get $c net]
        set b [dict get $d net]
        set xa [dict get $c x]
        set xb [dict get $d x]
        if {![inphase $a $b] || $xa >= $xb || $xb - $xa >= $G(halo)} continue
        set rlo [expr {max([dict get $c rlo], [dict get $d rlo])}]
        set rhi [expr {min([dict get $c rhi], [dict get $d rhi], $nrows - 1)}]
        if {$rlo > $rhi} continue
        set between 0
        foreach e $columns {
            set xe [dict get $e x]
            if {$xe > $xa && $xe < $xb && [dict get $e rlo] <= $rlo && [dict get $e rhi] >= $rhi} {set between 1}
        }
        if {$between} continue
        # The shield takes the rows of both columns, since it reaches as far as both
        set rlo [expr {min([dict get $c rlo], [dict get $d rlo])}]
        set rhi [expr {min(max([dict get $c rhi], [dict get $d rhi]), $nrows - 1)}]
        if {$xb - $xa < 2 * $G(pitch) - 1e-6} {error "no room for a shield between the columns of $a and $b"}
        set x [col_place vss [expr {($xa + $xb) / 2.0}] [expr {$xa + $G(pitch)}] [expr {$xb - $G(pitch)}] $rlo $rhi]
        set landings {}
        for {set r $rlo} {$r <= $rhi} {incr r} {lappend landings [list $r rail]}
        add_column vss $x $rlo $rhi $landings
        lappend shielded [list [expr {[llength $columns] - 1}] $a $b]
    }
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
        # Pack the tracks onto levels from the left: one side of the apart
        # nets first, then the other nets, then the other side
        set placed {}
        set nlev 0
        set counts {}
        foreach side {0 "" 1} {
            set mine [lmap seg [lsort -real -index 1 $segs] {
                expr {[side_of [lindex $seg 0]] eq $side ? $seg : [continue]}
            }]
            if {$side eq "1" && [llength $mine] && [lindex $counts 0]} {
                # Empty levels between the sides where the other nets leave
                # too few
                incr nlev [expr {max(0, $G(apartgap) - [lindex $counts 1])}]
            }
            # A track follows another on its level at G(segspace), or at G(halo) if the
            # two are of one in-phase set
            set ends {}
            set lastnet {}
            foreach seg $mine {
                set level -1
                for {set k 0} {$k < [llength $ends]} {incr k} {
                    set space [expr {[inphase [lindex $lastnet $k] [lindex $seg 0]] ? $G(halo) : $G(segspace)}]
                    if {[lindex $ends $k] + $space <= [lindex $seg 1]} {
                        set level $k
                        break
                    }
                }
                if {$level < 0} {
                    set level [llength $ends]
                    lappend ends 0
                    lappend lastnet {}
                }
                lset ends $level [lindex $seg 2]
                lset lastnet $level [lindex $seg 0]
                lappend placed [linsert $seg 3 [expr {$nlev + $level}]]
            }
            lappend counts [llength $ends]
            incr nlev [llength $ends]
        }
        if {$apartmode eq "pairs"} {
            # Each pair's tracks take the outer levels
            set packed $nlev
            foreach pair $apart {
                lassign $pair a b
                set la [lsearch -inline -index 0 $placed $a]
                set lb [lsearch -inline -index 0 $placed $b]
                if {$la eq "" || $lb eq ""} continue
                set la [lindex $la 3]
                set lb [lindex $lb 3]
                if {$la == $lb} continue
                set nlev [expr {max($nlev, 3)}]
                set order [list $la]
                for {set k 0} {$k < $packed} {incr k} {
                    if {$k != $la && $k != $lb} {lappend order $k}
                }
                while {[llength $order] < $nlev - 1} {lappend order -1}
                lappend order $lb
                set placed [lmap seg $placed {lset seg 3 [lsearch -exact $order [lindex $seg 3]]}]
            }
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

# Columns, with a via onto each of their tracks, rails and rings; a shield reaches
# as far as both of the columns that it parts
array set SPAN {}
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
            top {
                set ly $ytop
                set TOPX($net) $x
            }
        }
        lappend ys $ly
    }
    set y0 [expr {[dict get $c port] ? 0.0 : [tcl::mathfunc::min {*}$ys] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    set SPAN($net,$x) [list $y0 $y1]
    vstrap m3 $x $y0 $y1
}
# No metal of one in-phase net may run over or beside another's: no two tracks of a
# set share x in a channel (nor come within G(halo) end to end on one level), and no
# column of a set crosses or meets the end of a track of its set
set near $G(pitch)
for {set r 0} {$r < $nrows} {incr r} {
    foreach zone {up dn} {
        foreach s1 $SEG($r,$zone) {
            lassign $s1 n1 a1 b1 l1
            foreach s2 $SEG($r,$zone) {
                lassign $s2 n2 a2 b2 l2
                set space [expr {$l1 == $l2 ? $G(halo) : 0.0}]
                if {[inphase $n1 $n2] && $a1 < $b2 + $space && $a2 < $b1 + $space} {
                    error "the tracks of $n1 and $n2, which move together, share x in row $r ($zone)"
                }
            }
            foreach c $columns {
                set net [dict get $c net]
                set x [dict get $c x]
                lassign $SPAN($net,$x) y0 y1
                set ly $TRACKY($n1,$r,$zone)
                if {[inphase $net $n1] && $x > $a1 - $near && $x < $b1 + $near && $ly > $y0 && $ly < $y1} {
                    error "the column of $net crosses the track of $n1 in row $r ($zone), and the two move together"
                }
            }
        }
    }
}

foreach shield $shielded {
    lassign $shield index a b
    set x [dict get [lindex $columns $index] x]
    lassign $SPAN(vss,$x) r0 r1
    set y0 $r0
    set y1 $r1
    foreach c $columns {
        set net [dict get $c net]
        if {$net in [list $a $b]} {
            lassign $SPAN($net,[dict get $c x]) c0 c1
            set y0 [expr {min($y0, $c0)}]
            set y1 [expr {max($y1, $c1)}]
        }
    }
    vstrap m3 $x $y0 $y1
}

