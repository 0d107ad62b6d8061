# Violations and worst slack of the routed SAR logic, from the router's DRC report and the corner reports

namespace eval ::kagtac::flow {}

proc ::kagtac::flow::read_report {path} {
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The router writes an empty report when it leaves no violation
proc ::kagtac::flow::drc_count {path} {
    set text [read_report $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "DRC report $path holds no violation records"
    }
    return $count
}

proc ::kagtac::flow::number {text pattern what path} {
    set values [regexp -all -inline -line $pattern $text]
    if {[llength $values] != 2} {
        error "$what appears [expr {[llength $values] / 2}] times in $path"
    }
    set value [lindex $values 1]
    # OpenSTA prints INF when no path is constrained, which is no slack at all
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        error "$what in $path is not a number: $value"
    }
    return $value
}

# report_checks marks failing paths the same way, so only the lines between the markers count
proc ::kagtac::flow::limit_count {text path} {
    if {![regexp {\nlimit checks\n(.*)end of limit checks} $text -> checks]} {
        error "limit checks are missing from $path"
    }
    return [regexp -all -line {\(VIOLATED\)$} $checks]
}

proc ::kagtac::flow::corner_report {path} {
    set text [read_report $path]
    dict set report setup [number $text {^worst slack max (\S+)$} "setup slack" $path]
    dict set report hold [number $text {^worst slack min (\S+)$} "hold slack" $path]
    dict set report antennas [number $text {Found (\S+) net violations\.$} "antenna count" $path]
    dict set report unrouted [number $text {^unrouted nets (\S+)$} "unrouted count" $path]
    dict set report limits [limit_count $text $path]
    return $report
}

proc ::kagtac::flow::figures {drc_path slow_path fast_path} {
    set slow [corner_report $slow_path]
    set fast [corner_report $fast_path]
    set violations [drc_count $drc_path]
    incr violations [expr {max([dict get $slow antennas], [dict get $fast antennas])}]
    incr violations [expr {max([dict get $slow unrouted], [dict get $fast unrouted])}]
    incr violations [expr {max([dict get $slow limits], [dict get $fast limits])}]
    dict set figures violations $violations
    dict set figures slack_slow_ns [expr {min([dict get $slow setup], [dict get $slow hold])}]
    dict set figures slack_fast_ns [expr {min([dict get $fast setup], [dict get $fast hold])}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh figures.tcl DRC_REPORT SLOW_REPORT FAST_REPORT"
        exit 2
    }
    if {[catch {::kagtac::flow::figures {*}$argv} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
