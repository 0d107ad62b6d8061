# Integrator core layout: subcells, the top cell tac_core and its GDS

file mkdir build/layout
source layout/draw.tcl

# Each cell script runs in a proc of its own, so its variables stay local
proc core::build {cell} {
    source layout/$cell.tcl
}

proc core::write {cell} {
    load $cell
    select top cell
    gds write build/layout/$cell.gds
}

# The OTA first, as its script keeps its state in global variables
source layout/ota.tcl
load ota
foreach name {inp inn outp outn vcm ibias cmr cmrb vdda vssa} {
    findlabel $name
    set otapin($name) [box values]
}

set cells {isrc_p dump_reg isrc_n integ drivers_p drivers_n rail_comp}
foreach cell $cells {
    core::build $cell
    core::write $cell
}

cellname create tac_core
load tac_core

# Placement: the integrator at the origin, the current sources with the dump
# regulator between them above its C_H array, the switch-level compensation
# right of the sink, a channel of Metal3 lines above them, and the OTA right of
# the integrator with its inputs level with the axis. The sources and the regulator sit at heights that put their dump
# pins on one line.
lassign $otapin(inp) x1 y1 x2 y2
lassign $otapin(inn) x1 low x2 high
set otay [core::snap [expr {$core::axis - ($y1 + $y2 + $low + $high) / 4.0}]]
array set origin [list integ {0 0} isrc_p {30 127.5} dump_reg {68.2 147.3} isrc_n {112 130} \
                  rail_comp {151.6 124.5} ota [list 318 $otay]]

# Each driver cell sits on top of its pair, its west output column one step
# east of the pair's rail riser and its bottom 2.1 um above the pair's pins,
# which leaves room for the output lines below it. The outputs go to the
# pair's gate pins on Metal3, the east one level with the pin tops and the
# west one 1.8 um higher, and a line on the pair's rail riser runs between
# them, so the two never lie side by side.
set drives {drivers_p isrc_p vdda spd sph drivers_n isrc_n vssa snd snh}
foreach {cell pair rail west east} $drives {
    lassign $origin($pair) px py
    lassign [lindex $core::pins($pair,$rail) 0] level x1 y1 x2 y2
    set railx [expr {($x1 + $x2) / 2.0 + $px}]
    set low [expr {$y2 + $py - 0.3}]
    lassign [lindex $core::pins($cell,$west) 0] level x1 y1 x2 y2
    set dx [core::snap [expr {$railx + 1.4 - ($x1 + $x2) / 2.0}]]
    set dy [core::snap [expr {$low + 2.1 - $y1}]]
    set origin($cell) [list $dx $dy]

    foreach net [list $east $west] y [list $low [expr {$low + 1.8}]] {
        lassign [lindex $core::pins($pair,$net) 0] level x1 y1 x2 y2
        set from [expr {($x1 + $x2) / 2.0 + $px}]
        core::vwire 4 $from [expr {$y2 + $py}] $y 0.6
        core::dot 3 4 $from $y 0.4
        lassign [lindex $core::pins($cell,$net) 0] level x1 y1 x2 y2
        set to($net) [expr {($x1 + $x2) / 2.0 + $dx}]
        core::hwire 3 $from $to($net) $y 0.4
        core::dot 3 4 $to($net) $y 0.4
        core::vwire 4 $to($net) $y [expr {$y1 + $dy}] 0.6
        set pinx($net) $from
    }
    set y [expr {$low + 0.9}]
    core::hwire 3 [expr {$pinx($west) + 0.7}] [expr {$to($east) - 0.7}] $y 0.4
    core::dot 3 4 $railx $y 0.4
}

foreach cell [concat $cells ota] {
    lassign $origin($cell) x y
    core::area $x $y $x $y
    getcell $cell child 0 0
}

# One Metal3 strap joins the dump pins of the source, the regulator and the
# sink. It carries the switch-over current, so it runs straight and short.
set dumpx {}
set dumpy {}
foreach cell {isrc_p dump_reg isrc_n} {
    lassign $origin($cell) dx dy
    foreach rect $core::pins($cell,dump) {
        lassign $rect level x1 y1 x2 y2
        lappend dumpx [expr {$x1 + $dx}] [expr {$x2 + $dx}]
        lappend dumpy [expr {($y1 + $y2) / 2.0 + $dy}]
    }
}
if {[tcl::mathfunc::max {*}$dumpy] - [tcl::mathfunc::min {*}$dumpy] > 0.001} {
    error "dump pins not on one line: $dumpy"
}
core::hwire 3 [tcl::mathfunc::min {*}$dumpx] [tcl::mathfunc::max {*}$dumpx] [lindex $dumpy 0] 0.6

# channel lines, one a net, the supplies wider. The window nets come in two
# groups of one polarity, wph wnd and wpd wnh, with vdda between them, so no
# line runs beside its complement; chp and chn sit apart with vref between
# them.
set ports {vdda vssa vbp vcp vswp vbn vcn vswn vcm iota vref wph wpd wnh wnd sh shb rs rsb cmr cmrb pre preb outp outn}
set order {vssa wph wnd vdda wpd wnh vswp chp vref chn vswn
           sh shb cmr cmrb pre preb rs rsb vbp vcp vbn vcn vcm iota}
set y 198.0
foreach net $order {
    set width [expr {$net in {vdda vssa} ? 2.0 : 0.5}]
    set y [expr {$y + $width / 2.0}]
    set liney($net) $y
    set linewidth($net) $width
    set y [expr {$y + $width / 2.0 + 0.8}]
    set reach($net) {}
}

# every subcell pin straight up to its line
foreach key [array names core::pins] {
    lassign [split $key ,] cell net
    if {$cell ni $cells || $net ni $order} continue
    lassign $origin($cell) dx dy
    foreach rect $core::pins($key) {
        lassign $rect level x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 + $dx}]
        core::vwire 4 $x [expr {$y2 + $dy}] [expr {$liney($net) + 0.3}] 0.6
        core::dot 3 4 $x $liney($net) 0.4
        lappend reach($net) $x
    }
}

# The outputs and summing nodes go from the integrator's right edge to
# the OTA on Metal3, each with one Metal4 jog, the outputs labelled there
lassign $origin(ota) otax otay
lassign $origin(integ) integx integy
set jog 309.5
foreach {pin net} {outp outp inp vgp inn vgn outn outn} {
    lassign $otapin($pin) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0 + $otay}]
    lassign [lindex $core::pins(integ,$net) 0] level cx1 cy1 cx2 cy2
    set from [expr {($cy1 + $cy2) / 2.0 + $integy}]
    core::hwire 3 [expr {$cx1 + $integx}] $jog $from 0.6
    core::dot 3 4 $jog $from 0.4
    core::vwire 4 $jog $from $y 0.4
    core::dot 3 4 $jog $y 0.4
    core::hwire 3 $jog [expr {$otax - 0.4}] $y 0.3
    core::dot 2 3 [expr {$otax - 0.4}] $y 0.3
    core::hwire 2 [expr {$otax - 0.4}] [expr {$otax + ($x1 + $x2) / 2.0}] $y [expr {$y2 - $y1}]
    if {$net in $ports} {
        core::pin tac_core $net 3 [expr {$jog + 0.5}] [expr {$y - 0.15}] [expr {$jog + 1.5}] [expr {$y + 0.15}]
    }
    set jog [expr {$jog + 1.0}]
}

# The bias pins west on Metal2, then up on Metal4 to the channel
foreach {pin net} {vcm vcm ibias iota} {
    lassign $otapin($pin) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0 + $otay}]
    core::hwire 2 $jog [expr {$otax + ($x1 + $x2) / 2.0}] $y [expr {$y2 - $y1}]
    core::dot 2 4 $jog $y 0.4
    core::vwire 4 $jog $y [expr {$liney($net) + 0.3}] 0.4
    core::dot 3 4 $jog $liney($net) 0.4
    lappend reach($net) $jog
    set jog [expr {$jog + 1.0}]
}

# OTA rails out past its right edge and up
foreach net {vssa vdda} offset {5.0 2.0} {
    lassign $otapin($net) x1 y1 x2 y2
    set x [expr {$otax + $x2 + $offset}]
    set y1 [expr {$y1 + $otay}]
    set y2 [expr {$y2 + $otay}]
    core::fill metal2 [expr {$otax + $x2 - 1.0}] $y1 [expr {$x + 1.0}] $y2
    core::stack 2 4 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    core::vwire 4 $x $y1 [expr {$liney($net) + 0.5}] 2.0
    core::fill via3 [expr {$x - 0.8}] [expr {$liney($net) - 0.8}] [expr {$x + 0.8}] [expr {$liney($net) + 0.8}]
    lappend reach($net) [expr {$x + 1.0}]
}

# The refresh phases leave the OTA on its east side, past its rails, so
# their edges in every reset cycle do not reach vcm and iota
set east [expr {$otax + [lindex $otapin(vssa) 2] + 8.0}]
foreach net {cmr cmrb} {
    lassign $otapin($net) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0 + $otay}]
    core::hwire 2 [expr {$otax + ($x1 + $x2) / 2.0}] $east $y [expr {$y2 - $y1}]
    core::dot 2 4 $east $y 0.4
    core::vwire 4 $east $y [expr {$liney($net) + 0.3}] 0.4
    core::dot 3 4 $east $liney($net) 0.4
    lappend reach($net) $east
    set east [expr {$east + 1.0}]
}

# lines from the left edge, where the ports are labelled, to the last pin
set edge -6.0
foreach net $order {
    if {[llength $reach($net)] == 0} {set reach($net) [expr {$edge + 3.0}]}
    set start [expr {$net in $ports ? $edge : [tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    core::hwire 3 $start $end $liney($net) $linewidth($net)
    if {$net in $ports} {
        set half [expr {$linewidth($net) / 2.0}]
        core::pin tac_core $net 3 $edge [expr {$liney($net) - $half}] \
            [expr {$edge + 2.0}] [expr {$liney($net) + $half}]
    }
}

core::write tac_core
quit -noprompt
