# Post-processing of the measure bench: corrected times and frame figures
lappend auto_path [file dirname [file normalize [info script]]]
source [file join [file dirname [file normalize [info script]]] correct.tcl]

set names {}
foreach frame {2 3 4 5 6 7 8 9} {
    lappend names code_f$frame valid_f$frame vs_f$frame vb_f$frame
}

set folder $::env(SIGNOFF_DIR)
set handle [open [file join $folder run.log]]
set text [read $handle]
close $handle

set figures [::kagtac::correct::read_figures $text $names]
set report [::kagtac::correct::frame_report $figures $::env(SIGNOFF_VDD)]

foreach frame {4 5 6 7 8 9} truth {100 500 1000 1400 1800 2000} {
    set time [::kagtac::correct::time_ps [dict get $figures code_f$frame] [dict get $figures code_f2] [dict get $report step_ps]]
    puts [format "time_%dps = %.2f" $truth $time]
}
dict for {name value} $report {
    puts [format "%s = %.4g" $name $value]
}
