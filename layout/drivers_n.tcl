# Sink pair drivers, placed above isrc_n

cellname create drivers_n
load drivers_n

# width per finger and fingers, the same for H and D
set size {pullup {4 7} pulldown {1.5 2}}
set length 0.13
lassign [dict get $size pulldown] downwidth downfingers
lassign [dict get $size pullup] upwidth upfingers

# Row heights and ring extents. The pull-up's south gate line (wnh) lies
# on the pull-down's north one, so the two rows share it.
set downhalf [expr {$downwidth / 2.0}]
set uphalf [expr {$upwidth / 2.0}]
set upy [expr {$downhalf + 4.3 + $uphalf + 1.3}]
set downspan [expr {$downfingers * ($length + 0.38) + 3.4}]
set upspan [expr {$upfingers * ($length + 0.38) + 3.4}]

# Metal4 columns left of the rings, east to west, with vswn between the
# inputs and vssa between the outputs
set nets {wnh vswn wnd snh vssa snd}
core::columns $nets [expr {-max($downspan, $upspan) - 2.5}] -1.4 columnx heights
set ends [array get columnx]

# pull-down NMOS in a p+ ring on vssa
set pulldown [core::row nmos 0 0 $downwidth $length [list \
    [list [core::alternate vssa snh $downfingers] [core::repeat wnh $downfingers]] \
    [list [core::alternate vssa snd $downfingers] [core::repeat wnd $downfingers]]] \
    {snh {n 0} vssa {n 1} snd {n 2}} {wnh n wnd s} 2.0 1.0 $ends]
core::ring p [expr {-$downspan}] [expr {-$downhalf - 2.05}] $downspan [expr {$downhalf + 2.05}]

# Pull-up PMOS in an n-well of their own on vswn, so their bodies follow
# their sources.
set pullup [core::row pmos 0 $upy $upwidth $length [list \
    [list [core::alternate vswn snh $upfingers] [core::repeat wnh $upfingers]] \
    [list [core::alternate vswn snd $upfingers] [core::repeat wnd $upfingers]]] \
    {snh {n 0} vswn {n 1} snd {n 2}} {wnh s wnd n} 2.0 1.0 $ends]
core::ring n [expr {-$upspan}] [expr {$upy - $uphalf - 2.05}] $upspan [expr {$upy + $uphalf + 2.05}]

core::collect [list $pulldown $pullup] columnx heights

# rings to their rails at the row centres
foreach {net span y} [list vssa $downspan 0 vswn $upspan $upy] {
    set x [expr {0.25 - $span}]
    core::dot 1 3 $x $y 0.4
    core::hwire 3 $columnx($net) $x $y 0.4
    lappend heights($net) $y
}

# Inputs and rails leave at the top, the outputs at the bottom towards the
# pair. vssa runs down to the bottom as well, between the outputs.
set top [expr {$upy + $uphalf + 5.0}]
set bottom [expr {-$downhalf - 3.0}]
foreach net $nets {
    set x $columnx($net)
    lassign [core::column $x $heights($net)] low high
    if {$net in {snh snd vssa}} {
        core::vwire 4 $x $bottom $low 0.6
    }
    if {$net in {snh snd}} {
        core::pin drivers_n $net 4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]
    } else {
        core::vwire 4 $x $high $top 0.6
        core::pin drivers_n $net 4 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
    }
}
