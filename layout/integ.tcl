# Integrator: C_H, C_F and C_pre arrays with the sample, reset and pedestal switches

cellname create integ
load integ

# The positive half sits below the axis and the negative half is its mirror
# image above, so every height below is given for the positive half.
set ::core::axis 51.0
set axis $::core::axis

# Metal4 columns between C_H and the switches, one a net, the positive
# half on the left and the negative half on the right, and a supply
# between each C_H net and its summing node
set nets {chp vssa vgp outp platep vref sh shb rs rsb pre preb platen outn vgn vdda chn}
core::columns $nets 172.0 1.4 columnx heights
set ends [array get columnx]

# C_H: 6 x 4 units of 23.45 um, the middle 2 x 4 active and a ring of dummies
set hold [magic::gencell_makecell sg13g2::cap_cmim w 23.45 l 23.45]
set pitch 25.5
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        core::area [expr {12.75 + $pitch * $column}] [expr {12.75 + $pitch * $row}] \
            [expr {12.75 + $pitch * $column}] [expr {12.75 + $pitch * $row}]
        getcell $hold child 0 0
    }
}
# bottom plates all on vssa, one Metal5 plane
core::fill metal5 -0.2 -0.2 153.2 102.2

# dummy top plates joined in a TopMetal1 frame and tied down to the plane
foreach {x1 y1 x2 y2} {1.225 1.225 151.775 24.275  1.225 77.725 151.775 100.775
                       1.225 1.225 24.275 100.775  128.725 1.225 151.775 100.775} {
    core::fill metal6 $x1 $y1 $x2 $y2
}
foreach y {12.75 89.25} {
    for {set column 1} {$column < 6} {incr column} {
        set x [expr {$pitch * $column}]
        core::via 5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    }
}

# Active units A B B A below the axis and B A A B above. Each unit has a
# TopMetal2 strip of its own running out over the dummy row to two bars,
# so no strip passes over a unit of the other net. Below the array the chp
# bar is on TopMetal1 and the chn bar further out on TopMetal2; above it
# the nets swap.
foreach half {p n} pattern {{chp chn chn chp} {chn chp chp chn}} {
    set sign [expr {$half eq "p" ? 1 : -1}]
    set yc [core::mirror 38.25 $half]
    set inner [expr {$half eq "p" ? "chp" : "chn"}]
    set innery [core::mirror -3.5 $half]
    set outery [core::mirror -9.0 $half]
    foreach net $pattern column {1 2 3 4} {
        set xc [expr {12.75 + $pitch * $column}]
        core::fill via6 [expr {$xc - 1.5}] [expr {$yc - 3.0}] [expr {$xc + 1.5}] [expr {$yc + 3.0}]
        if {$net eq $inner} {
            core::vwire 7 $xc [expr {$yc + $sign * 3.5}] [expr {$innery + $sign * 1.5}] 4.0
            core::via 6 [expr {$xc - 2.0}] [expr {$innery - 1.5}] [expr {$xc + 2.0}] [expr {$innery + 1.5}]
        } else {
            core::vwire 7 $xc [expr {$yc + $sign * 3.5}] [expr {$outery - $sign * 2.0}] 4.0
        }
    }
    core::hwire 6 36.25 [expr {$half eq "p" ? 160.0 : 168.0}] $innery 3.0
    core::hwire 7 36.25 [expr {$half eq "p" ? 168.0 : 160.0}] $outery 4.0
}

# chp rises on a TopMetal1 bar and turns to TopMetal2 to pass the upper
# chn bar, chn rises on TopMetal2 all the way. Both drop to Metal3 for the
# switches and have their pins at the top edge.
core::vwire 6 158.0 -5.0 100.0 4.0
core::via 6 156.0 96.0 160.0 100.0
core::vwire 7 158.0 96.0 118.0 4.0
core::stack 4 7 156.0 114.0 160.0 118.0
core::pin integ chp 4 157.7 117.0 158.3 118.0
core::stack 3 6 156.0 8.0 160.0 12.0
core::hwire 3 156.0 $columnx(chp) 10.0 0.6
lappend heights(chp) 10.0

core::vwire 7 166.0 -11.0 118.0 4.0
core::via 6 164.0 [core::mirror -2.0 n] 168.0 [core::mirror -5.0 n]
core::stack 4 7 164.0 114.0 168.0 118.0
core::pin integ chn 4 165.7 117.0 166.3 118.0
core::stack 3 7 164.0 90.0 168.0 94.0
core::hwire 3 164.0 $columnx(chn) 92.0 0.6
lappend heights(chn) 92.0

# the plane to vssa
core::stack 3 5 149.0 2.0 152.0 5.0
core::hwire 3 149.0 $columnx(vssa) 3.5 0.6
lappend heights(vssa) 3.5

# C_F and C_pre: 8 x 5 units of 5.6 um in columns P N N P N P P N, with a
# ring of dummies. Each half has its centroid on the middle column line and
# one column at an edge. Every column has its top plates on one TopMetal2
# strip and its bottom plates on two Metal4 lines beneath it.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 5.6 l 5.6]
set small 7.6
set centrex 260.0
set left [expr {$centrex - 4.5 * $small}]
set bottom [expr {$axis - 3.0 * $small}]
for {set column 0} {$column < 10} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        set x [expr {$left + $small * $column}]
        set y [expr {$bottom + $small * $row}]
        core::area $x $y $x $y
        getcell $unit child 0 0
    }
}

# C_pre units by column and row, the rest of the active ones being C_F
foreach half {p n} places {{{0 2} {6 2} {3 1} {5 3} {3 3} {5 1} {3 2}}
                           {{1 2} {7 2} {2 1} {4 3} {2 3} {4 1} {4 2}}} {
    foreach place $places {
        lassign $place column row
        set pre($half,$column,$row) 1
    }
}

# Positive side bars below the array, negative side above. The outputs
# and summing nodes leave on the right edge next to the axis, so the two
# halves see the same wiring.
foreach half {p n} pattern {{0 3 5 6} {1 2 4 7}} {
    set sign [expr {$half eq "p" ? 1 : -1}]
    set outbar [core::mirror 22.7 $half]
    set platebar [core::mirror 20.9 $half]
    set gatebar [core::mirror 18.5 $half]
    set far [core::mirror [expr {$bottom + 5.0 * $small + 1.0}] $half]
    foreach active $pattern {
        set xc [expr {$left + $small * ($active + 1)}]
        set outx [expr {$xc - 1.6}]
        set platex [expr {$xc + 1.6}]
        core::vwire 4 $outx [expr {$outbar - $sign * 0.4}] $far 0.8
        core::vwire 4 $platex [expr {$platebar - $sign * 0.4}] $far 0.8
        core::dot 3 4 $outx $outbar 0.6
        core::dot 3 4 $platex $platebar 0.6
        core::vwire 7 $xc [expr {$gatebar - $sign * 1.5}] $far 4.0
        for {set row 1} {$row <= 5} {incr row} {
            set y [expr {$bottom + $small * $row}]
            set x [expr {[info exists pre($half,$active,[expr {$row - 1}])] ? $platex : $outx}]
            core::fill via4 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            core::fill via6 [expr {$xc - 1.95}] [expr {$y - 1.95}] [expr {$xc + 1.95}] [expr {$y + 1.95}]
        }
    }
    set right [expr {$left + $small * 8 + 2.5}]
    core::hwire 3 $columnx(plate$half) $right $platebar 0.8
    lappend heights(plate$half) $platebar
    core::hwire 3 $columnx(out$half) 305.3 $outbar 0.8
    lappend heights(out$half) $outbar

    # top plates: a TopMetal2 bar, then down to Metal3 left of the array
    core::fill metal7 218.0 [expr {$gatebar - 1.5}] 302.0 [expr {$gatebar + 1.5}]
    core::stack 3 7 218.0 [expr {$gatebar - 1.5}] 221.0 [expr {$gatebar + 1.5}]
    core::hwire 3 $columnx(vg$half) 218.0 $gatebar 0.6
    lappend heights(vg$half) $gatebar

    # right edge pins
    set outy [core::mirror 41.0 $half]
    set gatey [core::mirror 47.0 $half]
    core::vwire 4 305.0 $outbar $outy 0.6
    core::dot 3 4 305.0 $outbar 0.6
    core::dot 3 4 305.0 $outy 0.6
    core::hwire 3 305.0 308.0 $outy 0.6
    core::pin integ out$half 3 307.0 [expr {$outy - 0.3}] 308.0 [expr {$outy + 0.3}]
    core::vwire 7 301.0 $gatebar $gatey 2.0
    core::stack 3 7 300.0 [expr {$gatey - 1.0}] 302.0 [expr {$gatey + 1.0}]
    core::hwire 3 302.0 308.0 $gatey 0.6
    core::pin integ vg$half 3 307.0 [expr {$gatey - 0.3}] 308.0 [expr {$gatey + 0.3}]
}

# dummies: Metal5 and TopMetal1 frames, tied together and to vssa
set x1 [expr {$left - 3.445}]
set x2 [expr {$left + 9 * $small + 3.445}]
set y1 [expr {$bottom - 3.445}]
set y2 [expr {$bottom + 6 * $small + 3.445}]
core::frame metal5 $x1 $y1 $x2 $y2 6.89
core::frame metal6 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}] 5.29
for {set column 0} {$column < 9} {incr column} {
    set x [expr {$left + $small * ($column + 0.5)}]
    foreach y [list $bottom [expr {$bottom + 6 * $small}]] {
        core::via 5 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    }
}
core::stack 3 5 [expr {$left - 1.0}] [expr {$axis - 1.0}] [expr {$left + 1.0}] [expr {$axis + 1.0}]
core::hwire 3 $columnx(vssa) $left $axis 0.6
lappend heights(vssa) $axis

# Switches: NMOS in a p+ ring, PMOS in a well on vdda, the negative half
# a mirror image of the positive one
set switchx 207.0
set rows {}
foreach half {p n} {
    set pedestal [expr {$half eq "p" ? {{{plate$half vref} {preb}} {{vssa plate$half} {pre}}}
                                     : {{{plate$half vssa} {preb}} {{vref plate$half} {pre}}}}]
    set segments [list \
        [list [list ch$half vg$half ch$half] {sh sh} 4 1] \
        [list [list vg$half out$half vg$half] {rs rs} 3 1]]
    foreach segment $pedestal {
        lassign $segment stripes gates
        lappend segments [list [subst $stripes] $gates 2 0.5]
    }
    set nmos [core::row nmos $switchx [core::mirror -4.5 $half] 4 1 $segments \
        [core::flip [list vg$half {n 0} ch$half {n 1} out$half {n 2} \
            plate$half {s 0} vref {s 1} vssa {s 2}] $half] \
        [core::flip {sh n rs n preb s pre s} $half] 2.0 1.0 $ends]
    core::ring p 198.0 [core::mirror -8.0 $half] 216.0 [core::mirror -0.4 $half]
    core::vwire 1 198.25 [core::mirror -7.9 $half] [core::mirror -9.8 $half] 0.4
    core::dot 1 3 198.25 [core::mirror -9.8 $half] 0.4

    set pmos [core::row pmos $switchx [core::mirror 10.5 $half] 4 1 [list \
        [list [list ch$half vg$half ch$half vg$half ch$half] {shb shb shb shb}] \
        [list [list vg$half out$half vg$half] {rsb rsb} 6 1]] \
        [core::flip [list vg$half {n 0} ch$half {n 1} out$half {n 2} vdda {s 0}] $half] \
        [core::flip {shb s rsb s} $half] 2.0 1.0 $ends]
    core::ring n 199.5 [core::mirror 5.4 $half] 214.5 [core::mirror 15.0 $half]
    core::dot 1 3 199.75 [core::mirror 6.2 $half] 0.4
    lappend rows $nmos $pmos
}
core::collect $rows columnx heights

# the columns of common nets up to the top edge, labelled there
set top 118.0
foreach net $nets {
    lassign [core::column $columnx($net) $heights($net)] low high
    if {$net in {chp chn vgp vgn outp outn platep platen}} continue
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin integ $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
