# Model parameters from the block runs, and the model's figures
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. tcl correct.tcl]

namespace eval ::kagtac::fit {}

proc ::kagtac::fit::need {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name is missing"
        }
        if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} [dict get $figures $name]]} {
            error "figure $name is not a number: [dict get $figures $name]"
        }
    }
}

# Integrator parameters from the core run at several intervals
# Frames are numbered from 1 in order of interval. The skew is the mean of the
# windows less their intervals. Settling and drift come from the last four
# half-cycle points of the longest frame, fitted as an exponential plus a
# straight line. The current and C_pre then give the least-squares line
# through the sampled outputs, on the drawn C_F.
proc ::kagtac::fit::core {figures c_f vref} {
    need $figures {cycle}
    set count 0
    while {[dict exists $figures interval_[expr {$count + 1}]]} {
        incr count
    }
    if {$count < 2} {
        error "fewer than two intervals"
    }
    set names {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend names interval_$n window_$n v_${n}0
    }
    foreach back {1 2 3} {
        lappend names v_$count$back
    }
    need $figures $names

    set skew 0.0
    set previous {}
    for {set n 1} {$n <= $count} {incr n} {
        set interval [dict get $figures interval_$n]
        set window [dict get $figures window_$n]
        if {$window <= 0} {
            error "window $n did not open"
        }
        if {$previous ne {} && $interval <= $previous} {
            error "interval $n is not longer than the one before"
        }
        set previous $interval
        set skew [expr {$skew + ($window - $interval) / $count}]
    }
    if {$skew < 0} {
        error "windows shorter than their intervals: skew $skew"
    }

    set cycle [dict get $figures cycle]
    set half [expr {$cycle / 2.0}]
    set transfer [expr {5.0 * $cycle}]
    set last v_$count
    set d1 [expr {[dict get $figures ${last}2] - [dict get $figures ${last}3]}]
    set d2 [expr {[dict get $figures ${last}1] - [dict get $figures ${last}2]}]
    set d3 [expr {[dict get $figures ${last}0] - [dict get $figures ${last}1]}]
    set ratio [expr {$d1 != $d2 ? ($d2 - $d3) / ($d1 - $d2) : 0.0}]
    if {$ratio > 0.0 && $ratio < 1.0} {
        set tau [expr {$half / log(1.0 / $ratio)}]
        set leak [expr {($d3 - ($d2 - $d3) * $ratio / (1.0 - $ratio)) / $half}]
    } else {
        # No decay left in the points: the output is taken as settled.
        set tau [expr {$cycle / 10.0}]
        set leak [expr {$d3 / $half}]
    }

    # Least-squares line of the settled charge against the window
    set gain [expr {1.0 - exp(-$transfer / $tau)}]
    set widths {}
    set charges {}
    for {set n 1} {$n <= $count} {incr n} {
        lappend widths [expr {[dict get $figures interval_$n] + $skew}]
        lappend charges [expr {([dict get $figures v_${n}0] - $leak * $transfer) / $gain}]
    }
    set mean_width [expr {[tcl::mathop::+ {*}$widths] / $count}]
    set mean_charge [expr {[tcl::mathop::+ {*}$charges] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach width $widths charge $charges {
        set covariance [expr {$covariance + ($width - $mean_width) * ($charge - $mean_charge)}]
        set variance [expr {$variance + ($width - $mean_width) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {$slope <= 0} {
        error "output does not rise with the interval: slope $slope V/s"
    }
    set current [expr {$slope * $c_f / 2.0}]
    set c_pre [expr {-($mean_charge - $slope * $mean_width) * $c_f / (2.0 * $vref)}]

    set worst 0.0
    foreach width $widths charge $charges {
        set residual [expr {abs($charge - $mean_charge - $slope * ($width - $mean_width))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }

    dict create current $current c_f $c_f c_pre $c_pre skew $skew tau_settle $tau leak $leak \
        residual $worst
}

# DAC weights in LSB from the step of the top-plate difference as each bit
# comes on alone from code 0. Each step is read before and after, less the
# drift before it scaled by drift_ratio (the after-to-before time over the
# prior-to-before time). The dummy unit is taken as equal to bit 0, so the
# weights and the dummy add to the 1024 units that sample the input. The
# attenuation is the top-plate swing of one volt at the input.
proc ::kagtac::fit::dac {figures vref} {
    set names {drift_ratio}
    for {set k 0} {$k < 10} {incr k} {
        lappend names prior_$k before_$k after_$k
    }
    need $figures $names
    set ratio [dict get $figures drift_ratio]
    set steps {}
    set drifts {}
    for {set k 0} {$k < 10} {incr k} {
        set before [dict get $figures before_$k]
        set drift [expr {($before - [dict get $figures prior_$k]) * $ratio}]
        set step [expr {[dict get $figures after_$k] - $before - $drift}]
        if {$step <= 0} {
            error "bit $k does not raise the top-plate difference: $step V"
        }
        lappend steps $step
        lappend drifts $drift
    }
    set total [expr {[tcl::mathop::+ {*}$steps] + [lindex $steps 0]}]
    set weights {}
    foreach step $steps {
        lappend weights [expr {1024.0 * $step / $total}]
    }
    dict create weights $weights attenuation [expr {$total / (2.0 * $vref)}] \
        drift_lsb [expr {[tcl::mathop::+ {*}$drifts] / 10.0 * 1024.0 / $total}]
}

# Comparator offset, referred to the ADC input
# steps holds {difference high} pairs of the staircase in time order. The
# decisions must go from all low to all high exactly once.
proc ::kagtac::fit::comparator {steps attenuation} {
    if {[llength $steps] < 2} {
        error "too few comparator steps"
    }
    set previous {}
    set flips {}
    foreach step $steps {
        if {[llength $step] != 2 || ![string is double -strict [lindex $step 0]] || [lindex $step 1] ni {0 1}} {
            error "garbled comparator step: $step"
        }
        if {$previous ne {} && [lindex $previous 1] != [lindex $step 1]} {
            lappend flips [list $previous $step]
        }
        set previous $step
    }
    if {[lindex $steps 0 1] != 0 || [llength $flips] != 1} {
        error "decisions do not go from low to high once over the staircase"
    }
    lassign [lindex $flips 0] low high
    if {[lindex $high 0] <= [lindex $low 0]} {
        error "staircase does not rise"
    }
    set threshold [expr {([lindex $low 0] + [lindex $high 0]) / 2.0}]
    expr {-$threshold / $attenuation}
}

# Parameter file text in the order the model lists its names
proc ::kagtac::fit::parameter_text {core dac offset comment} {
    set lines [list "# $comment"]
    foreach name {current c_f c_pre skew tau_settle leak} {
        lappend lines "$name [format %.6e [dict get $core $name]]"
    }
    set k 0
    foreach weight [dict get $dac weights] {
        lappend lines "w$k [format %.6f $weight]"
        incr k
    }
    lappend lines "cmp_offset [format %.6e $offset]"
    return [join $lines \n]\n
}

# Largest INL in LSB over a ramp of {interval_s code} pairs, after the
# two-point correction on the codes at 0 and 1.6 ns. Each code's time is the
# centre of the intervals that gave it, and the codes at both ends of the
# ramp are left out because the ramp covers only part of them.
proc ::kagtac::fit::ramp_inl {ramp} {
    set offset {}
    set slope {}
    set times [dict create]
    foreach pair $ramp {
        lassign $pair interval code
        if {![string is double -strict $interval] || ![string is integer -strict $code]} {
            error "garbled ramp point: $pair"
        }
        set ps [expr {$interval * 1e12}]
        if {abs($ps) < 1e-3} {
            set offset $code
        }
        if {abs($ps - 1600.0) < 1e-3} {
            set slope $code
        }
        dict lappend times $code $ps
    }
    if {$offset eq {} || $slope eq {}} {
        error "the ramp has no point at 0 or at 1.6 ns"
    }
    set step [::kagtac::correct::step_ps $offset $slope 1600.0]
    set codes [lsort -integer [dict keys $times]]
    if {[llength $codes] < 3} {
        error "the ramp covers fewer than three codes"
    }
    set pairs {}
    foreach code [lrange $codes 1 end-1] {
        set list [dict get $times $code]
        set centre [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
        lappend pairs [list $centre [::kagtac::correct::time_ps $code $offset $step]]
    }
    expr {[::kagtac::correct::worst_error $pairs] / $step}
}
