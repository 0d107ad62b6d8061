# tcltest cases for the model bench's measurements and the model's equation
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root model fit.tcl]
set cases [file join $root tests cases]

# Core run figures from known parameters, four frames
# The points follow the fitted form exactly: an exponential of tau plus a
# straight drift, sampled 5 cycles after the transfer starts.
proc core_figures {args} {
    set current 100e-6
    set c_f 0.625e-12
    set c_pre 0.3125e-12
    set skew 250e-12
    set tau 30e-9
    set leak 500.0
    set vref 0.4
    set cycle 62.5e-9
    set figures [dict create cycle $cycle]
    foreach n {1 2 3 4} interval {0.2e-9 0.8e-9 1.4e-9 2.0e-9} {
        dict set figures interval_$n $interval
        dict set figures window_$n [expr {$interval + $skew}]
        set final [expr {2 * $current * ($interval + $skew) / $c_f - 2 * $vref * $c_pre / $c_f}]
        foreach back {0 1 2 3} {
            set t [expr {5 * $cycle - $back * $cycle / 2}]
            dict set figures v_$n$back [expr {$final * (1 - exp(-$t / $tau)) + $leak * $t}]
        }
    }
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

proc rounded {values digits} {
    set out {}
    foreach value $values {
        lappend out [format %.${digits}g $value]
    }
    return $out
}

test core-known {the fit returns the parameters that made the points} -body {
    set fit [::kagtac::fit::core [core_figures] 0.625e-12 0.4]
    rounded [lmap name {current c_pre skew tau_settle leak} {dict get $fit $name}] 6
} -result {0.0001 3.125e-13 2.5e-10 3e-08 500}

test core-double-output {twice the output swing reads twice the current} -body {
    set figures [core_figures]
    foreach name [dict keys $figures v_*] {
        dict set figures $name [expr {2 * [dict get $figures $name]}]
    }
    format %.6g [dict get [::kagtac::fit::core $figures 0.625e-12 0.4] current]
} -result 0.0002

test core-swapped-intervals {intervals out of order fail} -body {
    ::kagtac::fit::core [core_figures interval_2 1.4e-9 interval_3 0.8e-9] 0.625e-12 0.4
} -returnCodes error -match glob -result {*not longer*}

# Frame 3 (1.4 ns) sits 1 mV above the line through the others. The
# least-squares line rises by 0.25 mV at the mean interval of 1.1 ns and tilts
# by 1 mV * 0.3 ns / 1.8 ns^2, so it passes 0.3 mV higher at frame 3, which is
# left 0.7 mV off the line.
test core-residual {one frame off the line reads as the residual} -body {
    set figures [core_figures]
    dict set figures v_30 [expr {[dict get $figures v_30] + 1e-3}]
    format %.4g [dict get [::kagtac::fit::core $figures 0.625e-12 0.4] residual]
} -result 0.0007

test core-falling-output {an output that falls with the interval fails} -body {
    set figures [core_figures]
    foreach name [dict keys $figures v_*] {
        dict set figures $name [expr {-[dict get $figures $name]}]
    }
    ::kagtac::fit::core $figures 0.625e-12 0.4
} -returnCodes error -match glob -result {*does not rise*}

test core-window-swapped {a window shorter than its interval fails} -body {
    ::kagtac::fit::core [core_figures window_1 0.1e-9 window_2 0.7e-9 window_3 1.3e-9 window_4 1.9e-9] 0.625e-12 0.4
} -returnCodes error -match glob -result {*skew*}

# Frame 2 up by 1 mV and frame 3 down by 0.5 mV leave them 0.8 and 0.55 mV off
# the line. The mirror image puts the larger one later.
test core-residual-early {the worst residual is found before a smaller one} -body {
    set figures [core_figures]
    dict set figures v_20 [expr {[dict get $figures v_20] + 1e-3}]
    dict set figures v_30 [expr {[dict get $figures v_30] - 0.5e-3}]
    format %.4g [dict get [::kagtac::fit::core $figures 0.625e-12 0.4] residual]
} -result 0.0008

test core-residual-late {the worst residual is found after a smaller one} -body {
    set figures [core_figures]
    dict set figures v_20 [expr {[dict get $figures v_20] - 0.5e-3}]
    dict set figures v_30 [expr {[dict get $figures v_30] + 1e-3}]
    format %.4g [dict get [::kagtac::fit::core $figures 0.625e-12 0.4] residual]
} -result 0.0008

test core-missing {a missing figure fails} -body {
    ::kagtac::fit::core [dict remove [core_figures] v_42] 0.625e-12 0.4
} -returnCodes error -match glob -result {*v_42 is missing*}

test core-garbled {a figure that is not a number fails} -body {
    ::kagtac::fit::core [core_figures v_10 nan] 0.625e-12 0.4
} -returnCodes error -match glob -result {*not a number*}

# Top-plate steps of a binary DAC with an attenuation of 0.9, where the
# difference drifts by drift volts over the 20 ns before each step
proc dac_figures {{drift 0.0} args} {
    set figures [dict create drift_ratio 1.35]
    for {set k 0} {$k < 10} {incr k} {
        set prior [expr {-0.37 + 1e-4 * $k}]
        set before [expr {$prior + $drift}]
        set step [expr {2 * 0.9 * 0.4 * (1 << $k) / 1024.0}]
        dict set figures prior_$k $prior
        dict set figures before_$k $before
        dict set figures after_$k [expr {$before + $step + 1.35 * $drift}]
    }
    foreach {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

test dac-known {a binary array gives binary weights and its attenuation} -body {
    set dac [::kagtac::fit::dac [dac_figures] 0.4]
    list [rounded [dict get $dac weights] 6] [format %.6g [dict get $dac attenuation]]
} -result {{1 2 4 8 16 32 64 128 256 512} 0.9}

# A drift of 0.1 LSB (70.3 uV of top plate) in 20 ns is 0.135 LSB over the step
test dac-drift {a drift before each step leaves the weights binary} -body {
    set lsb [expr {2 * 0.9 * 0.4 / 1024.0}]
    set dac [::kagtac::fit::dac [dac_figures [expr {0.1 * $lsb}]] 0.4]
    list [rounded [dict get $dac weights] 6] [format %.6g [dict get $dac drift_lsb]]
} -result {{1 2 4 8 16 32 64 128 256 512} 0.135}

test dac-heavy-msb {an MSB 1 % heavy reads heavier than 512} -body {
    set figures [dac_figures 0.0]
    dict set figures after_9 [expr {[dict get $figures before_9] + 2 * 0.9 * 0.4 * 512 * 1.01 / 1024.0}]
    set weights [dict get [::kagtac::fit::dac $figures 0.4] weights]
    expr {[lindex $weights 9] > 514 && [lindex $weights 0] < 1}
} -result 1

test dac-sign {a bit that lowers the difference fails} -body {
    set figures [dac_figures]
    dict set figures after_3 [expr {[dict get $figures before_3] - 1e-3}]
    ::kagtac::fit::dac $figures 0.4
} -returnCodes error -match glob -result {*bit 3*}

test dac-missing {a missing step fails} -body {
    ::kagtac::fit::dac [dict remove [dac_figures] after_7] 0.4
} -returnCodes error -match glob -result {*after_7 is missing*}

# Comparator staircase from -1 mV in 0.25 mV steps, threshold at first
proc staircase {threshold} {
    set steps {}
    for {set n 0} {$n < 9} {incr n} {
        set difference [expr {-1e-3 + 0.25e-3 * $n}]
        lappend steps [list $difference [expr {$difference > $threshold}]]
    }
    return $steps
}

test comparator-known {a threshold of +0.4 mV at the top plates is -0.5 mV at the input} -body {
    format %.6g [::kagtac::fit::comparator [staircase 0.4e-3] 0.75]
} -result -0.0005

test comparator-sign {a threshold of -0.4 mV reads the opposite sign} -body {
    format %.6g [::kagtac::fit::comparator [staircase -0.4e-3] 0.75]
} -result 0.0005

test comparator-inverted {decisions that fall over the staircase fail} -body {
    ::kagtac::fit::comparator [lmap step [staircase 0.0] {list [lindex $step 0] [expr {1 - [lindex $step 1]}]}] 1.0
} -returnCodes error -match glob -result {*low to high*}

test comparator-twice {decisions that flip twice fail} -body {
    set steps [staircase 0.0]
    lset steps 1 1 1
    ::kagtac::fit::comparator $steps 1.0
} -returnCodes error -match glob -result {*low to high*}

test comparator-garbled {a garbled step fails} -body {
    set steps [staircase 0.0]
    lset steps 3 {0.1 maybe}
    ::kagtac::fit::comparator $steps 1.0
} -returnCodes error -match glob -result {*garbled*}

# Ramp of an ideal converter, offset 60 and 2.5 ps a code, in 0.5 ps steps.
# Each change moves the codes of an interval range by a code.
proc ramp {args} {
    set points {}
    for {set n 0} {$n <= 4000} {incr n} {
        set ps [expr {$n * 0.5}]
        set code [expr {60 + int(floor($ps / 2.5 + 0.5))}]
        foreach {from to shift} $args {
            if {$ps >= $from && $ps < $to} {
                incr code $shift
            }
        }
        lappend points [list [expr {$ps * 1e-12}] $code]
    }
    return $points
}

test inl-ideal {an ideal converter has no INL} -body {
    format %.6f [::kagtac::fit::ramp_inl [ramp]]
} -result 0.000000

# Code 260 loses 500.0 to 501.0 ps to code 261, which moves both centres by
# 0.75 ps (0.3 LSB). Code 461 going wholly to 460 moves 460's centre by 1.25 ps
# (0.5 LSB).
test inl-small {a small bump reads 0.3 LSB} -body {
    format %.3f [::kagtac::fit::ramp_inl [ramp 500.0 501.25 1]]
} -result 0.300

test inl-worst-late {the larger error is found when it comes last} -body {
    format %.3f [::kagtac::fit::ramp_inl [ramp 500.0 501.25 1 1001.25 1003.75 -1]]
} -result 0.500

test inl-worst-early {the larger error is found when it comes first} -body {
    format %.3f [::kagtac::fit::ramp_inl [ramp 501.25 503.75 -1 1000.0 1001.25 1]]
} -result 0.500

test inl-no-slope-point {a ramp without the 1.6 ns point fails} -body {
    ::kagtac::fit::ramp_inl [lrange [ramp] 0 3000]
} -returnCodes error -match glob -result {*1.6 ns*}

test inl-garbled {a garbled ramp point fails} -body {
    set points [ramp]
    lset points 10 {1e-11 x}
    ::kagtac::fit::ramp_inl $points
} -returnCodes error -match glob -result {*garbled*}

# The model itself in Icarus
set build [file join $root build model_test]
file mkdir $build
set vvp [file join $build frames.vvp]
exec iverilog -g2012 -o $vvp [file join $root rtl kagtac_model.sv] [file join $root rtl sar_logic.sv] \
    [file join $root model frames_tb.sv]

proc model_codes {parameters} {
    global vvp cases
    set log [exec vvp -n $vvp +model_params=$parameters +intervals=[file join $cases model_intervals.txt]]
    regexp -all -inline -line {code \d+} $log
}

# 1 ns with 250 ps of skew gives 0.4 V, which cancels the 0.4 V pedestal, and
# 0 ns gives 0.08 V less 0.4 V, 409.6 LSB below mid-scale.
test model-known {the model's frames give the codes of its equation} -body {
    model_codes [file join $cases model_known.params]
} -result {{code 511} {code 101}}

test model-garbled {a garbled parameter line stops the model} -body {
    model_codes [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*not 'name value'*}

test model-no-file {a missing parameter file stops the model} -body {
    model_codes [file join $cases model_absent.params]
} -returnCodes error -match glob -result {*cannot open*}

cleanupTests
