# Rectangles, vias and substrate or well taps on the 5 nm grid, in um,
# for the family scripts that import them.

namespace eval shape {
    namespace export g rect via1 via2 via3 tap
}

proc shape::g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc shape::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Via centres are snapped first, because a centre on a 2.5 nm point rounds
# one side of the metal enclosure under the m2.5 rule.
proc shape::via1 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc shape::via2 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc shape::via3 {x y} {
    set x [g $x]
    set y [g $y]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# p: substrate tap, n: well tap, contacted along its longer side
proc shape::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {lassign {psubdiff psubdiffcont} diff contact} else {lassign {nsubdiff nsubdiffcont} diff contact}
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set strip [list [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        set strip [list [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect $contact {*}$strip
    rect viali {*}$strip
}
