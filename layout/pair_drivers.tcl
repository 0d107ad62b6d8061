# Pair drivers: the switch gate drivers of the source and sink pairs

cellname create pair_drivers
load pair_drivers

# Metal4 columns on the left, one a net, the two window polarities kept
# apart by the rails (wph wnd spd snh against sph snd wpd wnh)
set nets {wph wnd spd snh vssa vswp vdda vswn sph snd wpd wnh}
core::columns $nets -9.0 -1.4 columnx heights

# NMOS rows in one p+ ring
set sink [core::row nmos 0 0 1.5 0.13 [list \
    [list [core::alternate vssa snh 2] [core::repeat wnh 2]] \
    [list [core::alternate vssa snd 2] [core::repeat wnd 2]]] \
    {snh {n 0} snd {n 1} vssa {s 0}} {wnh s wnd s} 2.0 1.0 [array get columnx]]
set source [core::row nmos 0 10.5 3 0.13 [list \
    [list [core::alternate vswp sph 6] [core::repeat wph 6]] \
    [list [core::alternate vswp spd 6] [core::repeat wpd 6]]] \
    {sph {n 0} spd {n 1} vswp {s 0}} {wph s wpd s} 2.0 1.0 [array get columnx]]
core::ring p -6.5 -2.8 6.5 13.4

# source driver PMOS in a well on vdda
set sourceup [core::row pmos 0 21.5 3 0.13 [list \
    [list [core::alternate vdda sph 2] [core::repeat wph 2]] \
    [list [core::alternate vdda spd 2] [core::repeat wpd 2]]] \
    {sph {n 0} spd {n 1} vdda {s 0}} {wph s wpd s} 2.0 1.0 [array get columnx]]
core::ring n -6.5 17.9 6.5 24.4

# sink driver PMOS in a well of their own on vswn
set sinkup [core::row pmos 0 33 4 0.13 [list \
    [list [core::alternate vswn snh 8] [core::repeat wnh 8]] \
    [list [core::alternate vswn snd 8] [core::repeat wnd 8]]] \
    {snh {n 0} snd {n 1} vswn {s 0}} {wnh s wnd s} 2.0 1.0 [array get columnx]]
core::ring n -7.5 29.0 7.5 36.4

core::collect [list $sink $source $sourceup $sinkup] columnx heights

# rings up to their rail tracks where these cross the left side
core::dot 1 3 -6.25 [core::trackmid [dict get $sink vssa]] 0.4
core::dot 1 3 -6.25 [core::trackmid [dict get $sourceup vdda]] 0.4
core::dot 1 3 -7.25 [core::trackmid [dict get $sinkup vswn]] 0.4

set top 40.0
foreach net $nets {
    lassign [core::column $columnx($net) $heights($net)] low high
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin pair_drivers $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
