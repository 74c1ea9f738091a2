#!/usr/bin/env tclsh
# Figures of the whole-circuit bench from top.dat in the run folder

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [expr {1.0 / (2 * acos(-1) * sqrt(25.3e-3 * 10e-15))}]
set period [expr {1.0 / $series_hz}]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) top.dat]]

lassign [measure::signal $data 1] times motional
lassign [measure::signal $data 2] - clock_ref
lassign [measure::signal $data 3] - clock_inj
lassign [measure::signal $data 4] - drive
lassign [measure::signal $data 5] - ready
lassign [measure::signal $data 6] - code_error
lassign [measure::signal $data 7] - start

proc first_edge {times values level edge {after 0}} {
    foreach time [measure::crossings $times $values $level $edge] {
        if {$time > $after} {
            return $time
        }
    }
    error "no $edge edge after $after"
}

set start_time [first_edge $times $start $level rising]
set drive_on [first_edge $times $drive $level rising $start_time]
set drive_off [first_edge $times $drive $level falling $drive_on]

# START to injection enable
set enable_cycles [expr {($drive_on - $start_time) * $series_hz}]

# CLK_INJ over the injection
set inject_edges {}
foreach edge [measure::crossings $times $clock_inj $level rising] {
    if {$edge > $drive_on && $edge < $drive_off} {
        lappend inject_edges $edge
    }
}
set drive_cycles [llength $inject_edges]
set injection [measure::period_error $inject_edges $series_hz 0 [expr {[llength $inject_edges] - 1}]]
set inj_error_ppm [dict get $injection error_ppm]

# ringing after the step, cycles 1 to 3
set ringing [measure::envelope $times $motional $series_hz [expr {$start_time + $period}] [expr {$start_time + 4 * $period}]]
set ringing_ua [expr {[dict get $ringing peak] * 1e6}]

# ringing frequency against series resonance, zero crossings of the motional current over cycles 2 to 8
set zeros {}
foreach edge [measure::crossings $times $motional 0.0 rising] {
    if {$edge > $start_time + 1.5 * $period && $edge < $drive_on} {
        lappend zeros $edge
    }
}
set ringing_ppm [dict get [measure::period_error $zeros $series_hz 0 6] error_ppm]

# CLK_REF period over its rising edges 3 to 8 against the crystal's zero-crossing period
set reference_edges {}
foreach edge [measure::crossings $times $clock_ref $level rising] {
    if {$edge > $start_time} {
        lappend reference_edges $edge
    }
}
set reference_period [dict get [measure::period_error $reference_edges $series_hz 2 7] period_s]
set zero_period [dict get [measure::period_error $zeros $series_hz 0 6] period_s]
set clk_ref_error_ps [expr {($reference_period - $zero_period) * 1e12}]
set first_clk_ref_ns [expr {([lindex $reference_edges 0] - $start_time) * 1e9}]

# motional current at the end of injection, last two cycles
set end [measure::envelope $times $motional $series_hz [expr {$drive_off - 2 * $period}] $drive_off]
set im_end_ua [expr {[dict get $end peak] * 1e6}]

# main function
set ready_rose [expr {[lindex $ready end] > $level}]
set decoded [expr {[lindex $code_error end] < $level}]
set function_ok [expr {$ready_rose && $decoded && $drive_cycles == 100
    && abs($inj_error_ppm) < 6000 && $im_end_ua > $ringing_ua}]

foreach name {inj_error_ppm enable_cycles im_end_ua function_ok ringing_ua ringing_ppm
        clk_ref_error_ps first_clk_ref_ns drive_cycles} {
    puts "$name = [set $name]"
}
