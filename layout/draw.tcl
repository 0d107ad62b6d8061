# Drawing procs shared by the core cells (micrometres, 5 nm grid)

namespace eval core {
    variable pins
    array set pins {}
    variable axis 0.0
}

proc core::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc core::area {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc core::fill {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Metal names by level, TopMetal1 and TopMetal2 being 6 and 7
proc core::metal {level} {
    return "metal$level"
}

# One cut region between level and level+1 over the rectangle given,
# with both metals painted over the whole rectangle
proc core::via {level x1 y1 x2 y2} {
    fill [metal $level] $x1 $y1 $x2 $y2
    fill [metal [expr {$level + 1}]] $x1 $y1 $x2 $y2
    switch $level {
        5 {set inset 0.32}
        6 {set inset 0.0}
        default {set inset 0.05}
    }
    fill via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Vias from level low up to level high, all over one rectangle
proc core::stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Square via stack of side size centred on (x, y)
proc core::dot {low high x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    stack $low $high [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires by centre line
proc core::hwire {level x1 x2 y width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    fill [metal $level] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc core::vwire {level x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    fill [metal $level] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Port label on metal, remembered for the level above
proc core::pin {cell net level x1 y1 x2 y2} {
    variable pins
    area $x1 $y1 $x2 $y2
    label $net c [metal $level]
    select area label
    port make
    select clear
    lappend pins($cell,$net) [list $level $x1 $y1 $x2 $y2]
}

# Frame of one layer between an outer rectangle and one width inside it
proc core::frame {layer x1 y1 x2 y2 width} {
    fill $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    fill $layer $x1 [expr {$y2 - $width}] $x2 $y2
    fill $layer $x1 $y1 [expr {$x1 + $width}] $y2
    fill $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Guard ring: p+ on the substrate (kind p) or n+ in an n-well (kind n),
# 0.5 um wide, with its Metal1 over it
proc core::ring {kind x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    if {$kind eq "n"} {
        fill nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] \
            [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    frame $diffusion $x1 $y1 $x2 $y2 0.5
    frame metal1 $x1 $y1 $x2 $y2 0.5
    frame $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
        [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.26
}

# One kit transistor centred on (x, y); the result gives the x of every
# source/drain stripe and gate finger
proc core::mos {type x y w l nf} {
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type \
        w $w l $l nf $nf viagate 0 topc 1 botc 1]
    area $x $y $x $y
    getcell $name child 0 0
    set pitch [expr {$l + 0.38}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set stripes {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend stripes [expr {$left + $index * $pitch}]
        if {$index < $nf} {
            lappend gates [expr {$left + ($index + 0.5) * $pitch}]
        }
    }
    return [dict create stripes $stripes gates $gates]
}

# A row of kit transistors, left to right with a gap between them. Each
# segment is {stripe nets} {gate nets}, with a width and length of its own
# after them if it differs from w and l. Source and drain nets leave on
# Metal3 tracks, each placed as {side index} with side n or s. A gate net
# takes a Metal1 bar on its side, then a Metal2 riser past the tracks, or
# to its own track if it has one there. Tracks run past the row by extend
# (one value or {left right}), or on the left to the x that ends gives for
# the net. The result holds the track rectangles by net and the riser ends
# under gate:net.
proc core::row {type x y w l segments tracks gatesides {gap 2.0} {extend 1.0} {ends {}}} {
    set sized {}
    set wmax $w
    foreach segment $segments {
        lassign $segment stripenets gatenets sw sl
        if {$sw eq ""} {set sw $w}
        if {$sl eq ""} {set sl $l}
        lappend sized [list $stripenets $gatenets $sw $sl]
        set wmax [expr {max($wmax, $sw)}]
    }
    set half [expr {$wmax / 2.0}]

    # widths first, to centre the row on x
    set total 0.0
    foreach segment $sized {
        lassign $segment stripenets gatenets sw sl
        set nf [llength $gatenets]
        set total [expr {$total + $nf * ($sl + 0.38) + 0.3 + $gap}]
    }
    set total [expr {$total - $gap}]
    set cursor [expr {$x - $total / 2.0}]

    set placed {}
    foreach segment $sized {
        lassign $segment stripenets gatenets sw sl
        set nf [llength $gatenets]
        set width [expr {$nf * ($sl + 0.38) + 0.3}]
        set device [mos $type [expr {$cursor + $width / 2.0}] $y $sw $sl $nf]
        lappend placed [list $device $stripenets $gatenets [expr {$sw / 2.0}]]
        set cursor [expr {$cursor + $width + $gap}]
    }
    lassign [concat $extend $extend] left right
    set xmin [expr {$x - $total / 2.0 - $left}]
    set xmax [expr {$x + $total / 2.0 + $right}]
    set risers(n) 0
    set risers(s) 0

    # tracks
    set result [dict create]
    set depth(n) 0
    set depth(s) 0
    dict for {net place} $tracks {
        lassign $place side index
        set offset [expr {$half + 1.3 + $index * 1.0}]
        set sign [expr {$side eq "n" ? 1 : -1}]
        set centre [expr {$y + $sign * $offset}]
        set trackat($net) $centre
        set start $xmin
        if {[dict exists $ends $net]} {set start [expr {[dict get $ends $net] - 0.3}]}
        hwire 3 $start $xmax $centre 0.6
        dict set result $net [list 3 $start [expr {$centre - 0.3}] $xmax [expr {$centre + 0.3}]]
        if {$index + 1 > $depth($side)} {set depth($side) [expr {$index + 1}]}
    }

    foreach item $placed {
        lassign $item device stripenets gatenets dhalf
        set stripes [dict get $device stripes]
        set gates [dict get $device gates]

        # source and drain stripes up or down to their tracks
        foreach sx $stripes net $stripenets {
            set centre $trackat($net)
            set end [expr {$centre > $y ? $centre + 0.15 : $centre - 0.15}]
            vwire 2 $sx $y $end 0.2
            fill via2 [expr {$sx - 0.1}] [expr {$centre - 0.1}] \
                [expr {$sx + 0.1}] [expr {$centre + 0.1}]
        }

        # Pads left without a bar get Metal1 enough for the area rule. A run
        # longer than 1 um under a bar of the same device is kept lower,
        # because the wide-line spacing (M1.e) applies to it.
        foreach side {n s} {
            set sign [expr {$side eq "n" ? 1 : -1}]
            set facing 0
            foreach gnet $gatenets {
                if {[dict get $gatesides $gnet] eq $side} {set facing 1}
            }
            set run {}
            foreach gx [concat $gates {{}}] gnet [concat $gatenets {{}}] {
                if {$gx ne "" && [dict get $gatesides $gnet] ne $side} {
                    lappend run $gx
                    continue
                }
                if {[llength $run] > 0} {
                    set reach 0.37
                    if {$facing && [lindex $run end] - [lindex $run 0] + 0.4 > 1.0} {
                        set reach 0.33
                    }
                    fill metal1 [expr {[lindex $run 0] - 0.2}] \
                        [expr {$y + $sign * ($dhalf + 0.12)}] \
                        [expr {[lindex $run end] + 0.2}] [expr {$y + $sign * ($dhalf + $reach)}]
                    set run {}
                }
            }
        }

        # gate bars, one per net and side in this device
        foreach net [lsort -unique $gatenets] {
            set side [dict get $gatesides $net]
            set sign [expr {$side eq "n" ? 1 : -1}]
            set bar [expr {$y + $sign * ($dhalf + 0.75)}]
            set fingers {}
            foreach gx $gates gnet $gatenets {
                if {$gnet eq $net} {
                    lappend fingers $gx
                    vwire 1 $gx [expr {$y + $sign * ($dhalf + 0.2)}] $bar 0.2
                }
            }
            set first [lindex $fingers 0]
            set last [lindex $fingers end]
            # the riser sits past the outer stripe, on the side nearer the row centre
            if {([lindex $stripes 0] + [lindex $stripes end]) / 2.0 < $x} {
                set rx [expr {[lindex $stripes end] + 0.75}]
            } else {
                set rx [expr {[lindex $stripes 0] - 0.75}]
            }
            if {[llength $fingers] > 0} {
                set bx1 [expr {min($first, $rx) - 0.1}]
                set bx2 [expr {max($last, $rx) + 0.1}]
                hwire 1 $bx1 $bx2 $bar 0.4
            }
            dot 1 2 $rx $bar 0.4
            if {[info exists trackat($net)] && ($trackat($net) - $y) * $sign > 0} {
                set end $trackat($net)
                vwire 2 $rx $bar $end 0.4
                dot 2 3 $rx $end 0.4
            } else {
                # later risers end further out, so lines to the left cross none
                set end [expr {$y + $sign * ($half + 1.3 + ($depth($side) + $risers($side)) * 1.0)}]
                incr risers($side)
                vwire 2 $rx $bar [expr {$end + $sign * 0.2}] 0.4
                dict lappend result gate:$net [list $rx $end]
            }
        }
    }
    return $result
}

# Net lists for the stripes and fingers of a row
proc core::alternate {rail net nf} {
    set stripes {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend stripes [expr {$index % 2 ? $net : $rail}]
    }
    return $stripes
}

proc core::repeat {net count} {
    return [lrepeat $count $net]
}

# Metal4 column places, one a net, step apart from x0, each with no heights yet
proc core::columns {nets x0 step columnsname heightsname} {
    upvar $columnsname columnx $heightsname heights
    set index 0
    foreach net $nets {
        set columnx($net) [expr {$x0 + $step * $index}]
        set heights($net) {}
        incr index
    }
}

# Metal4 column at x joining Metal3 lines at the heights given
proc core::column {x heights {width 0.6}} {
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.3}]
    vwire 4 $x $low $high $width
    foreach y $heights {
        dot 3 4 $x $y 0.4
    }
    return [list $low $high]
}

# Centre height of a track rectangle
proc core::trackmid {rect} {
    lassign $rect level x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Gate riser end to a Metal3 line running to x
proc core::riser {end x} {
    lassign $end rx ry
    dot 2 3 $rx $ry 0.4
    hwire 3 $rx $x $ry 0.4
    return $ry
}

# Heights at which each net's tracks and gate lines meet its column
proc core::collect {results columnsname heightsname} {
    upvar $columnsname columnx $heightsname heights
    foreach result $results {
        dict for {key value} $result {
            if {[info exists columnx($key)]} {
                lappend heights($key) [trackmid $value]
            } elseif {[string match gate:* $key]} {
                set net [string range $key 5 end]
                foreach end $value {
                    lappend heights($net) [riser $end $columnx($net)]
                }
            }
        }
    }
}

# Height of a positive-half point in the half given, mirrored about axis
proc core::mirror {y half} {
    variable axis
    return [expr {$half eq "p" ? $y : 2.0 * $axis - $y}]
}

# Track and gate sides of the positive half turned for the negative one
proc core::flip {places half} {
    if {$half eq "p"} {return $places}
    set result {}
    dict for {net place} $places {
        lassign $place side index
        if {$index eq ""} {
            dict set result $net [expr {$side eq "n" ? "s" : "n"}]
        } else {
            dict set result $net [list [expr {$side eq "n" ? "s" : "n"}] $index]
        }
    }
    return $result
}

# Switch drivers of one steering pair: a pull-down NMOS row on the rail low
# in a p+ ring, and a pull-up PMOS row on the rail high in an n-well on that
# rail, each with the H and D inverters side by side. size gives the width
# per finger and the fingers of each row, and nets the Metal4 columns east
# to west. The outputs leave at the bottom towards the pair with vssa
# between them, the inputs and rails at the top.
proc core::drivers {cell size nets low high hin din hout dout} {
    cellname create $cell
    load $cell
    set length 0.13
    lassign [dict get $size pulldown] downwidth downfingers
    lassign [dict get $size pullup] upwidth upfingers

    # The pull-up's south gate line lies on the pull-down's north one, so
    # the two rows share it.
    set downhalf [expr {$downwidth / 2.0}]
    set uphalf [expr {$upwidth / 2.0}]
    set upy [expr {$downhalf + 4.3 + $uphalf + 1.3}]
    set downspan [expr {$downfingers * ($length + 0.38) + 3.4}]
    set upspan [expr {$upfingers * ($length + 0.38) + 3.4}]

    columns $nets [expr {-max($downspan, $upspan) - 2.5}] -1.4 columnx heights
    set ends [array get columnx]

    set pulldown [row nmos 0 0 $downwidth $length [list \
        [list [alternate $low $hout $downfingers] [repeat $hin $downfingers]] \
        [list [alternate $low $dout $downfingers] [repeat $din $downfingers]]] \
        [list $hout {n 0} $low {n 1} $dout {n 2}] [list $hin n $din s] 2.0 1.0 $ends]
    ring p [expr {-$downspan}] [expr {-$downhalf - 2.05}] $downspan [expr {$downhalf + 2.05}]

    set pullup [row pmos 0 $upy $upwidth $length [list \
        [list [alternate $high $hout $upfingers] [repeat $hin $upfingers]] \
        [list [alternate $high $dout $upfingers] [repeat $din $upfingers]]] \
        [list $hout {n 0} $high {n 1} $dout {n 2}] [list $hin s $din n] 2.0 1.0 $ends]
    ring n [expr {-$upspan}] [expr {$upy - $uphalf - 2.05}] $upspan [expr {$upy + $uphalf + 2.05}]

    collect [list $pulldown $pullup] columnx heights

    # rings to their rails at the row centres
    foreach {net span y} [list vssa $downspan 0 $high $upspan $upy] {
        set x [expr {0.25 - $span}]
        dot 1 3 $x $y 0.4
        hwire 3 $columnx($net) $x $y 0.4
        lappend heights($net) $y
    }

    set top [expr {$upy + $uphalf + 5.0}]
    set bottom [expr {-$downhalf - 3.0}]
    foreach net $nets {
        set x $columnx($net)
        lassign [column $x $heights($net)] lowest highest
        if {$net in [list $hout $dout vssa]} {
            vwire 4 $x $bottom $lowest 0.6
        }
        if {$net in [list $hout $dout]} {
            pin $cell $net 4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]
        } else {
            vwire 4 $x $highest $top 0.6
            pin $cell $net 4 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
        }
    }
}
