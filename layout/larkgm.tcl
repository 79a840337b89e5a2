source [file join [pwd] layout shapes.tcl]
namespace import ::shape::*

namespace eval top {
    namespace import ::shape::*
    variable width 1300.0
    variable height 900.0
    variable pitch 1.0       ;# routing tracks
    variable wire 0.4        ;# routing width on met3 and met4
    variable placed {}
}

# GEOMETRY

proc top::via4 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# horizontal run on met3, vertical on met4
proc top::hwire {y x1 x2 {width ""}} {
    variable wire
    if {$width eq ""} {set width $wire}
    set half [expr {$width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc top::vwire {x y1 y2 {width ""}} {
    variable wire
    if {$width eq ""} {set width $wire}
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A Manhattan path through the given corners, horizontal legs on met3 and
# vertical legs on met4, with a via at every corner.
proc top::path {points} {
    variable width
    variable height
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        # legs overrun their corners by half a width, except at the macro's edge
        if {$y1 == $y2} {
            hwire $y1 [expr {max(min($x1, $x2) - 0.2, 0)}] [expr {min(max($x1, $x2) + 0.2, $width)}]
        } elseif {$x1 == $x2} {
            vwire $x1 [expr {max(min($y1, $y2) - 0.2, 0)}] [expr {min(max($y1, $y2) + 0.2, $height)}]
        } else {
            error "leg $i of $points is neither horizontal nor vertical"
        }
        if {$i > 0} {via3 $x1 $y1}
    }
}

# met2 stub from (x, y1) to (x, y2), its far end raised to met3
proc top::m2stub {x y1 y2} {
    rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
    via2 $x $y2
}

proc top::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $net c $layer
    port make
}

# PLACEMENT

proc top::read {gds} {
    gds readonly true
    gds read $gds
}

proc top::place {cell name x y {orient ""}} {
    variable placed
    load larkgm
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [g $x]um [g $y]um
    identify $name
    dict set placed $name [list $x $y $orient]
}

# label rectangle of a cell, in its own um
proc top::labelbox {cell name} {
    load $cell
    select top cell
    findlabel $name
    set scale [cif scale out]
    set values {}
    foreach value [box values] {lappend values [expr {$value * $scale}]}
    load larkgm
    return $values
}

# a point of an instance in larkgm's um; Magic's 90 turns clockwise
proc top::at {name x y} {
    variable placed
    lassign [dict get $placed $name] x0 y0 orient
    switch -- $orient {
        "" {return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]}
        90 {return [list [expr {$x0 + $y}] [expr {$y0 - $x}]]}
        default {error "orientation $orient of $name is not handled"}
    }
}

proc top::centre {cell name instance} {
    lassign [labelbox $cell $name] x1 y1 x2 y2
    return [at $instance [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# RAIL FAN-OUT
# Vertical met3 rails at a 0.65 um pitch leave their cell's end at y0 and
# spread to a 1 um pitch, each moving left by a jog, leftmost first, so no
# jog crosses a rail. Each rail then rises to met4 at its new x. Returns
# the new x of each rail in the order given, and the height of the vias.
proc top::fan {xs y0 direction} {
    set order [lsort -real -indices $xs]
    set sorted [lmap index $order {lindex $xs $index}]
    set count [llength $sorted]
    set targets [lrepeat $count 0]
    lset targets end [lindex $sorted end]
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        lset targets $k [expr {min([lindex $sorted $k], [lindex $targets [expr {$k + 1}]] - 1.0)}]
    }
    set yend [expr {$y0 + $direction * (0.8 * $count + 1.0)}]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $sorted $k]
        set xt [lindex $targets $k]
        set yj [expr {$y0 + $direction * 0.8 * ($k + 1)}]
        rect metal3 [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] [expr {$yj + 0.165 * $direction}]
        rect metal3 [expr {$xt - 0.165}] [expr {$yj - 0.165}] [expr {$x + 0.165}] [expr {$yj + 0.165}]
        rect metal3 [expr {$xt - 0.165}] $yj [expr {$xt + 0.165}] $yend
        via3 $xt $yend
        rect metal4 [expr {$xt - 0.3}] [expr {$yend - 0.3}] [expr {$xt + 0.3}] [expr {$yend + 0.3}]
    }
    set result [lrepeat $count 0]
    foreach index $order target $targets {lset result $index $target}
    return [list $result $yend]
}

# RING
# vss outside, vdd inside, both on met5
proc top::ring {} {
    variable width
    variable height
    foreach {net inner outer} {vss 2.0 7.0 vdd 9.0 14.0} {
        rect metal5 $inner $inner [expr {$width - $inner}] $outer
        rect metal5 $inner [expr {$height - $outer}] [expr {$width - $inner}] [expr {$height - $inner}]
        rect metal5 $inner $inner $outer [expr {$height - $inner}]
        rect metal5 [expr {$width - $outer}] $inner [expr {$width - $inner}] [expr {$height - $inner}]
    }
}

# ring band centres: x on the west and east sides, y on the south and north
proc top::band {net side} {
    variable width
    variable height
    set offset [dict get {vss 4.5 vdd 11.5} $net]
    switch -- $side {
        west {return $offset}
        south {return $offset}
        east {return [expr {$width - $offset}]}
        north {return [expr {$height - $offset}]}
    }
}

# a horizontal met3 rail end at (x, y) carried out to the ring on the west or east side
proc top::rail_to_ring {net side x y {width 0.33}} {
    set xr [band $net $side]
    rect metal3 [expr {min($x, $xr)}] [expr {$y - $width / 2.0}] [expr {max($x, $xr)}] [expr {$y + $width / 2.0}]
    via3 $xr $y
    via4 $xr $y
}

# a met4 riser from (x, y) down or up to the ring's south or north band
proc top::riser_to_ring {net side x y {width 0.4}} {
    set yr [band $net $side]
    rect metal4 [expr {$x - $width / 2.0}] [expr {min($y, $yr)}] [expr {$x + $width / 2.0}] [expr {max($y, $yr)}]
    via4 $x $yr
}

# CMFB RAILS
# y of each rail in the unturned cell, read from its labels
proc top::cmfb_rails {} {
    set rails [dict create]
    foreach net {vdd pbias en vss cmc outp outn vcm} {
        lassign [labelbox cmfb $net] x1 y1 x2 y2
        dict set rails $net [expr {($y1 + $y2) / 2.0}]
    }
    return $rails
}

# Fans the named rails of a turned CMFB out at its top (up) or bottom (down)
# end and returns a dict of net to the met4 point above or below the fan.
proc top::cmfb_fan {name nets direction} {
    variable placed
    lassign [dict get $placed $name] x0 y0
    set rails [cmfb_rails]
    set length [lindex [labelbox cmfb vdd] 0]
    lassign [cellbox cmfb] - - cell_width
    set xs [lmap net $nets {expr {$x0 + [dict get $rails $net]}}]
    set yend [expr {$direction > 0 ? $y0 : $y0 - $cell_width}]
    lassign [fan $xs $yend $direction] spread yvia
    set points [dict create]
    foreach net $nets x $spread {dict set points $net [list $x $yvia]}
    return $points
}

proc top::cellbox {cell} {
    load $cell
    select top cell
    set scale [cif scale out]
    set values {}
    foreach value [box values] {lappend values [expr {$value * $scale}]}
    load larkgm
    return $values
}


# DRAW

proc draw_larkgm {root} {
    foreach gds {lpf_core cmfb bias calibrator cal_logic} {top::read $root/build/layout/$gds.gds}

    cellname create larkgm
    load larkgm
    drc off
    snap internal

    # FLOORPLAN
    # The calibrator sits under the core with its replica below gm4 and
    # C_rep below C2. The logic takes the south-west corner, farthest from
    # node 1, the output node and C_rep, with the bias above it. cmfb2 sits
    # in the core's south row beyond C2, cmfb1 in the south-east corner.
    top::place cal_logic xlogic 20 20
    top::place bias xbias 20 95
    top::place calibrator xcal 145 20
    top::place lpf_core xcore 20 306
    top::place cmfb xcmfb1 1105 205.5 90
    top::place cmfb xcmfb2 1069.5 560 90
    top::ring

    # CORE SUPPLY
    # rails of the folded core: both rows' ends, and the west straps into each row
    foreach {net y} {vss 0.5 vdd 2.1 vdd 571.35 vss 572.95} {
        lassign [top::at xcore 0 $y] - yr
        top::rail_to_ring $net west 20 $yr 1.0
        top::rail_to_ring $net east 1222.55 $yr 1.0
    }
    foreach {net y} {vss 164.23 vdd 171.38 vdd 389.18 vss 396.33} {
        lassign [top::at xcore 0 $y] - yr
        top::rail_to_ring $net west 20 $yr
    }

    # FILTER INPUTS AND OUTPUTS
    # core tracks carried straight to the west and east edges
    foreach net {inp inn} {
        lassign [top::centre lpf_core $net xcore] - y
        top::hwire $y 0 20.5 0.44
        top::pin $net metal3 0 [expr {$y - 0.22}] 1 [expr {$y + 0.22}]
    }
    foreach net {outp outn} {
        lassign [top::centre lpf_core $net xcore] - y
        top::hwire $y 1222 $top::width 0.44
        top::pin $net metal3 [expr {$top::width - 1}] [expr {$y - 0.22}] $top::width [expr {$y + 0.22}]
    }

    # CMFB2, AT THE OUTPUT NODE
    set up [top::cmfb_fan xcmfb2 {cmc outp outn} 1]
    foreach {rail net} {cmc cmc2 outp outp outn outn} {
        lassign [dict get $up $rail] x y
        lassign [top::centre lpf_core $net xcore] - yt
        top::vwire $x $y $yt
        via3 $x $yt
    }
    set down [top::cmfb_fan xcmfb2 {vdd pbias en vss vcm} -1]
    lassign [top::at xcore 0 2.1] - core_vdd
    lassign [top::at xcore 0 0.5] - core_vss
    foreach {rail y} [list vdd $core_vdd en $core_vdd vss $core_vss] {
        lassign [dict get $down $rail] x yf
        top::vwire $x $y $yf
        via3 $x $y
    }

    # CMFB1, AT NODE 1
    # n1p, n1n and cmc1 leave the core's east end and drop beside the core
    set up [top::cmfb_fan xcmfb1 {cmc outp outn} 1]
    foreach {rail net xdrop ybend} {cmc cmc1 1260 213 outp n1p 1262 215 outn n1n 1264 217} {
        lassign [dict get $up $rail] x y
        lassign [top::centre lpf_core $net xcore] - yt
        top::path [list 1222.2 $yt $xdrop $yt $xdrop $ybend $x $ybend $x $y]
    }
    set down1 [top::cmfb_fan xcmfb1 {vdd pbias en vss vcm} -1]
    lassign [dict get $down1 vdd] xvdd yf
    lassign [dict get $down1 en] xen
    top::vwire $xen 18 $yf
    top::vwire $xvdd [top::band vdd south] $yf
    rect metal4 [expr {$xvdd - 0.2}] 17.8 [expr {$xen + 0.2}] 18.2
    top::via4 $xvdd [top::band vdd south]
    lassign [dict get $down1 vss] x yf
    top::riser_to_ring vss south $x $yf

    # PBIAS
    # from the bias's east end up to channel A under the core, then along it
    # to the core's pin, the CMFBs and the calibrator
    set ychannel 297.5
    lassign [top::centre bias pbias xbias] - ybias
    top::hwire $ybias 137.5 145.2 0.33
    via3 142.5 $ybias
    top::vwire 142.5 $ybias $ychannel
    via3 142.5 $ychannel
    top::hwire $ychannel 23 1266
    top::m2stub 23 306.2 $ychannel
    lassign [dict get $down pbias] x yf
    top::vwire $x $ychannel $yf
    via3 $x $ychannel
    lassign [dict get $down1 pbias] x yf
    via3 1266 $ychannel
    top::path [list 1266 $ychannel 1266 21 $x 21 $x $yf]

    # VCM
    # from the calibrator's pin to the south edge, and along y 17 to both CMFBs
    lassign [top::centre calibrator vcm xcal] xvcm
    lassign [dict get $down1 vcm] x1 yf1
    lassign [dict get $down vcm] x2 yf2
    via3 $xvcm 20.2
    top::vwire $xvcm 0 20.2
    top::pin vcm metal4 [expr {$xvcm - 0.2}] 0 [expr {$xvcm + 0.2}] 1
    top::hwire 17 $xvcm 1268
    via3 $xvcm 17
    top::vwire $x1 17 $yf1
    via3 $x1 17
    top::path [list $x2 $yf2 1268 $yf2 1268 17]
    via3 1268 17

    # REFERENCES AND BIAS CURRENT
    foreach net {vrefp vrefn} {
        lassign [top::centre calibrator $net xcal] x
        via3 $x 20.2
        top::vwire $x 0 20.2
        top::pin $net metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1
    }
    lassign [top::centre bias ibias xbias] - y
    # the via sits above the rail so its pad clears the bias's vdd below
    top::hwire $y 16.8 20.5 0.33
    via3 17 [expr {$y + 0.25}]
    top::vwire 17 0 [expr {$y + 0.25}]
    top::pin ibias metal4 16.8 0 17.2 1

    # LOGIC TO CALIBRATOR
    # the calibrator's west pins sit at the logic's own pin heights
    foreach net {chop moden chopn mode strobe prechargen precharge rep_enn rep_en cmp} {
        lassign [top::centre cal_logic $net xlogic] - y
        top::hwire $y 84 145.5 0.3
    }

    # CALIBRATOR RETURN
    foreach net {cmcr_drive cmcr} {
        lassign [top::centre calibrator $net xcal] - y
        top::hwire $y 143.3 145.5 0.33
    }
    lassign [top::centre calibrator cmcr_drive xcal] - y1
    lassign [top::centre calibrator cmcr xcal] - y2
    rect metal3 143.3 $y1 143.7 $y2

    # MODE
    # the registered eeg also sets the core's mode, through channel A
    lassign [top::centre cal_logic mode xlogic] - ymode
    via3 100 $ymode
    top::vwire 100 $ymode 303.5
    via3 100 303.5
    top::hwire 303.5 24 100.2
    top::m2stub 24 306.2 303.5

    # CODE BUS
    # up from the logic's north pins; one branch to the core through
    # channel A, one to the calibrator's west pins, one to the south edge
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [top::centre cal_logic code$bit xlogic] x ylogic
        set ytrack [expr {298.5 + $bit}]
        rect metal2 [expr {$x - 0.07}] [expr {$ylogic - 0.2}] [expr {$x + 0.07}] 86
        via2 $x 86
        via3 $x 86
        rect metal3 [expr {$x - 0.3}] 85.7 [expr {$x + 0.3}] 86.3
        top::vwire $x 86 $ytrack
        via3 $x $ytrack
        set xstub [expr {25 + $bit}]
        top::hwire $ytrack $xstub [expr {$x + 0.2}]
        top::m2stub $xstub 306.2 $ytrack

        lassign [top::centre calibrator code$bit xcal] - ycal
        set ybranch [expr {87.2 + 0.8 * $bit}]
        set xdown [expr {141 - $bit}]
        via3 $x $ybranch
        top::path [list $x $ybranch $xdown $ybranch $xdown $ycal 145.5 $ycal]

        set yedge [expr {91.0 + 0.8 * $bit}]
        set xedge [expr {10 + $bit}]
        via3 $x $yedge
        top::path [list $x $yedge $xedge $yedge $xedge 0]
        top::pin code$bit metal4 [expr {$xedge - 0.2}] 0 [expr {$xedge + 0.2}] 1
    }

    # LOGIC PINS AND SUPPLY
    # the logic's rails join the ring at the macro's supply pins
    foreach net {clk en eeg done} {
        lassign [top::centre cal_logic $net xlogic] x
        rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 20.3
        top::pin $net metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 1
    }
    foreach {net x} {vss 34.95 vss 62.09 vdd 48.52 vdd 75.66} {
        top::riser_to_ring $net south $x 22.6 1.6
    }
    top::pin vss metal5 30 2 40 7
    top::pin vdd metal5 44 9 54 14

    # BIAS AND CALIBRATOR SUPPLY
    # The bias's vss drops under its vdd via before turning to the ring.
    lassign [top::centre bias vdd xbias] - y
    top::rail_to_ring vdd west 20.2 $y
    lassign [top::centre bias vss xbias] - y
    rect metal3 15.835 [expr {$y - 0.165}] 20.2 [expr {$y + 0.165}]
    rect metal3 15.835 94.735 16.165 [expr {$y + 0.165}]
    top::rail_to_ring vss west 16.165 94.9
    # The calibrator's rails leave its east edge above cmfb1 for the ring.
    lassign [top::cellbox calibrator] - - calibrator_width
    foreach net {vss vdd} {
        lassign [top::centre calibrator $net xcal] - y
        top::rail_to_ring $net east [expr {145 + $calibrator_width - 0.5}] $y 1.0
    }
}

# BUILD

set root [pwd]
file mkdir build/layout_macro build/macro
cd build/layout_macro
draw_larkgm $root
load larkgm
# the abstract takes its size from the macro's outline, not from its shapes
property FIXED_BBOX "0 0 [expr {round($top::width * 200)}] [expr {round($top::height * 200)}]"
select top cell
puts "larkgm [box values] (internal units)"
save larkgm
gds write $root/build/layout/larkgm.gds
lef write $root/build/macro/larkgm.lef -hide
quit -noprompt
