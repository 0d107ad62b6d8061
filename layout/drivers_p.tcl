# Source pair drivers, placed above isrc_p

cellname create drivers_p
load drivers_p

# width per finger and fingers, the same for H and D
set size {pullup {4 2} pulldown {3.5 4}}
set length 0.13
lassign [dict get $size pulldown] downwidth downfingers
lassign [dict get $size pullup] upwidth upfingers

# Row heights and ring extents. The pull-up's south gate line (wph) lies
# on the pull-down's north one, so the two rows share it.
set downhalf [expr {$downwidth / 2.0}]
set uphalf [expr {$upwidth / 2.0}]
set upy [expr {$downhalf + 4.3 + $uphalf + 1.3}]
set downspan [expr {$downfingers * ($length + 0.38) + 3.4}]
set upspan [expr {$upfingers * ($length + 0.38) + 3.4}]

# Metal4 columns left of the rings, east to west, with vdda between the
# inputs and vssa between the outputs
set nets {vswp wph vdda wpd sph vssa spd}
core::columns $nets [expr {-max($downspan, $upspan) - 2.5}] -1.4 columnx heights
set ends [array get columnx]

# pull-down NMOS in a p+ ring, bodies on vssa
set pulldown [core::row nmos 0 0 $downwidth $length [list \
    [list [core::alternate vswp sph $downfingers] [core::repeat wph $downfingers]] \
    [list [core::alternate vswp spd $downfingers] [core::repeat wpd $downfingers]]] \
    {sph {n 0} vswp {n 1} spd {n 2}} {wph n wpd s} 2.0 1.0 $ends]
core::ring p [expr {-$downspan}] [expr {-$downhalf - 2.05}] $downspan [expr {$downhalf + 2.05}]

# pull-up PMOS in an n-well on vdda
set pullup [core::row pmos 0 $upy $upwidth $length [list \
    [list [core::alternate vdda sph $upfingers] [core::repeat wph $upfingers]] \
    [list [core::alternate vdda spd $upfingers] [core::repeat wpd $upfingers]]] \
    {sph {n 0} vdda {n 1} spd {n 2}} {wph s wpd n} 2.0 1.0 $ends]
core::ring n [expr {-$upspan}] [expr {$upy - $uphalf - 2.05}] $upspan [expr {$upy + $uphalf + 2.05}]

core::collect [list $pulldown $pullup] columnx heights

# rings to their rails at the row centres
foreach {net span y} [list vssa $downspan 0 vdda $upspan $upy] {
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
    if {$net in {sph spd vssa}} {
        core::vwire 4 $x $bottom $low 0.6
    }
    if {$net in {sph spd}} {
        core::pin drivers_p $net 4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 1.0}]
    } else {
        core::vwire 4 $x $high $top 0.6
        core::pin drivers_p $net 4 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
    }
}
