#!/usr/bin/env tclsh
# Figures of the whole-circuit benches: tclsh benches/top_post.tcl top|calibration

source [file join [file dirname [info script]] .. scripts measure.tcl]

set bench [lindex $argv 0]
if {$bench ni {top calibration}} {
    error "usage: top_post.tcl top|calibration"
}

set series_hz [expr {1.0 / (2 * acos(-1) * sqrt(25.3e-3 * 10e-15))}]
set period [expr {1.0 / $series_hz}]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) $bench.dat]]

lassign [measure::signal $data 1] times motional
lassign [measure::signal $data 2] - clock_ref
lassign [measure::signal $data 3] - clock_inj
lassign [measure::signal $data 4] - drive
lassign [measure::signal $data 5] - ready
lassign [measure::signal $data 6] - code_error
lassign [measure::signal $data 7] - start

proc first_edge {times values level edge after} {
    set found [measure::crossings_between $times $values $level $edge $after]
    if {[llength $found] == 0} {
        error "no $edge edge after $after"
    }
    return [lindex $found 0]
}

# the supplies start at time zero, so edges are taken after START only
set start_time [first_edge $times $start $level rising 0]
set decoded [expr {[lindex $code_error end] < $level}]
set figures {decoded ringing_ua ringing_ppm clk_ref_error_ps}

# ringing after the step, cycles 1 to 3
set ringing [measure::envelope $times $motional $series_hz [expr {$start_time + $period}] [expr {$start_time + 4 * $period}]]
set ringing_ua [expr {[dict get $ringing peak] * 1e6}]

# injection, if it started; without it the injection figures stay unprinted and their rows fail
set drive_edges [measure::crossings_between $times $drive $level rising $start_time]
set injected [expr {[llength $drive_edges] > 0}]
set drive_on [expr {$injected ? [lindex $drive_edges 0] : [lindex $times end]}]

# ringing frequency, zero crossings of the motional current over cycles 2 to 8
set zeros [measure::crossings_between $times $motional 0.0 rising [expr {$start_time + 1.5 * $period}] $drive_on]
set crystal [measure::period_error $zeros $series_hz 0 6]
set ringing_ppm [dict get $crystal error_ppm]
set zero_period [dict get $crystal period_s]

# CLK_REF period over its rising edges 3 to 8 against the crystal's zero-crossing period
set reference_edges [measure::crossings_between $times $clock_ref $level rising $start_time]
set reference_period [dict get [measure::period_error $reference_edges $series_hz 2 7] period_s]
set clk_ref_error_ps [expr {($reference_period - $zero_period) * 1e12}]

if {$injected} {
    set falls [measure::crossings_between $times $drive $level falling $drive_on]
    set drive_off [expr {[llength $falls] ? [lindex $falls 0] : [lindex $times end]}]

    # START to injection enable
    set enable_cycles [expr {($drive_on - $start_time) * $series_hz}]

    # CLK_INJ over the injection
    set inject_edges [measure::crossings_between $times $clock_inj $level rising $drive_on $drive_off]
    set drive_cycles [llength $inject_edges]
    set inj_error_ppm [dict get [measure::period_error $inject_edges $series_hz 0 [expr {$drive_cycles - 1}]] error_ppm]
    lappend figures enable_cycles inj_error_ppm drive_cycles
}

# end of injection, in the whole run only
if {$bench eq "top" && $injected} {
    set end [measure::envelope $times $motional $series_hz [expr {$drive_off - 2 * $period}] $drive_off]
    set im_end_ua [expr {[dict get $end peak] * 1e6}]
    set ready_rose [expr {[lindex $ready end] > $level}]
    set function_ok [expr {$ready_rose && $decoded && $drive_cycles == 100
        && abs($inj_error_ppm) < 6000 && $im_end_ua > $ringing_ua}]
    lappend figures im_end_ua function_ok
} elseif {$bench eq "top"} {
    lappend figures function_ok
    set function_ok 0
}

foreach name $figures {
    puts "$name = [set $name]"
}
