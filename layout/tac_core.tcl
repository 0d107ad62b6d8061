# Integrator core layout: subcells, the top cell tac_core and its GDS

set root [pwd]
file mkdir build/layout
source layout/draw.tcl

proc core::write {cell} {
    load $cell
    select top cell
    gds write build/layout/$cell.gds
}

foreach cell {pair_drivers isrc_p isrc_n integ} {
    source layout/$cell.tcl
    core::write $cell
}

quit -noprompt
