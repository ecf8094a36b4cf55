# Row placement for drawn cells

# A cell script sets cellname and netlist, sources this file, gives its
# floorplan (rows and apart) and sources rows_place.tcl, which draws the rows
# in ${cellname}_h. It may then add its own parts and ends with finish_cell.

set outdir build/layout
file mkdir $outdir

# ---------------------------------------------------------------- settings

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
set G(width)     0.0    ;# least width of the rows
set G(apartgap)  2      ;# levels between the two sides of the apart nets
set G(halo)      8.0    ;# the extraction's side halo: metal further apart couples nothing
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

# A size from the netlist in um, written as 2u or 2e-6
proc um {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {return [snap $number]}
    return [snap [expr {$value * 1e6}]]
}

# The key=value words of a netlist line
proc params {words} {
    set p [dict create m 1]
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set p $key $value}
    }
    if {[dict get $p m] != 1} {error "m=[dict get $p m] in '$words': draw copies as fingers or units"}
    return $p
}

# Devices, nets and sizes from the schematic netlist
proc read_devices {path} {
    set devices [dict create]
    set f [open $path]
    while {[gets $f line] >= 0} {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> name top bottom rest]} {
            # A MIM capacitor: top plate first
            set p [params $rest]
            dict set devices $name [dict create type c top $top bottom $bottom \
                w [um [dict get $p w]] l [um [dict get $p l]]]
            continue
        }
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$} $line -> name a b body rest]} {
            # A poly resistor, drawn straight
            set p [params $rest]
            if {[dict exists $p b] && [dict get $p b] != 0} {error "$name has bends"}
            dict set devices $name [dict create type r a $a b $b body $body \
                w [um [dict get $p w]] l [um [dict get $p l]]]
            continue
        }
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name d g s b model rest]} {
            if {[regexp {^[A-Za-z]} $line]} {
                error "netlist line not understood (only sg13_lv MOS devices, rppd and cap_cmim are drawn): $line"
            }
            continue
        }
        set p [params $rest]
        dict set devices $name [dict create type [expr {$model eq "sg13_lv_pmos" ? "p" : "n"}] \
            d $d g $g s $s b $b w [um [dict get $p w]] l [um [dict get $p l]]]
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


# ---------------------------------------------------------------- floorplan helpers

# A row is {name groups}; a group is {well islands ?x?}, where well is vdd,
# the net of a separate n-well, or empty for NMOS, and x, if given, puts the
# group's left end there, to line it up with a group of another row; an
# island is {fingers strips}: its fingers from left to right and the nets of
# the strips between and around them (one more than fingers). A device's
# fingers share its width equally. DUM is a dummy finger with its gate and
# both strips on one net, which LVS drops.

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

# Devices that the cell script draws itself, outside the rows
set elsewhere {}

set rows {}

# Nets that the cell script takes on at the top edge of the rows, each with
# the x range for its column: {net xlo xhi}
set tops {}

# Pairs of nets that move against each other. The nets fall on two sides,
# the two of every pair on different sides: in every channel, one side's
# tracks take the first levels and the other side's the last, G(apartgap)
# levels away, and columns of different sides keep 2 um apart.
set apart {}

# With apartmode pairs, only the two nets of a pair keep apart: their columns
# 2 um, and in a channel their tracks move to the first and last levels after
# packing, with at least one level between them
set apartmode sides

# Sets of nets that move the same way on an edge. Two columns of one set that face
# each other within G(halo), with no column between them over the rows that they
# share, get a vss column between them: a capacitance between two nodes of one set
# is positive feedback across whatever gain lies between them.
set inphase {}

# Port columns from left to right along the bottom edge, if not in the
# schematic's order
set portorder {}

# ---------------------------------------------------------------- MIM capacitors

# Draw the netlist's MIM capacitor dev with the lower left corner of its
# Metal5 at (x, y) and TopMetal1 over its top plate. Returns the boxes
# {x0 y0 x1 y1} of the Metal5 and of the top plate, in um.
proc place_mim {dev x y} {
    global devices cellname
    set d [dict get $devices $dev]
    if {[dict get $d type] ne "c"} {error "$dev is not a MIM capacitor"}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $d w] l [dict get $d l] \
        nx 1 ny 1 doports 0]
    lassign [measure $cell m5] b0 b1 b2 b3
    lassign [measure $cell mimcc] t0 t1 t2 t3
    load ${cellname}_h
    set ox [snap [expr {$x - $b0}]]
    set oy [snap [expr {$y - $b1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set top [list [expr {$ox + $t0}] [expr {$oy + $t1}] [expr {$ox + $t2}] [expr {$oy + $t3}]]
    rect m6 {*}$top
    return [list [list [expr {$ox + $b0}] [expr {$oy + $b1}] [expr {$ox + $b2}] [expr {$oy + $b3}]] $top]
}

# ---------------------------------------------------------------- output

# Flatten the cell, label each port on its column at the bottom edge, in the
# schematic's order, and write the GDS
proc finish_cell {} {
    global cellname ports columns outdir xmax ytop
    select top cell
    flatten $cellname
    load $cellname
    set index 1
    foreach port $ports {
        set found 0
        foreach c $columns {
            if {[dict get $c net] eq $port && [dict get $c port]} {
                port_label $port $index [dict get $c x]
                set found 1
                break
            }
        }
        if {!$found} {error "port $port has no column"}
        incr index
    }
    puts "cell $cellname [format %.1f $xmax] x [format %.1f $ytop] um"
    gds write $outdir/$cellname.gds
    puts "wrote $outdir/$cellname.gds"
}
