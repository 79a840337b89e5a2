source [file join [pwd] layout shapes.tcl]
source [file join [pwd] layout netlist.tcl]

namespace eval cb {
    namespace import ::shape::*
    variable cells {}
    variable stubs {}
    variable tracks {}
    variable pitch 0.65        ;# channel tracks
}

# GEOMETRY

proc cb::pin {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    port make
}

# DEVICES

proc cb::place {device params x y {orient ""}} {
    variable cells
    set key [list $device {*}$params]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$params]
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] {*}$orient child 0 0 parent [g $x]um [g $y]um
}

# names of a series stack in order, checked for one size
proc cb::stack {devices prefix} {
    set names [lsort -dictionary [dict keys $devices ${prefix}*]]
    if {[llength $names] == 0} {error "no devices $prefix*"}
    foreach name $names {
        foreach key {w l} {
            if {[netlist::size $devices $name $key] != [netlist::size $devices [lindex $names 0] $key]} {
                error "$name differs in $key from the rest of its stack"
            }
        }
    }
    return $names
}

# A terminal at (x, y) is carried by one vertical metal2 stub to its channel track.
proc cb::stub {net x y} {
    variable stubs
    lappend stubs [list $net [g $x] [g $y]]
}

proc cb::route {width ports} {
    variable stubs
    variable tracks
    set extent [dict create]
    foreach stub $stubs {
        lassign $stub net x y
        set yt [dict get $tracks $net]
        rect metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $yt
        via2 $x $yt
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] x1 x2
            dict set extent $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    dict for {net yt} $tracks {
        if {[lsearch -exact $ports $net] >= 0} {
            rect metal3 0 [expr {$yt - 0.165}] $width [expr {$yt + 0.165}]
            pin $net metal3 0.2 $yt
        } elseif {[dict exists $extent $net]} {
            lassign [dict get $extent $net] x1 x2
            rect metal3 [expr {$x1 - 0.165}] [expr {$yt - 0.165}] [expr {$x2 + 0.165}] [expr {$yt + 0.165}]
        }
    }
}

# stubs of different nets closer than metal2 spacing, as {net net x y}
proc cb::clashes {} {
    variable stubs
    variable tracks
    set spans {}
    foreach stub $stubs {
        lassign $stub net x y
        set yt [dict get $tracks $net]
        lappend spans [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
    }
    set found {}
    set count [llength $spans]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $spans $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $spans $j] other xo yo1 yo2
            if {$net eq $other || abs($xo - $x) >= 0.45} continue
            if {$yo1 > $y2 + 0.5 || $yo2 < $y1 - 0.5} continue
            lappend found [list $net $other $x $xo]
        }
    }
    return $found
}

# One MOS generator of nf fingers at (x, y). strips holds the net of each
# diffusion strip from the left ("" for none, "=" for the same as the one
# before it, shorting the finger between), gates the net of each finger.
# A gate is reached from its lower bar at the finger's centre, or, where
# offset is given, at that distance left of the first strip.
proc cb::mos {device w l nf x y strips gates {offset 0}} {
    place $device [list w $w l $l nf $nf guard 0] $x $y
    set pitch [expr {$l + 0.29}]
    set bar [expr {$y - $w / 2.0 - 0.32}]
    set previous ""
    set k 0
    foreach net $strips {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$net eq "="} {
            # dummy finger: both strips and its lower gate bar joined over the channel
            set xl [expr {$xs - $pitch}]
            rect metal1 [expr {$xl - 0.115}] [expr {$y - 0.2}] [expr {$xs + 0.115}] [expr {$y + 0.2}]
            rect metal1 [expr {$xs - $pitch / 2.0 - 0.1}] [expr {$bar - 0.1}] [expr {$xs - $pitch / 2.0 + 0.1}] $y
            set net $previous
        } elseif {$net ne ""} {
            via1 $xs [expr {$y - $w / 2.0 + 0.16}]
            stub $net $xs [expr {$y - $w / 2.0 + 0.16}]
        }
        set previous $net
        incr k
    }
    set k 0
    foreach net $gates {
        set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {$offset > 0} {
            set xg [expr {$x - $nf / 2.0 * $pitch - $offset}]
            rect metal1 [expr {$xg - 0.13}] [expr {$bar - 0.115}] $x [expr {$bar + 0.115}]
        }
        if {$net ne ""} {
            via1 $xg $bar
            stub $net $xg $bar
        }
        incr k
    }
}

# DRAW THE CMFB

# Segments first to last joined alternately at their far ends, starting from
# the entry side. Returns the side where the last segment ends.
proc cb::serpentine {first last entry y_top y_bottom xs} {
    upvar $xs x
    set side [expr {$entry eq "bottom" ? "top" : "bottom"}]
    for {set k $first} {$k < $last} {incr k} {
        set j [expr {$k + 1}]
        if {$side eq "top"} {
            rect metal1 [expr {$x($k) - 0.125}] [expr {$y_top + 1.0}] [expr {$x($j) + 0.125}] [expr {$y_top + 1.5}]
            set side bottom
        } else {
            rect metal1 [expr {$x($k) - 0.125}] [expr {$y_bottom - 1.5}] [expr {$x($j) + 0.125}] [expr {$y_bottom - 1.0}]
            set side top
        }
    }
    return $side
}

proc draw_cmfb {netlist} {
    set devices [dict get [netlist::load $netlist] devices]
    set cb::stubs {}
    cellname create cmfb
    load cmfb
    drc off
    snap internal

    set count [llength [cb::stack $devices RA]]
    set tails [cb::stack $devices MTA1]
    set tail_half [expr {[llength $tails] / 2.0 * ([netlist::size $devices [lindex $tails 0] l] + 0.29)}]
    set res_half [expr {(2 * $count + 1) * 0.415}]
    set width [cb::g [expr {2.0 * max($tail_half + 6.0, $res_half + 6.0, 80.0)}]]
    set xm [expr {$width / 2.0}]

    # NFETS
    # diode pair and output mirror pair, each between dummy fingers
    foreach pair {{MDS MDR} {MMS MMR} {MPD MPO}} {
        lassign $pair a b
        foreach key {w l} {
            if {[netlist::size $devices $a $key] != [netlist::size $devices $b $key]} {error "$a and $b differ in $key"}
        }
    }
    set wn 0
    foreach name {MDS MMS MEN} {set wn [expr {max($wn, [netlist::size $devices $name w])}]}
    set yptap 1.0
    set yn [expr {$yptap + 2.6 + $wn / 2.0}]
    cb::tap p [expr {$xm - 75.0}] $yptap [expr {$xm - 2.0}] [expr {$yptap + 0.6}]
    cb::via1 [expr {$xm - 3.0}] [expr {$yptap + 0.3}]
    cb::stub vss [expr {$xm - 3.0}] [expr {$yptap + 0.3}]
    cb::mos nfet_01v8 [netlist::size $devices MDS w] [netlist::size $devices MDS l] 4 [expr {$xm - 60.0}] $yn \
        {sense = ns ref =} {"" sense ref ""}
    cb::mos nfet_01v8 [netlist::size $devices MMS w] [netlist::size $devices MMS l] 4 [expr {$xm - 30.0}] $yn \
        {cmc = ns mirror =} {"" sense ref ""}
    cb::mos nfet_01v8 [netlist::size $devices MEN w] [netlist::size $devices MEN l] 1 [expr {$xm - 8.0}] $yn \
        {vss ns} {en} 0.8

    # SMALL PFETS
    # mirror pair between dummy fingers, and the enable pull-up
    set wp [expr {max([netlist::size $devices MPD w], [netlist::size $devices MEC w])}]
    set ytap_low [expr {$yn + $wn / 2.0 + 2.5}]
    set yp [expr {$ytap_low + 2.1 + $wp / 2.0}]
    cb::mos pfet_01v8 [netlist::size $devices MPD w] [netlist::size $devices MPD l] 4 [expr {$xm + 30.0}] $yp \
        {mirror = vdd cmc =} {"" mirror mirror ""}
    cb::mos pfet_01v8 [netlist::size $devices MEC w] [netlist::size $devices MEC l] 1 [expr {$xm + 60.0}] $yp \
        {vdd cmc} {en} 0.8

    # TAILS
    # dummy, A1, A2, B2, B1, dummy: each pair's tails side by side, and the
    # sense tails (ta1, tb1) and reference tails (ta2, tb2) about one centre
    set names [cb::stack $devices MTA1]
    set nf [llength $names]
    foreach prefix {MTA2 MTB1 MTB2} {
        set other [cb::stack $devices $prefix]
        if {[llength $other] != $nf} {error "$prefix differs in length from MTA1"}
        foreach key {w l} {
            if {[netlist::size $devices [lindex $other 0] $key] != [netlist::size $devices [lindex $names 0] $key]} {
                error "$prefix differs in $key from MTA1"
            }
        }
    }
    set wt [netlist::size $devices [lindex $names 0] w]
    set lt [netlist::size $devices [lindex $names 0] l]
    set half [expr {$nf / 2.0 * ($lt + 0.29)}]
    set rows {"" ta1 ta2 tb2 tb1 ""}
    set row_pitch [expr {$wt + 2.0}]
    set y_tail [expr {$yp + $wp / 2.0 + $wt / 2.0 + 2.0}]
    set xv [expr {$xm + $half}]
    set xb [expr {$xv + 0.8}]
    set drain 0
    set r 0
    foreach net $rows {
        set y [expr {$y_tail + $r * $row_pitch}]
        cb::place pfet_01v8 [list w $wt l $lt nf $nf guard 0] $xm $y
        set bar [expr {$y - $wt / 2.0 - 0.32}]
        cb::via1 $xv [expr {$y - $wt / 2.0 + 0.16}]
        if {$net eq ""} {
            cb::rect metal1 [expr {$xm - $half - 0.115}] [expr {$y - 0.2}] [expr {$xv + 0.115}] [expr {$y + 0.2}]
            cb::rect metal1 [expr {$xm - 0.1}] [expr {$bar - 0.1}] [expr {$xm + 0.1}] $y
            cb::rect metal1 [expr {$xm - $half + 0.15}] [expr {$bar - 0.115}] [expr {$xv - 0.15}] [expr {$bar + 0.115}]
        } else {
            # drains leave left of both the tails and the resistors' stubs
            set xd [expr {$xm - max($half, $res_half) - 0.8 - 0.6 * $drain}]
            cb::rect metal1 [expr {$xd - 0.13}] [expr {$y - 0.16}] [expr {$xm - $half}] [expr {$y + 0.16}]
            cb::via1 $xd $y
            cb::stub $net $xd $y
            incr drain
            cb::rect metal1 [expr {$xm - $half + 0.15}] [expr {$bar - 0.115}] [expr {$xb + 0.13}] [expr {$bar + 0.115}]
            cb::via1 $xb $bar
            if {$drain == 1} {set y_pbias $bar}
        }
        incr r
    }
    set y_top_row [expr {$y_tail + ([llength $rows] - 1) * $row_pitch}]

    # NWELL AND ITS TAPS
    cb::tap n [expr {$xm - $half - 3.0}] $ytap_low [expr {$xv + 0.5}] [expr {$ytap_low + 0.6}]
    set ytap_high [expr {$y_top_row + $wt / 2.0 + 1.5}]
    cb::tap n [expr {$xm - $half - 3.0}] $ytap_high [expr {$xv + 1.5}] [expr {$ytap_high + 0.6}]
    cb::rect nwell [expr {$xm - $half - 3.5}] [expr {$ytap_low - 0.5}] [expr {$xv + 2.0}] [expr {$ytap_high + 1.1}]
    cb::via1 $xv [expr {$ytap_low + 0.3}]
    cb::via1 $xv [expr {$ytap_high + 0.3}]
    cb::rect metal2 [expr {$xv - 0.14}] [expr {$ytap_low + 0.3}] [expr {$xv + 0.14}] [expr {$ytap_high + 0.3}]
    cb::stub vdd $xv [expr {$ytap_high + 0.3}]
    cb::rect metal2 [expr {$xb - 0.14}] $y_pbias [expr {$xb + 0.14}] [expr {$ytap_high + 0.3}]
    cb::stub pbias $xb [expr {$ytap_high + 0.3}]

    # CHANNEL
    set order {vdd pbias en vss ns mirror sense ref cmc ta1 ta2 tb1 tb2 outp outn vcm}
    set yt [expr {$ytap_high + 2.6}]
    set cb::tracks [dict create]
    foreach net $order {
        dict set cb::tracks $net $yt
        set yt [expr {$yt + $cb::pitch}]
    }
    set channel_top [expr {$yt - $cb::pitch}]

    # INPUT QUADS
    # each pair as halves on a diagonal, every half in its own well tied to
    # its source; the upper row is shifted so its stubs pass the lower row
    set wi [expr {[netlist::size $devices MA1 w] / 2.0}]
    set li [netlist::size $devices MA1 l]
    foreach name {MA2 MB1 MB2} {
        if {[netlist::size $devices $name w] != 2 * $wi || [netlist::size $devices $name l] != $li} {error "$name differs from MA1"}
    }
    set column [expr {$li + 3.5}]
    set shift 0.6
    set yq [expr {$channel_top + 3.0 + $wi / 2.0 + 1.1}]
    set row [expr {$wi + 3.7}]
    set quads {
        0 0 MA1 0 1 MA2 1 0 MA2 1 1 MA1
        0 2 MB1 0 3 MB2 1 2 MB2 1 3 MB1
    }
    foreach {r c name} $quads {
        lassign [netlist::size $devices $name nets] drain gate source
        set x [expr {$xm + ($c - 1.5) * $column + $r * $shift}]
        set y [expr {$yq + $r * $row}]
        cb::place pfet_01v8_lvt [list w $wi l $li nf 1 guard 1] $x $y
        set strip [expr {($li + 0.29) / 2.0}]
        set yv [expr {$y - $wi / 2.0 + 0.16}]
        set bar [expr {$y - $wi / 2.0 - 0.32}]
        foreach {net xs ys} [list $source [expr {$x - $strip}] $yv $drain [expr {$x + $strip}] $yv $gate $x $bar] {
            cb::via1 $xs $ys
            cb::stub $net $xs $ys
        }
        cb::rect locali [expr {$x - $li / 2.0 - 0.75}] [expr {$y - 0.2}] [expr {$x - $strip + 0.05}] [expr {$y + 0.2}]
    }

    # DEGENERATION RESISTORS
    # dummy, first half of RA, RB, second half of RA, dummy, so both
    # resistors share one centre
    set lr [netlist::size $devices RA1 l]
    if {[llength [cb::stack $devices RB]] != $count || [netlist::size $devices RB1 l] != $lr} {error "RA and RB differ"}
    if {$count % 2} {error "RA needs an even count of segments, not $count"}
    set n [expr {2 * $count + 2}]
    set y_bottom [expr {$yq + $row + $wi / 2.0 + 5.0}]
    set y_top [expr {$y_bottom + $lr}]
    cb::place res_high_po_0p35 [list w 0.35 l $lr nx $n guard 0] $xm [expr {($y_bottom + $y_top) / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        set xr($k) [expr {$xm + ($k - ($n - 1) / 2.0) * 0.83}]
    }
    set h [expr {$count / 2}]
    set a_left [list 1 $h]
    set b [list [expr {$h + 1}] [expr {$h + $count}]]
    set a_right [list [expr {$h + $count + 1}] [expr {2 * $count}]]
    set end [cb::serpentine {*}$a_left bottom $y_top $y_bottom xr]
    cb::serpentine {*}$b bottom $y_top $y_bottom xr
    cb::serpentine {*}$a_right $end $y_top $y_bottom xr
    set k [lindex $a_left 1]
    set j [lindex $a_right 0]
    if {$end eq "top"} {
        foreach x [list $xr($k) $xr($j)] {
            cb::rect metal1 [expr {$x - 0.125}] [expr {$y_top + 1.0}] [expr {$x + 0.125}] [expr {$y_top + 3.0}]
        }
        cb::rect metal1 [expr {$xr($k) - 0.125}] [expr {$y_top + 2.6}] [expr {$xr($j) + 0.125}] [expr {$y_top + 3.0}]
    } else {
        # RB's ends leave downward in metal2, so the bottom jumper is metal3
        set yj [expr {$y_bottom - 1.25}]
        foreach x [list $xr($k) $xr($j)] {
            cb::via1 $x $yj
            cb::via2 $x $yj
        }
        cb::rect metal3 [expr {$xr($k) - 0.165}] [expr {$yj - 0.165}] [expr {$xr($j) + 0.165}] [expr {$yj + 0.165}]
    }
    # dummies shorted onto the end they flank
    foreach {dummy flank} [list 0 1 [expr {$n - 1}] [expr {$n - 2}]] {
        cb::rect metal1 [expr {$xr($dummy) - 0.125}] [expr {$y_bottom - 2.0}] [expr {$xr($dummy) + 0.125}] [expr {$y_top + 2.0}]
        cb::rect metal1 [expr {min($xr($dummy), $xr($flank)) - 0.125}] [expr {$y_bottom - 1.5}] \
            [expr {max($xr($dummy), $xr($flank)) + 0.125}] [expr {$y_bottom - 1.0}]
    }
    foreach {k net} [list 1 ta1 [lindex $b 0] tb1 [lindex $b 1] tb2 [expr {$n - 2}] ta2] {
        cb::via1 $xr($k) [expr {$y_bottom - 1.25}]
        cb::stub $net $xr($k) [expr {$y_bottom - 1.25}]
    }
    set height [cb::g [expr {$y_top + 4.5}]]

    cb::route $width {outp outn vcm cmc pbias en vdd vss}
    set clashes [cb::clashes]
    foreach clash $clashes {puts "cmfb: metal2 clash $clash"}
    box values 0 0 [cb::g $width]um ${height}um
    property FIXED_BBOX [box values]
    puts "cmfb: [cb::g $width] x $height um, [llength $clashes] clashes"
    save cmfb
    return $clashes
}

# DRAW THE BIAS CELL

proc draw_bias {netlist} {
    set devices [dict get [netlist::load $netlist] devices]
    set cb::stubs {}
    cellname create bias
    load bias
    drc off
    snap internal

    set names [cb::stack $devices MB]
    set nf [llength $names]
    set w [netlist::size $devices [lindex $names 0] w]
    set l [netlist::size $devices [lindex $names 0] l]
    set lr [netlist::size $devices RS1 l]
    set width [cb::g [expr {$lr + 8.0}]]
    set xm [expr {$width / 2.0}]

    set cb::tracks [dict create vss 1.0 vdd 1.65 ibias 2.3 pbias 2.95]

    # substrate tap for the resistor's body
    cb::tap p 2.0 4.2 [expr {$width - 2.0}] 4.8
    cb::via1 [expr {$xm - $nf / 2.0 * ($l + 0.29) - 3.0}] 4.5
    cb::stub vss [expr {$xm - $nf / 2.0 * ($l + 0.29) - 3.0}] 4.5

    # DIODE STACK
    # one generator, its inner strips the stack's inner nodes
    set ytap 7.0
    set yb [expr {$ytap + 0.6 + 1.5 + $w / 2.0}]
    set strips [list ibias]
    for {set k 1} {$k < $nf} {incr k} {lappend strips ""}
    lappend strips vdd
    set gates {}
    foreach name $names {lappend gates ""}
    cb::mos pfet_01v8 $w $l $nf $xm $yb $strips $gates
    set half [expr {$nf / 2.0 * ($l + 0.29)}]
    set xg [expr {$xm - $half - 0.8}]
    set bar [expr {$yb - $w / 2.0 - 0.32}]
    cb::rect metal1 [expr {$xg - 0.13}] [expr {$bar - 0.115}] [expr {$xm + $half - 0.15}] [expr {$bar + 0.115}]
    cb::via1 $xg $bar
    cb::stub ibias $xg $bar
    cb::tap n [expr {$xm - $half - 2.0}] $ytap [expr {$xm + $half + 2.0}] [expr {$ytap + 0.6}]
    cb::via1 [expr {$xm + $half + 1.0}] [expr {$ytap + 0.3}]
    cb::stub vdd [expr {$xm + $half + 1.0}] [expr {$ytap + 0.3}]
    set ytop_well [expr {$yb + $w / 2.0 + 1.5}]
    cb::rect nwell [expr {$xm - $half - 2.5}] [expr {$ytap - 0.5}] [expr {$xm + $half + 2.5}] $ytop_well

    # SERIES RESISTOR
    # laid across the cell, ibias at its left head and pbias at its right
    set yr [expr {$ytop_well + 3.0}]
    cb::place res_high_po_0p35 [list w 0.35 l $lr nx 1 guard 0] $xm $yr 90
    foreach {net x} [list ibias [expr {$xm - $lr / 2.0 - 1.25}] pbias [expr {$xm + $lr / 2.0 + 1.25}]] {
        cb::via1 $x $yr
        cb::stub $net $x $yr
    }
    set height [cb::g [expr {$yr + 3.0}]]

    cb::route $width {ibias pbias vdd vss}
    set clashes [cb::clashes]
    foreach clash $clashes {puts "bias: metal2 clash $clash"}
    box values 0 0 [cb::g $width]um ${height}um
    property FIXED_BBOX [box values]
    puts "bias: $width x $height um, [llength $clashes] clashes"
    save bias
    return $clashes
}

# BUILD

set root [pwd]
file mkdir build/layout_cmfb build/layout
cd build/layout_cmfb
set clashes [concat [draw_cmfb $root/build/xschem/cmfb.spice] [draw_bias $root/build/xschem/bias.spice]]

# Magic 8.3 loses the RPM implant of res_high_po on every GDS write after the
# first, so every cell is saved and read back before each write.
writeall force
foreach cell {cmfb bias} {
    foreach name [cellname list allcells] {flush $name}
    load $cell
    gds write $root/build/layout/$cell
}
if {[llength $clashes]} {
    puts "metal2 clashes: [llength $clashes]"
    exit 1
}
quit -noprompt
