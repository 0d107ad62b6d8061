# Switch-level compensation: two inverter pairs and their coupling caps,
# placed right of isrc_n below the channel, every pin at the top

cellname create rail_comp
load rail_comp

# Metal4 columns on the left, one a net. The two inputs switch in opposite
# directions, so the supplies lie between them.
set nets {kp pa wpd vdda vssa wnd na kn vswp vswn}
core::columns $nets -7.0 -1.4 columnx heights
set ends [array get columnx]

# One half a pair: the small inverter and the large one, the large one in
# two fingers, with the pull-downs in a row in a p+ ring and the pull-ups in
# a row in an n-well on vdda. The sink half lies below the source half.
set results {}
foreach {in mid out y} {wnd na kn 22.5 wpd pa kp 48.5} {
    set down [core::row nmos 0 $y 4.0 0.13 [list \
        [list [list vssa $mid] [list $in] 1.5] \
        [list [list vssa $out vssa] [list $mid $mid]]] \
        [list $out {n 0} $mid {n 1} vssa {s 0}] [list $in s $mid n] 2.0 1.0 $ends]
    core::ring p -5.7 [expr {$y - 5.5}] 5.7 [expr {$y + 6.0}]
    set upy [expr {$y + 13.0}]
    set up [core::row pmos 0 $upy 4.0 0.13 [list \
        [list [list vdda $mid] [list $in] 3.0] \
        [list [list vdda $out vdda] [list $mid $mid]]] \
        [list $out {s 0} $mid {s 1} vdda {n 0}] [list $in n $mid s] 2.0 1.0 $ends]
    core::ring n -5.7 [expr {$upy - 5.5}] 5.7 [expr {$upy + 6.0}]
    # rings to their rail tracks where these cross the left side
    core::dot 1 3 -5.45 [core::trackmid [dict get $down vssa]] 0.4
    core::dot 1 3 -5.45 [core::trackmid [dict get $up vdda]] 0.4
    lappend results $down $up
}
core::collect $results columnx heights

# Coupling caps below the rows, CKN lowest. Each bottom plate takes its
# inverter output on Metal5 from the left below the cap's middle, and each
# top plate its switch level on TopMetal1 from the left above it.
foreach {net rail size capy} {kn vswn 7.6 0.0 kp vswp 8.4 11.0} {
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    core::area 0 $capy 0 $capy
    getcell $cap child 0 0
    set edge [expr {-$size / 2.0 - 0.6}]
    core::hwire 5 [expr {$columnx($net) - 0.4}] [expr {$edge + 1.0}] [expr {$capy - 2.0}] 0.8
    core::dot 4 5 $columnx($net) [expr {$capy - 2.0}] 0.4
    set tab($net) [expr {$capy - 2.0}]
    core::hwire 6 [expr {$columnx($rail) - 0.65}] 0.0 [expr {$capy + 2.0}] 1.8
    core::dot 4 6 $columnx($rail) [expr {$capy + 2.0}] 1.3
    set tab($rail) [expr {$capy + 2.0}]
}

# The tabs meet their columns on Metal4 alone, since a Metal3 pad there
# would touch the lines that cross the columns.
set top 70.0
foreach net $nets {
    if {[llength $heights($net)] > 0} {
        lassign [core::column $columnx($net) $heights($net)] low high
    } else {
        set low $tab($net)
        set high $tab($net)
    }
    if {[info exists tab($net)]} {
        core::vwire 4 $columnx($net) $tab($net) $high 0.6
    }
    if {$net in {kp pa na kn}} continue
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin rail_comp $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
