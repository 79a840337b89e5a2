# REFERENCE LADDER

source [file join [pwd] layout shapes.tcl]
source [file join [pwd] layout netlist.tcl]

namespace eval ladder {
    namespace import ::shape::*
    variable track_pitch 0.7   ;# met3 tracks of the end channels
    variable clearance 2.5     ;# resistor poly to diffusion of the switch and the ring
}

# GEOMETRY HELPERS

proc ladder::pin {net index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

proc ladder::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# NETLIST

# Follows the series string from vrefp and splits it at the taps. Segments with
# both ends on one net are the dummies.
proc ladder::parts {devices} {
    set segments {}
    set dummies {}
    dict for {name device} $devices {
        if {![string match res_* [dict get $device model]]} continue
        lassign [dict get $device nets] end1 end2
        if {$end1 eq $end2} {
            lappend dummies $name
        } else {
            lappend segments $name
        }
    }
    set parts {}
    set part {}
    set net vrefp
    set left $segments
    while {[llength $left] > 0} {
        set found ""
        foreach name $left {
            lassign [dict get $devices $name nets] end1 end2
            if {$end1 eq $net} {set found $name; set next $end2; break}
            if {$end2 eq $net} {set found $name; set next $end1; break}
        }
        if {$found eq ""} {error "ref_ladder: the string breaks at $net"}
        lappend part $found
        set left [lsearch -all -inline -exact -not $left $found]
        set net $next
        if {$net in {tapp tapn}} {
            lappend parts $part
            set part {}
        }
    }
    lappend parts $part
    lassign $parts top middle bottom
    set unit [llength $top]
    if {[llength $parts] != 3 || [llength $bottom] != $unit || [llength $middle] != 2 * $unit || $unit % 2} {
        error "ref_ladder: parts of [lmap part $parts {llength $part}] segments, not R, 2R, R of an even count"
    }
    return [list $parts $dummies $net]
}

# END CHANNELS
# Each connection is a met3 span over the heads it joins. Spans are packed
# onto the fewest tracks, first fit from the west.
proc ladder::assign_tracks {connections} {
    set order [lsort -real -index 1 $connections]
    set ends {}
    set result {}
    foreach connection $order {
        lassign $connection net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.8 > $x1} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        lappend result [list {*}$connection $track]
    }
    return $result
}

# DRAW THE LADDER

proc draw_ladder {netlist} {
    variable ladder::track_pitch
    variable ladder::clearance
    set parsed [netlist::load $netlist]
    set ports [dict get $parsed ports]
    set devices [dict get $parsed devices]
    lassign [ladder::parts $devices] parts dummies bottom_net
    set unit [llength [lindex $parts 0]]
    set first [lindex $parts 0 0]
    set model [dict get $devices $first model]
    set length [dict get $devices $first params l]
    foreach part $parts {
        foreach name $part {
            if {[dict get $devices $name params l] != $length || [dict get $devices $name model] ne $model} {
                error "ref_ladder: segment $name differs from $first"
            }
        }
    }
    if {[llength $dummies] != 2} {error "ref_ladder: [llength $dummies] dummies, not one at each end"}
    regexp {_(\d)p(\d+)$} $model -> whole fraction
    set width "$whole.$fraction"

    # switch at the foot of the string
    set switch ""
    dict for {name device} $devices {
        if {[string match nfet_* [dict get $device model]] && $bottom_net in [dict get $device nets]} {
            set switch $name
        }
    }
    if {$switch eq ""} {error "ref_ladder: no switch on $bottom_net"}
    lassign [dict get $devices $switch nets] drain gate source body
    set switch_w [dict get $devices $switch params w]
    set switch_l [dict get $devices $switch params l]

    cellname create ref_ladder
    load ref_ladder
    drc off
    snap internal

    # INTERDIGITATION
    # Every group of eight positions holds the parts as A B C B B C B A (A the
    # upper R, B the 2R, C the lower R), which puts each part's centroid at the
    # middle of the array. A runs west to east, B back and C east again, so each
    # tap joins neighbouring heads.
    set positions [expr {4 * $unit}]
    set slots {}
    for {set group 0} {$group < $unit / 2} {incr group} {
        lappend slots 0 1 2 1 1 2 1 0
    }
    foreach part {0 1 2} {set place($part) {}}
    for {set position 0} {$position < $positions} {incr position} {
        lappend place([lindex $slots $position]) $position
    }
    set place(1) [lreverse $place(1)]

    # RESISTOR ARRAY
    # one strip per position and a dummy at each end, heads 2.16 um long
    set strips [expr {$positions + 2}]
    box values 0 0 0 0
    set array [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nx $strips guard 0]
    ladder::place $array 0 0
    set scale [cif scale out]
    lassign [lmap value [box values] {expr {$value * $scale}}] ax1 ay1 ax2 ay2
    set pitch [expr {($ax2 - $ax1 - $width) / ($strips - 1)}]
    set head_top $ay2
    set head_bottom $ay1
    set head_middle [expr {$head_top - 1.08}]
    for {set k 0} {$k < $strips} {incr k} {
        set x($k) [expr {$ax1 + $width / 2.0 + $k * $pitch}]
    }

    # SWITCH
    # east of the array, its top level with the heads
    set xm [expr {$ax2 + $clearance + ($switch_l + 0.29) / 2.0 + 0.1}]
    set ym [expr {$head_top - $switch_w / 2.0 - 0.6}]
    set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 guard 0]
    ladder::place $nfet $xm $ym
    set half [expr {($switch_l + 0.29) / 2.0}]
    set xs [expr {$xm - $half}]
    set xd [expr {$xm + $half}]
    set ysd [expr {$ym + $switch_w / 2.0 - 0.16}]
    ladder::via1 $xs $ysd
    ladder::via1 $xd $ysd
    set yg [expr {$ym - $switch_w / 2.0 - 0.7}]
    set ytop_gate [expr {$ym + $switch_w / 2.0 + 0.16}]
    ladder::rect metal1 [expr {$xm - 0.145}] $ytop_gate [expr {$xm + 0.145}] [expr {$ytop_gate + 0.35}]
    ladder::rect metal1 [expr {$xm - 0.145}] [expr {$ym - $switch_w / 2.0 - 0.3}] [expr {$xm + 0.145}] $yg
    ladder::via1 $xm $yg

    # CONNECTIONS
    # Part p's segment i leaves its predecessor by the bottom when i is odd and
    # by the top when i is even, so both ends of a part are at the top.
    set east_edge [expr {$xd + $clearance + 1.0}]
    set west_edge [expr {$ax1 - $clearance - 1.0}]
    set top {}
    set bottom {}
    foreach part {0 1 2} {
        set list $place($part)
        for {set i 1} {$i < [llength $list]} {incr i} {
            set a $x([expr {[lindex $list [expr {$i - 1}]] + 1}])
            set b $x([expr {[lindex $list $i] + 1}])
            set span [list "p${part}_$i" [expr {min($a, $b)}] [expr {max($a, $b)}] [list $a $b]]
            if {$i % 2} {lappend bottom $span} else {lappend top $span}
        }
    }
    set heads(vrefp) [list $x([expr {[lindex $place(0) 0] + 1}])]
    set heads(tapp) [list $x([expr {[lindex $place(0) end] + 1}]) $x([expr {[lindex $place(1) 0] + 1}])]
    set heads(tapn) [list $x([expr {[lindex $place(1) end] + 1}]) $x([expr {[lindex $place(2) 0] + 1}])]
    set heads($bottom_net) [list $x([expr {[lindex $place(2) end] + 1}])]
    set reach(vrefp) $west_edge
    set reach(tapn) $west_edge
    set reach(tapp) $east_edge
    set reach($bottom_net) $xd
    foreach net [list vrefp tapp tapn $bottom_net] {
        set xs_net [concat $heads($net) [list $reach($net)]]
        lappend top [list $net [tcl::mathfunc::min {*}$xs_net] [tcl::mathfunc::max {*}$xs_net] $heads($net)]
    }
    lappend top [list $source $xs $east_edge [list]]
    set top [ladder::assign_tracks $top]
    set bottom [ladder::assign_tracks $bottom]

    # TOP CHANNEL
    set tracks_top [expr {1 + [tcl::mathfunc::max {*}[lmap span $top {lindex $span 4}]]}]
    set y0 [expr {$head_top + 1.0}]
    foreach span $top {
        lassign $span net x1 x2 stubs track
        set yt [expr {$y0 + $track * $track_pitch}]
        set ytrack($net) $yt
        foreach xh $stubs {
            ladder::via1 $xh $head_middle
            ladder::rect metal2 [expr {$xh - 0.14}] $head_middle [expr {$xh + 0.14}] $yt
            ladder::via2 $xh $yt
        }
        ladder::rect metal3 [expr {$x1 - 0.165}] [expr {$yt - 0.165}] [expr {$x2 + 0.165}] [expr {$yt + 0.165}]
    }
    foreach {xh net} [list $xs $source $xd $bottom_net] {
        ladder::rect metal2 [expr {$xh - 0.14}] $ysd [expr {$xh + 0.14}] $ytrack($net)
        ladder::via2 $xh $ytrack($net)
    }

    # BOTTOM CHANNEL
    set tracks_bottom [expr {1 + [tcl::mathfunc::max {*}[lmap span $bottom {lindex $span 4}]]}]
    set foot_middle [expr {$head_bottom + 1.08}]
    set y1 [expr {$head_bottom - 1.0}]
    foreach span $bottom {
        lassign $span net x1 x2 stubs track
        set yt [expr {$y1 - $track * $track_pitch}]
        foreach xh $stubs {
            ladder::via1 $xh $foot_middle
            ladder::rect metal2 [expr {$xh - 0.14}] $foot_middle [expr {$xh + 0.14}] $yt
            ladder::via2 $xh $yt
        }
        ladder::rect metal3 [expr {$x1 - 0.165}] [expr {$yt - 0.165}] [expr {$x2 + 0.165}] [expr {$yt + 0.165}]
    }

    # SUBSTRATE RING
    set ring_top [expr {$y0 + ($tracks_top - 1) * $track_pitch + 1.0}]
    set ring_bottom [expr {$y1 - ($tracks_bottom - 1) * $track_pitch - 1.0}]
    set ring_west [expr {$west_edge + 1.0}]
    set ring_east [expr {$east_edge - 1.0}]
    set wide 0.6
    ladder::tap p $west_edge $ring_bottom $ring_west $ring_top
    ladder::tap p $ring_east $ring_bottom $east_edge $ring_top
    ladder::tap p $west_edge [expr {$ring_bottom - $wide}] $east_edge $ring_bottom
    ladder::tap p $west_edge $ring_top $east_edge [expr {$ring_top + $wide}]

    # dummies strapped to the ring at both ends
    foreach k [list 0 [expr {$strips - 1}]] {
        ladder::rect metal1 [expr {$x($k) - 0.125}] [expr {$head_top - 0.5}] [expr {$x($k) + 0.125}] [expr {$ring_top + 0.3}]
        ladder::rect metal1 [expr {$x($k) - 0.125}] [expr {$ring_bottom - 0.3}] [expr {$x($k) + 0.125}] [expr {$head_bottom + 0.5}]
    }

    # PORTS
    # vdd has no device in the cell and is a pad for the common port order
    set index 1
    foreach port $ports {
        switch -- $port {
            vrefp - tapn {
                set yt $ytrack($port)
                ladder::pin $port $index metal3 $west_edge [expr {$yt - 0.165}] [expr {$west_edge + 0.5}] [expr {$yt + 0.165}]
            }
            tapp - vrefn {
                set yt $ytrack($port)
                ladder::pin $port $index metal3 [expr {$east_edge - 0.5}] [expr {$yt - 0.165}] $east_edge [expr {$yt + 0.165}]
            }
            en {
                ladder::rect metal2 $xm [expr {$yg - 0.16}] $east_edge [expr {$yg + 0.16}]
                ladder::pin en $index metal2 [expr {$east_edge - 0.5}] [expr {$yg - 0.16}] $east_edge [expr {$yg + 0.16}]
            }
            vdd {
                set yv [expr {$yg - 2.0}]
                ladder::pin vdd $index metal3 [expr {$east_edge - 1.0}] [expr {$yv - 0.165}] $east_edge [expr {$yv + 0.165}]
            }
            vss {
                set yv [expr {($ring_top + $ring_bottom) / 2.0}]
                ladder::pin vss $index metal1 $west_edge [expr {$yv - 0.3}] $ring_west [expr {$yv + 0.3}]
            }
            default {error "ref_ladder: no pin for port $port"}
        }
        incr index
    }

    set ring_height [expr {$ring_top + $wide - $ring_bottom + $wide}]
    puts "ref_ladder: [llength $parts] parts of $unit, $unit, [expr {2 * $unit}] segments at L = $length,\
        $tracks_top top and $tracks_bottom bottom tracks,\
        [ladder::g [expr {$east_edge - $west_edge}]] x [ladder::g $ring_height] um"
    save ref_ladder
}

# BUILD

set root [pwd]
file mkdir build/layout_ladder build/layout
cd build/layout_ladder
draw_ladder $root/build/xschem/ref_ladder.spice

# Magic 8.3 loses the RPM implant of res_high_po on every GDS write after the
# first, so the cells are saved and read back before the write.
writeall force
foreach name [cellname list allcells] {flush $name}
load ref_ladder
gds write $root/build/layout/ref_ladder
quit -noprompt
