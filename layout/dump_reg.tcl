# Dump regulator: shunt amplifier that holds the dump node at vcm

cellname create dump_reg
load dump_reg

# Metal4 columns on the left, one a net
set nets {dump gate sense tail mir vssa vbn vcm iota vdda}
core::columns $nets -10.5 -1.4 columnx heights
set ends [array get columnx]

# The strap that joins the dump node of both sources crosses the cell at
# this height, between the two rings, so no Metal3 of the cell lies on it.
set strap 15.5

# tail and shunt devices, then the input pair interdigitated A B B A
# between dummies, all in one p+ ring
set dummy {{vssa vssa} {vssa}}
set shunt [core::row nmos 0 0 4 0.5 [list \
    {{vssa tail} {vbn} 1.6 2} {{dump vssa} {gate}}] \
    {tail {n 0} dump {n 1} vssa {s 0}} {vbn s gate s} 2.0 1.0 $ends]
set pair [core::row nmos 0 10 2 1 [list $dummy \
    {{mir tail gate tail mir} {sense vcm vcm sense}} $dummy] \
    {mir {n 0} gate {n 1} tail {s 0} vssa {s 1}} {sense n vcm s vssa s} 2.0 1.0 $ends]
core::ring p -8.2 -4.1 8.2 13.1

# mirror load A B B A between dummies, then the bias device, in a well on vdda
set dummy {{vdda vdda} {vdda}}
set mirror [core::row pmos 0 19.8 2 1 [list $dummy \
    {{mir vdda gate vdda mir} {mir mir mir mir}} $dummy] \
    {mir {s 0} gate {s 1} vdda {n 0}} {mir s vdda n} 2.0 1.0 $ends]
set bias [core::row pmos 0 29.5 10 0.5 [list {{vdda dump vdda} {iota iota}}] \
    {dump {s 0} vdda {n 0}} {iota n} 2.0 1.0 $ends]
core::ring n -8.2 16.1 8.2 36.6

# rings up to their rail tracks where these cross the left side
core::dot 1 3 -7.95 [core::trackmid [dict get $shunt vssa]] 0.4
core::dot 1 3 -7.95 [core::trackmid [dict get $pair vssa]] 0.4
core::dot 1 3 -7.95 [core::trackmid [dict get $mirror vdda]] 0.4
core::dot 1 3 -7.95 [core::trackmid [dict get $bias vdda]] 0.4

core::collect [list $shunt $pair $mirror $bias] columnx heights

# Compensation cap below the rings, bottom plate on gate through a Metal5
# tab and top plate on dump through a TopMetal1 tab
set capy -14.0
set cap [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14]
core::area 0 $capy 0 $capy
getcell $cap child 0 0
core::fill metal5 [expr {$columnx(gate) - 0.3}] [expr {$capy - 4.5}] -7.0 [expr {$capy - 1.5}]
core::dot 4 5 $columnx(gate) [expr {$capy - 3.0}] 0.4
lappend heights(gate) [expr {$capy - 3.0}]
core::fill metal6 [expr {$columnx(dump) - 0.65}] [expr {$capy + 1.5}] -6.0 [expr {$capy + 4.5}]
core::dot 4 6 $columnx(dump) [expr {$capy + 3.0}] 1.3
lappend heights(dump) [expr {$capy + 3.0}]

# dump and sense meet the strap
foreach net {dump sense} {
    lappend heights($net) $strap
    core::hwire 3 [expr {$columnx($net) - 0.5}] [expr {$columnx($net) + 0.5}] $strap 0.6
    core::pin dump_reg $net 3 [expr {$columnx($net) - 0.5}] [expr {$strap - 0.3}] \
        [expr {$columnx($net) + 0.5}] [expr {$strap + 0.3}]
}

set top 39.0
foreach net $nets {
    lassign [core::column $columnx($net) $heights($net)] low high
    if {$net in {dump gate sense tail mir}} continue
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin dump_reg $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
