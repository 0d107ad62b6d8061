# Two-point correction of kagtac codes
package require Tcl 8.6
package provide kagtac::correct 1.0

namespace eval ::kagtac::correct {
    namespace export step_ps time_ps worst_error read_figures frame_report offset_line
    variable lsb_volts [expr {2 * 0.4 / 1024}]
}

# Step from the offset and slope characterisation codes
proc ::kagtac::correct::step_ps {offset_code slope_code slope_delay_ps} {
    set span [expr {$slope_code - $offset_code}]
    if {$span <= 0} {
        error "slope code $slope_code is not above offset code $offset_code"
    }
    expr {double($slope_delay_ps) / $span}
}

proc ::kagtac::correct::time_ps {code offset_code step} {
    expr {($code - $offset_code) * $step}
}

# Largest absolute error over {measured true} pairs
proc ::kagtac::correct::worst_error {pairs} {
    if {[llength $pairs] == 0} {
        error "no intervals to judge"
    }
    set worst 0.0
    foreach pair $pairs {
        lassign $pair measured truth
        set error [expr {abs($measured - $truth)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Lines "name = number" from an ngspice log; every wanted name must be there once as a number
proc ::kagtac::correct::read_figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the log"
        }
        set value [dict get $found $name]
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of the measure bench from its frame results
#   frames: dict with code_f2 .. code_f9, valid_f2 .. valid_f9, vs_f*, vb_f*
proc ::kagtac::correct::frame_report {figures vdd} {
    variable lsb_volts
    set offset [dict get $figures code_f2]
    set slope [dict get $figures code_f3]
    set step [step_ps $offset $slope 1600.0]

    set pairs {}
    foreach frame {4 5 6 7 8} truth {100 500 1000 1400 1800} {
        set code [dict get $figures code_f$frame]
        lappend pairs [list [time_ps $code $offset $step] $truth]
    }

    set missed 0
    set settle 0.0
    foreach frame {2 3 4 5 6 7 8 9} {
        if {[dict get $figures valid_f$frame] < $vdd / 2.0} {
            incr missed
        }
        set move [expr {abs([dict get $figures vs_f$frame] - [dict get $figures vb_f$frame]) / $lsb_volts}]
        if {$move > $settle} {
            set settle $move
        }
    }

    dict create step_ps $step error_ps [worst_error $pairs] code_2ns [dict get $figures code_f9] \
        missed_frames $missed settle_lsb $settle offset_line_lsb [offset_line $figures]
}

# Offset frame above the line through the 0.5 and 1.0 ns frames, in LSB of
# the sampled output, so the figure resolves less than a code
proc ::kagtac::correct::offset_line {figures} {
    variable lsb_volts
    set offset [dict get $figures vs_f2]
    set half [dict get $figures vs_f5]
    set one [dict get $figures vs_f6]
    expr {($offset - (2.0 * $half - $one)) / $lsb_volts}
}
