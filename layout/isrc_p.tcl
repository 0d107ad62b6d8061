# Source: cascoded PMOS current source and steering pair

cellname create isrc_p
load isrc_p

# Metal4 columns on the left, one a net
set nets {vdda s1 xp chp vbp vcp sph spd}
core::columns $nets -14.0 -1.4 columnx heights
set ends [array get columnx]
set dummy {{vdda vdda} {vdda}}

# mirror device between dummies
set mirror [core::row pmos 0 0 6.4 1 [list $dummy \
    [list [core::alternate vdda s1 10] [core::repeat vbp 10]] $dummy] \
    {s1 {n 0} vdda {s 0}} {vbp n vdda s} 2.0 1.0 $ends]

# cascode
set cascode [core::row pmos 0 13 8 0.5 [list $dummy \
    [list [core::alternate s1 xp 8] [core::repeat vcp 8]] $dummy] \
    {xp {n 0} s1 {s 0} vdda {s 1}} {vcp n vdda s} 2.0 1.0 $ends]

# steering pair, interdigitated A B B A, with its half-size dummy switches
set stripes {}
set gates {}
for {set index 0} {$index < 3} {incr index} {
    lappend stripes chp xp dump xp
    lappend gates sph spd spd sph
}
lappend stripes chp
set steering [core::row pmos 0 29 8 0.2 [list $dummy \
    [list [core::repeat chp 4] [core::repeat spd 3]] \
    [list $stripes $gates] \
    [list [core::repeat dump 4] [core::repeat sph 3]] $dummy] \
    {chp {n 0} dump {n 1} xp {s 0} vdda {s 1}} {sph n spd s vdda s} 2.0 1.0 $ends]
core::ring n -12.3 -5.3 12.3 35.1

# rings up to their rail tracks where these cross the left side
core::dot 1 3 -12.05 [core::trackmid [dict get $mirror vdda]] 0.4
core::dot 1 3 -12.05 [core::trackmid [dict get $cascode vdda]] 0.4
core::dot 1 3 -12.05 [core::trackmid [dict get $steering vdda]] 0.4

core::collect [list $mirror $cascode $steering] columnx heights

# the dump track out through the right side, where the strap to the
# regulator and the sink meets it
set dumpy [core::trackmid [dict get $steering dump]]
lassign [dict get $steering dump] level x1 y1 x2 y2
core::hwire 3 $x2 13.3 $dumpy 0.6
core::pin isrc_p dump 3 12.3 [expr {$dumpy - 0.3}] 13.3 [expr {$dumpy + 0.3}]

set top 40.0
foreach net $nets {
    lassign [core::column $columnx($net) $heights($net)] low high
    if {$net in {s1 xp}} continue
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin isrc_p $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
