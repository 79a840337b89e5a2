# STRONGARM AND SWITCH_TG

source [file join [pwd] layout shapes.tcl]
source [file join [pwd] layout netlist.tcl]

namespace eval sa {
    namespace import ::shape::*
    variable flip 0
    variable cells {}
    variable stubs {}
    variable risers {}
    variable tracks {}
    variable pitch 0.8
    variable mirror {inp inn inn inp p q q p x y y x xb yb yb xb outp outn outn outp sp sn sn sp}
}

# GEOMETRY HELPERS

proc sa::X {x} {
    variable flip
    if {$flip} {return [expr {-$x}]}
    return $x
}

proc sa::net {name} {
    variable flip
    variable mirror
    if {$flip && [dict exists $mirror $name]} {return [dict get $mirror $name]}
    return $name
}

proc sa::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# NETLIST

# both halves of a mirrored pair must be the same device
proc sa::size {devices name {partner ""}} {
    set size [list [netlist::size $devices $name w] [netlist::size $devices $name l]]
    if {$partner ne "" && [list [netlist::size $devices $partner w] [netlist::size $devices $partner l]] ne $size} {
        error "strongarm: $name and $partner differ, so the halves cannot mirror"
    }
    return $size
}

# DEVICES

proc sa::cell {device args} {
    variable cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return [dict get $cells $key]
}

# The generator centres its bounding box, so a device with its gate contact
# on one side only sits off the cell's origin. Places the channel at x, y.
proc sa::place {parent device args} {
    variable offsets
    lassign [lrange $args end-1 end] x y
    set name [cell $device {*}[lrange $args 0 end-2]]
    if {![info exists offsets($name)]} {
        load $name
        box values -100000 -100000 100000 100000
        select area [string index $device 0]mos
        lassign [select bbox] - y1 - y2
        select clear
        set offsets($name) [expr {($y1 + $y2) / 2.0 * [cif scale out]}]
        load $parent
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x]um [g [expr {$y - $offsets($name)}]]um
}

# Gate contact on the side that faces the channel (up 1, down -1). Gates
# shorter than 0.6 um take their via beside the device, outward, to keep
# metal2 spacing to the strip stubs.
proc sa::terminals {w l xc yc up strips gate} {
    set half [expr {$l / 2.0 + 0.145}]
    set result {}
    foreach net $strips sign {-1 1} {
        lappend result [list $net [expr {$xc + $sign * $half}] [expr {$yc + $up * ($w / 2.0 - 0.16)}] strip]
    }
    if {$gate ne ""} {
        set dx [expr {$l < 0.6 ? -($half + 0.6) : 0.0}]
        lappend result [list $gate [expr {$xc + $dx}] [expr {$yc + $up * ($w / 2.0 + 0.3125)}] gate]
    }
    return $result
}

proc sa::mos {device w l xc yc up strips gate chan {rail_y ""}} {
    set top [expr {$up > 0}]
    place strongarm $device w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}] [X $xc] $yc
    foreach terminal [terminals $w $l $xc $yc $up $strips $gate] {
        lassign $terminal terminal_net x y kind
        set terminal_net [net $terminal_net]
        if {$terminal_net in {vdd vss}} {
            # strap to the tap row behind the device
            set y0 [expr {$yc - $up * ($w / 2.0 - 0.05)}]
            rect metal1 [expr {[X $x] - 0.115}] $y0 [expr {[X $x] + 0.115}] $rail_y
            continue
        }
        via1 [X $x] $y
        stub $terminal_net [X $x] $y $chan $up
        if {$kind eq "gate" && $x != $xc} {
            set xb [expr {$xc - $l / 2.0 + 0.02}]
            set yb [expr {$yc + $up * ($w / 2.0 + 0.235)}]
            rect metal1 [X [expr {$x - 0.13}]] $yb [X $xb] [expr {$yb + $up * 0.155}]
        }
    }
}

# CHANNELS
# A channel is a list of tracks from the bottom up, each a list of the nets
# that share it. The nets of a crossing pair get the same stub length, and a
# common-mode track runs between them to keep their coupling low.

proc sa::channel {chan y0 order pairs} {
    variable tracks
    variable pitch
    set index 0
    set names {}
    foreach entry $order {
        foreach name $entry {dict lappend names $name [expr {$y0 + $index * $pitch}]}
        incr index
    }
    dict set tracks $chan $names
    dict set tracks $chan/pairs $pairs
    return [expr {$y0 + ($index - 1) * $pitch}]
}

# the nearest track of the net from where the stub comes in
proc sa::track {chan name up} {
    variable tracks
    set ys [lsort -real [dict get $tracks $chan $name]]
    return [expr {$up > 0 ? [lindex $ys 0] : [lindex $ys end]}]
}

proc sa::reach {chan name y up} {
    variable tracks
    set yt [track $chan $name $up]
    set pairs [dict get $tracks $chan/pairs]
    if {[dict exists $pairs $name]} {
        set yp [track $chan [dict get $pairs $name] $up]
        set yt [expr {$up > 0 ? max($yt, $yp) : min($yt, $yp)}]
    }
    return [list [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

proc sa::stub {name x y chan up} {
    variable stubs
    lappend stubs [list $name [g $x] $y $chan $up]
}

# 1 when the stubs keep metal2 spacing to each other and to every stub placed
proc sa::clear {new} {
    variable stubs
    set all [concat $stubs $new]
    foreach a $new {
        lassign $a name x y chan up
        lassign [reach $chan $name $y $up] y1 y2
        foreach b $all {
            if {$a eq $b} continue
            lassign $b other xo yo chano upo
            if {$chano ne $chan} continue
            set dx [expr {abs($xo - $x)}]
            if {$dx >= 0.45 || ($other eq $name && $dx < 0.01)} continue
            lassign [reach $chano $other $yo $upo] o1 o2
            if {$o1 > $y2 + 0.3 || $o2 < $y1 - 0.3} continue
            return 0
        }
    }
    return 1
}

# Left-half devices from the centre outward, each mirrored onto the right half
# with its nets exchanged. A device moves outward until its stubs clear.
proc sa::row {devices yref up chan rail_y} {
    variable flip
    set cursor -0.35
    foreach device $devices {
        lassign $device kind w l strips gate
        set half [expr {$l / 2.0 + 0.29}]
        set outer [expr {$l < 0.6 ? $half + 0.75 : $half}]
        set yc [expr {$yref - $up * $w / 2.0}]
        set xc [expr {$cursor - $half}]
        for {set step 0} {$step < 400} {incr step} {
            set new {}
            foreach flip {0 1} {
                foreach terminal [terminals $w $l $xc $yc $up $strips $gate] {
                    lassign $terminal terminal_net x y
                    set terminal_net [net $terminal_net]
                    if {$terminal_net ni {vdd vss}} {lappend new [list $terminal_net [g [X $x]] $y $chan $up]}
                }
            }
            set flip 0
            if {[clear $new]} break
            set xc [expr {$xc - 0.05}]
        }
        foreach flip {0 1} {mos $kind $w $l $xc $yc $up $strips $gate $chan $rail_y}
        set flip 0
        set cursor [expr {$xc - $outer - 0.4}]
    }
    return $cursor
}

proc sa::riser {name x chans} {
    variable risers
    variable tracks
    set ys {}
    foreach chan $chans {
        foreach y [dict get $tracks $chan $name] {
            lappend risers [list $name $x $chan $y]
            lappend ys $y
        }
    }
    rect metal4 [expr {$x - 0.225}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.225}] [tcl::mathfunc::max {*}$ys]
}

# Stubs, vias and tracks. Every track spans the mirror of its partner's span
# too, so both sides of the cell carry the same wiring.
proc sa::route {chan extra} {
    variable stubs
    variable risers
    variable tracks
    variable mirror
    set span [dict create]
    foreach request $stubs {
        lassign $request name x y c up
        if {$c ne $chan} continue
        lassign [reach $chan $name $y $up] y1 y2
        rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        set yt [track $chan $name $up]
        via2 $x $yt
        dict lappend span $name/$yt $x
    }
    foreach riser $risers {
        lassign $riser name x c y
        if {$c ne $chan} continue
        via3 $x $y
        dict lappend span $name/$y $x
    }
    foreach {key x} $extra {dict lappend span $key $x}

    # every track of a net spans alike, as a shield of the same length
    dict for {name ys} [dict get $tracks $chan] {
        if {[llength $ys] < 2} continue
        set xs {}
        foreach y $ys {if {[dict exists $span $name/$y]} {lappend xs {*}[dict get $span $name/$y]}}
        foreach y $ys {dict set span $name/$y $xs}
    }
    dict for {key xs} $span {
        lassign [split $key /] name y
        set partner [expr {[dict exists $mirror $name] ? [dict get $mirror $name] : $name}]
        set ys [lsort -real [dict get $tracks $chan $name]]
        set yp [lsort -real [dict get $tracks $chan $partner]]
        set index [lsearch -real $ys $y]
        set xp {}
        if {[dict exists $span $partner/[lindex $yp $index]]} {set xp [dict get $span $partner/[lindex $yp $index]]}
        set x1 [tcl::mathfunc::min {*}$xs {*}[lmap v $xp {expr {-$v}}]]
        set x2 [tcl::mathfunc::max {*}$xs {*}[lmap v $xp {expr {-$v}}]]
        if {$partner ne $name && $y == [lindex $yp $index] && $x1 < 0.25 && $x2 > -0.25} {
            error "strongarm: $name and $partner meet on their shared track"
        }
        rect metal3 [expr {$x1 - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    }
}

# count of stubs that still clash once every device is down
proc sa::clashes {} {
    variable stubs
    set count 0
    set placed $stubs
    set stubs {}
    foreach stub $placed {
        if {![clear [list $stub]]} {puts "strongarm: metal2 clash at $stub"; incr count}
        lappend stubs $stub
    }
    return $count
}

# DRAW THE STRONGARM

proc draw_strongarm {netlist} {
    set devices [dict get [netlist::load $netlist] devices]
    set sa::stubs {}
    set sa::risers {}
    set sa::tracks {}
    cellname create strongarm
    load strongarm
    drc off
    snap internal

    # SIZES
    lassign [sa::size $devices MIN_P MIN_N] wi li
    set wu [expr {$wi / 4.0}]
    lassign [sa::size $devices MTAIL] wt lt
    lassign [sa::size $devices MSTROBE_P] wsp lsp
    lassign [sa::size $devices MSTROBE_N] wsn lsn
    set nrow [list \
        [list nfet_01v8 {*}[sa::size $devices MLATCH_NP MLATCH_NN] {x vss} y] \
        [list nfet_01v8 {*}[sa::size $devices MRESET_X MRESET_Y] {x vss} strobe_b] \
        [list nfet_01v8 {*}[sa::size $devices MRESET_P MRESET_Q] {vss p} strobe_b] \
        [list nfet_01v8 [expr {$wsn / 2.0}] $lsn {strobe_b vss} strobe] \
        [list nfet_01v8 {*}[sa::size $devices MINV_XN MINV_YN] {xb vss} x] \
        [list nfet_01v8 {*}[sa::size $devices MNAND_N3 MNAND_N1] {sn outn} xb] \
        [list nfet_01v8 {*}[sa::size $devices MNAND_N4 MNAND_N2] {vss sn} outp]]
    set prow [list \
        [list pfet_01v8 [expr {$wt / 2.0}] $lt {vdd tail} strobe_b] \
        [list pfet_01v8 {*}[sa::size $devices MLATCH_PP MLATCH_PN] {x p} y] \
        [list pfet_01v8 [expr {$wsp / 2.0}] $lsp {strobe_b vdd} strobe] \
        [list pfet_01v8 {*}[sa::size $devices MINV_XP MINV_YP] {vdd xb} x] \
        [list pfet_01v8 {*}[sa::size $devices MNAND_P3 MNAND_P1] {outn vdd} xb] \
        [list pfet_01v8 {*}[sa::size $devices MNAND_P4 MNAND_P2] {vdd outn} outp]]
    set wn 0
    foreach device $nrow {set wn [expr {max($wn, [lindex $device 1])}]}
    set wp 0
    foreach device $prow {set wp [expr {max($wp, [lindex $device 1])}]}

    # ROWS FROM THE BOTTOM
    # nfets under channel 1, pfets over it, then the input pair as two rows,
    # each with its own channel above
    set ntop [expr {0.6 + 0.7 + $wn}]
    set c1 [expr {$ntop + 1.3}]
    set c1_top [sa::channel c1 $c1 {{sn sp} {xb yb} strobe outn strobe outp strobe strobe_b x strobe_b y strobe_b {p q} tail} \
        {x y y x outp outn outn outp}]
    set ntap1 [expr {$c1_top + 0.9}]
    set pbottom [expr {$ntap1 + 0.6 + 0.9}]
    set ntap2 [expr {$pbottom + $wp + 0.8}]
    set row_a [expr {$ntap2 + 0.6 + 0.8 + $wu}]
    set c2 [expr {$row_a + 1.3}]
    set order {inp p tail q inn}
    set pairs {p q q p inp inn inn inp}
    set c2_top [sa::channel c2 $c2 $order $pairs]
    set ntap3 [expr {$c2_top + 0.9}]
    set row_b [expr {$ntap3 + 0.6 + 0.8 + $wu}]
    set c3 [expr {$row_b + 1.3}]
    set c3_top [sa::channel c3 $c3 $order $pairs]
    set ntap4 [expr {$c3_top + 0.9}]

    # LATCH, RESETS, TAIL, INVERTERS, SET-RESET LATCH
    set left_n [sa::row $nrow $ntop 1 c1 0.5]
    set left_p [sa::row $prow $pbottom -1 c1 [expr {$ntap2 + 0.1}]]
    set pitch [expr {$li + 1.0}]
    set edge [expr {max(2.5 * $pitch + $li / 2.0 + 0.29 + 0.7, 0.7 - min($left_n, $left_p))}]
    set ring [expr {$edge + 0.6}]

    # INPUT PAIR
    # Checkerboard of four units a device in two rows, A B A B over B A B A,
    # with a dummy at each end of each row: common centroid in both axes.
    set units {}
    foreach {row strips_a strips_b} {a {p tail} {q tail} b {q tail} {p tail}} {
        set gate_a [expr {$row eq "a" ? "inp" : "inn"}]
        set gate_b [expr {$row eq "a" ? "inn" : "inp"}]
        lappend units [list $row [expr {-1.5 * $pitch}] $strips_a $gate_a]
        lappend units [list $row [expr {-0.5 * $pitch}] $strips_b $gate_b]
        lappend units [list $row [expr {-2.5 * $pitch}] {vdd vdd} vdd]
    }
    foreach unit $units {
        lassign $unit row xc strips gate
        set ytop [expr {$row eq "a" ? $row_a : $row_b}]
        set chan [expr {$row eq "a" ? "c2" : "c3"}]
        set yc [expr {$ytop - $wu / 2.0}]
        foreach sa::flip {0 1} {
            if {$gate eq "vdd"} {
                # dummy: strips and gate strapped to the ring
                sa::place strongarm pfet_01v8 w $wu l $li nf 1 guard 0 topc 1 botc 0 [sa::X $xc] $yc
                sa::rect metal1 [sa::X [expr {-$edge - 0.3}]] [expr {$ytop - 0.6}] \
                    [sa::X [expr {$xc + $li / 2.0 + 0.26}]] [expr {$ytop + 0.435}]
            } else {
                sa::mos pfet_01v8 $wu $li $xc $yc 1 $strips $gate $chan
            }
        }
    }
    set sa::flip 0

    # RISERS
    # metal4 joins the channels: tail on the axis, p and q over the latch pfets,
    # inp and inn beside the ring
    foreach stub $sa::stubs {
        lassign $stub name x - chan up
        if {$name eq "p" && $up < 0} {set xp $x}
    }
    foreach sa::flip {0 1} {
        sa::riser [sa::net p] [sa::X $xp] {c1 c2 c3}
        sa::riser [sa::net inp] [sa::X [expr {-$edge + 0.6}]] {c2 c3}
    }
    set sa::flip 0
    sa::riser tail 0.0 {c1 c2 c3}

    # ROUTING
    set far 0
    foreach stub $sa::stubs {
        if {[lindex $stub 3] eq "c1"} {set far [expr {max($far, abs([lindex $stub 1]))}]}
    }
    set xj [expr {$far + 0.6}]
    set extra [list outn/[sa::track c1 outn 1] -$ring strobe/[sa::track c1 strobe 1] -$ring]
    foreach name {strobe strobe_b} {
        foreach y [dict get $sa::tracks c1 $name] {lappend extra $name/$y -$xj}
        set ys [dict get $sa::tracks c1 $name]
        foreach x [list -$xj $xj] {
            sa::rect metal2 [expr {$x - 0.14}] [lindex $ys 0] [expr {$x + 0.14}] [lindex $ys end]
            foreach y $ys {sa::via2 $x $y}
        }
    }
    sa::route c1 $extra
    sa::route c2 [list inp/[sa::track c2 inp 1] -$ring]
    sa::route c3 {}
    set clashes [sa::clashes]

    # TAPS AND WELL
    sa::tap p -$ring 0 $ring 0.6
    foreach y [list $ntap1 $ntap2 $ntap3 $ntap4] {sa::tap n -$ring $y $ring [expr {$y + 0.6}]}
    sa::tap n -$ring $ntap1 [expr {-$ring + 0.6}] [expr {$ntap4 + 0.6}]
    sa::tap n [expr {$ring - 0.6}] $ntap1 $ring [expr {$ntap4 + 0.6}]
    sa::rect nwell [expr {-$ring - 0.2}] [expr {$ntap1 - 0.2}] [expr {$ring + 0.2}] [expr {$ntap4 + 0.8}]

    # PORTS
    foreach {name chan x1 x2} [list inp c2 -$ring [expr {-$ring + 0.5}] inn c2 [expr {$ring - 0.5}] $ring \
            outn c1 -$ring [expr {-$ring + 0.5}] outp c1 [expr {$ring - 0.5}] $ring \
            strobe c1 -$ring [expr {-$ring + 0.5}]] {
        set y [sa::track $chan $name 1]
        sa::pin $name metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    }
    sa::pin vss metal1 -0.5 0.05 0.5 0.55
    sa::pin vdd metal1 -0.5 [expr {$ntap4 + 0.05}] 0.5 [expr {$ntap4 + 0.55}]

    puts "strongarm: [sa::g [expr {2 * $ring + 0.4}]] x [sa::g [expr {$ntap4 + 0.8}]] um, $clashes clashes"
    save strongarm
    return $clashes
}

# DRAW THE TRANSMISSION GATE
# nfet over the substrate tap, pfet above it in the well, a and b joined on metal2

proc draw_switch_tg {netlist} {
    set devices [dict get [netlist::load $netlist] devices]
    lassign [sa::size $devices MN] wn ln
    lassign [sa::size $devices MP] wp lp
    cellname create switch_tg
    load switch_tg
    drc off
    snap internal
    set sa::flip 0

    set yn [expr {0.6 + 0.75 + $wn / 2.0}]
    set yp [expr {$yn + $wn / 2.0 + 0.65 + $wp / 2.0}]
    set top [expr {$yp + $wp / 2.0 + 0.75}]
    set half [expr {max($ln, $lp) / 2.0 + 0.145}]
    set width [expr {$half + 0.6}]
    sa::place switch_tg nfet_01v8 w $wn l $ln nf 1 guard 0 topc 0 botc 1 0 $yn
    sa::place switch_tg pfet_01v8 w $wp l $lp nf 1 guard 0 topc 1 botc 0 0 $yp
    foreach name {a b} x [list -$half $half] {
        foreach y [list $yn $yp] {sa::via1 $x $y}
        sa::rect metal2 [expr {$x - 0.14}] [expr {$yn - 0.16}] [expr {$x + 0.14}] [expr {$yp + 0.16}]
        box values [sa::g [expr {$x - 0.14}]]um [sa::g [expr {$yn - 0.16}]]um [sa::g [expr {$x + 0.14}]]um [sa::g [expr {$yp + 0.16}]]um
        label $name c metal2
        port make
    }
    set ybar [expr {$yn - $wn / 2.0 - 0.3125}]
    sa::pin on metal1 -0.2 [expr {$ybar - 0.07}] 0.2 [expr {$ybar + 0.07}]
    set ybar [expr {$yp + $wp / 2.0 + 0.3125}]
    sa::pin off metal1 -0.2 [expr {$ybar - 0.07}] 0.2 [expr {$ybar + 0.07}]
    sa::tap p -$width 0 $width 0.6
    sa::tap n -$width $top $width [expr {$top + 0.6}]
    sa::rect nwell [expr {-$width - 0.2}] [expr {$yn + $wn / 2.0 + 0.37}] [expr {$width + 0.2}] [expr {$top + 0.8}]
    sa::pin vss metal1 -0.3 0.05 0.3 0.55
    sa::pin vdd metal1 -0.3 [expr {$top + 0.05}] 0.3 [expr {$top + 0.55}]
    puts "switch_tg: [sa::g [expr {2 * $width + 0.4}]] x [sa::g [expr {$top + 0.8}]] um"
    save switch_tg
}

# BUILD

set root [pwd]
file mkdir build/layout_strongarm build/layout
cd build/layout_strongarm
set clashes [draw_strongarm $root/build/xschem/strongarm.spice]
draw_switch_tg $root/build/xschem/switch_tg.spice
if {$clashes > 0} {
    puts "strongarm: $clashes metal2 clashes"
    quit -noprompt
}
writeall force
foreach cell {strongarm switch_tg} {
    foreach name [cellname list allcells] {flush $name}
    load $cell
    gds write $root/build/layout/$cell
}
quit -noprompt
