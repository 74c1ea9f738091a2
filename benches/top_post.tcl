#!/usr/bin/env tclsh
# Figures of the whole-circuit benches: tclsh benches/top_post.tcl top|calibration

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [measure::series_hz]
set period [expr {1.0 / $series_hz}]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set bench [lindex $argv 0]
if {$bench ni {top calibration}} {
    error "usage: top_post.tcl top|calibration"
}
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) $bench.dat]]

lassign [measure::signal $data 1] times motional
lassign [measure::signal $data xdut.clk_ref] - clock_ref
lassign [measure::signal $data xdut.clk_inj] - clock_inj
lassign [measure::signal $data xdut.drv_en] - drive
lassign [measure::signal $data READY] - ready
lassign [measure::signal $data xdut.code_error] - code_error
lassign [measure::signal $data START] - start
lassign [measure::signal $data xdut.vdd_line] - rail
lassign [measure::signal $data XI] - xi
lassign [measure::signal $data XO] - xo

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
puts "decoded = $decoded"
puts "xi_at_start_mv = [expr {[measure::value_at $times $xi $start_time] * 1e3}]"
puts "xo_at_start_mv = [expr {[measure::value_at $times $xo $start_time] * 1e3}]"

# ringing after the step, cycles 1 to 3
set ringing [measure::envelope $times $motional $series_hz [expr {$start_time + $period}] [expr {$start_time + 4 * $period}]]
set ringing_ua [expr {[dict get $ringing peak] * 1e6}]
puts "ringing_ua = $ringing_ua"

# injection, if it started; without it the injection figures stay unprinted and their rows fail
set drive_edges [measure::crossings_between $times $drive $level rising $start_time]
set injected [expr {[llength $drive_edges] > 0}]
set drive_on [expr {$injected ? [lindex $drive_edges 0] : [lindex $times end]}]

# ringing frequency, zero crossings of the motional current over cycles 2 to 8
set zeros [measure::crossings_between $times $motional 0.0 rising [expr {$start_time + 1.5 * $period}] $drive_on]
puts "ringing_ppm = [dict get [measure::period_error $zeros $series_hz 0 6] error_ppm]"

# The CLK_REF periods that stage 3 latches: rising edges 9 to 10, counted from the first after
# START as the sequencer counts them, and the falling edges that follow them
set rises [measure::crossings_between $times $clock_ref $level rising $start_time]
if {[llength $rises] < 11} {
    error "only [llength $rises] CLK_REF rising edges after START"
}
set rise_pair [lrange $rises 8 9]
set fall_pair {}
foreach edge [lrange $rises 9 10] {
    lappend fall_pair [first_edge $times $clock_ref $level falling $edge]
}
set latched_rise [expr {[lindex $rise_pair 1] - [lindex $rise_pair 0]}]
set latched_fall [expr {[lindex $fall_pair 1] - [lindex $fall_pair 0]}]
set crystal_rise [lindex [measure::paired_periods $times $motional $rise_pair rising] 0]
set crystal_fall [lindex [measure::paired_periods $times $motional $fall_pair falling] 0]
puts "clk_ref_stage3_rise_ps = [expr {($latched_rise - $crystal_rise) * 1e12}]"
puts "clk_ref_stage3_fall_ps = [expr {($latched_fall - $crystal_fall) * 1e12}]"

set latch_rail [measure::average $times $rail [lindex $rise_pair 0] [lindex $fall_pair 1]]
puts "rail_latch_mv = [expr {$latch_rail * 1e3}]"

if {!$injected} {
    if {$bench eq "top"} {
        puts "function_ok = 0"
    }
    exit 0
}

set falls [measure::crossings_between $times $drive $level falling $drive_on]
set drive_off [expr {[llength $falls] ? [lindex $falls 0] : [lindex $times end]}]
puts "enable_cycles = [expr {($drive_on - $start_time) * $series_hz}]"

# CLK_INJ over the whole injection
set inject_edges [measure::crossings_between $times $clock_inj $level rising $drive_on $drive_off]
set drive_cycles [llength $inject_edges]
set inj_error_ppm [dict get [measure::period_error $inject_edges $series_hz 0 [expr {$drive_cycles - 1}]] error_ppm]
puts "inj_error_ppm = $inj_error_ppm"
puts "drive_cycles = $drive_cycles"

# CLK_INJ over ten cycles against the loop delay that stage 3 latched (the mean of its two
# periods), and the line's rail over the same cycles against the latch: cycles 13 to 23 in the
# whole run, 2 to 12 in the calibration run, which stops after about 13 cycles
set first [expr {$bench eq "top" ? 13 : 2}]
if {$drive_cycles > $first + 10} {
    set last [expr {$first + 10}]
    set ring_period [expr {([lindex $inject_edges $last] - [lindex $inject_edges $first]) / 10.0}]
    puts "inj_vs_latched_ps = [expr {($ring_period - ($latched_rise + $latched_fall) / 2.0) * 1e12}]"
    set inject_rail [measure::average $times $rail [lindex $inject_edges $first] [lindex $inject_edges $last]]
    puts "rail_inject_mv = [expr {$inject_rail * 1e3}]"
    puts "rail_shift_uv = [expr {($inject_rail - $latch_rail) * 1e6}]"
}

if {$bench eq "calibration"} {
    exit 0
}

# end of injection
set end [measure::envelope $times $motional $series_hz [expr {$drive_off - 2 * $period}] $drive_off]
set im_end_ua [expr {[dict get $end peak] * 1e6}]
set ready_rose [expr {[lindex $ready end] > $level}]
set function_ok [expr {$ready_rose && $decoded && $drive_cycles == 100
    && abs($inj_error_ppm) < 6000 && $im_end_ua > $ringing_ua}]
puts "im_end_ua = $im_end_ua"
puts "function_ok = $function_ok"
