# kagtac model bench: block runs give the model its parameters, then model and transistors at 1 ns
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]
source [file join $here fit.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# Drawn C_F per side. Its corner spread goes into the fitted current.
set c_f 0.635e-12
set vref 0.4

proc figures {text names} {
    ::kagtac::correct::read_figures $text $names
}

proc main {} {
    global root dir corner c_f vref here
    ::kagtac::run::prepare $root $dir $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set rig [::kagtac::run::read_text [file join $root benches frame_rig.spice]]
    set rig [regsub -all -line {^\s*(\.include|\.lib|\.param vdd=).*$} $rig {}]
    ::kagtac::run::write_text [file join $dir frame_rig.spice] $rig

    # The block decks take the rig's solver options too. Its node shunts alone
    # lengthen the window by about 18 ps at tt, so without them the blocks and
    # the whole converter would differ by several codes.
    set options [regexp -all -inline -line {^\.option.*$} $rig]
    if {[llength $options] == 0} {
        error "no .option line in the frame rig"
    }
    ::kagtac::run::write_text [file join $dir solver.spice] [join $options \n]\n
    file copy -force [file join $root benches idle_pins.spice] [file join $dir idle_pins.spice]

    # Integrator core at four intervals
    set log [::kagtac::run::ngspice $dir [file join $here core.sp] core]
    set names {cycle}
    foreach n {1 2 3 4} {
        lappend names interval_$n open_$n close_$n v${n}0 v${n}1 v${n}2 v${n}3
    }
    set measured [figures $log $names]
    set core [dict create cycle [dict get $measured cycle]]
    foreach n {1 2 3 4} {
        dict set core interval_$n [dict get $measured interval_$n]
        dict set core window_$n [expr {[dict get $measured close_$n] - [dict get $measured open_$n]}]
        foreach back {0 1 2 3} {
            dict set core v_$n$back [dict get $measured v$n$back]
        }
    }
    set integrator [::kagtac::fit::core $core $c_f $vref]

    # DAC weights, then the comparator at the top plates' common mode
    set names {vref_mean top_common drift_ratio}
    for {set k 0} {$k < 10} {incr k} {
        lappend names prior$k before$k after$k
    }
    set adc [figures [::kagtac::run::ngspice $dir [file join $here adc.sp] adc] $names]
    set steps [dict create drift_ratio [dict get $adc drift_ratio]]
    for {set k 0} {$k < 10} {incr k} {
        foreach name {prior before after} {
            dict set steps ${name}_$k [dict get $adc $name$k]
        }
    }
    set dac [::kagtac::fit::dac $steps [dict get $adc vref_mean]]
    ::kagtac::run::write_text [file join $dir comparator_bias.spice] ".param vc=[dict get $adc top_common]\n"

    set log [::kagtac::run::ngspice $dir [file join $here comparator.sp] comparator]
    set steps {}
    foreach {-> difference high} [regexp -all -inline -line {^step_\d+ = (\S+) (\S+)$} $log] {
        lappend steps [list $difference [expr {int($high)}]]
    }
    if {[llength $steps] != 33} {
        error "comparator run printed [llength $steps] of 33 steps"
    }
    set offset [::kagtac::fit::comparator $steps [dict get $dac attenuation]]

    set parameters [file join $dir model.params]
    ::kagtac::run::write_text $parameters [::kagtac::fit::parameter_text $integrator $dac $offset \
        "kagtac model parameters at $corner from the model bench's block runs (core, adc, comparator)"]

    # Model: 1 ns, then a ramp from 0 to 2 ns in 1 ps steps
    set intervals [list 1e-9]
    for {set ps 0} {$ps <= 2000} {incr ps} {
        lappend intervals [format %.4e [expr {$ps * 1e-12}]]
    }
    ::kagtac::run::write_text [file join $dir intervals.txt] [join $intervals \n]\n
    set vvp [file join $dir model.vvp]
    exec iverilog -g2012 -o $vvp [file join $root rtl kagtac_model.sv] [file join $root rtl sar_logic.sv] \
        [file join $here frames_tb.sv] 2>@ stderr
    set model_log [exec vvp -n $vvp +model_params=$parameters +intervals=[file join $dir intervals.txt]]
    ::kagtac::run::write_text [file join $dir model.log] $model_log
    set ramp {}
    set samples {}
    foreach {-> frame interval code sample} [regexp -all -inline -line {^frame (\d+) interval (\S+) code (\d+) sample (\S+)$} $model_log] {
        lappend ramp [list $interval $code]
        lappend samples $sample
    }
    if {[llength $ramp] != [llength $intervals]} {
        error "model gave [llength $ramp] of [llength $intervals] codes"
    }
    set model_code [lindex $ramp 0 1]
    set inl [::kagtac::fit::ramp_inl [lrange $ramp 1 end]]

    # Transistors: the whole converter for the same 1 ns frame
    set frame [figures [::kagtac::run::ngspice $dir [file join $here frame.sp] frame] {code valid_level sample_lsb}]
    if {[dict get $frame valid_level] < [expr {$::env(SIGNOFF_VDD) / 2.0}]} {
        error "the transistor frame gave no valid code"
    }
    set transistor_code [expr {int([dict get $frame code])}]

    puts "current_ua = [format %.4f [expr {[dict get $integrator current] * 1e6}]]"
    puts "c_pre_ff = [format %.2f [expr {[dict get $integrator c_pre] * 1e15}]]"
    puts "skew_ps = [format %.2f [expr {[dict get $integrator skew] * 1e12}]]"
    puts "tau_settle_ns = [format %.3f [expr {[dict get $integrator tau_settle] * 1e9}]]"
    puts "leak_mv_per_us = [format %.4f [expr {[dict get $integrator leak] * 1e-3}]]"
    puts "cmp_offset_mv = [format %.4f [expr {$offset * 1e3}]]"
    puts "line_residual_lsb = [format %.3f [expr {[dict get $integrator residual] / (2.0 * $vref / 1024.0)}]]"
    puts "dac_drift_lsb = [format %.4f [dict get $dac drift_lsb]]"
    puts "model_code_1ns = $model_code"
    puts "model_sample_1ns_lsb = [format %.2f [expr {512.0 * (1.0 + [lindex $samples 0] / $vref)}]]"
    puts "transistor_code_1ns = $transistor_code"
    puts "transistor_sample_1ns_lsb = [format %.2f [dict get $frame sample_lsb]]"
    puts "code_1ns_error_lsb = [expr {abs($model_code - $transistor_code)}]"
    puts "inl_lsb = [format %.3f $inl]"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
