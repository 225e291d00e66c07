# Column slice of BUKCAL: precharge x2, column mux, write driver, trimmed sense amplifier, output latch
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column_slice.tcl
#
# The slice is 5.2 um wide, the pitch of two bit-cell columns of 2.6 um, and is built from
# the bottom up: trim drivers, trim legs, input pair, the rest of the sense amplifier, output
# latch and control logic, data-line precharge and write driver, column mux and bit-line
# precharge. Side a of the amplifier (dl, na, d) lies left of the axis x = 2.6 and side b
# is its mirror image. Supplies run on metal2 along the edges, vss left and vdd right, so
# neighbouring slices must be placed mirrored.

set width 5.2
set axis 2.6

# Shapes

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v] * 200) / 200.}] }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.2}} {
    rect $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2
}

proc mirror {x} { return [expr {2 * $::axis - $x}] }

# Same shape on both sides of the axis
proc sym {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x1] $y1 [mirror $x2] $y2
}

# Vias

# Metal pads of 0.22 x 0.3 (metal1) and 0.2 x 0.3 (metal2, metal3) around a 0.19 cut;
# dir v or h gives the long side of the pads.
proc pad {layer x y dir thin} {
    if {$dir eq "v"} {
        rect $layer [expr {$x - $thin/2.}] [expr {$y - 0.15}] [expr {$x + $thin/2.}] [expr {$y + 0.15}]
    } else {
        rect $layer [expr {$x - 0.15}] [expr {$y - $thin/2.}] [expr {$x + 0.15}] [expr {$y + $thin/2.}]
    }
}

proc via1 {x y {dir v} {dir2 v}} {
    pad m1 $x $y $dir 0.22
    pad m2 $x $y $dir2 0.2
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 and via2 on one spot, with a metal2 pad long enough for its minimum area
proc via12 {x y} {
    via1 $x $y h v
    vwire m2 $x [expr {$y - 0.36}] [expr {$y + 0.36}]
    via2 $x $y
}

# via1 and via2 with the metal2 pad running up from the spot
proc via12up {x y} {
    via1 $x $y h v
    vwire m2 $x [expr {$y - 0.1}] [expr {$y + 0.62}]
    via2 $x $y
}

proc via2 {x y {dir v} {dir2 v}} {
    pad m2 $x $y $dir 0.2
    pad m3 $x $y $dir2 0.2
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y {dir v} {dir2 v}} {
    pad m3 $x $y $dir 0.2
    pad m4 $x $y $dir2 0.2
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact with its metal1 pad; the cut's lower left corner at x, y
proc polycontact {x y} {
    rect poly [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect pc $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m1 [expr {$x - 0.05}] [expr {$y - 0.03}] [expr {$x + 0.21}] [expr {$y + 0.19}]
}

# Transistor stack
#
# A vertical strip of diffusion from x0 to x0 + w, built upward from y0. Items are
# {c} for a row of contacts and {g L} for a gate of length L; two gates in a row share
# an uncontacted node. A strip narrower than 0.3 um widens to 0.3 um at its contacts, as
# the kit's own cells do. Returns the centre y of every item.
proc stack {type x0 y0 w items} {
    if {$type eq "n"} {
        set diff ndiff; set dev nmos; set cont ndc
    } else {
        set diff pdiff; set dev pmos; set cont pdc
    }
    set narrow [expr {$w < 0.3}]
    set x1 [expr {$x0 + $w}]
    set xc [expr {$x0 + $w / 2.}]
    set y $y0
    set previous ""
    set placed {}
    foreach item $items {
        if {[lindex $item 0] eq "c"} {
            if {$narrow} {
                if {$previous eq "g"} { set y [expr {$y + 0.07}] }
                lappend placed [list c [expr {$y + 0.07}]]
                set y [expr {$y + 0.30}]
            } else {
                set y [expr {$y + ($previous eq "g" ? 0.11 : 0.07)}]
                lappend placed [list c $y]
                set y [expr {$y + 0.16}]
            }
        } else {
            if {$previous eq "c"} {
                set y [expr {$y + ($narrow ? 0.07 : 0.11)}]
            } elseif {$previous eq "g"} {
                set y [expr {$y + 0.18}]
            } else {
                set y [expr {$y + 0.23}]
            }
            lappend placed [list g $y [lindex $item 1]]
            set y [expr {$y + [lindex $item 1]}]
        }
        set previous [lindex $item 0]
    }
    if {$previous eq "g"} {
        set y [expr {$y + 0.23}]
    } elseif {!$narrow} {
        set y [expr {$y + 0.07}]
    }
    rect $diff $x0 $y0 $x1 $y
    set centres {}
    foreach p $placed {
        set yy [lindex $p 1]
        if {[lindex $p 0] eq "c"} {
            if {$narrow} {
                rect $diff [expr {$xc - 0.15}] [expr {$yy - 0.07}] [expr {$xc + 0.15}] [expr {$yy + 0.23}]
                rect $cont [expr {$xc - 0.08}] $yy [expr {$xc + 0.08}] [expr {$yy + 0.16}]
                rect m1 [expr {$xc - 0.13}] [expr {$yy - 0.03}] [expr {$xc + 0.13}] [expr {$yy + 0.19}]
            } else {
                rect $cont [expr {$x0 + 0.07}] $yy [expr {$x1 - 0.07}] [expr {$yy + 0.16}]
                rect m1 [expr {$x0 + 0.02}] [expr {$yy - 0.03}] [expr {$x1 - 0.02}] [expr {$yy + 0.19}]
            }
            lappend centres [expr {$yy + 0.08}]
        } else {
            set y2 [expr {$yy + [lindex $p 2]}]
            rect $dev $x0 $yy $x1 $y2
            lappend centres [expr {($yy + $y2) / 2.}]
        }
    }
    return [list $centres $y]
}

# Gate poly row from x1 to x2 around centre y
proc gaterow {x1 x2 y length} {
    rect poly $x1 [expr {$y - $length/2.}] $x2 [expr {$y + $length/2.}]
}

proc label_at {name layer x y} {
    box values [expr {$x - 0.005}]um [expr {$y - 0.005}]um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    label $name c $layer
    port make
}

# Input on the metal1 pad of a poly contact at x, y, widened to the left for its area
proc portpad {name x y} {
    rect m1 [expr {$x - 0.28}] [expr {$y - 0.11}] [expr {$x + 0.13}] [expr {$y + 0.11}]
    label_at $name m1 [expr {$x - 0.2}] $y
}

# Metal2 tracks of the amplifier core, left half; side b uses their mirror images.
# Track 5 carries na; src runs on metal3 on the axis.
set track {0 0.55 0.96 1.37 1.78 2.19}
proc tx {n} { return [lindex $::track $n] }
set dlx 0.3

# metal3 buses of the control nets above the pair
set firex 1.68
set isox 1.03
set holdx 2.66
set pbx 3.1

# Poly contact and its mirror image; x is the left edge of the left cut
proc sympolycontact {x y} {
    polycontact $x [expr {$y - 0.08}]
    polycontact [expr {[mirror $x] - 0.16}] [expr {$y - 0.08}]
}

# Trim legs
#
# Four strips of 0.15 x 0.8 um units on each side, 33 units a side. The unit rows run
# a4 x4, a3 x2, a2, a1, fixed, cal, a0 from the bottom; the narrow legs use only the outer
# strips. Gates are contacted at the outer edge and reach their metal2 or metal3 track
# along the gate row in metal1. Returns the top of the array and the centres of its rows.
proc legs {y0 ybottom} {
    set yup [expr {$y0 + 13.94 + 0.21 + 0.15}]
    set strips {{1 11} {2 8} {3 7} {4 7}}
    foreach s $strips {
        lassign $s n gates
        set items {{c}}
        for {set i 0} {$i < $gates} {incr i} { lappend items {g 0.8} {c} }
        set x0 [expr {0.69 + 0.51 * ($n - 1) - 0.075}]
        lassign [stack n $x0 $y0 0.15 $items] centres top
        stack n [expr {[mirror $x0] - 0.15}] $y0 0.15 $items
        if {$n == 1} { set rows $centres; set ytop $top }
    }
    # pads at even places of rows, gates at odd places
    set pads {}; set gates {}
    foreach {p g} $rows { lappend pads $p; if {$g ne ""} { lappend gates $g } }

    # gate rows: net track, metal, strips
    set plan {{4 m2 4} {4 m2 4} {4 m2 4} {4 m2 4} {3 m2 4} {3 m2 4} {2 m2 4} {1 m2 2} {4 m3 1} {3 m3 1} {2 m3 1}}
    set j 0
    foreach y $gates {
        lassign [lindex $plan $j] t metal nstrips
        set xend [expr {0.69 + 0.51 * ($nstrips - 1) + 0.075 + 0.18}]
        gaterow 0.10 $xend $y 0.8
        gaterow [mirror 0.10] [mirror $xend] $y 0.8
        sympolycontact 0.17 $y
        set xt [tx $t]
        sym m1 0.12 [expr {$y - 0.11}] [expr {$xt + 0.11}] [expr {$y + 0.11}]
        if {$metal eq "m3" && $j in {8 9}} {
            # dummies of side b: gates up to the tie row above the array
            via12 $xt $y; via12 [mirror $xt] $y
            vwire m3 $xt $ybottom $y; vwire m3 [mirror $xt] $y $yup
            via12 [mirror $xt] $yup
        } elseif {$metal eq "m3"} {
            via12 $xt $y; via12 [mirror $xt] $y
            vwire m3 $xt $ybottom $y; vwire m3 [mirror $xt] $ybottom $y
        } else {
            via1 $xt $y; via1 [mirror $xt] $y
            vwire m2 $xt $ybottom $y; vwire m2 [mirror $xt] $ybottom $y
        }
        incr j
    }

    # drains to na and nb on track 5, sources across the axis to src
    set k 0
    foreach y $pads {
        if {$k % 2} {
            sym m1 0.56 [expr {$y - 0.11}] [expr {[tx 5] + 0.11}] [expr {$y + 0.11}]
            via1 [tx 5] $y; via1 [mirror [tx 5]] $y
        } else {
            rect m1 0.56 [expr {$y - 0.11}] [mirror 0.56] [expr {$y + 0.11}]
            via12 $::axis $y
        }
        incr k
    }
    set ylow [lindex $pads 0]; set yhigh [lindex $pads end]
    vwire m2 [tx 5] [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    vwire m2 [mirror [tx 5]] [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    # src rises on metal3: on metal2 it ran 0.21 um from na and nb all the way, 6.7 fF a side
    vwire m3 $::axis [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    return [list $ytop $pads $gates]
}

# Substrate tie row across the slice at centre y, with its metal1 rail
set vss_ties {}
set vdd_ties {}
proc tierow {y} {
    lappend ::vss_ties $y
    rect psd 0.3 [expr {$y - 0.15}] [expr {$::width - 0.3}] [expr {$y + 0.15}]
    rect psc 0.37 [expr {$y - 0.08}] [expr {$::width - 0.37}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}]
}

# Well tie row at centre y, in an n-well band that the caller draws
proc welltierow {y} {
    lappend ::vdd_ties $y
    rect nsd 0.3 [expr {$y - 0.15}] [expr {$::width - 0.3}] [expr {$y + 0.15}]
    rect nsc 0.37 [expr {$y - 0.08}] [expr {$::width - 0.37}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}]
}

# Input pair
#
# One strip of eight 1.5 x 0.25 um fingers in the order A A B B B B A A, so both devices
# share one centroid, with a shorted dummy at each end on its own diffusion. Sources and
# drains alternate src, na, src, nb, src, nb, src, na, src. A gates are contacted on the
# left and reach dl on track 3, B gates are their mirror image on the right.
# y0 is the centre of the tie row below the pair; returns the tie row centre above it.
proc pair {y0} {
    set x0 1.85; set w 1.5
    tierow $y0
    set y [expr {$y0 + 0.36}]
    lassign [stack n $x0 $y $w {{c} {g 0.25} {c}}] bottom y
    lassign [stack n $x0 [expr {$y + 0.21}] $w {{c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c} {g 0.25} {c}}] rows y
    lassign [stack n $x0 [expr {$y + 0.21}] $w {{c} {g 0.25} {c}}] top y
    set ytie [expr {$y + 0.21 + 0.15}]
    tierow $ytie

    # dummies: pads to the tie rails, gates through a metal1 loop on the left
    foreach {dummy} [list $bottom $top] {
        lassign $dummy p1 g p2
        gaterow 1.43 [expr {$x0 + $w + 0.18}] $g 0.25
        polycontact 1.50 [expr {$g - 0.08}]
        rect m1 1.45 [expr {$p1 - 0.11}] 1.71 [expr {$p2 + 0.11}]
        rect m1 1.45 [expr {$p1 - 0.11}] 2.0 [expr {$p1 + 0.11}]
        rect m1 1.45 [expr {$p2 - 0.11}] 2.0 [expr {$p2 + 0.11}]
    }
    rect m1 0 $y0 $::width [lindex $bottom 0]
    rect m1 0 [lindex $top 2] $::width $ytie

    set pads {}; set gates {}
    foreach {p g} $rows { lappend pads $p; if {$g ne ""} { lappend gates $g } }
    set k 0
    foreach y $gates side {a a b b b b a a} {
        if {$side eq "a"} {
            gaterow 1.43 [expr {$x0 + $w + 0.18}] $y 0.25
            polycontact 1.50 [expr {$y - 0.08}]
            hwire m1 [tx 3] 1.71 $y 0.22
            via1 [tx 3] $y h v
        } else {
            gaterow [mirror 1.43] [mirror [expr {$x0 + $w + 0.18}]] $y 0.25
            polycontact [expr {[mirror 1.50] - 0.16}] [expr {$y - 0.08}]
            hwire m1 [mirror [tx 3]] [mirror 1.71] $y 0.22
            via1 [mirror [tx 3]] $y h v
        }
    }
    foreach y $pads net {src na src nb src nb src na src} {
        switch $net {
            src { via12 $::axis $y }
            na  { via1 [tx 5] $y h v }
            nb  { via1 [mirror [tx 5]] $y h v }
        }
    }
    set g7 [lindex $gates 7]
    vwire m2 [tx 3] [lindex $gates 0] $g7
    vwire m2 [mirror [tx 3]] [lindex $gates 0] $g7
    # dl and dlb leave on metal3 along the slice's edges
    foreach x [list [tx 3] [mirror [tx 3]]] {
        via2 $x $g7 v h
    }
    hwire m3 $::dlx [tx 3] $g7
    hwire m3 [mirror $::dlx] [mirror [tx 3]] $g7

    set first [lindex $pads 0]; set last [lindex $pads end]
    vwire m3 $::axis [expr {$y0 - 1}] [expr {$last + 0.15}]
    vwire m2 [tx 5] [expr {$y0 - 1}] [expr {[lindex $pads 7] + 0.15}]
    vwire m2 [mirror [tx 5]] [expr {$y0 - 1}] [expr {[lindex $pads 7] + 0.15}]
    return [list $ytie $g7]
}

# Transistor row
#
# A horizontal strip from x0 to the right, gates vertical. Items are {c} contacts,
# {s} an uncontacted node between two gates, {g L W} a gate, {b} a break in the
# diffusion. The strip hangs from ytop (align t) or stands on ybottom (align b); contacts
# are as tall as their tallest neighbour and at least 0.3 um. Returns the centre x of
# every item and the end of the row.
proc hrow {type x0 yedge align items {cg 0.14}} {
    if {$type eq "n"} {
        set diff ndiff; set dev nmos; set cont ndc
    } else {
        set diff pdiff; set dev pmos; set cont pdc
    }
    set n [llength $items]
    # contact heights
    set heights {}
    for {set i 0} {$i < $n} {incr i} {
        set h 0.3
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set other [lindex $items $j]
            if {$j >= 0 && [lindex $other 0] eq "g"} { set h [expr {max($h, [lindex $other 2])}] }
        }
        lappend heights $h
    }
    # positions
    set x $x0; set previous ""; set placed {}
    foreach item $items h $heights {
        switch [lindex $item 0] {
            c - d {
                set x [expr {$x + ($previous eq "g" ? $cg : 0.07)}]
                lappend placed [list [lindex $item 0] $x $h]
                set x [expr {$x + 0.16}]
            }
            g {
                set x [expr {$x + ($previous in {c d} ? $cg : ($previous eq "s" ? 0.18 : 0.23))}]
                lappend placed [list g $x [lindex $item 1] [lindex $item 2]]
                set x [expr {$x + [lindex $item 1]}]
            }
            s { lappend placed [list s $x] }
            b {
                set x [expr {$x + ($previous in {c d} ? 0.07 : 0.23) + 0.21}]
                lappend placed [list b $x]
            }
        }
        set previous [lindex $item 0]
    }
    set xend [expr {$x + ($previous in {c d} ? 0.07 : 0.23)}]
    # shapes
    set centres {}
    set m [llength $placed]
    for {set i 0} {$i < $m} {incr i} {
        set p [lindex $placed $i]
        switch [lindex $p 0] {
            c - d {
                lassign $p kind xc h
                if {$align eq "t"} { set y1 [expr {$yedge - $h}]; set y2 $yedge } else { set y1 $yedge; set y2 [expr {$yedge + $h}] }
                rect $diff [expr {$xc - 0.07}] $y1 [expr {$xc + 0.23}] $y2
                if {$kind eq "d"} { lappend centres [expr {$xc + 0.08}]; continue }
                rect $cont $xc [expr {$y1 + 0.07}] [expr {$xc + 0.16}] [expr {$y2 - 0.07}]
                if {$h >= 0.6} {
                    rect m1 $xc [expr {$y1 + 0.02}] [expr {$xc + 0.16}] [expr {$y2 - 0.02}]
                } elseif {$align eq "t"} {
                    rect m1 [expr {$xc - 0.03}] [expr {$y2 - max(0.44, $h - 0.02)}] [expr {$xc + 0.19}] [expr {$y2 - 0.02}]
                } else {
                    rect m1 [expr {$xc - 0.03}] [expr {$y1 + 0.02}] [expr {$xc + 0.19}] [expr {$y1 + max(0.44, $h - 0.02)}]
                }
                lappend centres [expr {$xc + 0.08}]
            }
            g {
                lassign $p kind xg length w
                if {$align eq "t"} { set y1 [expr {$yedge - $w}]; set y2 $yedge } else { set y1 $yedge; set y2 [expr {$yedge + $w}] }
                set before [lindex $placed [expr {$i - 1}]]
                set after [lindex $placed [expr {$i + 1}]]
                set left [expr {[lindex $before 0] in {c d} ? [lindex $before 1] + 0.16 : $xg - ([lindex $before 0] eq "s" ? 0.09 : 0.23)}]
                set right [expr {[lindex $after 0] in {c d} ? [lindex $after 1] : $xg + $length + ([lindex $after 0] eq "s" ? 0.09 : 0.23)}]
                rect $diff $left $y1 $right $y2
                rect $dev $xg $y1 [expr {$xg + $length}] $y2
                lappend centres [expr {$xg + $length / 2.}]
            }
            default { lappend centres "" }
        }
    }
    return [list $centres $xend]
}

# Vertical poly of a gate at centre x, from y1 to y2
proc gatecol {x y1 y2 length} {
    rect poly [expr {$x - $length / 2.}] $y1 [expr {$x + $length / 2.}] $y2
}

# Poly contact centred at x, y, with its poly pad shifted by dx
proc pcon {x y {dx 0}} {
    set cx [expr {$x + $dx}]
    rect poly [expr {$cx - 0.15}] [expr {$y - 0.15}] [expr {$cx + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$cx - 0.13}] [expr {$y - 0.11}] [expr {$cx + 0.13}] [expr {$y + 0.11}]
    return $cx
}

# CMOS row
#
# An n strip and a p strip 1.02 um apart with shared vertical gates, as in a standard
# cell turned on its side. The gap starts at ygap; the n strip lies below it, or above it
# when flip is 1. Items are {k N P} with N and P each c or d (contact, or bare diffusion of
# a contact's width), {s}, {b}, and {g L wn wp line dx}: a gate whose poly contact sits on
# line 1 (upper) or 2 (lower) of the gap, or on none (0), shifted by dx. Returns the item
# centres and the end of the row.
proc cmosrow {x0 ygap items {cg 0.14} {flip 0}} {
    set ytop [expr {$ygap + 1.02}]
    set nitems {}; set pitems {}
    foreach item $items {
        switch [lindex $item 0] {
            k { lappend nitems [list [lindex $item 1]]; lappend pitems [list [lindex $item 2]] }
            g { lappend nitems [list g [lindex $item 1] [lindex $item 2]]
                lappend pitems [list g [lindex $item 1] [lindex $item 3]] }
            default { lappend nitems $item; lappend pitems $item }
        }
    }
    if {$flip} {
        lassign [hrow n $x0 $ytop b $nitems $cg] centres xend
        hrow p $x0 $ygap t $pitems $cg
    } else {
        lassign [hrow n $x0 $ygap t $nitems $cg] centres xend
        hrow p $x0 $ytop b $pitems $cg
    }
    foreach item $items x $centres {
        if {[lindex $item 0] ne "g"} continue
        lassign $item kind length wn wp line dx
        if {$dx eq ""} { set dx 0 }
        if {$flip} {
            gatecol $x [expr {$ygap - $wp - 0.18}] [expr {$ytop + $wn + 0.18}] $length
        } else {
            gatecol $x [expr {$ygap - $wn - 0.18}] [expr {$ytop + $wp + 0.18}] $length
        }
        if {$line == 1} { pcon $x [expr {$ygap + 0.73}] $dx } elseif {$line == 2} { pcon $x [expr {$ygap + 0.29}] $dx }
    }
    return [list $centres $xend]
}

# Centre y of a contact h tall on the n (or p) side of a CMOS row
proc side_y {ygap flip type h} {
    if {($type eq "n") == ($flip == 0)} {
        return [expr {$ygap - $h / 2.}]
    }
    return [expr {$ygap + 1.02 + $h / 2.}]
}

# metal1 from a contact column at x down or up to a rail at y
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# n-well over a p strip band from y1 to y2, across the slice
proc wellband {y1 y2} {
    rect nwell 0 $y1 $::width $y2
}

# Trim drivers
#
# One row a bit: trim[k] -> trim_bk -> gate_bk -> gate_ak. The gate_ak and gate_bk
# inverters put their drains under the leg tracks at xa and its mirror image, so a track
# comes straight down onto both drains. gate_bk runs to the gate_ak input on line 1 of the
# gap and trim_bk to the gate_bk input on line 2.
proc widths {k} {
    set wn [lindex {0.15 0.15 0.3 0.6 1.2} $k]
    set wp [lindex {0.3 0.3 0.6 1.2 2.4} $k]
    return [list $wn $wp]
}

# Drains of one inverter at x tied by metal2 and run up to ytrack on the given metal;
# returns the y of the upper and lower drain
proc drains {x ygap flip wn wp metal ytrack} {
    set yn [side_y $ygap $flip n [expr {max(0.3, $wn)}]]
    set yp [side_y $ygap $flip p [expr {max(0.3, $wp)}]]
    via1 $x $yn h v; via1 $x $yp h v
    set low [expr {min($yn, $yp)}]; set high [expr {max($yn, $yp)}]
    if {$metal eq "m2"} {
        vwire m2 $x [expr {$low - 0.15}] $ytrack
    } elseif {$metal eq "m3"} {
        vwire m2 $x [expr {$low - 0.15}] [expr {$high + 0.15}]
        via2 $x $high
        vwire m3 $x $high $ytrack
    } else {
        vwire m2 $x [expr {$low - 0.15}] [expr {$high + 0.15}]
    }
    return [list $high $low]
}

# Sources of an inverter at x to their rails
proc sources {x ygap flip wn wp ytien ytiep} {
    stub $x [side_y $ygap $flip n [expr {max(0.3, $wn)}]] $ytien
    stub $x [side_y $ygap $flip p [expr {max(0.3, $wp)}]] $ytiep
}

proc trimrow {k ygap flip xa metal ytrack ytien ytiep} {
    lassign [widths $k] wn wp
    set xb [mirror $xa]
    set line1 [expr {$ygap + 0.73}]; set line2 [expr {$ygap + 0.29}]
    lassign [cmosrow [expr {$xa - 0.15}] $ygap [list {k c c} [list g 0.13 $wn $wp 1 -0.05] {k c c} {g 0.13 0.15 0.3 2 -0.15} {k c c}] 0.14 $flip] left
    lassign $left xda xga xs xgt xdt
    lassign [cmosrow [expr {$xb - 0.72}] $ygap [list {k c c} [list g 0.13 $wn $wp 2] {k c c}] 0.14 $flip] right
    lassign $right xsb xgb xdb

    drains $xa $ygap $flip $wn $wp $metal $ytrack
    drains $xb $ygap $flip $wn $wp $metal $ytrack
    drains $xdt $ygap $flip 0.15 0.3 none 0
    sources $xs $ygap $flip $wn $wp $ytien $ytiep
    sources $xsb $ygap $flip $wn $wp $ytien $ytiep

    # gate_bk to the gate_ak input, trim_bk to the gate_bk input
    via1 $xb $line1 h v
    hwire m1 $xga $xb $line1 0.22
    via1 [expr {$xdt + 0.05}] $line2 h v
    hwire m1 $xdt $xgb $line2 0.22
    portpad trim$k [expr {$xgt - 0.15}] $line2
}

proc trimrow4 {ygap flip ytrack ytien ytiep} {
    set xa [tx 4]; set xb [mirror $xa]
    set line1 [expr {$ygap + 0.73}]; set line2 [expr {$ygap + 0.29}]
    lassign [cmosrow 0.55 $ygap {{k c c} {g 0.13 0.15 0.3 1 -0.12} {k c c}} 0.14 $flip] inverter
    lassign $inverter xst xgt xdt
    lassign [cmosrow 1.63 $ygap {{k c c} {g 0.13 1.2 2.4 1} {k c c}} 0.11 $flip] a
    lassign $a xda xga xsa
    lassign [cmosrow [expr {$xb - 0.66}] $ygap {{k c c} {g 0.13 1.2 2.4 2} {k c c}} 0.11 $flip] b
    lassign $b xsb xgb xdb

    drains $xa $ygap $flip 1.2 2.4 m2 $ytrack
    drains $xb $ygap $flip 1.2 2.4 m2 $ytrack
    sources $xst $ygap $flip 0.15 0.3 $ytien $ytiep
    sources $xsa $ygap $flip 1.2 2.4 $ytien $ytiep
    sources $xsb $ygap $flip 1.2 2.4 $ytien $ytiep

    # trim_b4 drains joined across the gap in metal1, the outer track being busy
    stub $xdt [side_y $ygap $flip n 0.3] [side_y $ygap $flip p 0.3]
    via1 $xb $line1 h v
    hwire m1 $xga $xb $line1 0.22
    hwire m1 $xdt $xgb $line2 0.22
    portpad trim4 [expr {$xgt - 0.12}] $line1
}

# calibrate -> calibrate_b -> gate_cal, gate_cal up on metal3 at track 3
proc calrow {ygap flip ytrack ytien ytiep} {
    set xg [tx 3]
    set line1 [expr {$ygap + 0.73}]; set line2 [expr {$ygap + 0.29}]
    lassign [cmosrow [expr {$xg - 0.15}] $ygap {{k c c} {g 0.13 0.15 0.3 1 -0.05} {k c c} {g 0.13 0.15 0.3 2 -0.15} {k c c}} 0.14 $flip] row
    lassign $row xdg xgg xs xgc xdc
    drains $xg $ygap $flip 0.15 0.3 m3 $ytrack
    sources $xs $ygap $flip 0.15 0.3 $ytien $ytiep
    stub $xdc [side_y $ygap $flip n 0.3] [side_y $ygap $flip p 0.3]
    hwire m1 $xgg $xdc $line1 0.22
    portpad calibrate [expr {$xgc - 0.15}] $line2
}

# The driver block from a substrate tie row at y0 upward; returns the tie row on top,
# where the leg tracks come down to meet it
proc drivers {y0} {
    # rows: cal and bit 0 share an n-well, as do bits 1 and 2, and bits 3 and 4
    set g0 [expr {$y0 + 0.48 + 0.3}]
    set vdd1 [expr {$g0 + 1.02 + 0.3 + 0.48}]
    set g1 [expr {$vdd1 + 0.48 + 0.3}]
    set vss1 [expr {$g1 + 1.02 + 0.3 + 0.48}]
    set g2 [expr {$vss1 + 0.48 + 0.3}]
    set vdd2 [expr {$g2 + 1.02 + 0.3 + 0.48}]
    set g3 [expr {$vdd2 + 0.48 + 0.6}]
    set vss2 [expr {$g3 + 1.02 + 0.3 + 0.48}]
    set g4 [expr {$vss2 + 0.48 + 0.6}]
    set vdd3 [expr {$g4 + 1.02 + 1.2 + 0.48}]
    set g5 [expr {$vdd3 + 0.48 + 2.4}]
    set vss3 [expr {$g5 + 1.02 + 1.2 + 0.48}]
    set top $vss3

    tierow $y0
    calrow $g0 0 $top $y0 $vdd1
    welltierow $vdd1
    trimrow 0 $g1 1 [tx 2] m3 $top $vss1 $vdd1
    wellband [expr {$g0 + 0.71}] [expr {$g1 + 0.31}]
    tierow $vss1
    trimrow 1 $g2 0 [tx 1] m2 $top $vss1 $vdd2
    welltierow $vdd2
    trimrow 2 $g3 1 [tx 2] m2 $top $vss2 $vdd2
    wellband [expr {$g2 + 0.71}] [expr {$g3 + 0.31}]
    tierow $vss2
    trimrow 3 $g4 0 [tx 3] m2 $top $vss2 $vdd3
    welltierow $vdd3
    trimrow4 $g5 1 $top $vss3 $vdd3
    wellband [expr {$g4 + 0.71}] [expr {$g5 + 0.31}]
    tierow $vss3

    # fixed leg gate to vdd
    via12 [tx 4] $vdd3
    vwire m3 [tx 4] $vdd3 $top
    return $top
}

# Via stacks from metal1 up to metal3 and metal4
proc stack3 {x y} {
    via12 $x $y
}
proc stack4 {x y} {
    via12 $x $y
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via3 $x $y
}

# Sense amplifier above the pair
#
# Tail on the axis, then two p rows in one n-well: row B (pulls of d and na, isolation)
# and row A (q buffers, latch, d equaliser), then the n row (q buffers, foot, latch).
# hold_b and isolate_b reach row B's gates on two metal1 lines under it, and the
# latch is cross-coupled on two metal1 lines in the gap between row A and the n row, d_b
# on the upper line and d on the lower, so each side's crossing is the other's mirror
# image turned over. Control nets come down on metal3 buses (isox, firex, the axis for
# hold_b). ptie is the tie row above the pair; returns the tie row on top.
proc upper {ptie} {
    set ax $::axis

    # tail, 0.5 um wide at minimum length on the axis
    lassign [stack n 2.35 [expr {$ptie + 0.36}] 0.5 {{c} {g 0.13} {c}}] tail
    lassign $tail yvss ygate ysrc
    rect m1 2.37 $ptie 2.83 $yvss
    via12 $ax $ysrc
    vwire m3 $ax [expr {$ptie - 3}] $ysrc
    # fire contacted at both ends, under na and nb alike, onto the fire bus and its mirror
    set xf [mirror $::firex]
    gaterow [expr {$::firex - 0.15}] [expr {$xf + 0.15}] $ygate 0.13
    foreach x [list $::firex $xf] {
        polycontact [expr {$x - 0.08}] [expr {$ygate - 0.08}]
        rect m1 [expr {$x - 0.13}] [expr {$ygate - 0.18}] [expr {$x + 0.13}] [expr {$ygate + 0.18}]
        stack3 $x $ygate
    }
    set yfire $ygate

    # hold_b (line 1) and isolate_b (line 2) under row B, the src pull-up between them
    set line2 [expr {$ysrc + 0.40}]
    set ypull [expr {$ysrc + 0.77}]
    set line1 [expr {$ypull + 1.1}]
    set bottom [expr {$line1 + 0.27}]
    set rowb [expr {$bottom + 1.0}]

    # row B, hanging from rowb: vdd d_pull d iso_a na na_pull vdd, and its mirror image
    set items {{c} {g 0.13 0.3} {c} {g 0.13 1.0} {c} {g 0.13 0.3} {c}}
    lassign [hrow p 0.455 $rowb t $items] left
    hrow p [mirror 2.465] $rowb t [lreverse $items]
    lassign $left xv1 xdp xd xia xna xnp xv2
    foreach x [list $xdp $xnp] {
        gatecol $x $line1 [expr {$rowb + 0.18}] 0.13
        gatecol [mirror $x] $line1 [expr {$rowb + 0.18}] 0.13
    }
    foreach x [list $xdp $xnp $ax [mirror $xnp] [mirror $xdp]] { pcon $x $line1 }
    hwire m1 $xdp [mirror $xdp] $line1 0.22
    gatecol $xia $line2 [expr {$rowb + 0.18}] 0.13
    gatecol [mirror $xia] $line2 [expr {$rowb + 0.18}] 0.13
    pcon $xia $line2; pcon [mirror $xia] $line2

    # src pull-up on the axis
    lassign [stack p [expr {$ax - 0.15}] $ypull 0.3 {{c} {g 0.13} {c}}] pull
    lassign $pull ypsrc ypg ypvdd
    gaterow [expr {$xnp - 0.065}] [expr {[mirror $xnp] + 0.065}] $ypg 0.13
    gatecol $xnp [expr {$ypg - 0.065}] $line1 0.13
    gatecol [mirror $xnp] [expr {$ypg - 0.065}] $line1 0.13
    via1 $ax $ypsrc h v
    rect m1 [expr {$ax - 0.15}] [expr {$ypsrc - 0.16}] [expr {$ax + 0.15}] [expr {$ypsrc + 0.16}]
    vwire m2 $ax $ysrc $ypsrc
    hwire m1 $ax $::width $ypvdd 0.22
    lappend ::vdd_ties $ypvdd
    hwire m1 $::isox [mirror $::isox] $line2 0.22
    stack3 $::isox $line2
    stack3 [mirror $::isox] $line2
    stack3 $ax $line1

    # na and nb from the pair's tracks
    via1 $xna [expr {$rowb - 0.5}] h v
    hwire m2 $xna [tx 5] [expr {$rowb - 0.5}]
    vwire m2 [tx 5] [expr {$ptie - 3}] [expr {$rowb - 0.4}]
    via1 [mirror $xna] [expr {$rowb - 0.5}] h v
    hwire m2 [mirror $xna] [mirror [tx 5]] [expr {$rowb - 0.5}]
    vwire m2 [mirror [tx 5]] [expr {$ptie - 3}] [expr {$rowb - 0.4}]

    # well tie between the rows, open on the axis for the equaliser's gate
    set ytie [expr {$rowb + 0.48}]
    rect nsd 0.3 [expr {$ytie - 0.15}] 1.9 [expr {$ytie + 0.15}]
    rect nsd [mirror 1.9] [expr {$ytie - 0.15}] [mirror 0.3] [expr {$ytie + 0.15}]
    rect nsc 0.37 [expr {$ytie - 0.08}] 1.83 [expr {$ytie + 0.08}]
    rect nsc [mirror 1.83] [expr {$ytie - 0.08}] [mirror 0.37] [expr {$ytie + 0.08}]
    rect m1 0 [expr {$ytie - 0.15}] $::width [expr {$ytie + 0.15}]
    lappend ::vdd_ties $ytie
    foreach x [list $xv1 $xv2] {
        stub $x [expr {$rowb - 0.15}] $ytie; stub [mirror $x] [expr {$rowb - 0.15}] $ytie
    }

    # row A, standing on rowa: q q_p vdd | vdd latch_pa d d_equal d_b latch_pb vdd | vdd q_bp q_b
    set rowa [expr {$ytie + 0.9}]
    lassign [hrow p 0.385 $rowa b {{c} {g 0.13 0.3} {c}}] a1
    hrow p [mirror 1.255] $rowa b {{c} {g 0.13 0.3} {c}}
    lassign [hrow p 1.525 $rowa b {{c} {g 0.2 0.6} {c} {g 0.13 0.3} {c} {g 0.2 0.6} {c}}] a2
    lassign $a1 xq xqp xv3
    lassign $a2 xv4 xlp xdd xeq
    foreach x [list $xv3 $xv4] {
        stub $x $ytie [expr {$rowa + 0.15}]; stub [mirror $x] $ytie [expr {$rowa + 0.15}]
    }
    gatecol $ax $line1 [expr {$rowa + 0.48}] 0.13

    # n row, standing on rown: q q_n vss foot foot latch_na d, and its mirror image
    set gap [expr {$rowa + 0.6}]
    set c2 [expr {$gap + 0.29}]; set c1 [expr {$gap + 0.73}]
    # n row held 0.4 um further off the crossing lines, so the foot contacts above them
    # couple into d and d_b by fewer fF
    set rown [expr {$gap + 1.42}]
    set items {{c} {g 0.13 0.6} {c} {g 0.13 0.5} {c} {g 0.2 1.0} {c}}
    lassign [hrow n 0.385 $rown b $items] nrow
    hrow n [mirror 2.465] $rown b [lreverse $items]
    lassign $nrow xq2 xqn xvss xfg xfoot xln xd2

    # shared gate columns of rows A and n; the q buffers take d and d_b under row A
    set yq [expr {$ytie + 0.5}]
    gatecol $xqp [expr {$yq - 0.15}] [expr {$rown + 0.78}] 0.13
    gatecol [mirror $xqp] [expr {$yq - 0.15}] [expr {$rown + 0.78}] 0.13
    gatecol $xlp [expr {$rowa - 0.18}] [expr {$rown + 1.18}] 0.2
    gatecol [mirror $xlp] [expr {$rowa - 0.18}] [expr {$rown + 1.18}] 0.2
    pcon $xqp $yq -0.12; pcon [mirror $xqp] $yq 0.12
    pcon $xlp $c1; pcon [mirror $xlp] $c2

    # cross-coupling over the middle only: d_b on line c1, d on line c2
    hwire m1 $xdd [mirror $xlp] $c2 0.22
    hwire m1 $xlp [mirror $xdd] $c1 0.22
    foreach {x y} [list $xdd $c2 [mirror $xdd] $c1] {
        via1 $x [expr {$rowa + 0.3}] h v
        via1 $x $y h v
        via1 $x [expr {$rown + 0.25}] h v
        vwire m2 $x [expr {$yq - 0.1}] [expr {$rown + 0.4}]
    }
    # q and q_b straight through the gap
    stub $xq [expr {$rowa + 0.15}] [expr {$rown + 0.3}]
    stub [mirror $xq] [expr {$rowa + 0.15}] [expr {$rown + 0.3}]

    # d of row B and of the q buffer's gate to the latch on metal2 under row A, d_b the same
    foreach x [list $xd [mirror $xd]] xg [list $xqp [mirror $xqp]] xm [list $xdd [mirror $xdd]] {
        via1 $x [expr {$rowb - 0.5}] h v
        vwire m2 $x [expr {$rowb - 0.65}] [expr {$yq + 0.1}]
        set xv [expr {$xg < $::axis ? $xg - 0.12 : $xg + 0.12}]
        via1 $xv $yq v v
        set out [expr {$xg < $::axis ? -0.29 : 0.29}]
        hwire m1 [expr {$xv + $out}] [expr {$xv - $out * 0.45}] $yq 0.22
        hwire m2 $xv $xm $yq
    }

    # foot nodes joined on f1, foot gates to latch on f2
    set ntop [expr {$rown + 1.0}]
    set f1 [expr {$ntop + 0.29}]; set f2 [expr {$f1 + 0.44}]
    stub $xfoot [expr {$rown + 0.5}] $f1; stub [mirror $xfoot] [expr {$rown + 0.5}] $f1
    hwire m1 [expr {$xfoot - 0.08}] [expr {[mirror $xfoot] + 0.08}] $f1 0.22
    gatecol $xfg [expr {$rown - 0.18}] $f2 0.13
    gatecol [mirror $xfg] [expr {$rown - 0.18}] $f2 0.13
    pcon $xfg $f2; pcon [mirror $xfg] $f2
    hwire m1 $xfg [mirror $xfg] $f2 0.22
    # two via stacks, mirror images, so latch couples into d and d_b alike
    stack4 2.19 $f2
    stack4 [mirror 2.19] $f2
    hwire m4 0 $::width $f2 0.3
    label_at latch m4 0.3 $f2

    # vss tie on top, with the n row's sources through metal2
    set vtie [expr {$f2 + 0.48}]
    tierow $vtie
    foreach x [list $xvss [mirror $xvss]] {
        via1 $x [expr {$rown + 0.3}] h v
        via1 $x $vtie h v
        vwire m2 $x [expr {$rown + 0.15}] $vtie
    }
    # q and q_b leave upward on metal2
    foreach x [list $xq [mirror $xq]] {
        via1 $x [expr {$rown + 0.3}] h v
        vwire m2 $x [expr {$rown + 0.15}] [expr {$vtie + 1}]
    }
    wellband [expr {$ypull - 0.31}] [expr {$gap + 0.31}]
    return [list $vtie $yfire $line1 $line2]
}

# metal2 from an n contact at x1, yn to a p contact at x2, yp, with a corner at yp
proc link {x1 yn x2 yp} {
    via1 $x1 $yn h v
    via1 $x2 $yp h v
    hwire m2 $x1 $x2 $yp
    if {$yn < $yp} {
        vwire m2 $x1 [expr {$yn - 0.15}] [expr {$yp + 0.1}]
    } else {
        vwire m2 $x1 [expr {$yp - 0.1}] [expr {$yn + 0.15}]
    }
}

# Output latch and control logic
#
# The output latch is two NOR gates in one row, gate1 (q, state) on the left and gate2
# (q_b, state_b) on the right, with the dout inverter in the next row. In each NOR the n
# output (middle) reaches the p output (end) in metal2. Row X holds the isolate_b NOR
# and the precharge inverter, row Y the hold_set_b and hold_b NOR gates. vtie is the tie
# row under the output latch.
proc logic {vtie} {
    # output latch, normal
    set g [expr {$vtie + 0.48 + 0.75}]
    set l1 [expr {$g + 0.73}]; set l2 [expr {$g + 0.29}]
    set ptop [expr {$g + 1.02 + 1.5}]
    set tiea [expr {$ptop + 0.48}]
    lassign [cmosrow 0.35 $g {{k c c} {g 0.13 0.75 1.5 2} {k c d} {g 0.13 0.3 1.5 2} {k c c}}] g1
    lassign [cmosrow 3.41 $g {{k c c} {g 0.13 0.3 0.6 1} {k c d} {g 0.13 0.5 0.6 1} {k c c}}] g2
    lassign $g1 a1 qa b1 sb c1
    lassign $g2 c2 sb2 b2 qb a2
    set yp [expr {$g + 1.02 + 0.3}]
    foreach x [list $a1 $c1 $c2 $a2] { stub $x [expr {$g - 0.2}] $vtie }
    foreach x [list $a1 $a2] { stub $x [expr {$g + 1.2}] $tiea }
    link $b1 [expr {$g - 0.15}] $c1 $yp
    link $b2 [expr {$g - 0.15}] $c2 $yp
    # q in on line 2, q_b on line 1; state_b on line 1, state on line 2
    via1 0.535 $l2 h v
    vwire m2 0.535 [expr {$vtie - 1}] [expr {$l2 + 0.15}]
    hwire m1 0.535 $qa $l2 0.22
    via1 [mirror 0.535] $l1 h v
    vwire m2 [mirror 0.535] [expr {$vtie - 1}] [expr {$l1 + 0.15}]
    hwire m1 $qb [mirror 0.535] $l1 0.22
    via1 $b1 $l1 h v
    hwire m1 $b1 $sb2 $l1 0.22
    via1 $b2 $l2 h v
    hwire m1 $sb $b2 $l2 0.22
    via1 2.26 $l1 v v
    welltierow $tiea

    # dout inverter, flipped, two fingers
    set pbot [expr {$tiea + 0.48}]
    set g [expr {$pbot + 1.0}]
    set m1y [expr {$g + 0.73}]; set m2y [expr {$g + 0.29}]
    set ntop [expr {$g + 1.02 + 0.5}]
    set tieb [expr {$ntop + 0.48}]
    lassign [cmosrow 1.6 $g {{k c c} {g 0.13 0.5 1.0 0} {k c c} {g 0.13 0.5 1.0 0} {k c c}} 0.11 1] inv
    lassign $inv d1 i1 v1 i2 d2
    stub $v1 [expr {$g + 1.02 + 0.25}] $tieb
    stub $v1 [expr {$g - 0.5}] $tiea
    foreach x [list $d1 $d2] { stub $x [expr {$g - 0.5}] [expr {$g + 1.02 + 0.25}] }
    # both gates joined by a poly bar on line 1, contacted once
    rect poly [expr {$i1 - 0.065}] [expr {$m1y - 0.15}] [expr {$i2 + 0.065}] [expr {$m1y + 0.15}]
    pcon $v1 $m1y
    via1 $v1 $m1y h v
    rect m1 [expr {$v1 - 0.21}] [expr {$m1y - 0.11}] [expr {$v1 + 0.21}] [expr {$m1y + 0.11}]
    vwire m2 $v1 $l1 $m1y
    hwire m1 $d1 $d2 $m2y 0.22
    label_at dout m1 $v1 $m2y
    wellband [expr {$ptop - 1.5 - 0.31}] [expr {$g + 0.31}]
    tierow $tieb

    # row X, flipped: NOR(precharge, fire) -> isolate_b, drawn with fire on the left, then
    # the precharge inverter turned round
    set pbot [expr {$tieb + 1.33}]
    set g [expr {$pbot + 1.0}]
    set k1 [expr {$g + 0.73}]; set k2 [expr {$g + 0.29}]
    set ntop [expr {$g + 1.02 + 0.3}]
    set tiec [expr {$ntop + 0.48}]
    lassign [cmosrow 0.31 $g {{k c c} {g 0.13 0.3 1.0 1} {k c d} {g 0.13 0.3 1.0 2} {k c c}} 0.14 1] iso
    lassign [cmosrow 1.96 $g {{k c c} {g 0.13 0.15 0.3 1 0.13} {k c c}} 0.14 1] pre
    lassign $iso is1 ib io ia is2
    lassign $pre pd pg ps
    set ynb [expr {$g + 1.02 + 0.15}]; set ypb [expr {$g - 0.5}]
    foreach x [list $is1 $is2 $ps] { stub $x $ynb $tiec }
    # row X's p sources to a well tie under it
    set wtie [expr {$pbot - 0.48}]
    foreach x [list $is2 $ps] { stub $x [expr {$g - 0.15}] $wtie }
    rect nsd 0.3 [expr {$wtie - 0.15}] [expr {$::width - 0.3}] [expr {$wtie + 0.15}]
    rect nsc 0.37 [expr {$wtie - 0.08}] [expr {$::width - 0.37}] [expr {$wtie + 0.08}]
    rect m1 0 [expr {$wtie - 0.15}] $::width [expr {$wtie + 0.15}]
    lappend ::vdd_ties $wtie
    wellband [expr {$wtie - 0.39}] [expr {$g + 0.31}]
    # isolate_b from the n output to the p output, and down its bus
    link $io $ynb [expr {$is1 + 0.08}] $ypb
    via2 $io [expr {$g + 0.5}]
    # precharge across the gap and along line 2
    stub $pd [expr {$g - 0.15}] $ynb
    hwire m1 $ia 3.55 $k2 0.22
    via1 3.55 $k2 h v
    # fire on line 1 from its bus
    hwire m1 $ib $::firex $k1 0.22
    stack3 $::firex $k1
    # precharge_b from its bus, and its port line on metal4
    set xpb $::pbx
    hwire m1 [expr {$pg + 0.13}] $xpb $k1 0.22
    stack3 $xpb $k1
    tierow $tiec

    # row Y, normal: NOR(hold_b, fire) -> hold_set_b, NOR(hold_set_b, precharge) -> hold_b
    set nbot [expr {$tiec + 0.93}]
    set gy [expr {$nbot + 0.3}]
    set h1 [expr {$gy + 0.73}]; set h2 [expr {$gy + 0.29}]
    set pc [expr {$nbot - 0.49}]
    set ptop2 [expr {$gy + 1.02 + 0.6}]
    set tied [expr {$ptop2 + 0.48}]
    lassign [cmosrow 0.31 $gy {{k c c} {g 0.13 0.3 0.6 1} {k c d} {g 0.13 0.3 0.6 0} {k c c}}] set
    lassign [cmosrow 1.96 $gy {{k c c} {g 0.13 0.3 0.6 2} {k c d} {g 0.13 0.3 0.6 2} {k c c}}] hold
    lassign $set ss1 sa so sf ss2
    lassign $hold hs1 ha ho hb hs2
    set yn2 [expr {$gy - 0.15}]; set yp2 [expr {$gy + 1.02 + 0.3}]
    foreach x [list $ss1 $ss2 $hs1 $hs2] { stub $x $yn2 $tiec }
    foreach x [list $ss1 $hs1] { stub $x $yp2 $tied }
    link $so $yn2 $ss2 $yp2
    link $ho $yn2 $hs2 $yp2
    # hold_set_b to the hold NOR on line 2, hold_b to the set NOR on line 1
    via1 $so $h2 h v
    hwire m1 $so $ha $h2 0.22
    via1 $ho $h1 h v
    hwire m1 $sa $ho $h1 0.22
    # precharge up from row X to the hold NOR's second input on line 2
    hwire m1 $hb 3.55 $h2 0.22
    via1 3.55 $h2 h v
    vwire m2 3.55 $k2 $h2
    # fire under the n strip to the set NOR's second input
    gatecol $sf $pc $nbot 0.13
    pcon $sf $pc -0.12
    # left to 1.0, clear of the n sources' stubs to the tie row, then up to the bus
    hwire m1 1.0 $sf $pc 0.22
    via1 1.0 $pc h v
    vwire m2 1.0 [expr {$pc - 0.62}] [expr {$pc + 0.1}]
    via2 1.0 $pc v h
    hwire m3 1.0 $::firex $pc
    # hold_b onto its bus
    via2 $ho [expr {$gy + 0.5}]
    welltierow $tied
    wellband [expr {$gy + 0.71}] [expr {$tied + 0.5}]
    return [list $tied [expr {$g + 0.5}] [expr {$gy + 0.5}] $xpb $k1 $pc]
}

# Data lines: precharge and equaliser (row C), the write driver's hold pair (row D) and
# its header, in the n-well that rises from row Y. dl and dlb run up on metal2 at 1.78
# and its mirror image from here to the column mux; the metal3 buses from the pair join
# them in row C. tied is row Y's well tie; returns the top of the header.
set dlm 1.78
proc datalines {tied} {
    set ax $::axis
    # row C: vdd dl_pull dl dl_equal dlb dlb_pull vdd, gates joined by a poly bar above
    set yc [expr {$tied + 0.48}]
    lassign [hrow p 1.685 $yc b {{c} {g 0.13 0.3} {c} {g 0.13 0.3} {c} {g 0.13 0.3} {c}} 0.11] rowc
    lassign $rowc v1 g1 dl g2 dlb g3 v2
    foreach x [list $v1 $v2] { stub $x [expr {$yc + 0.15}] $tied }
    set bar [expr {$yc + 0.75}]
    foreach x [list $g1 $g2 $g3] { gatecol $x [expr {$yc - 0.18}] [expr {$bar + 0.15}] 0.13 }
    rect poly [expr {$g1 - 0.065}] [expr {$bar - 0.15}] [expr {$g3 + 0.065}] [expr {$bar + 0.15}]
    pcon $ax $bar
    rect m1 [expr {$ax - 0.21}] [expr {$bar - 0.11}] [expr {$ax + 0.21}] [expr {$bar + 0.11}]
    via12up $ax $bar
    hwire m3 [expr {$ax - 0.1}] [expr {$::pbx + 0.1}] $bar
    via3 $ax $bar
    vwire m3 $::pbx [expr {$tied - 1}] [expr {$bar + 0.1}]
    # dl and dlb onto their metal2 lines, and the metal3 buses from the pair onto those
    set y [expr {$yc + 0.15}]
    foreach {x xm xb} [list $dl $::dlm $::dlx $dlb [mirror $::dlm] [mirror $::dlx]] {
        set xv [expr {$xm + ($xm < $ax ? -0.2 : 0.2)}]
        via1 $x $y h v
        hwire m2 $x $xv $y
        via2 $xv $y h h
        hwire m3 $xb $xv $y
    }

    # row D: dl hold_dl hold_supply hold_dlb dlb, each gate cross-coupled on its own side
    set yd [expr {$yc + 1.55}]
    lassign [hrow p 1.94 $yd b {{c} {g 0.13 0.5} {c} {g 0.13 0.5} {c}} 0.11] rowd
    lassign $rowd ddl hdl hs hdlb ddlb
    set down [expr {$yd - 0.29}]; set up [expr {$yd + 0.5 + 0.29}]
    gatecol $hdl [expr {$yd - 0.18}] $up 0.13
    gatecol $hdlb $down [expr {$yd + 0.68}] 0.13
    pcon $hdl $up; pcon $hdlb $down
    stub $ddl [expr {$yd + 0.25}] $down
    hwire m1 $::dlm $hdlb $down 0.22
    via1 $::dlm $down h v
    stub $ddlb [expr {$yd + 0.25}] $up
    hwire m1 $hdl [mirror $::dlm] $up 0.22
    via1 [mirror $::dlm] $up h v

    # header: two fingers on hold_supply, gates joined by a poly bar under them that
    # reaches out to x = 1.03 for write_enable_b
    set bar [expr {$up + 0.48}]
    set yh [expr {$up + 0.70}]
    lassign [hrow p 1.94 $yh b {{c} {g 0.13 0.5} {c} {g 0.13 0.5} {c}} 0.11] header
    lassign $header hv1 hg1 hs2 hg2 hv2
    foreach x [list $hg1 $hg2] { gatecol $x [expr {$bar - 0.15}] [expr {$yh + 0.68}] 0.13 }
    rect poly 0.88 [expr {$bar - 0.15}] [expr {$hg2 + 0.065}] [expr {$bar + 0.15}]
    pcon 1.03 $bar
    rect m1 0.9 [expr {$bar - 0.18}] 1.16 [expr {$bar + 0.18}]
    via1 $hs [expr {$yd + 0.25}] h v
    via1 $ax [expr {$yh + 0.25}] h v
    vwire m2 $ax [expr {$yd + 0.1}] [expr {$yh + 0.4}]
    set t1 [expr {$yh + 0.5 + 0.48}]
    foreach x [list $hv1 $hv2] { stub $x [expr {$yh + 0.25}] $t1 }
    welltierow $t1
    wellband [expr {$tied}] [expr {$t1 + 0.39}]

    # row E: dl write_dl data_dl vss data_dlb write_dlb dlb; write_enable on a line under
    # it, data_b and data above it
    set ye [expr {$t1 + 0.73}]
    set we [expr {$ye - 0.29}]
    lassign [hrow n 1.63 $ye b {{c} {g 0.13 1.5} {s} {g 0.13 1.5} {c} {g 0.13 1.5} {s} {g 0.13 1.5} {c}} 0.11] rowe
    lassign $rowe edl ew1 - edb evss ed - ew2 edlb
    set top [expr {$ye + 2.01}]
    foreach x [list $ew1 $ew2] { gatecol $x $we [expr {$ye + 1.68}] 0.13 }
    pcon $ew1 $we -0.1; pcon $ew2 $we 0.1
    hwire m1 0.6 [expr {$ew2 + 0.1}] $we 0.22
    label_at write_enable m1 1.3 $we
    foreach x [list $edb $ed] { gatecol $x [expr {$ye - 0.18}] $top 0.13 }
    pcon $edb $top -0.15; pcon $ed $top 0.15
    foreach x [list $edl $edlb] { via1 $x [expr {$ye + 0.75}] h v }
    set t2 [expr {$ye + 2.5}]
    stub $evss [expr {$ye + 0.75}] $t2
    tierow $t2

    # write_enable and data inverters
    set g [expr {$t2 + 0.48 + 0.3}]
    set i1 [expr {$g + 0.73}]; set i2 [expr {$g + 0.29}]
    set t3 [expr {$g + 1.02 + 0.5 + 0.48}]
    lassign [cmosrow 0.31 $g {{k c c} {g 0.13 0.3 0.5 1 -0.145} {k c c}}] weinv
    lassign [cmosrow 2.045 $g {{k c c} {g 0.13 0.3 0.5 2 0.12} {k c c}}] dinv
    lassign $weinv ws - web
    lassign $dinv db - ds
    set yn [expr {$g - 0.15}]; set yp [expr {$g + 1.02 + 0.25}]
    foreach x [list $ws $ds] { stub $x $yn $t2; stub $x $yp $t3 }
    foreach x [list $web $db] { stub $x $yn $yp }
    # write_enable_b down to the header's bar, write_enable down to its line
    via1 $web $yn h v
    vwire m2 $web $bar $yn
    via1 1.03 $bar h v
    via1 0.6 $i1 h v
    rect m1 0.47 [expr {$i1 - 0.25}] 0.73 [expr {$i1 + 0.11}]
    via1 0.6 $we h v
    vwire m2 0.6 $we $i1
    # data_b down to its gate, data from the inverter's input to its gate
    via1 $db $yn h v
    via1 [expr {$edb - 0.15}] $top v v
    rect m1 1.9 [expr {$top - 0.11}] [expr {$edb - 0.02}] [expr {$top + 0.11}]
    vwire m2 $db $top $yn
    hwire m1 [expr {$db + 0.405}] 3.005 $i2 0.22
    via1 3.005 $i2 h v
    via1 3.005 $top v v
    rect m1 [expr {$ed + 0.02}] [expr {$top - 0.11}] 3.3 [expr {$top + 0.11}]
    vwire m2 3.005 $top $i2
    label_at data m1 2.8 $i2
    welltierow $t3
    wellband [expr {$g + 0.71}] [expr {$t3 + 0.5}]
    return [list $t3 [expr {$ye + 0.75}]]
}

# Column mux and bit-line precharge
#
# The mux is a p row over an n row with the same columns: bl0 | dl | bl1 and blb0 | dlb |
# blb1, select gates under the p row and over the n row on full-width metal1 lines. The
# precharge of column 0 sits in the left half and that of column 1 in the right half; the
# bit lines run down from the top edge on metal2 and cross over to their mux columns on
# metal3. t3 is the well tie under the mux; returns the top of the slice.
proc columns {t3} {
    set sb [expr {$t3 + 0.44}]; set sa [expr {$sb + 0.40}]
    set yp [expr {$sa + 0.29}]
    set yn [expr {$yp + 0.5 + 0.62}]
    set s0 [expr {$yn + 0.6 + 0.29}]; set s1 [expr {$s0 + 0.40}]
    set items {{c} {g 0.13 0.5} {c} {g 0.13 0.5} {c}}
    set nitems {{c} {g 0.13 0.6} {c} {g 0.13 0.6} {c}}
    set cols {}
    foreach x0 {1.12 2.76} {
        lassign [hrow p $x0 $yp b $items 0.11] c
        hrow n $x0 $yn b $nitems 0.11
        lappend cols {*}$c
    }
    lassign $cols bl0 g0 dl g1 bl1 blb0 g2 dlb g3 blb1
    # p gates: select0_b near the row, select1_b further down; n gates mirrored above
    foreach {x pline nline} [list $g0 $sa $s0 $g2 $sa $s0 $g1 $sb $s1 $g3 $sb $s1] {
        gatecol $x $pline [expr {$yp + 0.68}] 0.13
        gatecol $x [expr {$yn - 0.18}] $nline 0.13
        pcon $x $pline; pcon $x $nline
    }
    hwire m1 0 $::width $sa 0.22
    hwire m1 0 $::width $sb 0.22
    hwire m1 0 $::width $s0 0.22
    hwire m1 0 $::width $s1 0.22
    label_at select0_b m1 0.4 $sa
    label_at select1_b m1 0.4 $sb
    label_at select0 m1 0.4 $s0
    label_at select1 m1 0.4 $s1
    # p and n columns joined across the well gap
    foreach x [list $bl0 $dl $bl1 $blb0 $dlb $blb1] { stub $x [expr {$yp + 0.25}] [expr {$yn + 0.3}] }
    foreach x [list $dl $dlb] { via1 $x [expr {$yp + 0.25}] h v }
    wellband [expr {$t3}] [expr {$yp + 0.5 + 0.31}]

    # bit lines: precharge rows on top, metal2 down to the mux with metal3 crossings
    set yj [expr {$s1 + 0.45}]; set yk [expr {$yj + 0.45}]
    set wt [expr {$yk + 0.6}]
    set ypc [expr {$wt + 0.48}]
    set pre {{c} {g 0.13 0.4} {c} {g 0.13 0.3} {c} {g 0.13 0.4} {c}}
    lassign [hrow p 0.31 $ypc b $pre] p0
    lassign [hrow p 2.88 $ypc b $pre] p1
    lassign $p0 v0 pg0 pbl0 pe0 pblb0 pg0b v0b
    lassign $p1 v1 pg1 pbl1 pe1 pblb1 pg1b v1b
    set bar [expr {$ypc + 0.4 + 0.45}]
    foreach x [list $pg0 $pe0 $pg0b $pg1 $pe1 $pg1b] { gatecol $x [expr {$ypc - 0.18}] [expr {$bar + 0.15}] 0.13 }
    foreach {a b} [list $pg0 $pg0b $pg1 $pg1b] {
        rect poly [expr {$a - 0.065}] [expr {$bar - 0.15}] [expr {$b + 0.065}] [expr {$bar + 0.15}]
    }
    pcon $pe0 $bar; pcon $pe1 $bar
    hwire m1 0 $::width $bar 0.22
    label_at precharge_b m1 0.4 $bar
    stack4 $::axis $bar
    foreach x [list $v0 $v0b $v1 $v1b] { stub $x [expr {$ypc + 0.2}] $wt }
    welltierow $wt
    set ytop [expr {$bar + 0.45}]
    wellband [expr {$s1 + 0.2}] $ytop

    # bit lines from the top edge to the precharge rows and down to the mux
    foreach {xp xm xj layer name} [list $pbl0 $bl0 $yj m2 bl0 $pblb0 $blb0 $yk m3 blb0 \
            $pbl1 $bl1 $yj m3 bl1 $pblb1 $blb1 [expr {$yj - 0.6}] m2 blb1] {
        via1 $xp [expr {$ypc + 0.2}] h v
        vwire m2 $xp [expr {$xj - 0.1}] $ytop
        via1 $xm [expr {$yn + 0.3}] h v
        vwire m2 $xm [expr {$yn + 0.15}] [expr {$xj + 0.1}]
        if {$layer eq "m2"} {
            hwire m2 $xp $xm $xj
        } else {
            via2 $xp $xj v h; via2 $xm $xj v h
            hwire m3 $xp $xm $xj
        }
        label_at $name m2 $xp [expr {$ytop - 0.1}]
    }
    return $ytop
}

# Slice

load column_slice
select top cell
erase *

set top [drivers 0.3]
lassign [legs [expr {$top + 0.36}] $top] legtop
lassign [pair [expr {$legtop + 0.36}]] ptie g7
lassign [upper $ptie] vt yfire line1 line2
lassign [logic $vt] tied yiso yhold xpb k1 pc
lassign [datalines $tied] t3 ydl
set ytop [columns $t3]

# control buses on metal3: fire, isolate_b, hold_b, precharge_b
vwire m3 $firex [expr {$yfire - 0.1}] [expr {$pc + 0.1}]
label_at fire m3 $firex [expr {$yfire + 1}]
vwire m3 $isox $line2 $yiso

# isolate_b and fire switch while the amplifier senses, so each bus has a mirror-image
# branch beside dlb that matches its coupling into dl
vwire m3 [mirror $isox] $line2 $yiso
vwire m3 [mirror $firex] [expr {$yfire - 0.1}] [expr {$pc + 0.1}]
vwire m3 $axis $line1 [expr {$vt + 0.4}]
vwire m3 $holdx [expr {$vt + 0.2}] $yhold
vwire m3 $pbx $k1 $tied
vwire m4 $axis [expr {$tied + 1}] [expr {$ytop - 0.45}]

# dl and dlb: metal3 along the edges from the pair to row C, then metal2 to the mux
foreach x [list $dlx [mirror $dlx]] { vwire m3 $x [expr {$g7 - 0.1}] [expr {$tied + 0.73}] }
foreach x [list $dlm [mirror $dlm]] { vwire m2 $x [expr {$tied + 0.53}] [expr {$ytop - 5}] }

# supply rails on metal2 along the edges, vss left and vdd right, tied to every tie row.
# Neighbouring slices are placed mirrored, so rails of one net meet at each boundary.
vwire m2 0.12 0 $ytop
vwire m2 [expr {$width - 0.12}] 0 $ytop
foreach y $vss_ties { via1 0.12 $y v v }
foreach y $vdd_ties { via1 [expr {$width - 0.12}] $y v v }
label_at vss m2 0.12 1
label_at vdd m2 [expr {$width - 0.12}] 1


puts "column_slice: $width x $ytop um"
file mkdir build/layout
gds write build/layout/column_slice.gds
quit -noprompt
