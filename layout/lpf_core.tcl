# TRANSCONDUCTOR

source [file join [pwd] layout netlist.tcl]

namespace eval tc {
    variable flip 0
    variable width 0
    variable cells {}
    variable requests {}
    variable segments {}
    variable tracks {}
    variable track_pitch 0.65
    variable channel_y 0
    variable rails {vss vdd pbias en code0 code1 code2 code3 code4}
    variable links {eeg}   ;# run the width but stop short of the edges, joined in lpf_core
    variable link_gap 0.5
}

# GEOMETRY HELPERS

proc tc::g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc tc::X {x} {
    variable flip
    variable width
    if {$flip} {return [expr {$width - $x}]}
    return $x
}

proc tc::rect {layer x1 y1 x2 y2} {
    set x1 [X $x1]
    set x2 [X $x2]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# absolute coordinates, no mirroring
proc tc::arect {layer x1 y1 x2 y2} {
    variable flip
    set keep $flip
    set flip 0
    rect $layer $x1 $y1 $x2 $y2
    set flip $keep
}

proc tc::via1 {x y} {
    arect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    arect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    arect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tc::via2 {x y} {
    arect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    arect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    arect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tc::via3 {x y} {
    arect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    arect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    arect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICE PLACEMENT

proc tc::cell {device args} {
    variable cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return [dict get $cells $key]
}

proc tc::place {device params xc yc {orient ""}} {
    variable flip
    set name [cell $device {*}$params]
    box values 0 0 0 0
    if {$flip && $orient eq "mirror"} {
        getcell $name h child 0 0 parent [g [X $xc]]um [g $yc]um
    } else {
        getcell $name child 0 0 parent [g [X $xc]]um [g $yc]um
    }
}

# Every terminal reaches its net's channel track by one vertical metal2 stub.
proc tc::stub {net x y {endvia via1}} {
    variable requests
    lappend requests [list $net [g $x] [g $y] $endvia]
}

proc tc::segment {net x y1 y2} {
    variable segments
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend segments [list $net $x $y1 $y2]
    arect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# a MOS of nf fingers, strips named left to right, gate reached from its lower bar
proc tc::mos_stubs {w l nf yc strips gate gate_offset} {
    set pitch [expr {$l + 0.29}]
    set stubs {}
    set k 0
    foreach net $strips {
        if {$net ne ""} {
            lappend stubs [list $net [expr {($k - $nf / 2.0) * $pitch}] [expr {$yc - $w / 2.0 + 0.16}]]
        }
        incr k
    }
    if {$gate ne ""} {
        lappend stubs [list $gate $gate_offset [expr {$yc - $w / 2.0 - 0.3125}]]
    }
    return $stubs
}

proc tc::mos {device w l nf xc yc strips gate gate_offset} {
    place $device [list w $w l $l nf $nf guard 0] $xc $yc
    set pitch [expr {$l + 0.29}]
    foreach stub [mos_stubs $w $l $nf $yc $strips $gate $gate_offset] {
        lassign $stub net dx y
        via1 [X [expr {$xc + $dx}]] $y
        stub $net [X [expr {$xc + $dx}]] $y none
    }
    if {$gate ne ""} {
        set left [expr {$xc - $nf / 2.0 * $pitch + 0.3}]
        set right [expr {$xc + $nf / 2.0 * $pitch - 0.3}]
        set xg [expr {$xc + $gate_offset}]
        set x1 [expr {min($left, $xg - 0.13)}]
        set x2 [expr {max($right, $xg + 0.13)}]
        rect metal1 $x1 [expr {$yc - $w / 2.0 - 0.39}] $x2 [expr {$yc - $w / 2.0 - 0.235}]
    }
}

proc tc::extent {net y} {
    variable tracks
    set yt [dict get $tracks $net]
    return [list [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# 1 when stubs given as {net x y} in absolute x keep metal2 spacing to every stub placed
proc tc::clear {stubs} {
    variable requests
    foreach new $stubs {
        lassign $new net x y
        lassign [extent $net $y] y1 y2
        foreach old $requests {
            lassign $old onet ox oy
            if {abs($ox - $x) >= 0.45 || ($onet eq $net && abs($ox - $x) < 0.01)} continue
            lassign [extent $onet $oy] o1 o2
            if {$o1 > $y2 + 0.5 || $o2 < $y1 - 0.5} continue
            return 0
        }
    }
    return 1
}

proc tc::apart {stubs} {
    foreach a $stubs {
        foreach b $stubs {
            set dx [expr {abs([lindex $a 1] - [lindex $b 1])}]
            if {$dx > 0.01 && $dx < 0.45} {return 0}
        }
    }
    return 1
}

proc tc::other {net} {
    if {$net eq "pbias"} {return $net}
    return [string map {p n} $net]
}

# first x from start (p frame) where a device's stubs, and its mirror's, are clear
proc tc::fit {start stubs {mirrored 1} {steps 400}} {
    variable width
    for {set step 0} {$step < $steps} {incr step} {
        set x [expr {$start + 0.05 * $step}]
        set all {}
        foreach stub $stubs {
            lassign $stub net dx y
            lappend all [list $net [expr {$x + $dx}] $y]
            if {$mirrored} {
                lappend all [list [other $net] [expr {$width - $x - $dx}] $y]
            }
        }
        if {[clear $all] && [apart $all]} {return $x}
    }
    error "transconductor: no room for stubs near x $start"
}

# TAPS

proc tc::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}

proc tc::ring {kind x1 y1 x2 y2 {wide 0.6}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $wide}]
    tap $kind $x1 [expr {$y2 - $wide}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $wide}] $y2
    tap $kind [expr {$x2 - $wide}] $y1 $x2 $y2
}

# NETLIST

# NMOS UNIT ARRAYS

# Columns of one side. A diode part fills each column top and leaves upward,
# over one group of leg, fixed or spare units that leaves downward. The two
# diodes take half the columns each with the same unit count beneath, so
# their units lie at the same heights.
proc tc::plan_columns {counts rows} {
    set diode [dict get $counts diode]
    if {[dict get $counts eeg] != $diode} {error "transconductor: the EEG diode differs from the first"}
    set fixed [dict get $counts fixed]
    set total [expr {2 * $diode + $fixed}]
    set legs {}
    foreach bit {4 3 2 1 0} {
        set n [dict get $counts leg$bit]
        incr total $n
        if {$n > 0} {lappend legs [list leg$bit $n]}
    }
    set half [expr {($total + 2 * $rows - 1) / (2 * $rows)}]
    set spare [expr {2 * $half * $rows - $total}]
    set need [dict create diode [expr {$half * $rows - $diode}] eeg [expr {$half * $rows - $diode}]]
    set free [dict create diode $half eeg $half]
    set below [dict create diode {} eeg {}]

    # Legs go, largest first, where the room left a column is largest, and a
    # column stays free for the fixed units. A single unit under the EEG diode
    # would have no gate band, since the band is cut between the two gates.
    foreach leg $legs {
        lassign $leg kind n
        set best ""
        foreach side {diode eeg} {
            set left [dict get $free $side]
            if {$left < 2 || $n > [dict get $need $side] || $n > $rows - 2 || ($side eq "eeg" && $n < 2)} continue
            set room [expr {double([dict get $need $side]) / $left}]
            if {$best eq "" || $room > $best_room} {
                set best $side
                set best_room $room
            }
        }
        if {$best eq ""} {error "transconductor: no column for $kind in $rows rows"}
        dict lappend below $best $leg
        dict incr need $best -$n
        dict incr free $best -1
    }

    # spare slots, one group of dummies in a column of its own
    if {$spare == 1} {error "transconductor: one spare unit in $rows rows"}
    if {$spare > 0} {
        set best ""
        foreach side {diode eeg} {
            set left [dict get $free $side]
            set rest [expr {[dict get $need $side] - $spare}]
            if {$left < 1 || $rest < 0 || ($left == 1 && $rest > 0) || $spare > $rows - 2} continue
            if {$best eq "" || $left > [dict get $free $best]} {set best $side}
        }
        if {$best eq ""} {error "transconductor: no column for $spare spare units in $rows rows"}
        dict lappend below $best [list spare $spare]
        dict incr need $best -$spare
        dict incr free $best -1
    }

    # fixed units shared evenly over the columns left
    set groups [dict create]
    foreach side {diode eeg} {
        set left [dict get $free $side]
        set rest [dict get $need $side]
        set columns {}
        foreach group [dict get $below $side] {
            lassign $group kind n
            lappend columns [list $side [expr {$rows - $n}] $kind $n]
        }
        for {set k 0} {$k < $left} {incr k} {
            set n [expr {$rest / $left + ($k < $rest % $left)}]
            if {$n > $rows - 2 || ($n == 1 && $side eq "eeg")} {
                error "transconductor: $rest fixed units do not fit under the $side diode in $rows rows"
            }
            lappend columns [expr {$n > 0 ? [list $side [expr {$rows - $n}] fixed $n] : [list $side $rows {} 0]}]
            incr fixed -$n
        }
        if {$left == 0 && $rest > 0} {error "transconductor: no column for fixed units in $rows rows"}
        dict set groups $side $columns
    }
    if {$fixed != 0} {error "transconductor: fixed units left over in $rows rows"}

    # Diodes alternate in pairs (A B B A A B ...). Each diode's columns take
    # the order whose centroid lies nearest the middle of the side.
    set slots [dict create diode {} eeg {}]
    for {set k 0} {$k < 2 * $half} {incr k} {
        dict lappend slots [expr {(($k + 1) / 2) % 2 ? "eeg" : "diode"}] $k
    }
    set centre [expr {$half - 0.5}]
    foreach side {diode eeg} {
        set best ""
        foreach order [permutations [dict get $groups $side]] {
            set moment 0.0
            set units 0
            foreach column $order slot [dict get $slots $side] {
                set moment [expr {$moment + [lindex $column 1] * ($slot - $centre)}]
                incr units [lindex $column 1]
            }
            set miss [expr {abs($moment / $units)}]
            if {$best eq "" || $miss < $best - 1e-9} {
                set best $miss
                set chosen $order
            }
        }
        foreach column $chosen slot [dict get $slots $side] {set place($slot) $column}
    }
    set order {}
    for {set k 0} {$k < 2 * $half} {incr k} {lappend order $place($k)}
    return [list $spare $order]
}

# every order of up to six columns; a longer list keeps the order given
proc tc::permutations {items} {
    if {[llength $items] > 6} {return [list $items]}
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    for {set k 0} {$k < [llength $items]} {incr k} {
        foreach rest [permutations [lreplace $items $k $k]] {
            lappend result [concat [list [lindex $items $k]] $rest]
        }
    }
    return $result
}

proc tc::nmos_array {columns rows wu lu x0 y0 nets} {
    set px [expr {$lu + 1.0}]
    set py [expr {$wu + 1.2}]
    set half [expr {($lu + 0.29) / 2.0}]
    set all [concat [list dummy] $columns [list dummy]]
    set ncol [llength $all]
    set xa [expr {$x0 + 1.4 + $lu / 2.0 + 0.29}]
    set ya [expr {$y0 + 1.4 + $wu / 2.0 + 0.44}]
    set ylist {}
    set taps {}
    set y $ya
    for {set r 0} {$r < $rows} {incr r} {
        lappend ylist $y
        set y [expr {$y + $py}]
        # substrate tap rows keep every unit within the latch-up distance
        if {$r % 6 == 5 && $r < $rows - 1} {
            lappend taps [expr {$y - $py / 2.0 + 0.7}]
            set y [expr {$y + 1.4}]
        }
    }
    set ytop [lindex $ylist end]

    # guard ring
    set rx1 $x0
    set ry1 $y0
    set rx2 [expr {$xa + ($ncol - 1) * $px + $lu / 2.0 + 0.29 + 1.4}]
    set ry2 [expr {$ytop + $wu / 2.0 + 0.44 + 0.8}]
    ring p $rx1 $ry1 $rx2 $ry2
    set yring [expr {$y0 + 0.3}]
    foreach y $taps {
        rect psubdiff [expr {$rx1 + 0.3}] [expr {$y - 0.25}] [expr {$rx2 - 0.3}] [expr {$y + 0.25}]
        # contacts stop short of the ring's own, whose cuts may fall level with them
        rect psubdiffcont [expr {$rx1 + 0.7}] [expr {$y - 0.085}] [expr {$rx2 - 0.7}] [expr {$y + 0.085}]
        rect locali [expr {$rx1 + 0.3}] [expr {$y - 0.25}] [expr {$rx2 - 0.3}] [expr {$y + 0.25}]
    }

    for {set c 0} {$c < $ncol} {incr c} {
        set xc [expr {$xa + $c * $px}]
        foreach y $ylist {
            place nfet_01v8 [list w $wu l $lu nf 1 guard 0] $xc $y
        }
    }

    # gate of each unit: the first diode, the EEG diode or vss
    for {set c 0} {$c < $ncol} {incr c} {
        set column [lindex $all $c]
        for {set r 0} {$r < $rows} {incr r} {
            if {$column eq "dummy"} {
                set gate($c,$r) vss
                continue
            }
            lassign $column top ntop bottom nbottom
            set kind [expr {$r < $nbottom ? $bottom : $top}]
            set gate($c,$r) [expr {$kind eq "eeg" ? "eeg" : $kind eq "spare" ? "vss" : "diode"}]
        }
    }

    # Gate bands between rows run across the neighbours that share the gate,
    # and stop where the gate changes.
    for {set r 0} {$r < $rows - 1} {incr r} {
        set yb1 [expr {[lindex $ylist $r] + $wu / 2.0 + 0.16}]
        set yb2 [expr {[lindex $ylist [expr {$r + 1}]] - $wu / 2.0 - 0.16}]
        set first 0
        for {set c 0} {$c <= $ncol} {incr c} {
            set key ""
            if {$c < $ncol && $gate($c,$r) eq $gate($c,[expr {$r + 1}])} {set key $gate($c,$r)}
            if {$c > $first && ($c == $ncol || $key ne $run)} {
                if {$run ne ""} {
                    rect metal1 [expr {$xa + $first * $px - $half - 0.13}] $yb1 \
                        [expr {$xa + ($c - 1) * $px + $half + 0.13}] $yb2
                }
                set first $c
            }
            if {$c == $first} {set run $key}
        }
    }

    set bands {}
    for {set r 0} {$r < $rows - 1} {incr r} {
        lappend bands [expr {([lindex $ylist $r] + [lindex $ylist [expr {$r + 1}]]) / 2.0}]
    }

    set downs {}
    for {set c 0} {$c < $ncol} {incr c} {
        set xc [expr {$xa + $c * $px}]
        set xs [X [expr {$xc - $half}]]
        set xd [X [expr {$xc + $half}]]
        set column [lindex $all $c]
        if {$column eq "dummy"} {
            foreach x [list $xs $xd] {
                foreach y [concat $ylist $bands] {via1 $x $y}
                via1 $x $yring
                segment vss $x $yring $ytop
            }
            continue
        }
        lassign $column top ntop bottom nbottom
        set lower [lrange $ylist 0 [expr {$nbottom - 1}]]
        set upper [lrange $ylist $nbottom end]
        set sources $ylist

        # spare units are dummies strapped down to the ring
        if {$bottom eq "spare"} {
            set ylast [lindex $lower end]
            foreach x [list $xs $xd] {
                foreach y $lower {via1 $x $y}
                foreach y $bands {if {$y < $ylast} {via1 $x $y}}
                via1 $x $yring
                segment vss $x $yring $ylast
            }
            set sources $upper
        }
        foreach y $sources {via1 $xs $y}
        stub [dict get $nets ns] $xs [lindex $sources 0] none

        set net [dict get $nets $top]
        foreach y $upper {via1 $xd $y}
        foreach y $bands {if {$y > [lindex $upper 0]} {via1 $xd $y}}
        stub $net $xd [lindex $upper 0] none
        if {$nbottom > 0 && $bottom ne "spare"} {
            foreach y $lower {via1 $xd $y}
            lappend downs [list $bottom $xd [lindex $lower end]]
        }
    }
    return [list $rx2 $ry2 $downs]
}

# CHANNEL ROUTING

proc tc::assign_tracks {order} {
    variable channel_y
    variable track_pitch
    variable tracks {}
    set index 0
    foreach net $order {
        dict set tracks $net [expr {$channel_y + $index * $track_pitch}]
        incr index
    }
    return [expr {$channel_y + $index * $track_pitch}]
}

proc tc::route {} {
    variable requests
    variable tracks
    variable width
    variable rails
    variable links
    variable link_gap
    set extent [dict create]
    foreach request $requests {
        lassign $request net x y endvia
        set yt [dict get $tracks $net]
        switch $endvia {
            via1 {via1 $x $y}
            via2 {via2 $x $y}
        }
        segment $net $x $y $yt
        via2 $x $yt
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] x1 x2
            dict set extent $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    dict for {net yt} $tracks {
        if {[lsearch -exact $rails $net] >= 0} {
            arect metal3 0 [expr {$yt - 0.165}] $width [expr {$yt + 0.165}]
        } elseif {[lsearch -exact $links $net] >= 0} {
            arect metal3 $link_gap [expr {$yt - 0.165}] [expr {$width - $link_gap}] [expr {$yt + 0.165}]
        } elseif {[dict exists $extent $net]} {
            # two stubs at one x still make a track long enough for the metal3 area rule
            lassign [dict get $extent $net] x1 x2
            set x2 [expr {max($x2, $x1 + 0.45)}]
            arect metal3 [expr {$x1 - 0.165}] [expr {$yt - 0.165}] [expr {$x2 + 0.165}] [expr {$yt + 0.165}]
        }
    }
}

# Stubs of different nets closer than metal2 spacing are design errors here.
proc tc::check_segments {} {
    variable segments
    set sorted [lsort -real -index 1 $segments]
    set count [llength $sorted]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] other xo yo1 yo2
            if {$xo - $x >= 0.42} break
            if {$net eq $other && $xo - $x < 0.01} continue
            if {$yo1 > $y2 + 0.5 || $yo2 < $y1 - 0.5} continue
            lappend clashes [list $net $other [g $x] [g $xo] [g [expr {max($y1, $yo1)}]]]
        }
    }
    return $clashes
}

proc tc::pin {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    port make
}

# a small MOS pair, p side at x and its n twin mirrored, placed where its stubs fit
proc tc::mos_pair {devices names start yc strips gate gate_offset {device nfet_01v8}} {
    variable flip
    lassign $names pname nname
    set w [netlist::size $devices $pname w]
    set l [netlist::size $devices $pname l]
    set stubs [mos_stubs $w $l 1 $yc $strips $gate $gate_offset]
    set x [fit $start $stubs]
    foreach side {p n} name [list $pname $nname] {
        set flip [expr {$side eq "n"}]
        set nets $strips
        set g $gate
        if {$flip} {
            set nets {}
            foreach net $strips {lappend nets [other $net]}
            set g [other $gate]
        }
        mos $device [netlist::size $devices $name w] [netlist::size $devices $name l] 1 $x $yc $nets $g $gate_offset
    }
    set flip 0
    return [expr {$x + ($l + 0.29) / 2.0 + $gate_offset + 1.0}]
}

proc tc::mos_single {devices name start yc strips gate gate_offset {device nfet_01v8} {fingers 1}} {
    set w [expr {[netlist::size $devices $name w] / $fingers}]
    set l [netlist::size $devices $name l]
    set stubs [mos_stubs $w $l $fingers $yc $strips $gate $gate_offset]
    set x [fit $start $stubs 0]
    mos $device $w $l $fingers $x $yc $strips $gate $gate_offset
    return [expr {$x + $fingers * ($l + 0.29) / 2.0 + max($gate_offset, 0) + 1.0}]
}

# DRAW THE TRANSCONDUCTOR

# one row of series pfet stacks, p and n devices alternating and mirrored,
# with the shared gate bar below them
proc tc::stack_row {xm count pitch w l y first inner gate overhang gate_offset} {
    variable flip
    set half [expr {$count - 0.5}]
    set stubs {}
    for {set k 1} {$k <= $count} {incr k} {
        set dx [expr {(2 * ($k - 1) - $half) * $pitch}]
        set drain [expr {$k == 1 ? "${first}p" : "${inner}p_[expr {$k - 1}]"}]
        set source [expr {$k == $count ? "vdd" : "${inner}p_$k"}]
        foreach stub [mos_stubs $w $l 1 $y [list $drain $source] "" 0] {
            lassign $stub net sx sy
            lappend stubs [list $net [expr {$dx + $sx}] $sy]
        }
    }
    set shift [expr {[fit [expr {$xm - 0.9}] $stubs 1 36] - $xm}]
    for {set k 1} {$k <= $count} {incr k} {
        set x [expr {$xm + $shift + (2 * ($k - 1) - $half) * $pitch}]
        foreach side {p n} {
            set flip [expr {$side eq "n"}]
            set drain [expr {$k == 1 ? "$first$side" : "$inner${side}_[expr {$k - 1}]"}]
            set source [expr {$k == $count ? "vdd" : "$inner${side}_$k"}]
            mos pfet_01v8 $w $l 1 $x $y [list $drain $source] "" 0
        }
    }
    set flip 0
    set ybar [expr {$y - $w / 2.0}]
    rect metal1 [expr {$xm - $half * $pitch - $overhang}] [expr {$ybar - 0.39}] [expr {$xm + $half * $pitch + $overhang}] [expr {$ybar - 0.235}]
    set xg [fit [expr {$xm + $gate_offset}] [list [list $gate 0 [expr {$ybar - 0.3125}]]] 0]
    via1 $xg [expr {$ybar - 0.3125}]
    stub $gate $xg [expr {$ybar - 0.3125}] none
}

proc draw_transconductor {netlist} {
    set devices [dict get [netlist::load $netlist] devices]
    set tc::requests {}
    set tc::segments {}
    set tc::flip 0
    cellname create transconductor
    load transconductor
    drc off
    snap internal

    # unit counts from the leg widths
    set wu [netlist::size $devices MLP0 w]
    set lu [netlist::size $devices MLP0 l]
    set diode 0.0
    foreach name {MDP1 MDP2 MDP3 MDP4} {set diode [expr {$diode + [netlist::size $devices $name w]}]}
    set eeg 0.0
    foreach name {MDEP1 MDEP2 MDEP3 MDEP4} {set eeg [expr {$eeg + [netlist::size $devices $name w]}]}
    set counts [dict create diode [expr {round($diode / $wu)}] eeg [expr {round($eeg / $wu)}] \
        fixed [expr {round([netlist::size $devices MFP w] / $wu)}]]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set counts leg$bit [expr {round([netlist::size $devices MLP$bit w] / $wu)}]
    }

    # The fewest spare units, then the tallest columns: lpf_core sets four
    # transconductors side by side beside C1, which is the taller.
    set rows 0
    for {set r 40} {$r >= 12} {incr r -1} {
        if {[catch {tc::plan_columns $counts $r} plan]} continue
        if {$rows == 0 || [lindex $plan 0] < $spare} {
            set rows $r
            lassign $plan spare columns
        }
    }
    if {$rows == 0} {error "transconductor: no column plan for $counts"}

    # NMOS ARRAYS
    # Legs and fixed units leave the arrays downward to tracks of their own
    # below them and rise at the outer edges.
    set bottom [dict create leg0 0 leg1 1 leg2 2 leg3 3 leg4 4 fixed 5]
    set x0 5.5
    set y0 [expr {2.0 + [dict size $bottom] * $tc::track_pitch + 0.8}]
    set px [expr {$lu + 1.0}]
    set ncol [expr {[llength $columns] + 2}]
    set ring_right [expr {$x0 + 1.4 + $lu + 0.58 + ($ncol - 1) * $px + 1.4}]

    # the output stacks of row 3 set the least width, the arrays the rest
    set stack_pitch 23.0
    set stack_overhang 11.0
    set least [expr {2.0 * (7.5 * $stack_pitch + $stack_overhang + 7.0)}]
    set tc::width [tc::g [expr {max(2.0 * ($ring_right + 1.0), $least)}]]
    set xm [expr {$tc::width / 2.0}]
    foreach side {p n} {
        set tc::flip [expr {$side eq "n"}]
        set nets [dict create ns ns diode d$side eeg d${side}e fixed sum$side]
        for {set bit 0} {$bit < 5} {incr bit} {dict set nets leg$bit leg$side$bit}
        lassign [tc::nmos_array $columns $rows $wu $lu $x0 $y0 $nets] rx ry downs
        foreach down $downs {
            lassign $down kind x ytop
            set net [dict get $nets $kind]
            set index [dict get $bottom $kind]
            set yb [expr {2.0 + $index * $tc::track_pitch}]
            tc::segment $net $x $yb $ytop
            tc::via2 $x $yb
            set xr [tc::X [expr {2.0 + 0.5 * $index}]]
            tc::arect metal3 [expr {min($x, $xr) - 0.165}] [expr {$yb - 0.165}] [expr {max($x, $xr) + 0.165}] [expr {$yb + 0.165}]
            tc::stub $net $xr $yb via2
        }
        tc::stub vss [tc::X [expr {$x0 + 0.3}]] [expr {$ry - 0.3}] via1
    }
    set tc::flip 0

    # CHANNEL
    set order {ns dp dn dpe dne sump sumn vss legp0 legp1 legp2 legp3 legp4 legn0 legn1 legn2 legn3 legn4
        vdd pbias en eeg code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4
        vcas vcasb csp csn outp outn cmc sp sn inp inn rdm mtp_1 mtp_2 mtn_1 mtn_2}
    for {set k 1} {$k < 8} {incr k} {lappend order mop_$k mon_$k}
    set tc::channel_y [expr {$ry + 1.5}]
    set yend [tc::assign_tracks $order]
    set yu [expr {$yend + 1.5}]

    # ROW HEIGHTS
    set y1 [expr {$yu + 4.0}]
    set ywell [expr {$yu + 7.3}]
    set y2 [expr {$yu + 11.3}]
    set y3 [expr {$y2 + 4.5}]
    set wo [netlist::size $devices MOP1 w]
    set lo [netlist::size $devices MOP1 l]
    set wt [netlist::size $devices MTP1 w]
    set lt [netlist::size $devices MTP1 l]
    set y4 [expr {$y3 + $wo / 2.0 + 2.0 + $wt / 2.0 + 0.5}]
    set ytop_well [expr {$y4 + $wt / 2.0 + 2.0}]
    set y5 [expr {$ytop_well + 2.0 + 16.6}]
    set wi [expr {[netlist::size $devices MIP w] / 2.0}]
    set li [netlist::size $devices MIP l]
    # resistor halves, segment for segment as in the schematic
    set count [llength [dict keys $devices RD*]]
    if {$count < 2 || $count % 2} {error "degeneration resistor needs an even count of segments, not $count"}
    set nseg [expr {$count / 2}]
    set lseg [netlist::size $devices RD1 l]
    set ytop [tc::g [expr {$y5 + max($lseg / 2.0 + 2.2, 13.8) + 1.5}]]

    # ROW 5: input quad, resistor halves, Miller capacitors
    foreach {q nets} [list 0 {sp dp inp} 1 {sn dn inn}] {
        lassign $nets source drain gate
        foreach flip {0 1} {
            set tc::flip $flip
            set xq [expr {$xm + ($q - 1.5) * 6.0}]
            tc::place pfet_01v8_lvt [list w $wi l $li nf 1 guard 1] $xq $y5
            set half [expr {($li + 0.29) / 2.0}]
            tc::via1 [tc::X [expr {$xq - $half}]] [expr {$y5 - $wi / 2.0 + 0.16}]
            tc::stub $source [tc::X [expr {$xq - $half}]] [expr {$y5 - $wi / 2.0 + 0.16}] none
            tc::via1 [tc::X [expr {$xq + $half}]] [expr {$y5 - $wi / 2.0 + 0.16}]
            tc::stub $drain [tc::X [expr {$xq + $half}]] [expr {$y5 - $wi / 2.0 + 0.16}] none
            set ybar [expr {$y5 - $wi / 2.0 - 0.3125}]
            tc::via1 [tc::X $xq] $ybar
            tc::stub $gate [tc::X $xq] $ybar none
            # source tied to its own well ring
            tc::rect locali [expr {$xq - $li / 2.0 - 0.29 - 0.46}] [expr {$y5 - 0.3}] [expr {$xq - $half + 0.05}] [expr {$y5 + 0.3}]
        }
    }
    foreach side {p n} {
        set tc::flip [expr {$side eq "n"}]
        set n [expr {$nseg + 2}]
        set xr [expr {$xm - 16.0 - $n * 0.83 / 2.0}]
        tc::place res_high_po_0p35 [list w 0.35 l $lseg nx $n guard 0] $xr $y5
        set top [expr {$y5 + $lseg / 2.0}]
        set bottom [expr {$y5 - $lseg / 2.0}]
        for {set k 0} {$k < $n} {incr k} {
            set xs($k) [expr {$xr + ($k - ($n - 1) / 2.0) * 0.83}]
        }
        for {set k 1} {$k < $nseg} {incr k} {
            set j [expr {$k + 1}]
            if {$k % 2} {
                tc::rect metal1 [expr {$xs($k) - 0.125}] [expr {$top + 1.0}] [expr {$xs($j) + 0.125}] [expr {$top + 1.5}]
            } else {
                tc::rect metal1 [expr {$xs($k) - 0.125}] [expr {$bottom - 1.5}] [expr {$xs($j) + 0.125}] [expr {$bottom - 1.0}]
            }
        }
        # dummies shorted onto the end they flank
        foreach {dummy end} [list 0 1 [expr {$n - 1}] $nseg] {
            tc::rect metal1 [expr {$xs($dummy) - 0.125}] [expr {$bottom - 2.0}] [expr {$xs($dummy) + 0.125}] [expr {$top + 2.0}]
            tc::rect metal1 [expr {min($xs($dummy), $xs($end)) - 0.125}] [expr {$bottom - 1.5}] [expr {max($xs($dummy), $xs($end)) + 0.125}] [expr {$bottom - 1.0}]
        }
        tc::via1 [tc::X $xs(1)] [expr {$bottom - 1.25}]
        tc::stub s$side [tc::X $xs(1)] [expr {$bottom - 1.25}] none
        tc::via1 [tc::X $xs($nseg)] [expr {$bottom - 1.25}]
        tc::stub rdm [tc::X $xs($nseg)] [expr {$bottom - 1.25}] none

        set xc [expr {$xr - $n * 0.83 / 2.0 - 4.0 - 14.5}]
        tc::place cap_mim_m3_1 [list w 27 l 27] $xc $y5 mirror
        tc::via2 [tc::X [expr {$xc + 13.6}]] [expr {$y5 - 13.4}]
        tc::stub cmc [tc::X [expr {$xc + 13.6}]] [expr {$y5 - 13.4}] none
        tc::rect metal4 [expr {$xc - 12.0}] [expr {$y5 - 16.4}] [expr {$xc - 11.0}] [expr {$y5 - 13.2}]
        tc::via3 [tc::X [expr {$xc - 11.5}]] [expr {$y5 - 15.8}]
        tc::rect metal3 [expr {$xc - 11.72}] [expr {$y5 - 16.6}] [expr {$xc - 11.28}] [expr {$y5 - 15.58}]
        tc::via2 [tc::X [expr {$xc - 11.5}]] [expr {$y5 - 16.35}]
        tc::stub out$side [tc::X [expr {$xc - 11.5}]] [expr {$y5 - 16.35}] none
    }
    set tc::flip 0

    # TOP PINS
    set xin [tc::fit [expr {$xm - 14.5}] [list [list inp 0 $ytop]]]
    set xout [tc::fit [expr {$xm - 110.0}] [list [list outp 0 $ytop]]]
    set xcmc [tc::fit [expr {$xm - 0.5}] [list [list cmc 0 $ytop]] 0]
    foreach {net x} [list inp $xin inn [expr {$tc::width - $xin}] \
            outp $xout outn [expr {$tc::width - $xout}] cmc $xcmc] {
        tc::stub $net $x $ytop none
        tc::pin $net metal2 $x [expr {$ytop - 0.2}]
    }

    # ROW 4: split tails, p and n alternating
    tc::stack_row $xm 3 28.0 $wt $lt $y4 s mt pbias 10.5 [expr {-2.5 * 28.0 - 5.0}]

    # ROW 3: output source stacks, p and n alternating
    tc::stack_row $xm 8 $stack_pitch $wo $lo $y3 cs mo cmc $stack_overhang -5.0

    # ROW 2: cascode bias stack, lvt cascodes, code inverters
    set strips [list vcas]
    for {set k 1} {$k < 8} {incr k} {lappend strips ""}
    lappend strips vdd
    set lg [netlist::size $devices MGP1 l]
    set stubs [tc::mos_stubs [netlist::size $devices MGP1 w] $lg 8 $y2 $strips pbias [expr {($lg + 0.29) * 1.5}]]
    set x [tc::fit $xm $stubs 0]
    tc::mos pfet_01v8 [netlist::size $devices MGP1 w] $lg 8 $x $y2 $strips pbias [expr {($lg + 0.29) * 1.5}]
    set cursor 8.0
    set cursor [tc::mos_pair $devices {MKP MKN} $cursor $y2 {csp outp} pbias 1.3 pfet_01v8_lvt]
    for {set bit 0} {$bit < 5} {incr bit} {
        set cursor [tc::mos_single $devices MIVP$bit $cursor $y2 [list vdd codeb$bit] code$bit 1.0 pfet_01v8]
    }
    set cursor [tc::mos_single $devices MEC $cursor $y2 {vdd cmc} en 1.0 pfet_01v8]
    tc::tap n 6.0 [expr {$yu + 7.6}] [expr {$tc::width - 6.0}] [expr {$yu + 8.2}]
    set x [tc::fit 6.5 [list [list vdd 0 [expr {$yu + 7.9}]]] 0]
    tc::via1 $x [expr {$yu + 7.9}]
    tc::stub vdd $x [expr {$yu + 7.9}] none
    tc::rect nwell 5.5 $ywell [expr {$tc::width - 5.5}] $ytop_well
    tc::tap n 6.0 [expr {$ytop_well - 1.0}] [expr {$tc::width - 6.0}] [expr {$ytop_well - 0.4}]

    # ROW 1: small nfets on substrate
    set cursor 8.0
    for {set bit 0} {$bit < 5} {incr bit} {
        set cursor [tc::mos_pair $devices [list MXP$bit MXN$bit] $cursor $y1 [list vdd legp$bit] codeb$bit 1.0]
        set cursor [tc::mos_pair $devices [list MSP$bit MSN$bit] $cursor $y1 [list legp$bit sump] code$bit 1.0]
    }
    set cursor [tc::mos_pair $devices {MCP MCN} $cursor $y1 {sump outp} vcas 1.3]
    set cursor [tc::mos_pair $devices {MWP MWN} $cursor $y1 {dp dpe} eeg 1.0]
    set cursor [expr {$xm - 18.0}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set cursor [tc::mos_single $devices MIVN$bit $cursor $y1 [list vss codeb$bit] code$bit 1.0]
    }
    set cursor [tc::mos_single $devices MGA $cursor $y1 {vcasb vcas} vcas 1.4]
    set cursor [tc::mos_single $devices MGB [expr {$cursor + 2.7}] $y1 {ns vcasb ns vcasb ns} vcasb 3.3 nfet_01v8 4]
    set cursor [tc::mos_single $devices MEN $cursor $y1 {vss ns} en 1.0]
    tc::tap p 6.0 $yu [expr {$tc::width - 6.0}] [expr {$yu + 0.6}]
    set x [tc::fit 6.3 [list [list vss 0 [expr {$yu + 0.3}]]] 0]
    tc::via1 $x [expr {$yu + 0.3}]
    tc::stub vss $x [expr {$yu + 0.3}] none

    tc::route
    foreach net $tc::rails {
        set yt [dict get $tc::tracks $net]
        tc::pin $net metal3 0.2 $yt
        tc::pin $net metal3 [expr {$tc::width - 0.2}] $yt
    }
    foreach net $tc::links {
        set yt [dict get $tc::tracks $net]
        tc::pin $net metal3 [expr {$tc::link_gap + 0.2}] $yt
        tc::pin $net metal3 [expr {$tc::width - $tc::link_gap - 0.2}] $yt
    }
    set clashes [tc::check_segments]
    foreach clash $clashes {puts "transconductor: metal2 clash $clash"}

    box values 0 0 [tc::g $tc::width]um ${ytop}um
    property FIXED_BBOX [box values]
    puts "transconductor: [tc::g $tc::width] x $ytop um, $rows rows, [llength $clashes] clashes"
    save transconductor
    return $clashes
}

# CAPACITOR ARRAYS

# spacings in um
set capacitor_gap_x 1.4        ;# plate to plate in a row, for capm.11
set capacitor_gap_y 3.4        ;# row gap holding one channel
set capacitor_band3_inset 1.2  ;# channel met3 to a plate, for capm.11
set capacitor_band4_inset 0.4  ;# channel met4 to a plate
set capacitor_trunk_a 1.2      ;# met3, narrower than b to even out the substrate load
set capacitor_trunk_b 2.0      ;# met4
set capacitor_space 0.6
set capacitor_west_space 3.0   ;# dummy column to the a trunk, to limit a to vss coupling

# The top plate is contacted through a centred column of this share of its
# width. Magic counts met4 over the bottom plate as met3 to met4 overlap,
# although the capm plate shields it, which adds about 12 fF a unit at full cover.
set capacitor_cover 20

# Coordinates are snapped to the 5 nm grid, so they can be written as um.
proc capacitor_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc capacitor_paint {layer x0 y0 x1 y1} {
    box values [capacitor_um $x0]um [capacitor_um $y0]um [capacitor_um $x1]um [capacitor_um $y1]um
    paint $layer
}

proc capacitor_pin {name layer index x0 y0 x1 y1} {
    capacitor_paint $layer $x0 $y0 $x1 $y1
    label $name center $layer
    select clear
    select area labels
    port make $index
    select clear
}

# READ THE NETLIST
# Returns side (um) and the unit counts of the half with its top plate on a
# (forward) and on b (reverse). Shorted units are dummies and are left out.
proc capacitor_counts {netlist} {
    set result [dict create side 0 length 0 forward 0 reverse 0]
    dict for {name device} [dict get [netlist::load $netlist] devices] {
        if {[dict get $device model] ne "cap_mim_m3_1"} continue
        lassign [dict get $device nets] top bottom
        set params [dict get $device params]
        dict set result side [dict get $params w]
        dict set result length [dict get $params l]
        set count [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
        if {$top eq "a" && $bottom eq "b"} {
            dict incr result forward $count
        } elseif {$top eq "b" && $bottom eq "a"} {
            dict incr result reverse $count
        } elseif {$top ne $bottom} {
            error "$netlist: capacitor between $top and $bottom"
        }
    }
    if {[dict get $result forward] + [dict get $result reverse] == 0} {
        error "$netlist: no cap_mim_m3_1 between a and b"
    }
    return $result
}

# CHOOSE THE GRID
# Active rows are odd, so a and b channels alternate in equal numbers and the
# centre of the pin edge falls on a row. Spare slots go to the east ends of the
# first and last active rows and become dummies. The grid of least cost is
# taken, the cost being a command called with the array's width and height.
proc capacitor_grid {units width height west cost} {
    global capacitor_gap_x capacitor_gap_y
    set best {}
    for {set rows 3} {$rows <= 99} {incr rows 2} {
        set columns [expr {($units + $rows - 1) / $rows}]
        set spare [expr {$rows * $columns - $units}]
        if {$spare > 2 * ($columns - 1)} {
            continue
        }
        set x [expr {$west + ($columns + 1) * ($width + $capacitor_gap_x) + $width}]
        set y [expr {($rows + 2) * ($height + $capacitor_gap_y) - $capacitor_gap_y}]
        set size [{*}$cost $x $y]
        if {$best eq "" || $size < [lindex $best 0]} {
            set best [list $size $rows $columns]
        }
    }
    return [lrange $best 1 2]
}

proc capacitor_squarest {x y} {
    return [expr {max($x, $y)}]
}

# DRAW ONE ARRAY
proc draw_capacitor_array {cell netlist {cost capacitor_squarest}} {
    global capacitor_gap_x capacitor_gap_y capacitor_band3_inset capacitor_band4_inset
    global capacitor_trunk_a capacitor_trunk_b capacitor_space capacitor_west_space capacitor_cover

    set counts [capacitor_counts $netlist]
    set side [dict get $counts side]
    set length [dict get $counts length]
    set forward [dict get $counts forward]
    set reverse [dict get $counts reverse]
    set units [expr {$forward + $reverse}]

    # fresh cell
    load $cell
    set saved_snap [snap list]
    snap internal
    select top cell
    select area
    delete
    select clear

    # unit cell
    set unit ${cell}_unit
    if {[lsearch [cellname list allcells] $unit] >= 0} {
        cellname delete $unit
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_probe w $side l $length ccov $capacitor_cover
    select cell unit_probe
    set generated [instance list celldef unit_probe]
    set bounds [box values]
    delete
    cellname rename $generated $unit
    set scale [cif scale out]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * $scale}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * $scale}]

    # Plate layers relative to the unit's lower left, as the kit generator draws
    # them: capm inset by 0.2 um, the met4 top plate over its contact column and
    # the bottom plate's via3 strip on the east side.
    set contact [expr {max(0.32, ($side - 0.4) * $capacitor_cover / 100.0)}]
    set top_x0 [expr {0.2 + $side / 2.0 - $contact / 2.0 - 0.005}]
    set top_x1 [expr {0.2 + $side / 2.0 + $contact / 2.0 + 0.005}]
    set strip_x0 [expr {$width - 0.5}]

    # grid
    set pitch_x [expr {$width + $capacitor_gap_x}]
    set pitch_y [expr {$height + $capacitor_gap_y}]
    set trunk_a [expr {$width + $capacitor_west_space}]
    set trunk_b [expr {$trunk_a + $capacitor_trunk_a + $capacitor_space}]
    set first [expr {$trunk_b + $capacitor_trunk_b + $capacitor_space}]
    lassign [capacitor_grid $units $width $height [expr {$first - $pitch_x}] $cost] active_rows active_columns
    set rows [expr {$active_rows + 2}]
    set columns [expr {$active_columns + 2}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == 0} {
            set x($column) 0.0
        } else {
            set x($column) [expr {$first + ($column - 1) * $pitch_x}]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y($row) [expr {$row * $pitch_y}]
    }
    set east [expr {$x([expr {$columns - 1}]) + $width}]
    set north [expr {$y([expr {$rows - 1}]) + $height}]

    # SLOTS
    # kind: dummy, forward (top plate on a) or reverse (top plate on b)
    set spare [expr {$active_rows * $active_columns - $units}]
    set spare_first [expr {$spare / 2}]
    set spare_last [expr {$spare - $spare_first}]
    set candidates(forward) {}
    set candidates(reverse) {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set kind dummy
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set kind [expr {($row + $column) % 2 == 0 ? "forward" : "reverse"}]
                if {$row == 1 && $column > $active_columns - $spare_first} {
                    set kind dummy
                }
                if {$row == $active_rows && $column > $active_columns - $spare_last} {
                    set kind dummy
                }
            }
            set slot($row,$column) $kind
            if {$kind ne "dummy"} {
                lappend candidates($kind) [list $row $column]
            }
        }
    }

    # A checkerboard cannot always split the slots exactly, so the surplus of one
    # half is turned over from the end of the scan.
    foreach {kind other target} [list forward reverse $forward reverse forward $reverse] {
        set surplus [expr {[llength $candidates($kind)] - $target}]
        for {set index 0} {$index < $surplus} {incr index} {
            set position [lindex $candidates($kind) end]
            set candidates($kind) [lrange $candidates($kind) 0 end-1]
            lappend candidates($other) $position
            set slot([join $position ,]) $other
        }
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set centre_x [expr {round(($x($column) + $width / 2.0) / $scale)}]
            set centre_y [expr {round(($y($row) + $height / 2.0) / $scale)}]
            box values $centre_x $centre_y $centre_x $centre_y
            getcell $unit child 0 0 parent $centre_x $centre_y
        }
    }

    # CHANNELS
    # Channel k runs in the gap above row k, on net a for even k and b for odd k.
    # met3 gathers bottom plates and met4 top plates. a reaches its met3 trunk
    # under the b met4 trunk, and b stops at its own trunk.
    set channel_east [expr {$x($active_columns) + $width}]
    for {set channel 0} {$channel <= $active_rows} {incr channel} {
        set gap [expr {$y($channel) + $height}]
        set band3_y0 [expr {$gap + $capacitor_band3_inset}]
        set band3_y1 [expr {$gap + $capacitor_gap_y - $capacitor_band3_inset}]
        set band4_y0 [expr {$gap + $capacitor_band4_inset}]
        set band4_y1 [expr {$gap + $capacitor_gap_y - $capacitor_band4_inset}]
        if {$channel % 2 == 0} {
            capacitor_paint metal3 $trunk_a $band3_y0 $channel_east $band3_y1
            capacitor_paint metal4 $first $band4_y0 $channel_east $band4_y1
            set via_x [expr {$first + 0.3}]
        } else {
            capacitor_paint metal3 $trunk_b $band3_y0 $channel_east $band3_y1
            capacitor_paint metal4 $trunk_b $band4_y0 $channel_east $band4_y1
            set via_x [expr {$trunk_b + 0.7}]
        }
        set vias [list $via_x]
        for {set column 1} {$column < $active_columns} {incr column} {
            lappend vias [expr {$x($column) + $width + $capacitor_gap_x / 2.0 - 0.3}]
        }
        set middle [expr {($band3_y0 + $band3_y1) / 2.0}]
        foreach via $vias {
            capacitor_paint via3 $via [expr {$middle - 0.3}] [expr {$via + 0.6}] [expr {$middle + 0.3}]
        }
    }

    # trunks
    set last_a [expr {$active_rows - 1}]
    capacitor_paint metal3 $trunk_a [expr {$y(0) + $height + $capacitor_band3_inset}] \
        [expr {$trunk_a + $capacitor_trunk_a}] [expr {$y($last_a) + $height + $capacitor_gap_y - $capacitor_band3_inset}]
    capacitor_paint metal4 $trunk_b [expr {$y(1) + $height + $capacitor_band4_inset}] \
        [expr {$trunk_b + $capacitor_trunk_b}] [expr {$y($active_rows) + $height + $capacitor_gap_y - $capacitor_band4_inset}]

    # PLATE TAPS
    # The top plate goes up when its net is the channel above, and the bottom
    # plate takes the other way.
    set tap_x0 [expr {$top_x0 + 0.2}]
    set tap_x1 [expr {$top_x1 - 0.2}]
    for {set row 1} {$row <= $active_rows} {incr row} {
        for {set column 1} {$column <= $active_columns} {incr column} {
            set kind $slot($row,$column)
            if {$kind eq "dummy"} {
                continue
            }
            set above [expr {$row % 2 == 0 ? "a" : "b"}]
            set top [expr {$kind eq "forward" ? "a" : "b"}]
            set x0 [expr {$x($column) + $tap_x0}]
            set x1 [expr {$x($column) + $tap_x1}]
            set low $y($row)
            set high [expr {$y($row) + $height}]
            if {$top eq $above} {
                capacitor_paint metal4 $x0 [expr {$high - 0.5}] $x1 [expr {$high + $capacitor_band4_inset + 0.5}]
                capacitor_paint metal3 $x0 [expr {$low - $capacitor_band3_inset - 0.1}] $x1 [expr {$low + 0.1}]
            } else {
                capacitor_paint metal4 $x0 [expr {$low - $capacitor_band4_inset - 0.5}] $x1 [expr {$low + 0.5}]
                capacitor_paint metal3 $x0 [expr {$high - 0.1}] $x1 [expr {$high + $capacitor_band3_inset + 0.1}]
            }
        }
    }

    # DUMMY RING ON VSS
    # Each dummy's top plate is strapped to its own bottom plate strip, and the
    # bottom plates join on met3 through the gaps.
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$slot($row,$column) ne "dummy"} {
                continue
            }
            capacitor_paint metal4 [expr {$x($column) + $top_x0}] [expr {$y($row) + 2.0}] \
                [expr {$x($column) + $strip_x0 + 0.06}] [expr {$y($row) + $height - 2.0}]
            set next [expr {$column + 1}]
            if {$next < $columns && $slot($row,$next) eq "dummy"} {
                capacitor_paint metal3 [expr {$x($column) + $width - 0.1}] $y($row) [expr {$x($next) + 0.1}] [expr {$y($row) + $height}]
            }
            if {($column == 0 || $column == $columns - 1) && $row < $rows - 1} {
                capacitor_paint metal3 $x($column) [expr {$y($row) + $height - 0.1}] [expr {$x($column) + $width}] [expr {$y([expr {$row + 1}]) + 0.1}]
            }
        }
    }

    # PINS
    # a and b leave on met4 through the gaps either side of the centre row of the
    # west column, vss on that row's plate.
    set centre [expr {($rows - 1) / 2}]
    set upper [expr {$y($centre) + $height}]
    set lower [expr {$y($centre) - $capacitor_gap_y}]
    set inset 0.5
    capacitor_paint metal4 0 [expr {$upper + $inset}] [expr {$trunk_a + $capacitor_trunk_a}] [expr {$upper + $capacitor_gap_y - $inset}]
    capacitor_paint via3 [expr {$trunk_a + 0.3}] [expr {$upper + $inset + 0.3}] \
        [expr {$trunk_a + $capacitor_trunk_a - 0.3}] [expr {$upper + $capacitor_gap_y - $inset - 0.3}]
    capacitor_paint metal4 0 [expr {$lower + $inset}] [expr {$trunk_b + $capacitor_trunk_b}] [expr {$lower + $capacitor_gap_y - $inset}]
    capacitor_pin a metal4 1 0 [expr {$upper + $inset}] 1.0 [expr {$upper + $capacitor_gap_y - $inset}]
    capacitor_pin b metal4 2 0 [expr {$lower + $inset}] 1.0 [expr {$lower + $capacitor_gap_y - $inset}]
    capacitor_pin vss metal3 3 0 [expr {$y($centre) + 2.0}] 1.0 [expr {$y($centre) + $height - 2.0}]

    select top cell
    puts "$cell: $active_columns x $active_rows active, $spare spare, [capacitor_um $east] x [capacitor_um $north] um,\
        pins a [capacitor_um [expr {$upper + $capacitor_gap_y / 2.0}]] b [capacitor_um [expr {$lower + $capacitor_gap_y / 2.0}]]\
        vss [capacitor_um [expr {$y($centre) + $height / 2.0}]] um on x = 0"
    load $unit
    save
    load $cell
    save
    snap $saved_snap
}

# CORE

namespace eval core {
    variable pitch 1.2     ;# tracks of a pair
    variable margin 3.0    ;# row edge to the first track, and between track groups
    variable line 1.0      ;# supply and control lines at the west end
    variable gm_width 0
    variable gm_height 0
}

proc core::bbox {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    set values {}
    foreach value [box values] {lappend values [expr {$value * $scale}]}
    return $values
}

# label centre in um, a point label at its corner
proc core::pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2 * $scale}] [expr {($y1 + $y2) / 2 * $scale}]]
}

# C1 shares the north row with gm1 and gm2, so its grid is the one that
# leaves the folded core the least area.
proc core::c1_area {x y} {
    variable gm_width
    variable gm_height
    return [expr {(2 * $gm_width + $x) * ($gm_height + max($gm_height, $y))}]
}

proc core::place {cell name x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [tc::g $x]um [tc::g $y]um
    identify $name
}

proc core::via4 {x y} {
    tc::arect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    tc::arect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    tc::arect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# array pin to its track, met4 across and met5 on to yend
proc core::riser {xpin ypin x ytrack yend} {
    tc::arect metal4 $xpin [expr {$ypin - 0.6}] $x [expr {$ypin + 0.6}]
    via4 $x $ypin
    tc::arect metal5 [expr {$x - 0.8}] [expr {min($ypin, $yend) - 0.8}] [expr {$x + 0.8}] [expr {max($ypin, $yend) + 0.8}]
    via4 $x $ytrack
    tc::via3 $x $ytrack
}

proc core::track {y x1 x2} {
    tc::arect metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
}

proc core::port_label {net layer x1 y1 x2 y2} {
    tc::arect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

proc draw_core {} {
    variable core::pitch
    variable core::margin
    variable core::line
    foreach name {inp inn outp outn cmc vss vdd en eeg pbias code0 code1 code2 code3 code4} {
        lassign [core::pin transconductor $name] gm($name) rail($name)
    }
    foreach cell {c1 c2} {
        foreach name {a b vss} {set cap($cell,$name) [lindex [core::pin integrator_$cell $name] 1]}
        set rise($cell) [expr {$cap($cell,a) - $cap($cell,b)}]
        lassign [core::bbox integrator_$cell] - - size($cell,x) size($cell,y)
    }
    lassign [core::bbox transconductor] - - width height

    # FLOORPLAN
    # The south row holds gm3, gm4 and C2, the north row gm1, gm2 and C1 upside
    # down, so both rows face the channels between them. The supply and control
    # lines run up the west end, and vdd and vss straps run along the south and
    # north edges to the east end.
    set lines {vss vdd pbias eeg code0 code1 code2 code3 code4}
    set k 0
    foreach net $lines {
        set xline($net) [expr {1.0 + $k * $line}]
        incr k
    }
    set x0 [expr {$xline(code4) + 2.0}]
    set x2 [expr {$x0 + 2 * $width}]
    set y0 4.0
    set ysouth [expr {$y0 + $height}]

    # CHANNELS
    # From the south row up: outp outn and cmc2 for the output node, then cmc1,
    # n1p n1n and inp inn for node 1. Every stub of a pair runs to the far track
    # of the pair, and the tracks of a pair span the same length, so both nets
    # of a pair have the same wire length and the same crossings.
    set y(outp) [expr {$ysouth + $margin}]
    set y(outn) [expr {$y(outp) + $pitch}]
    set y(cmc2) [expr {$y(outn) + $margin}]
    set y(cmc1) [expr {$y(cmc2) + $margin}]
    set y(n1p) [expr {$y(cmc1) + $margin}]
    set y(n1n) [expr {$y(n1p) + $pitch}]
    set y(inp) [expr {$y(n1n) + $margin}]
    set y(inn) [expr {$y(inp) + $pitch}]
    set y1 [expr {$y(inn) + $margin}]
    set ynorth [expr {$y1 + max($height, $size(c1,y))}]
    set ytop [expr {$ynorth + 4.0}]
    foreach {p n} {outp outn n1p n1n inp inn} {
        set partner($p) $n
        set partner($n) $p
    }

    # Each array's a riser lies further out than its b riser by the a to b pin
    # distance, and a's pin is the nearer to the channel (C1 is upside down), so
    # both wires have the same length.
    set xa1 [expr {$x2 + 6.0}]
    set xb1 [expr {$xa1 + $rise(c1)}]
    set xc1 [expr {$xb1 + 4.0}]
    set xa2 [expr {$x2 + 6.0}]
    set xb2 [expr {$xa2 + $rise(c2)}]
    set xc2 [expr {$xb2 + 4.0}]
    set east [expr {max($xc1 + $size(c1,x), $xc2 + $size(c2,x))}]
    set ycap1 [expr {$y1 + $size(c1,y)}]
    set ycap2 [expr {$ysouth - $size(c2,y)}]

    cellname create lpf_core
    load lpf_core
    drc off
    snap internal
    core::place transconductor xgm1 $x0 [expr {$y1 + $height}] v
    core::place transconductor xgm2 [expr {$x0 + $width}] [expr {$y1 + $height}] v
    core::place transconductor xgm3 $x0 $y0
    core::place transconductor xgm4 [expr {$x0 + $width}] $y0
    core::place integrator_c1 xc1 $xc1 $ycap1 v
    core::place integrator_c2 xc2 $xc2 $ycap2

    # STUBS
    # pin and net, by transconductor
    set pins {
        1 {inp inp inn inn outp n1p outn n1n cmc cmc1}
        2 {inp outn inn outp outp n1p outn n1n cmc cmc1}
        3 {inp n1p inn n1n outp outp outn outn cmc cmc2}
        4 {inp outn inn outp outp outp outn outn cmc cmc2}
    }
    foreach {k list} $pins {
        set north [expr {$k <= 2}]
        set xcell [expr {$x0 + (($k - 1) % 2) * $width}]
        set yedge [expr {$north ? $y1 + 0.3 : $ysouth - 0.3}]
        foreach {pin net} $list {
            set x [expr {$xcell + $gm($pin)}]
            set far $y($net)
            if {[info exists partner($net)]} {
                set other $y($partner($net))
                set far [expr {$north ? min($far, $other) - 0.185 : max($far, $other) + 0.185}]
            } else {
                set far [expr {$far + ($north ? -0.185 : 0.185)}]
            }
            tc::arect metal2 [expr {$x - 0.14}] $yedge [expr {$x + 0.14}] $far
            tc::via2 $x $y($net)
        }
    }

    # TRACKS
    foreach net {outp outn n1p n1n} {
        core::track $y($net) [expr {$x0 + $gm(outp) - 1.0}] $east
    }
    foreach net {cmc1 cmc2} {
        core::track $y($net) [expr {$x0 + $gm(inp) - 1.0}] $east
    }
    foreach net {inp inn} {
        core::track $y($net) 0 [expr {$x0 + $gm(outn) + 1.0}]
    }

    # ARRAY WIRING
    set xpin [expr {$xc1 + 0.5}]
    core::riser $xpin [expr {$ycap1 - $cap(c1,a)}] $xa1 $y(n1p) $y(n1p)
    core::riser $xpin [expr {$ycap1 - $cap(c1,b)}] $xb1 $y(n1n) $y(n1p)
    set xpin [expr {$xc2 + 0.5}]
    core::riser $xpin [expr {$ycap2 + $cap(c2,a)}] $xa2 $y(outp) $y(outn)
    core::riser $xpin [expr {$ycap2 + $cap(c2,b)}] $xb2 $y(outn) $y(outn)

    # each array's vss pin joins the vss rail round the end of the rails
    foreach {yrail ypin xcap} [list \
            [expr {$y1 + $height - $rail(vss)}] [expr {$ycap1 - $cap(c1,vss)}] $xc1 \
            [expr {$y0 + $rail(vss)}] [expr {$ycap2 + $cap(c2,vss)}] $xc2] {
        tc::arect metal3 [expr {$x2 - 0.5}] [expr {$yrail - 0.165}] [expr {$x2 + 1.25}] [expr {$yrail + 0.165}]
        tc::arect metal3 [expr {$x2 + 0.75}] [expr {min($yrail, $ypin) - 0.165}] [expr {$x2 + 1.25}] [expr {max($yrail, $ypin) + 0.165}]
        tc::arect metal3 [expr {$x2 + 0.75}] [expr {$ypin - 0.165}] [expr {$xcap + 0.5}] [expr {$ypin + 0.165}]
    }

    # SUPPLY AND CONTROL LINES
    # Each rail of both rows runs west to its own met2 line, en to the vdd
    # line, and vdd and vss on to the west edge.
    foreach net $lines {
        set yend [expr {$net in {vss vdd} ? $ytop - 0.5 : $y1 + $height - $rail($net) + 0.185}]
        tc::arect metal2 [expr {$xline($net) - 0.14}] 0 [expr {$xline($net) + 0.14}] $yend
    }
    foreach {base sign} [list $y0 1 [expr {$y1 + $height}] -1] {
        foreach net {vss vdd pbias en eeg code0 code1 code2 code3 code4} {
            set yr [expr {$base + $sign * $rail($net)}]
            set to [expr {$net eq "en" ? "vdd" : $net}]
            set xw [expr {$net in {vss vdd} ? 0 : $xline($to) - 0.165}]
            set xe [expr {$x0 + ($net eq "eeg" ? 1.0 : 0.5)}]
            tc::arect metal3 $xw [expr {$yr - 0.165}] $xe [expr {$yr + 0.165}]
            tc::via2 $xline($to) $yr
        }
    }
    set straps [list vss 0 vdd 1.6 vdd [expr {$ytop - 2.6}] vss [expr {$ytop - 1.0}]]
    foreach {net ys} $straps {
        tc::arect metal3 0 $ys $east [expr {$ys + 1.0}]
        tc::via2 $xline($net) [expr {$ys + 0.5}]
    }

    # eeg joined across the seams, as each transconductor's track stops short of its edges
    foreach yeeg [list [expr {$y1 + $height - $rail(eeg)}] [expr {$y0 + $rail(eeg)}]] {
        set x [expr {$x0 + $width}]
        tc::arect metal3 [expr {$x - 1.0}] [expr {$yeeg - 0.165}] [expr {$x + 1.0}] [expr {$yeeg + 0.165}]
    }

    # PORTS
    # controls and supplies on the south edge, inputs on the west edge, node 1
    # and the output node on the east edge, vdd and vss at both ends of each row
    foreach net $lines {
        core::port_label $net metal2 [expr {$xline($net) - 0.14}] 0 [expr {$xline($net) + 0.14}] 0.5
    }
    foreach net {inp inn} {
        core::port_label $net metal3 0 [expr {$y($net) - 0.22}] 1.0 [expr {$y($net) + 0.22}]
    }
    foreach net {n1p n1n cmc1 outp outn cmc2} {
        core::port_label $net metal3 [expr {$east - 1.0}] [expr {$y($net) - 0.22}] $east [expr {$y($net) + 0.22}]
    }
    foreach {base sign} [list $y0 1 [expr {$y1 + $height}] -1] {
        foreach net {vss vdd} {
            set yr [expr {$base + $sign * $rail($net)}]
            core::port_label $net metal3 0 [expr {$yr - 0.165}] 1.0 [expr {$yr + 0.165}]
        }
    }
    foreach {net ys} $straps {
        core::port_label $net metal3 [expr {$east - 1.0}] $ys $east [expr {$ys + 1.0}]
    }

    lassign [core::bbox lpf_core] x1 y1 x2 y2
    puts "lpf_core: [tc::g [expr {$x2 - $x1}]] x [tc::g [expr {$y2 - $y1}]] um"
    load lpf_core
    save lpf_core
}

# BUILD

set root [pwd]
file mkdir build/layout
cd build/layout
draw_transconductor $root/build/xschem/transconductor.spice
lassign [core::bbox transconductor] - - core::gm_width core::gm_height
draw_capacitor_array integrator_c1 $root/build/xschem/integrator_c1.spice core::c1_area
foreach cell {integrator_c2 integrator_crep} {
    draw_capacitor_array $cell $root/build/xschem/$cell.spice
}
draw_core

# Magic 8.3 loses the RPM implant of res_high_po on every GDS write after the
# first, so every cell is saved and read back before each write.
writeall force
foreach cell {lpf_core transconductor integrator_c1 integrator_c2 integrator_crep} {
    foreach name [cellname list allcells] {flush $name}
    load $cell
    gds write $cell
}
quit -noprompt
