# CALIBRATOR

source [file join [pwd] layout shapes.tcl]
source [file join [pwd] layout netlist.tcl]

namespace eval cal {
    namespace import ::shape::*
    variable nets {}
    variable leaf_ports {}
    variable drawn {}
    variable spans {}
    variable switch {}
    variable gates {}
    variable spacing {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}
}

# NETLIST

# net on every port of every instance, by the leaf's own port names
proc cal::connect {path} {
    variable nets
    variable leaf_ports
    set top [netlist::load $path]
    dict for {name device} [dict get $top devices] {
        set fields [dict get $device nets]
        set leaf [lindex $fields end]
        if {![dict exists $leaf_ports $leaf]} {
            dict set leaf_ports $leaf [dict get [netlist::load [file join $::root build xschem $leaf.spice]] ports]
        }
        set ports [dict get $leaf_ports $leaf]
        if {[llength $ports] != [llength $fields] - 1} {error "calibrator: $name does not match the ports of $leaf"}
        foreach port $ports net [lrange $fields 0 end-1] {dict set nets $name $port $net}
    }
    return [dict get $top ports]
}

# instance as written in the netlist (xreplica), which the reader keeps without its x
proc cal::net {instance port} {
    variable nets
    return [dict get $nets [string toupper [string range $instance 1 end]] $port]
}

# LEAF GEOMETRY

# label centre in um
proc cal::pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
}

# bounding box of one layer, or of the whole cell
proc cal::extent {cell {layer ""}} {
    load $cell
    select top cell
    set scale [cif scale out]
    if {$layer eq ""} {
        set values [box values]
    } else {
        select clear
        select area $layer
        set values [select bbox]
        select clear
    }
    return [lmap value $values {expr {$value * $scale}}]
}

proc cal::place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [g $x]um [g $y]um
}

# WIRES
# Every metal rectangle is kept with its net, so that wires of different
# nets are checked against each other before the layout is written.

proc cal::paint {layer net x1 y1 x2 y2} {
    variable drawn
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer $x1 $y1 $x2 $y2
    if {$layer in {metal1 metal2 metal3 metal4}} {
        lappend drawn [list $layer $net [g $x1] [g $y1] [g $x2] [g $y2]]
    }
}

# horizontal metal3 between two via centres
proc cal::track {net y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint metal3 $net [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
}

# vertical metal2 between two via centres
proc cal::riser {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint metal2 $net [expr {$x - 0.14}] [expr {$y1 - 0.185}] [expr {$x + 0.14}] [expr {$y2 + 0.185}]
}

proc cal::strap {net x y1 y2 {half 0.5}} {
    paint metal4 $net [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cal::v1 {net x y} {
    set x [g $x]
    set y [g $y]
    paint metal1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint metal2 $net [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cal::v2 {net x y} {
    set x [g $x]
    set y [g $y]
    paint metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint metal3 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The metal3 pad is widened to the minimum area, for a via stacked on via2
# with no metal3 wire of its own.
proc cal::v3 {net x y} {
    set x [g $x]
    set y [g $y]
    paint metal3 $net [expr {$x - 0.3}] [expr {$y - 0.22}] [expr {$x + 0.3}] [expr {$y + 0.22}]
    paint metal4 $net [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal3 to metal4 over an area, which Magic writes as an array of cuts
proc cal::v3area {net x1 y1 x2 y2} {
    paint metal3 $net $x1 $y1 $x2 $y2
    paint metal4 $net $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# a metal4 strap landing on a supply rail
proc cal::land {net x rail} {
    lassign $rail y1 y2
    v3area $net [expr {$x - 0.4}] [expr {$y1 + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 0.2}]
}

proc cal::port {net layer x1 y1 x2 y2} {
    paint $layer $net $x1 $y1 $x2 $y2
    label $net c $layer
    magic::port make
}

# TRACKS
# A track is drawn once every via on it is known, over the span of its vias.
# match gives two tracks the union of their spans, so the nets of a pair
# carry the same length.

proc cal::via {net y x} {
    variable spans
    v2 $net $x $y
    dict lappend spans "$net $y" $x
}

proc cal::match {net_a y_a net_b y_b} {
    variable spans
    set xs [concat [dict get $spans "$net_a $y_a"] [dict get $spans "$net_b $y_b"]]
    dict set spans "$net_a $y_a" $xs
    dict set spans "$net_b $y_b" $xs
}

proc cal::draw_tracks {} {
    variable spans
    dict for {key xs} $spans {
        lassign $key net y
        track $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# pairs of different nets closer than their layer's spacing, as {layer net net x y}
proc cal::clashes {} {
    variable drawn
    variable spacing
    set by_layer [dict create]
    foreach shape $drawn {dict lappend by_layer [lindex $shape 0] [lrange $shape 1 end]}
    set found {}
    dict for {layer shapes} $by_layer {
        set rule [dict get $spacing $layer]
        set shapes [lsort -real -index 1 $shapes]
        set count [llength $shapes]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $shapes $i] net ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $shapes $j] other bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $rule} break
                if {$other eq $net} continue
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$dx >= $rule || $dy >= $rule} continue
                if {$dx > 0 && $dy > 0 && hypot($dx, $dy) >= $rule} continue
                lappend found [list $layer $net $other [g [expr {max($ax1, $bx1)}]] [g [expr {max($ay1, $by1)}]]]
            }
        }
    }
    return $found
}

# SWITCH ROWS
# The switches of a row share their gates. Metal1 bars run through every
# switch level with its gate pads and on west to the control risers. The east switch of a mirrored
# pair is flipped, so its a pin faces east. Each terminal leaves on metal2
# straight up or down, between the switches of other rows, to its net's track
# (tracks, net to y), or on past it to the height in reach.

proc cal::row {y switches controls tracks {reach {}}} {
    variable switch
    variable gates
    set xs {}
    foreach entry $switches {
        lassign $entry instance x flip
        place switch_tg $x $y [expr {$flip ? "h" : ""}]
        lappend xs $x
    }
    set east [tcl::mathfunc::max {*}$xs]

    foreach gate {on off} {
        set gate_net [net [lindex $switches 0 0] $gate]
        foreach entry $switches {
            if {[net [lindex $entry 0] $gate] ne $gate_net} {error "calibrator: switches of one row differ in $gate"}
        }
        set yb [expr {$y + [dict get $switch $gate]}]
        set xr [dict get $controls $gate_net]
        paint metal1 $gate_net [expr {$xr - 0.13}] [expr {$yb - 0.115}] [expr {$east + 0.23}] [expr {$yb + 0.115}]
        v1 $gate_net $xr $yb
        dict lappend gates $gate_net $yb
    }

    set low [expr {$y + [dict get $switch pin_low]}]
    set high [expr {$y + [dict get $switch pin_high]}]
    foreach entry $switches {
        lassign $entry instance x flip
        foreach port {a b} {
            set net [net $instance $port]
            set dx [dict get $switch $port]
            set xt [expr {$flip ? $x - $dx : $x + $dx}]
            set yt [dict get $tracks $net]
            set end [expr {[dict exists $reach $net] ? [dict get $reach $net] : $yt}]
            if {$yt > $high} {
                paint metal2 $net [expr {$xt - 0.14}] $low [expr {$xt + 0.14}] [expr {$end + 0.185}]
            } else {
                paint metal2 $net [expr {$xt - 0.14}] [expr {$end - 0.185}] [expr {$xt + 0.14}] $high
            }
            via $net $yt $xt
        }
    }
    return $xs
}

# metal1 strips of a row, joined from its west switch out to a via stack
proc cal::row_rails {y xs x_vss x_vdd} {
    variable switch
    set west [expr {[tcl::mathfunc::min {*}$xs] - [dict get $switch strip_half]}]
    foreach {rail x} [list vss $x_vss vdd $x_vdd] {
        set yr [expr {$y + [dict get $switch $rail]}]
        paint metal1 $rail $west [expr {$yr - 0.3}] [expr {$x + 0.3}] [expr {$yr + 0.3}]
        v1 $rail $x $yr
        v2 $rail $x $yr
    }
}

# DRAW THE CALIBRATOR

proc draw_calibrator {netlist} {
    variable cal::switch
    set ports [cal::connect $netlist]
    foreach leaf {transconductor cmfb integrator_crep ref_ladder strongarm switch_tg} {
        gds read [file join $::root build layout $leaf.gds]
    }

    # LEAF PINS
    foreach name {inp inn outp outn cmc} {set gm($name) [lindex [cal::pin transconductor $name] 0]}
    foreach name {vss vdd pbias en eeg code0 code1 code2 code3 code4} {
        set gm_rail($name) [lindex [cal::pin transconductor $name] 1]
    }
    lassign [cal::extent transconductor] - - gm_width gm_height
    foreach name {vdd pbias en vss cmc outp outn vcm} {set cmfb($name) [lindex [cal::pin cmfb $name] 1]}
    lassign [cal::extent cmfb] - - cmfb_width -
    foreach name {a b vss} {set crep($name) [lindex [cal::pin integrator_crep $name] 1]}
    lassign [cal::extent integrator_crep] - - crep_width -
    foreach name {vrefp tapn tapp vrefn vdd en} {set ladder($name) [cal::pin ref_ladder $name]}
    set ladder_east [lindex [cal::extent ref_ladder metal1] 2]
    foreach name {inp inn outp strobe vss vdd} {set sa($name) [cal::pin strongarm $name]}
    dict set switch a [lindex [cal::pin switch_tg a] 0]
    dict set switch b [lindex [cal::pin switch_tg b] 0]
    foreach name {on off vss vdd} {dict set switch $name [lindex [cal::pin switch_tg $name] 1]}
    lassign [cal::extent switch_tg metal2] - pin_low - pin_high
    dict set switch pin_low $pin_low
    dict set switch pin_high $pin_high
    dict set switch strip_half [lindex [cal::extent switch_tg metal1] 2]

    cellname create calibrator
    load calibrator
    drc off
    snap internal

    # FLOORPLAN
    # The macro fixes the replica under the core's gm4 and C_rep under C2. The
    # CMFB takes the west, where the logic's pins come in. Ladder, switches and
    # comparator fill the gap between the replica and C_rep about one axis,
    # p nets to the west and n nets to the east.
    set gm_x 267.0
    set gap_west [expr {$gm_x + $gm_width}]
    set axis [expr {$gap_west + 44.0}]
    set crep_x [expr {$axis + 40.0}]
    set width [expr {$crep_x + $crep_width}]
    set cmfb_x 60.0
    set cmfb_y 115.0
    set ladder_x [expr {$axis - 1.5}]   ;# centres the ladder's pins on the axis
    set ladder_y 51.5
    set sa_y 132.0
    set rail_vdd {221.0 225.0}
    set rail_vss {227.0 231.0}
    cal::place transconductor $gm_x 0
    cal::place cmfb $cmfb_x $cmfb_y
    cal::place integrator_crep $crep_x 0
    cal::place ref_ladder $ladder_x $ladder_y
    cal::place strongarm $axis $sa_y

    # the logic's own pin heights, so the macro wires them straight
    set west {chop 20.74 moden 22.10 chopn 23.46 mode 24.82 strobe 26.18 prechargen 27.54 precharge 28.90
        rep_enn 37.06 rep_en 38.42 cmp 41.14 code0 50.0 code1 52.0 code2 54.0 code3 56.0 code4 58.0
        cmcr_drive 66.0 cmcr 68.0 pbias 78.0}

    # SUPPLY RAILS
    # metal3 across the cell, above C_rep and below the replica's Miller
    # capacitors, with metal4 straps from the blocks
    foreach {net rail} [list vdd $rail_vdd vss $rail_vss] {
        cal::paint metal3 $net 0 [lindex $rail 0] $width [lindex $rail 1]
    }

    # TOP CHANNEL
    # Over the replica's pins, west to the CMFB and east to the chop rows. Every
    # stub of a pair reaches the pair's upper track.
    set top {cmcr 266.8 rip 268.0 rin 269.2 rop 270.6 ron 271.8}
    set top_reach [dict create cmcr [dict get $top cmcr]]
    foreach {p n} {rip rin rop ron} {
        set y [expr {max([dict get $top $p], [dict get $top $n])}]
        dict set top_reach $p $y
        dict set top_reach $n $y
    }
    foreach port {inp inn outp outn cmc} {
        set net [cal::net xreplica $port]
        set x [expr {$gm_x + $gm($port)}]
        set end [dict get $top_reach $net]
        cal::paint metal2 $net [expr {$x - 0.14}] [expr {$gm_height - 0.3}] [expr {$x + 0.14}] [expr {$end + 0.185}]
        cal::via $net [dict get $top $net] $x
    }

    # WEST STRIP
    # Risers between the CMFB and the replica: the replica's outputs down to
    # the CMFB, its bias and code rails up from the west pins, and cmcr down
    # to its pin.
    set strip_x [expr {$cmfb_x + $cmfb_width}]
    set strip [dict create]
    foreach {net dx} {rop 2.0 ron 3.0 pbias 4.5 rep_en 5.5 cmcr 7.0 mode 8.5
        code0 10.0 code1 11.0 code2 12.0 code3 13.0 code4 14.0} {
        dict set strip $net [expr {$strip_x + $dx}]
    }
    set bus_x [expr {$gm_x - 5.0}]

    # rop and ron both run on to the further riser, so they match
    foreach port {outp outn pbias en} {
        set net [cal::net xcmfbr $port]
        set x [dict get $strip $net]
        set y [expr {$cmfb_y + $cmfb($port)}]
        set end [expr {$port in {outp outn} ? max([dict get $strip rop], [dict get $strip ron]) : $x}]
        cal::track $net $y [expr {$strip_x - 0.3}] $end
        cal::v2 $net $x $y
    }
    foreach net {rop ron} {
        set x [dict get $strip $net]
        cal::riser $net $x [expr {$cmfb_y + $cmfb(outp)}] [dict get $top_reach $net]
        cal::via $net [dict get $top $net] $x
    }
    foreach port {pbias en eeg code0 code1 code2 code3 code4} {
        set net [cal::net xreplica $port]
        set x [dict get $strip $net]
        set y $gm_rail($port)
        set y_pin [dict get $west $net]
        # the eeg rail stops short of the replica's edge
        set into [expr {$port eq "eeg" ? 1.0 : 0.5}]
        cal::track $net $y $x [expr {$gm_x + $into}]
        cal::v2 $net $x $y
        cal::riser $net $x $y_pin $y
        cal::v2 $net $x $y_pin
        if {$net ni {mode rep_en}} {cal::track $net $y_pin 0.165 $x}
    }
    set x [dict get $strip cmcr]
    cal::riser cmcr $x [dict get $west cmcr] [dict get $top cmcr]
    cal::v2 cmcr $x [dict get $west cmcr]
    cal::track cmcr [dict get $west cmcr] 0.165 $x
    cal::via cmcr [dict get $top cmcr] $x

    # CMFB WEST SIDE
    # vcm to its south pin, cmc to the cmcr_drive pin, and the supply straps.
    # The CMFB's rails lie one pitch apart, too close for a metal4 via, so vdd
    # and vss come out west first.
    set vcm [cal::net xcmfbr vcm]
    set cmcr_drive [cal::net xcmfbr cmc]
    set x_vcm [expr {$cmfb_x - 8.0}]
    set x_cmc [expr {$cmfb_x - 6.0}]
    set y [expr {$cmfb_y + $cmfb(vcm)}]
    cal::track $vcm $y $x_vcm [expr {$cmfb_x + 0.3}]
    cal::v2 $vcm $x_vcm $y
    cal::riser $vcm $x_vcm 0.5 $y
    cal::v2 $vcm $x_vcm 0.5
    set y [expr {$cmfb_y + $cmfb(cmc)}]
    cal::track $cmcr_drive $y $x_cmc [expr {$cmfb_x + 0.3}]
    cal::v2 $cmcr_drive $x_cmc $y
    cal::riser $cmcr_drive $x_cmc [dict get $west $cmcr_drive] $y
    cal::v2 $cmcr_drive $x_cmc [dict get $west $cmcr_drive]
    cal::track $cmcr_drive [dict get $west $cmcr_drive] 0.165 $x_cmc
    foreach {net x rail} [list vdd [expr {$cmfb_x - 2.0}] $rail_vdd vss [expr {$cmfb_x - 4.0}] $rail_vss] {
        set y [expr {$cmfb_y + $cmfb($net)}]
        cal::track $net $y $x [expr {$cmfb_x + 0.3}]
        cal::v3 $net $x $y
        cal::strap $net $x [expr {$y - 0.3}] [lindex $rail 1]
        cal::land $net $x $rail
    }

    # REPLICA SUPPLY STRAPS
    # vss takes its via on a widened piece of its rail, vdd just below its
    # rail, clear of pbias above.
    foreach dx {120.0 260.0} {
        set x [expr {$gm_x + $dx}]
        set y $gm_rail(vss)
        cal::paint metal3 vss [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
        cal::v3 vss $x $y
        cal::strap vss $x [expr {$y - 0.3}] [lindex $rail_vss 1]
        cal::land vss $x $rail_vss
        set x [expr {$x + 4.0}]
        set y [expr {$gm_rail(vdd) - 0.53}]
        cal::paint metal3 vdd [expr {$x - 0.5}] [expr {$y - 0.22}] [expr {$x + 0.5}] [expr {$gm_rail(vdd) + 0.1}]
        cal::v3 vdd $x $y
        cal::strap vdd $x [expr {$y - 0.3}] [lindex $rail_vdd 1]
        cal::land vdd $x $rail_vdd
    }

    # CONTROL BUS
    # metal3 from the west pins, metal4 over the replica's lower arrays, and
    # metal2 risers at the west side of the gap
    set controls {}
    set index 0
    foreach net {chop chopn moden mode precharge prechargen strobe cmp rep_en} {
        dict set controls $net [expr {$gap_west + 1.5 + $index}]
        incr index
    }
    dict for {net x} $controls {
        set y [dict get $west $net]
        cal::track $net $y 0.165 $bus_x
        cal::v3 $net $bus_x $y
        cal::paint metal4 $net $bus_x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
        cal::v3 $net $x $y
        cal::v2 $net $x $y
    }
    # mode and rep_en branch off to the replica's rails
    foreach net {mode rep_en} {cal::v2 $net [dict get $strip $net] [dict get $west $net]}

    # GAP RISERS
    # p nets west of the blocks, n nets mirrored east, supply spines beside C_rep
    set vrefp [cal::net xladder vrefp]
    set vrefn [cal::net xladder vrefn]
    set tapp [cal::net xladder tapp]
    set tapn [cal::net xladder tapn]
    set capa [cal::net xcrep a]
    set capb [cal::net xcrep b]
    set prea [cal::net xpre_a b]
    set preb [cal::net xpre_b b]
    set x_riser [dict create $vrefp [expr {$axis - 32.5}] $tapn [expr {$axis - 31.5}] $capa [expr {$axis - 30.5}] \
        $capb [expr {$axis + 30.5}] $tapp [expr {$axis + 31.5}] $vrefn [expr {$axis + 32.5}]]
    set spine(vdd) [expr {$axis + 34.75}]
    set spine(vss) [expr {$axis + 37.25}]

    # channel tracks of the gap, net to y
    set c0 [dict create $vrefp 103.0 $vrefn 103.8 $tapn 104.6 $tapp 105.4]
    set c3 [dict create $prea 127.6 $preb 128.4 $capa 129.2 $capb 130.0]
    set middle [dict create $tapp 252.0 $tapn 252.8 $capa 253.6 $capb 254.4]

    # REFERENCE LADDER
    foreach port {vrefp tapn tapp vrefn} {
        set net [cal::net xladder $port]
        lassign $ladder($port) x y
        set y [expr {$ladder_y + $y}]
        cal::track $net $y [expr {$ladder_x + $x}] [dict get $x_riser $net]
        cal::v2 $net [dict get $x_riser $net] $y
    }
    foreach net [list $vrefp $vrefn] {
        set x [dict get $x_riser $net]
        cal::riser $net $x 0.5 [dict get $c0 $vrefn]
        cal::v2 $net $x 0.5
        cal::via $net [dict get $c0 $net] $x
    }
    foreach net [list $tapn $tapp] {
        set x [dict get $x_riser $net]
        cal::riser $net $x [expr {$ladder_y + [lindex $ladder(tapp) 1]}] [dict get $middle $tapn]
        cal::via $net [dict get $c0 $net] $x
        cal::via $net [dict get $middle $net] $x
    }

    lassign $ladder(vdd) x y
    set y [expr {$ladder_y + $y}]
    cal::track vdd $y [expr {$ladder_x + $x}] $spine(vdd)
    cal::v3 vdd $spine(vdd) $y
    set lowest(vdd) [list $y [lindex $rail_vdd 1]]

    # en over the ladder on metal4
    set en [cal::net xladder en]
    lassign $ladder(en) x y
    set x [expr {$ladder_x + $x}]
    set y [expr {$ladder_y + $y}]
    set xv [expr {$ladder_x + $ladder_east + 1.0}]
    cal::paint metal2 $en $x [expr {$y - 0.16}] [expr {$xv + 0.14}] [expr {$y + 0.16}]
    cal::v2 $en $xv $y
    cal::v3 $en $xv $y
    set xr [dict get $controls $en]
    cal::paint metal4 $en $xr [expr {$y - 0.3}] $xv [expr {$y + 0.3}]
    cal::v3 $en $xr $y
    cal::v2 $en $xr $y
    cal::riser $en $xr [dict get $west $en] $y

    # vss from the east side of the ladder's ring
    set x [expr {$ladder_x + $ladder_east - 0.5}]
    cal::v1 vss $x $ladder_y
    cal::v2 vss $x $ladder_y
    cal::track vss $ladder_y $x $spine(vss)
    cal::v3 vss $spine(vss) $ladder_y
    set lowest(vss) [list $ladder_y [lindex $rail_vss 1]]

    # C_REP
    # a and b leave on metal4 and drop to metal3 clear of the array's own
    # metal3. Both tracks reach the capa riser, so the pair matches.
    foreach {port net} [list a $capa b $capb] {
        set y $crep($port)
        set xv [expr {$crep_x - 1.0}]
        cal::paint metal4 $net [expr {$xv - 0.225}] [expr {$y - 1.2}] [expr {$crep_x + 0.5}] [expr {$y + 1.2}]
        cal::v3 $net $xv $y
        set crep_track($net) $y
        dict lappend cal::spans "$net $y" $xv
        cal::via $net $y [dict get $x_riser $net]
    }
    dict lappend cal::spans "$capb $crep_track($capb)" [dict get $x_riser $capa]
    set y $crep(vss)
    cal::paint metal3 vss [expr {$spine(vss) - 0.75}] [expr {$y - 3.5}] [expr {$crep_x + 0.5}] [expr {$y + 3.5}]
    cal::v3area vss [expr {$spine(vss) - 0.65}] [expr {$y - 3.0}] [expr {$spine(vss) + 0.65}] [expr {$y + 3.0}]

    foreach net [list $capa $capb] {
        set x [dict get $x_riser $net]
        cal::riser $net $x $crep_track($capb) [dict get $middle $capb]
        cal::via $net [dict get $c3 $net] $x
        cal::via $net [dict get $middle $net] $x
    }

    # PRECHARGE ROWS
    # ref, tap and pre switches in three rows, staggered so that terminals
    # pass between the switches of the other rows
    set tracks [dict merge $c0 $c3]
    # stubs of a pair run on to the farther of the pair's two tracks
    set reach [dict create]
    foreach {p n} [list $vrefp $vrefn $tapp $tapn] {
        set y [expr {min([dict get $c0 $p], [dict get $c0 $n])}]
        dict set reach $p $y
        dict set reach $n $y
    }
    foreach {p n} [list $prea $preb $capa $capb] {
        set y [expr {max([dict get $c3 $p], [dict get $c3 $n])}]
        dict set reach $p $y
        dict set reach $n $y
    }
    foreach {y offset west_switch east_switch} {107.0 11.0 xref_a xref_b 114.0 7.0 xtap_a xtap_b 121.0 3.0 xpre_a xpre_b} {
        set xs [cal::row $y [list [list $west_switch [expr {$axis - $offset}] 0] [list $east_switch [expr {$axis + $offset}] 1]] \
            $controls $tracks $reach]
        set x [expr {$axis + $offset + 2.0}]
        cal::row_rails $y $xs $x $x
        foreach rail {vss vdd} {
            set yr [expr {$y + [dict get $switch $rail]}]
            cal::track $rail $yr $x $spine($rail)
            cal::v3 $rail $spine($rail) $yr
        }
    }

    # COMPARATOR
    # strobe comes in from the west. cmp leaves east and crosses back on
    # metal4, under the comparator's own metal4.
    lassign $sa(strobe) x y
    set y [expr {$sa_y + $y}]
    set xr [dict get $controls [cal::net xcomparator strobe]]
    cal::track strobe $y $xr [expr {$axis + $x}]
    cal::v2 strobe $xr $y
    cal::riser strobe $xr [dict get $west strobe] $y
    set cmp [cal::net xcomparator outp]
    lassign $sa(outp) x y
    set y [expr {$sa_y + $y}]
    set xv [expr {$axis + $x + 1.2}]
    cal::track $cmp $y [expr {$axis + $x}] $xv
    cal::v3 $cmp $xv $y
    set xr [dict get $controls $cmp]
    cal::paint metal4 $cmp $xr [expr {$y - 0.3}] $xv [expr {$y + 0.3}]
    cal::v3 $cmp $xr $y
    cal::v2 $cmp $xr $y
    cal::riser $cmp $xr [dict get $west $cmp] $y
    foreach port {inp inn} {
        set net [cal::net xcomparator $port]
        lassign $sa($port) x y
        set y [expr {$sa_y + $y}]
        cal::track $net $y [expr {$axis + $x}] [dict get $x_riser $net]
        cal::v2 $net [dict get $x_riser $net] $y
    }
    foreach rail {vss vdd} {
        lassign $sa($rail) - y
        set y [expr {$sa_y + $y}]
        set x [expr {$axis + 28.6}]
        cal::paint metal1 $rail [expr {$axis + 27.9}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        cal::v1 $rail $x $y
        cal::v2 $rail $x $y
        cal::track $rail $y $x $spine($rail)
        cal::v3 $rail $spine($rail) $y
    }

    # SUPPLY SPINES
    foreach rail {vdd vss} {
        lassign $lowest($rail) y1 y2
        cal::strap $rail $spine($rail) [expr {$y1 - 0.3}] $y2 0.75
        set rail_y [set rail_$rail]
        cal::v3area $rail [expr {$spine($rail) - 0.65}] [expr {[lindex $rail_y 0] + 0.2}] \
            [expr {$spine($rail) + 0.65}] [expr {[lindex $rail_y 1] - 0.2}]
    }

    # CHOP ROWS
    # Above the rails: row A (on chopn) under row B (on chop), the middle
    # channel between them. Row A's top terminals pass between row B's
    # switches to the top channel.
    set tracks [dict merge $middle $top]
    foreach {y offsets switches x_vss x_vdd} {
        246.0 {9.0 3.0} {xchop_out1 xchop_in1 xchop_in2 xchop_out2} 11.0 13.0
        256.0 {12.0 6.0} {xchop_out3 xchop_in3 xchop_in4 xchop_out4} 15.0 17.0
    } {
        lassign $offsets outer inner
        lassign $switches west_outer west_inner east_inner east_outer
        set row [list [list $west_outer [expr {$axis - $outer}] 0] [list $west_inner [expr {$axis - $inner}] 0] \
            [list $east_inner [expr {$axis + $inner}] 1] [list $east_outer [expr {$axis + $outer}] 1]]
        set xs [cal::row $y $row $controls $tracks $top_reach]
        set x_vss [expr {$axis + $x_vss}]
        set x_vdd [expr {$axis + $x_vdd}]
        cal::row_rails $y $xs $x_vss $x_vdd
        foreach rail {vss vdd} x [list $x_vss $x_vdd] {
            set yr [expr {$y + [dict get $switch $rail]}]
            cal::v3 $rail $x $yr
            set rail_y [set rail_$rail]
            cal::strap $rail $x [lindex $rail_y 0] [expr {$yr + 0.3}]
            cal::land $rail $x $rail_y
        }
    }

    # gate risers up from the bus
    dict for {net ys} $cal::gates {
        set x [dict get $controls $net]
        cal::riser $net $x [dict get $west $net] [tcl::mathfunc::max {*}$ys]
    }

    # TRACKS
    cal::match rop [dict get $top rop] ron [dict get $top ron]
    cal::match rip [dict get $top rip] rin [dict get $top rin]
    cal::draw_tracks

    # PORTS
    # logic pins on the west edge, references and vcm on the south edge, and
    # vdd and vss on both ends of their rails
    set loaded {}
    dict for {instance pins} $cal::nets {lappend loaded {*}[dict values $pins]}
    foreach net $ports {
        if {[dict exists $west $net]} {
            set y [dict get $west $net]
            if {$net ni $loaded} {
                # a port with no load inside is a short stub
                cal::track $net $y 0.165 1.835
            }
            cal::port $net metal3 0 [expr {$y - 0.165}] 1.0 [expr {$y + 0.165}]
        } elseif {$net in [list $vrefp $vrefn $vcm]} {
            set x [expr {$net eq $vcm ? $x_vcm : [dict get $x_riser $net]}]
            cal::port $net metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
        } elseif {$net in {vdd vss}} {
            lassign [set rail_$net] y1 y2
            cal::port $net metal3 0 $y1 1.0 $y2
        } else {
            error "calibrator: no pin for port $net"
        }
    }
    foreach net {vdd vss} {
        lassign [set rail_$net] y1 y2
        cal::port $net metal3 [expr {$width - 1.0}] $y1 $width $y2
    }

    # drawn length of each pair, vias included, as a check on the matching
    set lengths [dict create]
    foreach shape $cal::drawn {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer eq "metal1"} continue
        set length [expr {max($x2 - $x1, $y2 - $y1)}]
        if {[dict exists $lengths $net]} {set length [expr {$length + [dict get $lengths $net]}]}
        dict set lengths $net $length
    }
    set report {}
    foreach {p n} [list rip rin rop ron $capa $capb $tapp $tapn $prea $preb] {
        lappend report "$p/$n [cal::g [dict get $lengths $p]]/[cal::g [dict get $lengths $n]]"
    }
    puts "calibrator: pairs [join $report {, }] um"

    set clashes [cal::clashes]
    foreach clash $clashes {puts "calibrator: clash $clash"}
    select top cell
    lassign [lmap value [box values] {expr {$value * [cif scale out]}}] x1 y1 x2 y2
    puts "calibrator: [cal::g [expr {$x2 - $x1}]] x [cal::g [expr {$y2 - $y1}]] um from ([cal::g $x1], [cal::g $y1]),\
        replica at ($gm_x, 0), C_rep at ([cal::g $crep_x], 0), [llength $clashes] clashes"
    return [llength $clashes]
}

# BUILD
# The leaves are read as they were written, so the calibrator's GDS carries
# them unchanged.

set root [pwd]
file mkdir build/layout_calibrator build/layout
cd build/layout_calibrator
gds readonly true
gds rescale false
set clashes [draw_calibrator $root/spice/calibrator.spice]
if {$clashes > 0} {
    puts "calibrator: $clashes clashes"
    quit -noprompt
}
load calibrator
gds write $root/build/layout/calibrator
quit -noprompt
