# Run folder and ngspice runs of the model bench
package require Tcl 8.6

namespace eval ::kagtac::run {}

proc ::kagtac::run::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ::kagtac::run::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Subcircuit names defined in a SPICE text
proc ::kagtac::run::subckt_names {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Files that every deck of the bench includes
# The netlist from signoff holds only the standard cells that the listed blocks
# use, so the phase drivers and the logic's drivers come from the kit's own file.
proc ::kagtac::run::prepare {root dir header netlist} {
    set header_text [read_text $header]
    if {![regexp -line {^\.lib\s+(\S+)/libs\.tech/ngspice/models/} $header_text -> kit]} {
        error "no kit model path in $header"
    }
    file copy -force $header [file join $dir header.spice]
    set cells [read_text $netlist]
    write_text [file join $dir cells.spice] $cells

    set stdcell [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set have [subckt_names $cells]
    set extra {}
    set keep 0
    foreach line [split [read_text $stdcell] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[string tolower $name] ni $have}]
        }
        if {$keep} {
            lappend extra $line
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set keep 0
        }
    }
    write_text [file join $dir kit_extra.spice] [join $extra \n]\n

    set levels {}
    foreach name {tac sar_adc sar_io kagtac} {
        lappend levels [string map [list {$ROOT} $root] [read_text [file join $root spice $name.spice]]]
    }
    write_text [file join $dir levels.spice] [join $levels \n]\n

    set init {}
    lappend init "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
    }
    lappend init "setcs sourcepath = ( \$sourcepath [file join $kit libs.tech ngspice models] )"
    write_text [file join $dir .spiceinit] [join $init \n]\n
}

# One ngspice run in the run folder; its log is returned
proc ::kagtac::run::ngspice {dir deck name} {
    file copy -force $deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set text [read_text $log]
    if {$status} {
        error "ngspice $name failed: $message"
    }

    # A failed operating point falls back to a transient one, which is fine here,
    # so only errors, aborts and missing vectors stop the bench.
    foreach pattern {{[Ee]rror} {timestep too small} {aborted} {op failed} {no such vector}} {
        if {[regexp -line ".*${pattern}.*" $text line]} {
            error "ngspice $name: [string trim $line]"
        }
    }
    return $text
}
