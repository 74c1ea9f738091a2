#!/usr/bin/env tclsh
# CLK_REF periods after the hold release against the crystal's own: tclsh benches/tia_step_post.tcl

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [measure::series_hz]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) tia_step.dat]]

lassign [measure::signal $data 1] times motional
lassign [measure::signal $data 2] - clock_ref
lassign [measure::signal $data 4] - active

set hold [measure::hold_edges $times $clock_ref $active $level]
set release [dict get $hold release]
lassign [dict get $hold span] first last

# every period in ps against the crystal, rising from edge k, falling from edge k.5
set rising {}
foreach error [measure::latched_errors $times $motional [dict get $hold rises] rising] {
    lappend rising [expr {$error * 1e12}]
    puts [format "clk_ref_rise_%d_ps = %.2f" [llength $rising] [lindex $rising end]]
}
set falling {}
foreach error [measure::latched_errors $times $motional [dict get $hold falls] falling] {
    lappend falling [expr {$error * 1e12}]
    puts [format "clk_ref_fall_%d_ps = %.2f" [llength $falling] [lindex $falling end]]
}

# the periods each stage latches on
foreach {stage error} [measure::stage_periods $rising $falling] {
    puts [format "clk_ref_%s_ps = %.2f" $stage $error]
}

set shortest [measure::shortest_pulse $times $clock_ref $level $release $last]
puts [format "clk_ref_min_pulse_ns = %.2f" [expr {$shortest * 1e9}]]

# ringing against series resonance, zero crossings over the twelve edges
set zeros [measure::crossings_between $times $motional 0.0 rising $first $last]
set ringing [measure::period_error $zeros $series_hz 0 [expr {[llength $zeros] - 1}]]
puts [format "ringing_pull_ppm = %.1f" [dict get $ringing error_ppm]]
