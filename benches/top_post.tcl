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

# The supplies start at time zero, so edges are taken after START only.
set start_time [measure::first_edge $times $start $level rising 0]
set decoded [expr {[lindex $code_error end] < $level}]
puts "decoded = $decoded"
puts "xi_at_start_mv = [expr {[measure::value_at $times $xi $start_time] * 1e3}]"
puts "xo_at_start_mv = [expr {[measure::value_at $times $xo $start_time] * 1e3}]"

# ringing after the step, cycles 1 to 3
set ringing [measure::envelope $times $motional $series_hz [expr {$start_time + $period}] [expr {$start_time + 4 * $period}]]
set ringing_ua [expr {[dict get $ringing peak] * 1e6}]
puts "ringing_ua = $ringing_ua"

# Without injection the injection figures stay unprinted, so their rows fail.
set drive [measure::drive_window $times $drive $level $start_time]
set injected [dict get $drive injected]
set drive_on [dict get $drive on]
set drive_off [dict get $drive off]

set zeros [measure::ringing_zeros $times $motional $start_time $period $drive_on]
puts "ringing_ppm = [dict get [measure::period_error $zeros $series_hz 0 6] error_ppm]"

# stage-3 periods against the crystal's
set stage3 [measure::stage3_pairs $times $clock_ref $level $start_time]
set rise_pair [dict get $stage3 rise]
set fall_pair [dict get $stage3 fall]
set latched_rise [expr {[lindex $rise_pair 1] - [lindex $rise_pair 0]}]
set latched_fall [expr {[lindex $fall_pair 1] - [lindex $fall_pair 0]}]
set rise_error [lindex [measure::latched_errors $times $motional $rise_pair rising] 0]
set fall_error [lindex [measure::latched_errors $times $motional $fall_pair falling] 0]
puts "clk_ref_stage3_rise_ps = [expr {$rise_error * 1e12}]"
puts "clk_ref_stage3_fall_ps = [expr {$fall_error * 1e12}]"

set latch_rail [measure::average $times $rail {*}[dict get $stage3 window]]
puts "rail_latch_mv = [expr {$latch_rail * 1e3}]"

# stage-3 margin from the tap windows around the sample clocks
if {[measure::print_stage3_margin $env(SIGNOFF_DIR) $level] ne {}} {
    puts "stage3_margin: no tap windows in the run folder"
}

if {!$injected} {
    if {$bench eq "top"} {
        puts "function_ok = 0"
    }
    exit 0
}

puts "enable_cycles = [expr {($drive_on - $start_time) * $series_hz}]"

# CLK_INJ over the whole injection
set inject_edges [measure::crossings_between $times $clock_inj $level rising $drive_on $drive_off]
set drive_cycles [llength $inject_edges]
set inj_error_ppm [dict get [measure::period_error $inject_edges $series_hz 0 [expr {$drive_cycles - 1}]] error_ppm]
puts "inj_error_ppm = $inj_error_ppm"
puts "drive_cycles = $drive_cycles"

# ten CLK_INJ cycles against the mean of the two latched periods, and the rail against the latch
lassign [measure::inject_cycles $bench] - last
if {$drive_cycles > $last} {
    lassign [measure::inject_window $bench $inject_edges] from to
    set ring_period [expr {($to - $from) / 10.0}]
    puts "inj_vs_latched_ps = [expr {($ring_period - ($latched_rise + $latched_fall) / 2.0) * 1e12}]"
    set inject_rail [measure::average $times $rail $from $to]
    puts "rail_inject_mv = [expr {$inject_rail * 1e3}]"
    puts "rail_shift_uv = [expr {($inject_rail - $latch_rail) * 1e6}]"
}

if {$bench eq "calibration"} {
    exit 0
}

# end of injection
set drive_off [measure::injection_end $times $drive $ready $level $drive_on]
set end [measure::envelope $times $motional $series_hz [expr {$drive_off - 2 * $period}] $drive_off]
set im_end_ua [expr {[dict get $end peak] * 1e6}]
set ready_rose [expr {[lindex $ready end] > $level}]
set function_ok [expr {$ready_rose && $decoded && $drive_cycles == 100
    && abs($inj_error_ppm) < 6000 && $im_end_ua > $ringing_ua}]
puts "im_end_ua = $im_end_ua"
puts "function_ok = $function_ok"
