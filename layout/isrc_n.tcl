# Sink: cascoded NMOS current sink and steering pair

cellname create isrc_n
load isrc_n

# Metal4 columns on the left, one a net, dump outermost to meet the strap
set nets {vssa s1 xn chn vbn vcn snh snd dump}
core::columns $nets -20.0 -1.4 columnx heights
set ends [array get columnx]
set dummy {{vssa vssa} {vssa}}

# mirror device between dummies
set mirror [core::row nmos 0 0 3.2 2 [list $dummy \
    [list [core::alternate vssa s1 10] [core::repeat vbn 10]] $dummy] \
    {s1 {n 0} vssa {s 0}} {vbn n vssa s} 2.0 1.0 $ends]

# cascode
set cascode [core::row nmos 0 11.5 8 0.5 [list $dummy \
    [list [core::alternate s1 xn 4] [core::repeat vcn 4]] $dummy] \
    {xn {n 0} s1 {s 0} vssa {s 1}} {vcn n vssa s} 2.0 1.0 $ends]

# steering pair, interdigitated A B B A
set steering [core::row nmos 0 26.5 8 0.2 [list $dummy \
    [list {chn xn dump xn chn xn dump} {snh snd snd snh snh snd}] $dummy] \
    {chn {n 0} dump {n 1} xn {s 0} vssa {s 1}} {snh n snd s vssa s} 2.0 1.0 $ends]

# half-size dummy switches
set switches [core::row nmos 0 39.5 4 0.2 [list $dummy \
    [list [core::repeat chn 4] [core::repeat snd 3]] \
    [list [core::repeat dump 4] [core::repeat snh 3]] $dummy] \
    {chn {n 0} dump {n 1} vssa {s 0}} {snh n snd s vssa s} 2.0 1.0 $ends]
core::ring p -18.3 -3.7 18.3 43.6

# rings up to their rail tracks where these cross the left side
foreach row [list $mirror $cascode $steering $switches] {
    core::dot 1 3 -18.05 [core::trackmid [dict get $row vssa]] 0.4
}

core::collect [list $mirror $cascode $steering $switches] columnx heights

# the lower dump track out through the left side to the strap
set dumpy [core::trackmid [dict get $steering dump]]
core::hwire 3 [expr {$columnx(dump) - 1.3}] $columnx(dump) $dumpy 0.6
core::pin isrc_n dump 3 [expr {$columnx(dump) - 1.3}] [expr {$dumpy - 0.3}] \
    [expr {$columnx(dump) - 0.3}] [expr {$dumpy + 0.3}]

set top 47.0
foreach net $nets {
    lassign [core::column $columnx($net) $heights($net)] low high
    if {$net in {s1 xn dump}} continue
    core::vwire 4 $columnx($net) $high $top 0.6
    core::pin isrc_n $net 4 [expr {$columnx($net) - 0.3}] [expr {$top - 1.0}] \
        [expr {$columnx($net) + 0.3}] $top
}
