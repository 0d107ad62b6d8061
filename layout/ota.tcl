# Integrator OTA (cell ota) from the kit's Magic device generators

# Cell outline and floor plan
set width 210.0
set height 64.0
set centre [expr {$width / 2.0}]
set rail 3.0
set track_base 15.3
set track_pitch 0.6
set bottom_top 13.0
set top_bottom 38.7

# Drawing helpers, every coordinate in um
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via {level x y} {
    rect via$level [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
}

# Via stack between two metals (1 to 5). The pads are 0.5 um long so that they
# meet the minimum area, lying along x unless told otherwise.
proc stack {x y from to {along x}} {
    if {$along eq "x"} {
        set dx 0.25
        set dy 0.15
    } else {
        set dx 0.15
        set dy 0.25
    }
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Tap ring, contacts along the middle of 0.5 um bars
proc ring {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "psc" ? "psd" : "nsd"}]
    foreach {layer inset} [list $diffusion 0 $type 0.1] {
        set a [expr {$x1 + $inset}]
        set b [expr {$x2 - $inset}]
        set c [expr {$y1 + $inset}]
        set d [expr {$y2 - $inset}]
        set w [expr {0.5 - 2 * $inset}]
        rect $layer $a $c $b [expr {$c + $w}]
        rect $layer $a [expr {$d - $w}] $b $d
        rect $layer $a $c [expr {$a + $w}] $d
        rect $layer [expr {$b - $w}] $c $b $d
    }
}

# Channel tracks: one Metal4 line per net, the two halves of a differential
# pair sharing a line left and right of the centre. The inputs and outputs run
# the full width side by side, so vssa shields flank them and both lines of a
# pair see the same neighbours. The refresh phases switch every reset cycle,
# so they sit between the two supply tracks, away from vcm and vcr.
array set tracks {
    vssa 0 cmr 1 cmrb 2 vdda 3 ibias 4 vbn 5 vrn 6 xp 7 vcm 8 vcr 9
    rq 10 rt 11 rs2 12 tail 14 inp 16 inn 17
    foldp 19 foldn 19 srcp 20 srcn 20 gpp 21 gpn 21 gnp 22 gnn 22
    tnp 23 tnn 23 dnp 24 dnn 24 tpp 25 tpn 25 dpp 26 dpn 26 app 27 apn 27
    outp 29 outn 30 ctl 32 crpt 33 crnt 33 crpb 34 crnb 34
}
set shields {15 18 28 31}

proc track {net} {
    return [expr {$::track_base + $::tracks($net) * $::track_pitch}]
}

# Bottom-row terminals rise to their track on Metal5 and top-row terminals
# drop on Metal3, so stubs from the two rows never meet in the channel.
proc rise {x y from net} {
    stack $x $y $from 5
    set ty [track $net]
    vwire metal5 $x $y [expr {$ty + 0.25}]
    via 4 $x $ty
    lappend ::span($net) $x
}

proc drop {x y from net} {
    if {$from < 3} {
        stack $x $y $from 3
    }
    set ty [track $net]
    vwire metal3 $x $y [expr {$ty - 0.25}]
    via 3 $x $ty
    lappend ::span($net) $x
}

proc hook {row x y from net} {
    if {$row eq "bottom"} {
        rise $x $y $from $net
    } else {
        drop $x $y $from $net
    }
}

# MOS device, gate side aligned with its row's channel edge
proc mos {name type row x w l nf {flip 0} {gside -1} {y ""} {bars 1}} {
    if {$y eq ""} {
        set half [expr {$w / 2.0 + 0.37}]
        if {$row eq "bottom"} {
            set y [expr {$::bottom_top - $half}]
        } else {
            set y [expr {$::top_bottom + $half}]
        }
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 0 viasrc 0 viadrn 0 viagate 0]
    if {$flip} {
        getcell $cell h child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
    set ::mosfet($name) [list $row $x $y $w $l $nf [expr {$flip ? -1 : 1}] $gside]

    # Join the gate contacts on both sides, since a lone contact pad of a
    # short gate is under the minimum Metal1 area. The bars stand 0.03 um
    # proud of the contacts to keep 0.19 um from the stripe ends.
    if {$bars} {
        set g0 [expr {([stripe $name 0] + [stripe $name 1]) / 2.0}]
        set g1 [expr {([stripe $name [expr {$nf - 1}]] + [stripe $name $nf]) / 2.0}]
        set reach [expr {max(abs($g1 - $g0) / 2.0, 0.23)}]
        set middle [expr {($g0 + $g1) / 2.0}]
        foreach side {1 -1} {
            hwire metal1 [expr {$middle - $reach}] [expr {$middle + $reach}] \
                [expr {$y + $side * ($w / 2.0 + 0.25)}] 0.26
        }
    }
}

proc pitch {l} {
    return [expr {$l + 0.38}]
}

proc bbox_width {l nf} {
    return [expr {$nf * [pitch $l] + 0.26}]
}

proc stripe {name k} {
    lassign $::mosfet($name) row x y w l nf sign
    return [expr {$x + $sign * ($k - $nf / 2.0) * [pitch $l]}]
}

# Source or drain: its own stripe, or a Metal2 strap over several (drains on
# the even stripes)
proc sd_point {name which {k ""}} {
    lassign $::mosfet($name) row x y w l nf
    if {$nf == 1} {
        return [list [stripe $name [expr {$which eq "d" ? 0 : 1}]] $y 1]
    }
    set up [expr {($row eq "bottom") == ($which eq "d") ? 1 : -1}]
    if {[info exists ::drain_up($name)]} {
        set up [expr {$::drain_up($name) == ($which eq "d") ? 1 : -1}]
    }
    set sy [expr {$y + $up * $w / 4.0}]
    set first [expr {$which eq "d" ? 0 : 1}]
    set last [expr {$nf - ($nf - $first) % 2}]
    if {![info exists ::strapped($name,$which)]} {
        set ::strapped($name,$which) 1
        for {set i $first} {$i <= $last} {incr i 2} {
            via 1 [stripe $name $i] $sy
        }
        set x1 [stripe $name $first]
        set x2 [stripe $name $last]
        hwire metal2 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $sy
    }
    if {$k eq ""} {
        set k [expr {$nf / 2 + $first}]
    }
    return [list [stripe $name $k] $sy 2]
}

proc term {name which net {k ""}} {
    lassign $::mosfet($name) row
    lassign [sd_point $name $which $k] x y from
    hook $row $x $y $from $net
}

# Gate bar on the channel side, out to a stack beside the device
proc gate_point {name} {
    lassign $::mosfet($name) row x y w l nf sign gside
    set gy [expr {$y + ($row eq "bottom" ? 1 : -1) * ($w / 2.0 + 0.25)}]
    set outer [expr {$gside * $sign > 0 ? $nf : 0}]
    set gx [expr {[stripe $name $outer] + $gside * 0.55}]
    set g0 [expr {([stripe $name 0] + [stripe $name 1]) / 2.0}]
    set g1 [expr {([stripe $name [expr {$nf - 1}]] + [stripe $name $nf]) / 2.0}]
    hwire metal1 [expr {min($g0, $g1, $gx)}] [expr {max($g0, $g1, $gx)}] $gy 0.26
    return [list $gx $gy]
}

proc gate {name net} {
    lassign $::mosfet($name) row
    lassign [gate_point $name] gx gy
    if {$row eq "bottom"} {
        stack $gx $gy 1 5 y
        set ty [track $net]
        vwire metal5 $gx $gy [expr {$ty + 0.25}]
        via 4 $gx $ty
    } else {
        stack $gx $gy 1 3 y
        set ty [track $net]
        vwire metal3 $gx $gy [expr {$ty - 0.25}]
        via 3 $gx $ty
    }
    lappend ::span($net) $gx
}

# Source to the nearer supply rail
proc rail {name} {
    lassign $::mosfet($name) row
    lassign [sd_point $name s] x y from
    if {$from == 1} {
        via 1 $x $y
    }
    if {$row eq "bottom"} {
        vwire metal2 $x [expr {$y + 0.15}] $::rail
    } else {
        vwire metal2 $x [expr {$y - 0.15}] [expr {$::height - $::rail}]
    }
}

# Devices placed outward from the cursor, leftward for dir -1
proc place_row {row dir cursor devices} {
    foreach {name type w l nf} $devices {
        set span [bbox_width $l $nf]
        set x [expr {$cursor + $dir * $span / 2.0}]
        mos $name $type $row $x $w $l $nf [expr {$dir > 0}] $dir
        set cursor [expr {$cursor + $dir * ($span + 0.55 + 0.8)}]
    }
    return [expr {$cursor - $dir * 0.8}]
}

load ota
select top cell
erase *
box values 0 0 0 0

# Supply rails
rect metal1 0 0 $width $rail
rect metal2 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
rect metal2 0 [expr {$height - $rail}] $width $height
foreach {name y1} [list vssa 0 vdda [expr {$height - $rail}]] {
    for {set x 0.5} {$x < $width - 0.5} {set x [expr {$x + 2.0}]} {
        rect via1 $x [expr {$y1 + 0.5}] [expr {$x + 1.0}] [expr {$y1 + $rail - 0.5}]
    }
    box values 0um ${y1}um ${width}um [expr {$y1 + $rail}]um
    label $name c metal1
    port make
}

# Signal pins on the left edge, each a Metal2 stub dropped from its track.
# The refresh phases leave on the right edge, away from vcm and ibias.
foreach name {inp inn outp outn vcm ibias} {
    set y [track $name]
    pin $name metal2 0 [expr {$y - 0.15}] 1.2 [expr {$y + 0.15}]
    stack 0.9 $y 2 4
    lappend span($name) 0.9
}
foreach name {cmr cmrb} {
    set y [track $name]
    pin $name metal2 [expr {$width - 1.2}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    stack [expr {$width - 0.9}] $y 2 4
    lappend span($name) [expr {$width - 0.9}]
}

# Bottom row: input pair in the centre, bias devices beside it
set pair_pitch [pitch 1.0]
set pair_w 6.4
mos MIN nmos bottom $centre $pair_w 1.0 26 0 -1 "" 0

# Ring clearance, bar, gap, bar, clearance
set ring_gap 3.4
set half_pair [expr {[bbox_width 1.0 26] / 2.0 + 0.55}]
set left [place_row bottom -1 [expr {$centre - $half_pair - $ring_gap}] {
    MRT nmos 4.2 1.0 1
    MRI nmos 6.4 1.0 1
    MNB3 nmos 6.0 1.0 1
    MNB1 nmos 6.0 1.0 1
}]
set right [place_row bottom 1 [expr {$centre + $half_pair + $ring_gap}] {
    MRN2 nmos 4.8 0.5 1
    MRN3 nmos 1.2 1.0 1
}]
set bottom_centre [expr {max($centre - $left, $right - $centre)}]
set bottom_left [expr {$centre - $bottom_centre - $ring_gap}]
set bottom_right [expr {$centre + $bottom_centre + $ring_gap}]

# Bottom row halves, mirrored
set side_left [place_row bottom -1 $bottom_left {
    MN2P nmos 4.8 0.5 12
    MN3P nmos 1.2 1.0 12
    MAPSP nmos 4.0 0.5 1
    MAPIP nmos 3.0 1.0 1
    MAPTP nmos 4.8 1.0 1
    MAP1P nmos 2.0 2.0 1
    MAP2P nmos 2.0 2.0 1
    MSOPN nmos 2.0 1.0 1
    MSVPN nmos 2.0 1.0 1
    MSCP nmos 0.7 0.5 1
    MSBP nmos 1.4 0.5 1
}]
set side_right [place_row bottom 1 $bottom_right {
    MN2N nmos 4.8 0.5 12
    MN3N nmos 1.2 1.0 12
    MAPSN nmos 4.0 0.5 1
    MAPIN nmos 3.0 1.0 1
    MAPTN nmos 4.8 1.0 1
    MAP1N nmos 2.0 2.0 1
    MAP2N nmos 2.0 2.0 1
    MSONN nmos 2.0 1.0 1
    MSVNN nmos 2.0 1.0 1
    MSCN nmos 0.7 0.5 1
    MSBN nmos 1.4 0.5 1
}]

# Top row centre: tail source as two stacked 12-finger halves, PMOS bias to
# its left and the bias resistors to its right
set tail_w 4.2
set tail_low [expr {$top_bottom + $tail_w / 2.0 + 0.37}]
set tail_high [expr {$tail_low + $tail_w + 0.74 + 1.0}]
set drain_up(MTAIL1) 1
mos MTAIL1 nmos top $centre $tail_w 1.0 12 0 1 $tail_low
mos MTAIL2 nmos top $centre $tail_w 1.0 12 0 -1 $tail_high
set half_tail [expr {[bbox_width 1.0 12] / 2.0 + 0.55}]

set left [place_row top -1 [expr {$centre - $half_tail - $ring_gap}] {
    MRP2 pmos 4.8 0.5 1
    MRP1 pmos 10.0 0.5 1
    MPB2 pmos 10.0 0.5 1
    MPB1 pmos 10.0 0.5 1
    MPB0 pmos 10.0 0.5 1
}]

# Resistors as vertical rppd segments in series, bottom-aligned in the row
set res_pitch 1.5
set res_x0 [expr {$centre + $half_tail + $ring_gap + 0.45}]
set index 0
foreach {name l} {RBN1 14.5 RBN2 14.5 RBP1 9.5 RBP2 9.5} {
    set x [expr {$res_x0 + $index * $res_pitch}]
    set y [expr {$top_bottom + $l / 2.0 + 0.61}]
    set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l $l bar 0 guard 0]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify X$name
    set resistor($name) [list $x [expr {$y - $l / 2.0 - 0.24}] [expr {$y + $l / 2.0 + 0.24}]]
    incr index
}
set right [expr {$res_x0 + ($index - 1) * $res_pitch + 0.45}]
set top_centre [expr {max($centre - $left, $right - $centre)}]
set top_left [expr {$centre - $top_centre - $ring_gap}]
set top_right [expr {$centre + $top_centre + $ring_gap}]

# Top row halves, mirrored: PMOS group, then the booster's NMOS loads
set pmos_left [place_row top -1 $top_left {
    MP1P pmos 10.0 0.5 12
    MP2P pmos 4.8 0.5 12
    MANTP pmos 8.0 0.5 1
    MAN1P pmos 3.0 2.0 1
    MAN2P pmos 3.0 2.0 1
    MSOPP pmos 4.0 1.0 1
    MSVPP pmos 4.0 1.0 1
    MAP3P pmos 16.0 2.0 1
    MAP4P pmos 16.0 2.0 1
}]
set pmos_right [place_row top 1 $top_right {
    MP1N pmos 10.0 0.5 12
    MP2N pmos 4.8 0.5 12
    MANTN pmos 8.0 0.5 1
    MAN1N pmos 3.0 2.0 1
    MAN2N pmos 3.0 2.0 1
    MSONP pmos 4.0 1.0 1
    MSVNP pmos 4.0 1.0 1
    MAP3N pmos 16.0 2.0 1
    MAP4N pmos 16.0 2.0 1
}]
set load_left [place_row top -1 [expr {$pmos_left - $ring_gap}] {
    MAN3P nmos 4.0 4.0 1
    MAN4P nmos 4.0 4.0 1
}]
set load_right [place_row top 1 [expr {$pmos_right + $ring_gap}] {
    MAN3N nmos 4.0 4.0 1
    MAN4N nmos 4.0 4.0 1
}]

# Guard rings, p+ on vssa and n+ in n-well on vdda. The top row's p+ rings are
# away from the vssa rail and reach it through the vssa track.
set clear 0.7
proc group_ring {type x1 x2 y1 y2} {
    set a [expr {min($x1, $x2) - $::clear - 0.5}]
    set b [expr {max($x1, $x2) + $::clear + 0.5}]
    ring $type $a $y1 $b $y2
    if {$type eq "nsc"} {
        rect nwell [expr {$a - 0.3}] [expr {$y1 - 0.3}] [expr {$b + 0.3}] [expr {$y2 + 0.3}]
        rect metal1 [expr {$a + 1.0}] [expr {$y2 - 0.25}] [expr {$b - 1.0}] [expr {$::height - $::rail}]
    } elseif {$y1 == $::rail} {
        rect metal1 $a $y1 $b [expr {$y1 + 0.25}]
    }
    return [list $a $b]
}

set bottom_ring_top [expr {$bottom_top + 0.6 + 0.5}]
set ring_low 37.3
foreach {x1 x2} [list \
    $side_left $bottom_left \
    [expr {$centre - $bottom_centre}] [expr {$centre - $half_pair - $ring_gap}] \
    [expr {$centre - $half_pair}] [expr {$centre + $half_pair}] \
    [expr {$centre + $half_pair + $ring_gap}] [expr {$centre + $bottom_centre}] \
    $bottom_right $side_right] {
    group_ring psc $x1 $x2 $rail $bottom_ring_top
}

set vdda_ring_top [expr {$height - $rail - 1.2}]
group_ring nsc $top_left $pmos_left $ring_low $vdda_ring_top
group_ring nsc $top_right $pmos_right $ring_low $vdda_ring_top
set bias_ring [group_ring nsc [expr {$centre - $half_tail - $ring_gap}] [expr {$centre - $top_centre}] \
    $ring_low $vdda_ring_top]

# The PMOS bias well and the P half's well share one n-well across the gap
rect nwell [expr {$top_left - 1.5}] [expr {$ring_low - 0.3}] [expr {[lindex $bias_ring 0] + 0.3}] \
    [expr {$vdda_ring_top + 0.3}]
set tail_ring [group_ring psc [expr {$centre - $half_tail}] [expr {$centre + $half_tail}] \
    $ring_low [expr {$tail_high + $tail_w / 2.0 + 0.37 + 1.2}]]
set res_ring [group_ring psc [expr {$res_x0 - 0.45}] $right $ring_low \
    [expr {$top_bottom + 14.5 + 1.22 + 1.2}]]
set load_ring_left [group_ring psc [expr {$pmos_left - $ring_gap}] $load_left $ring_low \
    [expr {$top_bottom + 4.74 + 1.2}]]
set load_ring_right [group_ring psc [expr {$pmos_right + $ring_gap}] $load_right $ring_low \
    [expr {$top_bottom + 4.74 + 1.2}]]
foreach extent [list $tail_ring $res_ring $load_ring_left $load_ring_right] {
    drop [expr {[lindex $extent 0] + 0.25}] [expr {$ring_low + 0.25}] 1 vssa
}

# Supply tracks and shields to the rails
foreach x [list 1.5 [expr {$width - 1.5}]] {
    stack $x 1.5 2 5
    set shield_top [expr {$track_base + [lindex $shields end] * $track_pitch}]
    vwire metal5 $x 1.5 [expr {$shield_top + 0.25}]
    via 4 $x [track vssa]
    lappend span(vssa) $x
    foreach index $shields {
        via 4 $x [expr {$track_base + $index * $track_pitch}]
    }
}
foreach index $shields {
    hwire metal4 1.25 [expr {$width - 1.25}] [expr {$track_base + $index * $track_pitch}]
}
foreach x [list 2.5 [expr {$width - 2.5}]] {
    stack $x [expr {$height - 1.5}] 2 3
    vwire metal3 $x [expr {[track vdda] - 0.25}] [expr {$height - 1.5}]
    via 3 $x [track vdda]
    lappend span(vdda) $x
}

# Input pair in one 26-finger device: drains in the order A B B A A B B A A B
# B A, so both halves share a centroid. Every terminal of the two end dummies
# is on tail, which makes LVS drop them.
set pair_y [lindex $mosfet(MIN) 2]
set pair_top [expr {$pair_y + $pair_w / 2.0 + 0.22}]
set pair_bottom [expr {$pair_y - $pair_w / 2.0 - 0.22}]
array set drain_y [list a [expr {$pair_y + 2.1}] b [expr {$pair_y - 2.1}]]
set order {a b b a a b b a a b b a}

for {set k 0} {$k <= 26} {incr k} {
    if {$k % 2 || $k == 0 || $k == 26} {
        via 1 [stripe MIN $k] $pair_y
    }
}
hwire metal2 [expr {[stripe MIN 0] - 0.15}] [expr {[stripe MIN 26] + 0.15}] $pair_y
set drains(a) {}
set drains(b) {}
set gates(a) {}
set gates(b) {}
for {set j 1} {$j <= 12} {incr j} {
    set half [lindex $order [expr {$j - 1}]]
    set k [expr {2 * $j}]
    via 1 [stripe MIN $k] $drain_y($half)
    lappend drains($half) [stripe MIN $k]
    lappend gates($half) [expr {[stripe MIN $k] - $pair_pitch / 2.0}] [expr {[stripe MIN $k] + $pair_pitch / 2.0}]
}
foreach half {a b} {
    set xs [lsort -real $drains($half)]
    hwire metal2 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $drain_y($half)
}
foreach {half y} [list a $pair_top b $pair_bottom] {
    foreach x $gates($half) {
        rect metal1 [expr {$x - 0.44}] [expr {$y - 0.12}] [expr {$x + 0.44}] [expr {$y + 0.12}]
        via 1 $x $y
    }
}
set inp_x [expr {[stripe MIN 26] + 0.55}]
set inn_x [expr {[stripe MIN 0] - 0.55}]
hwire metal2 [expr {[lindex [lsort -real $gates(a)] 0] - 0.15}] $inp_x $pair_top
hwire metal2 $inn_x [expr {[lindex [lsort -real $gates(b)] end] + 0.15}] $pair_bottom
foreach {x y net} [list $inp_x $pair_top inp $inn_x $pair_bottom inn] {
    stack $x $y 2 5 y
    vwire metal5 $x $y [expr {[track $net] + 0.25}]
    via 4 $x [track $net]
    lappend span($net) $x
}
foreach {finger k y dy} [list 0 0 $pair_top -1 25 26 $pair_bottom 1] {
    set gx [expr {([stripe MIN $finger] + [stripe MIN [expr {$finger + 1}]]) / 2.0}]
    set sx [stripe MIN $k]
    set sy [expr {$y + $dy * 0.52}]
    rect metal1 [expr {$gx - 0.44}] [expr {$y - 0.12}] [expr {$gx + 0.44}] [expr {$y + 0.12}]
    via 1 $gx $y
    via 1 $sx $sy
    rect metal2 [expr {min($gx, $sx) - 0.15}] [expr {min($y, $sy) - 0.15}] \
        [expr {max($gx, $sx) + 0.15}] [expr {max($y, $sy) + 0.15}]
}
rise [stripe MIN 13] $pair_y 2 tail
rise [stripe MIN 10] $drain_y(a) 2 foldp
rise [stripe MIN 14] $drain_y(b) 2 foldn

# Tail halves, sources to their ring
set tail_ring_top [expr {$tail_high + $tail_w / 2.0 + 0.37 + 1.2}]
foreach {name ring_y} [list MTAIL1 [expr {$ring_low + 0.25}] MTAIL2 [expr {$tail_ring_top - 0.25}]] {
    lassign [sd_point $name s] x y
    via 1 $x $ring_y
    vwire metal2 $x $y $ring_y
    rect metal2 [expr {$x - 0.15}] [expr {$ring_y - 0.15}] [expr {$x + 0.15}] [expr {$ring_y + 0.15}]
}
term MTAIL1 d tail
term MTAIL2 d tail 4
gate MTAIL1 vbn
gate MTAIL2 vbn

# Resistor strings
proc head {name end} {
    lassign $::resistor($name) x low high
    return [list $x [expr {$end eq "top" ? $high : $low}]]
}
proc link {from to end} {
    lassign [head $from $end] x1 y
    lassign [head $to $end] x2
    hwire metal2 $x1 $x2 $y 0.37
}
link RBN1 RBN2 top
link RBP1 RBP2 bottom
drop {*}[head RBN1 bottom] 2 vrn
drop {*}[head RBP2 top] 2 xp
lassign [head RBN2 bottom] x y
via 1 $x [expr {$ring_low + 0.25}]
vwire metal2 $x $y [expr {$ring_low + 0.1}]
lassign [head RBP1 top] x y
vwire metal2 $x $y [expr {$height - $rail}]

# CMFB capacitors over the top row's centre (CRP CSP | CSN CRN), each plate
# down to its track on Metal5
proc capacitor {name x size top bottom {dir 1}} {
    set y [expr {$::top_bottom + 0.8 + $size / 2.0 + 0.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify X$name
    set edge [expr {$y - $size / 2.0 - 0.6}]
    set bx [expr {$x - $dir * $size / 2.0}]
    vwire metal5 $bx $edge [expr {[track $bottom] - 0.25}] 0.6
    via 4 $bx [track $bottom]
    lappend ::span($bottom) $bx
    set tx [expr {$x + $dir * 1.0}]
    set ty [expr {$edge - 1.5}]
    rect metal6 [expr {$tx - 0.9}] [expr {$ty - 0.9}] [expr {$tx + 0.9}] $y
    rect via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
    vwire metal5 $tx $ty [expr {[track $top] - 0.25}] 0.6
    via 4 $tx [track $top]
    lappend ::span($top) $tx
}
set sense_x [expr {$centre - 0.5 - 4.675}]
set reset_x [expr {$sense_x - 4.675 - 1.0 - 6.35}]
capacitor CRP $reset_x 11.5 crpt crpb
capacitor CSP $sense_x 8.15 outp ctl
capacitor CSN [expr {$width - $sense_x}] 8.15 outn ctl -1
capacitor CRN [expr {$width - $reset_x}] 11.5 crnt crnb -1

# Bias branches
gate MPB0 ibias
term MPB0 d ibias
rail MPB0
gate MPB1 ibias
term MPB1 d vbn
rail MPB1
gate MPB2 ibias
term MPB2 d vrn
rail MPB2
gate MNB1 vbn
term MNB1 d vbn
rail MNB1
gate MNB3 vbn
term MNB3 d xp
rail MNB3

# CMFB reference branch
gate MRP1 ibias
term MRP1 d rq
rail MRP1
gate MRI vcm
term MRI d rq
term MRI s rt
gate MRT vbn
term MRT d rt
rail MRT
gate MRP2 gpp
term MRP2 s rq
term MRP2 d vcr
gate MRN2 gnn
term MRN2 d vcr
term MRN2 s rs2
gate MRN3 vcr
term MRN3 d rs2
rail MRN3

# Both halves of the folded cascode and its boosters
foreach {side out fold src gp gn tn dn tp dp ap crt crb} {
    P outp foldp srcp gpp gnp tnp dnp tpp dpp app crpt crpb
    N outn foldn srcn gpn gnn tnn dnn tpn dpn apn crnt crnb
} {
    gate MP1$side ibias
    term MP1$side d $fold
    rail MP1$side
    gate MP2$side $gp
    term MP2$side d $out
    term MP2$side s $fold
    gate MN2$side $gn
    term MN2$side d $out
    term MN2$side s $src
    gate MN3$side ctl
    term MN3$side d $src
    rail MN3$side

    # NMOS cascode booster
    gate MANT$side ibias
    term MANT$side d $tn
    rail MANT$side
    gate MAN1$side $src
    term MAN1$side d $gn
    term MAN1$side s $tn
    gate MAN2$side vrn
    term MAN2$side d $dn
    term MAN2$side s $tn
    gate MAN3$side $dn
    term MAN3$side d $dn
    term MAN3$side s vssa
    gate MAN4$side $dn
    term MAN4$side d $gn
    term MAN4$side s vssa

    # PMOS cascode booster
    gate MAPT$side vbn
    term MAPT$side d $tp
    rail MAPT$side
    gate MAP1$side $fold
    term MAP1$side d $ap
    term MAP1$side s $tp
    gate MAP2$side xp
    term MAP2$side d $dp
    term MAP2$side s $tp
    gate MAP3$side $dp
    term MAP3$side d $dp
    rail MAP3$side
    gate MAP4$side $dp
    term MAP4$side d $ap
    rail MAP4$side
    gate MAPS$side $ap
    term MAPS$side d vdda
    term MAPS$side s $gp
    gate MAPI$side vbn
    term MAPI$side d $gp
    rail MAPI$side
}

# CMFB switches
foreach {out crt crb nmos_out pmos_out nmos_vcm pmos_vcm to_ctl to_vcr} {
    outp crpt crpb MSOPN MSOPP MSVPN MSVPP MSCP MSBP
    outn crnt crnb MSONN MSONP MSVNN MSVNP MSCN MSBN
} {
    gate $nmos_out cmrb
    term $nmos_out d $out
    term $nmos_out s $crt
    gate $pmos_out cmr
    term $pmos_out d $out
    term $pmos_out s $crt
    gate $nmos_vcm cmr
    term $nmos_vcm d vcm
    term $nmos_vcm s $crt
    gate $pmos_vcm cmrb
    term $pmos_vcm d vcm
    term $pmos_vcm s $crt
    gate $to_ctl cmrb
    term $to_ctl d $crb
    term $to_ctl s ctl
    gate $to_vcr cmr
    term $to_vcr d vcr
    term $to_vcr s $crb
}

# Tracks. Both lines of the input and of the output pair run over the same
# extent, so that they load the two sides alike.
foreach {one other} {inp inn outp outn} {
    set span($one) [concat $span($one) $span($other)]
    set span($other) $span($one)
}
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    hwire metal4 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [track $net]
}
