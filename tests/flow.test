# tcltest cases for the flow's figures
package require tcltest 2
namespace import ::tcltest::*
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join [file dirname [file normalize [info script]]] .. flow figures.tcl]

proc case {name} {
    return [file join $::cases $name]
}

test drc-clean {an empty router report holds no violation} -body {
    ::kagtac::flow::drc_count [case flow_drc_clean.rpt]
} -result 0

test drc-three {every violation record counts once} -body {
    ::kagtac::flow::drc_count [case flow_drc_three.rpt]
} -result 3

test drc-garbled {a router report with no records fails} -body {
    ::kagtac::flow::drc_count [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*no violation records*}

test drc-missing {a missing router report fails} -body {
    ::kagtac::flow::drc_count [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {*missing*}

test corner-known {a corner report gives its setup, hold and counts} -body {
    ::kagtac::flow::corner_report [case flow_slow.rpt]
} -result {setup 0.382 hold 0.208 antennas 0 unrouted 0 limits 0}

test figures-known {a clean run gives the hold slack at both corners} -body {
    ::kagtac::flow::figures [case flow_drc_clean.rpt] [case flow_slow.rpt] [case flow_fast.rpt]
} -result {violations 0 slack_slow_ns 0.208 slack_fast_ns 0.071}

test figures-setup-worse {a setup slack below the hold slack is the one given} -body {
    dict get [::kagtac::flow::figures [case flow_drc_clean.rpt] [case flow_setup_worse.rpt] [case flow_fast.rpt]] slack_slow_ns
} -result -0.25

test figures-corners-apart {each corner keeps its own slack} -body {
    set figures [::kagtac::flow::figures [case flow_drc_clean.rpt] [case flow_fast.rpt] [case flow_setup_worse.rpt]]
    list [dict get $figures slack_slow_ns] [dict get $figures slack_fast_ns]
} -result {0.071 -0.25}

test figures-antennas-slow {antennas, unrouted nets and limit checks of either corner add to the DRC count} -body {
    dict get [::kagtac::flow::figures [case flow_drc_three.rpt] [case flow_antennas.rpt] [case flow_fast.rpt]] violations
} -result 7

test figures-antennas-fast {the same counts found at the other corner} -body {
    dict get [::kagtac::flow::figures [case flow_drc_three.rpt] [case flow_fast.rpt] [case flow_antennas.rpt]] violations
} -result 7

test limits-failing-path {a failing timing path is no limit violation} -body {
    dict get [::kagtac::flow::figures [case flow_drc_clean.rpt] [case flow_setup_worse.rpt] [case flow_fast.rpt]] violations
} -result 0

test limits-missing {a corner report without its limit checks fails} -body {
    ::kagtac::flow::corner_report [case flow_no_limits.rpt]
} -returnCodes error -match glob -result {*limit checks are missing*}

test corner-truncated {a corner report without its hold slack fails} -body {
    ::kagtac::flow::corner_report [case flow_truncated.rpt]
} -returnCodes error -match glob -result {*hold slack appears 0 times*}

test corner-no-paths {an unconstrained design reads INF and fails} -body {
    ::kagtac::flow::corner_report [case flow_no_paths.rpt]
} -returnCodes error -match glob -result {*not a number: INF*}

test corner-missing {a missing corner report fails} -body {
    ::kagtac::flow::figures [case flow_drc_clean.rpt] [case flow_slow.rpt] [case flow_typical.rpt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
