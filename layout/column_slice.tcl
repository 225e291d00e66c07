# Column slice of BUKCAL: precharge x2, column mux, write driver, trimmed sense amplifier, output latch
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column_slice.tcl
#
# The slice is 5.2 um wide, the pitch of two bit-cell columns of 2.6 um. Side a of the sense
# amplifier (dl, na, d, q) is drawn left of x = 2.6 and side b is its mirror image, so every
# shape of the amplifier's core is painted twice through sym.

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
    via1 $x $y
    vwire m2 $x [expr {$y - 0.36}] [expr {$y + 0.36}]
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
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Metal2 tracks of the amplifier core, left half; side b uses their mirror images.
# Track 5 carries na, the axis carries src.
set track {0 0.55 0.96 1.37 1.78 2.19}
proc tx {n} { return [lindex $::track $n] }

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
        if {$metal eq "m3"} {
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
            via1 $::axis $y
        }
        incr k
    }
    set ylow [lindex $pads 0]; set yhigh [lindex $pads end]
    vwire m2 [tx 5] [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    vwire m2 [mirror [tx 5]] [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    vwire m2 $::axis [expr {$ylow - 0.15}] [expr {$yhigh + 0.15}]
    return [list $ytop $pads $gates]
}

# Substrate tie row across the slice at centre y, with its metal1 rail
proc tierow {y} {
    rect psd 0.3 [expr {$y - 0.15}] [expr {$::width - 0.3}] [expr {$y + 0.15}]
    rect psc 0.37 [expr {$y - 0.08}] [expr {$::width - 0.37}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}]
}

# Well tie row at centre y, in an n-well band that the caller draws
proc welltierow {y} {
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
proc pair {y0 ydl} {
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
            src { via1 $::axis $y h v }
            na  { via1 [tx 5] $y h v }
            nb  { via1 [mirror [tx 5]] $y h v }
        }
    }
    vwire m2 [tx 3] [lindex $gates 0] $ydl
    vwire m2 [mirror [tx 3]] [lindex $gates 0] $ydl
    set first [lindex $pads 0]; set last [lindex $pads end]
    vwire m2 $::axis [expr {$y0 - 1}] [expr {$last + 0.15}]
    vwire m2 [tx 5] [expr {$y0 - 1}] [expr {[lindex $pads 7] + 0.15}]
    vwire m2 [mirror [tx 5]] [expr {$y0 - 1}] [expr {[lindex $pads 5] + 0.15}]
    return $ytie
}
