# tcltest cases for the two-point correction
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl correct.tcl]

# A converter with offset 60 and exactly 2.5 ps a code
proc frames {args} {
    set figures [dict create code_f2 60 code_f3 700]
    foreach frame {4 5 6 7 8 9} truth {100 500 1000 1400 1800 2000} {
        dict set figures code_f$frame [expr {60 + $truth / 2.5}]
    }
    foreach frame {2 3 4 5 6 7 8 9} {
        dict set figures valid_f$frame 1.2
        dict set figures vs_f$frame 0.1
        dict set figures vb_f$frame 0.1
    }
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

test step-known {1.6 ns over 640 codes is 2.5 ps} -body {
    ::kagtac::correct::step_ps 60 700 1600.0
} -result 2.5

test step-swapped {swapped offset and slope frames fail} -body {
    ::kagtac::correct::step_ps 700 60 1600.0
} -returnCodes error -match glob -result {*not above*}

test time-known {code 460 is 1 ns after offset 60} -body {
    ::kagtac::correct::time_ps 460 60 2.5
} -result 1000.0

test report-exact {an ideal converter has no error and the nominal step} -body {
    set report [::kagtac::correct::frame_report [frames] 1.2]
    list [dict get $report step_ps] [dict get $report error_ps] [dict get $report code_2ns] [dict get $report missed_frames]
} -result {2.5 0.0 860.0 0}

test report-factor-two {a slope frame at half the codes doubles every time} -body {
    set report [::kagtac::correct::frame_report [frames code_f3 380] 1.2]
    list [dict get $report step_ps] [format %.1f [dict get $report error_ps]]
} -result {5.0 1800.0}

test report-swapped {swapped characterisation frames fail} -body {
    ::kagtac::correct::frame_report [frames code_f2 700 code_f3 60] 1.2
} -returnCodes error -match glob -result {*not above*}

test worst-first {the worst error is found when it comes first} -body {
    ::kagtac::correct::worst_error {{112 100} {503 500} {998 1000}}
} -result 12

test worst-last {the worst error is found when it comes last} -body {
    ::kagtac::correct::worst_error {{998 1000} {503 500} {112 100}}
} -result 12

test worst-sign {a negative error counts by its size} -body {
    ::kagtac::correct::worst_error {{990 1000} {503 500}}
} -result 10

test settle-worst-order {the largest settling move is taken in both orders} -body {
    set a [::kagtac::correct::frame_report [frames vs_f4 0.1 vb_f4 0.1 vs_f9 0.101 vb_f9 0.1] 1.2]
    set b [::kagtac::correct::frame_report [frames vs_f4 0.101 vb_f4 0.1 vs_f9 0.1 vb_f9 0.1] 1.2]
    list [format %.3f [dict get $a settle_lsb]] [format %.3f [dict get $b settle_lsb]]
} -result {1.280 1.280}

test missed-frame {a frame without a valid pulse is counted} -body {
    dict get [::kagtac::correct::frame_report [frames valid_f6 0.0] 1.2] missed_frames
} -result 1

test read-known {figures are read from log lines} -body {
    ::kagtac::correct::read_figures "x\ncode_f2 = 61\nvalid_f2 = 1.19e+00\n" {code_f2 valid_f2}
} -result {code_f2 61 valid_f2 1.19e+00}

test read-missing {a missing figure fails} -body {
    ::kagtac::correct::read_figures "code_f2 = 61\n" {code_f2 code_f3}
} -returnCodes error -match glob -result {*code_f3 is missing*}

test read-garbled {a garbled figure fails} -body {
    ::kagtac::correct::read_figures "code_f2 = 6x1\n" {code_f2}
} -returnCodes error -match glob -result {*not a number*}

test read-failed-measure {a failed measure fails} -body {
    ::kagtac::correct::read_figures "code_f2 = failed\n" {code_f2}
} -returnCodes error -match glob -result {*not a number*}

test read-empty {an empty log fails} -body {
    ::kagtac::correct::read_figures "" {code_f2}
} -returnCodes error -match glob -result {*missing*}

# Sampled outputs on a line of 400 LSB a nanosecond from 0.1 V at zero interval
proc linear {offset_lsb} {
    set lsb [expr {0.8 / 1024}]
    frames vs_f2 [expr {0.1 + $offset_lsb * $lsb}] vs_f5 [expr {0.1 + 200 * $lsb}] vs_f6 [expr {0.1 + 400 * $lsb}]
}

test offset-line-on {an offset frame on the line reads zero} -body {
    format %.3f [dict get [::kagtac::correct::frame_report [linear 0] 1.2] offset_line_lsb]
} -result 0.000

test offset-line-below {an offset frame 5 LSB low reads -5} -body {
    format %.3f [::kagtac::correct::offset_line [linear -5]]
} -result -5.000

test offset-line-swapped {swapped 0.5 and 1.0 ns frames move the line by 600 LSB} -body {
    set figures [linear 0]
    set half [dict get $figures vs_f5]
    dict set figures vs_f5 [dict get $figures vs_f6]
    dict set figures vs_f6 $half
    format %.1f [::kagtac::correct::offset_line $figures]
} -result -600.0

test offset-line-missing {a missing frame fails} -body {
    ::kagtac::correct::offset_line [dict remove [linear 0] vs_f5]
} -returnCodes error -match glob -result {*vs_f5*}

cleanupTests
