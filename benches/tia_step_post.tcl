#!/usr/bin/env tclsh
# CLK_REF periods after the hold release against the crystal's own: tclsh benches/tia_step_post.tcl

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [measure::series_hz]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) tia_step.dat]]

lassign [measure::signal $data 1] times motional
lassign [measure::signal $data 2] - clock_ref
lassign [measure::signal $data 4] - active

# Rising edge 1 is the first after the release. Falling edge k.5 is the first
# after rising edge k.
set release [lindex [measure::crossings $times $active $level rising] 0]
set rises [lrange [measure::crossings_between $times $clock_ref $level rising $release] 0 11]
if {[llength $rises] < 12} {
    error "only [llength $rises] CLK_REF rising edges after the release"
}
set falls {}
foreach edge $rises {
    lappend falls [lindex [measure::crossings_between $times $clock_ref $level falling $edge] 0]
}
set falls [lrange $falls 0 10]
if {[lsearch $falls {}] >= 0} {
    error "a CLK_REF falling edge is missing"
}

set rise_zero [measure::paired_periods $times $motional $rises rising]
set fall_zero [measure::paired_periods $times $motional $falls falling]

# every period in ps against the crystal, rising from edge k, falling from edge k.5
for {set k 1} {$k <= 11} {incr k} {
    set period [expr {[lindex $rises $k] - [lindex $rises [expr {$k - 1}]]}]
    set error [expr {($period - [lindex $rise_zero [expr {$k - 1}]]) * 1e12}]
    set rise_error($k) $error
    puts [format "clk_ref_rise_%d_ps = %.2f" $k $error]
}
for {set k 1} {$k <= 10} {incr k} {
    set period [expr {[lindex $falls $k] - [lindex $falls [expr {$k - 1}]]}]
    set error [expr {($period - [lindex $fall_zero [expr {$k - 1}]]) * 1e12}]
    set fall_error($k) $error
    puts [format "clk_ref_fall_%d_ps = %.2f" $k $error]
}

# the periods each stage latches on
puts [format "clk_ref_stage1_ps = %.2f" $rise_error(5)]
puts [format "clk_ref_stage2_ps = %.2f" $rise_error(7)]
puts [format "clk_ref_stage3_rise_ps = %.2f" $rise_error(9)]
puts [format "clk_ref_stage3_fall_ps = %.2f" $fall_error(10)]

# shortest high or low time after the release, which shows any runt pulse
set edges [lsort -real [concat [measure::crossings_between $times $clock_ref $level rising $release [lindex $rises end]] \
    [measure::crossings_between $times $clock_ref $level falling $release [lindex $rises end]]]]
set shortest inf
foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
    set shortest [expr {min($shortest, $b - $a)}]
}
puts [format "clk_ref_min_pulse_ns = %.2f" [expr {$shortest * 1e9}]]

# ringing against series resonance, zero crossings over the twelve edges
set zeros [measure::crossings_between $times $motional 0.0 rising [lindex $rises 0] [lindex $rises end]]
set ringing [measure::period_error $zeros $series_hz 0 [expr {[llength $zeros] - 1}]]
puts [format "ringing_pull_ppm = %.1f" [dict get $ringing error_ppm]]
