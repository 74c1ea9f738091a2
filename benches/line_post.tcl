#!/usr/bin/env tclsh
# Figures of the line bench from line.dat and codes.dat in the run folder

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [measure::series_hz]
set period [expr {1.0 / $series_hz}]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) line.dat]]
set codes [measure::read_wrdata [file join $env(SIGNOFF_DIR) codes.dat]]

lassign [measure::signal $data CLK_INJ] times clock
lassign [measure::signal $data OUT] - out
lassign [measure::signal $data RING] - ring
lassign [measure::signal $data CODE_ERROR] - flag
lassign [measure::signal $data CLK_REF] - reference
lassign [measure::signal $data VDD_LINE] - rail
lassign [measure::signal $data START] - start
lassign [measure::signal $data DRV_EN] - drive

# CLK_REF edges counted as the sequencer counts them, from the first after START
set start_time [measure::first_edge $times $start $level rising]
set edges [measure::crossings_between $times $reference $level rising $start_time]

set code_error [expr {[lindex $flag end] > $level ? 1 : 0}]
puts "code_error = $code_error"

# selected taps from the select lines at the end of the run
lassign [measure::signal $codes 1] code_times
set end [lindex $code_times end]
set taps {}
foreach {first count} {0 20 20 24 44 32} {
    lappend taps [measure::selected_tap $codes $first $count $end $level]
}
foreach stage {1 2 3} tap $taps {
    puts "stage${stage}_tap = $tap"
}

# A ring closed on a code that raised code_error, or on a stage with no single selected tap,
# injects at no latched period, so such a sample prints no injection error and fails its row.
set decoded [expr {!$code_error && -1 ni $taps}]
puts "decoded = $decoded"

# stage-3 codes as the sequencer reads them, with its C3 of 0
lassign [measure::line_code_times $edges] rise_at fall_at
puts "stage3_rise_top = [measure::top_tap $codes $rise_at 1 $level]"
puts "stage3_fall_top = [measure::top_tap $codes $fall_at 0 $level]"

# stage-3 margin from the tap windows around the sample clocks
if {[measure::print_stage3_margin $env(SIGNOFF_DIR) $level] ne {}} {
    puts "stage3_margin: no tap windows in the run folder"
}

# switched line rail over the stage-3 latch and over the ring
set ring_start [measure::last_edge $times $ring $level rising]
set windows [measure::line_rail_windows $edges $ring_start [lindex $times end] $period]
set latch_rail [measure::average $times $rail {*}[dict get $windows latch]]
set ring_rail [measure::average $times $rail {*}[dict get $windows ring]]
puts "rail_latch_mv = [expr {$latch_rail * 1e3}]"
puts "rail_ring_mv = [expr {$ring_rail * 1e3}]"
puts "rail_shift_uv = [expr {($ring_rail - $latch_rail) * 1e6}]"

# The same against the square on CLK_REF, whose period the sweeps of the input move: its mean
# period over every rising edge after START
set input [measure::period_error $edges $series_hz 0 [expr {[llength $edges] - 1}]]
set input_hz [expr {1.0 / [dict get $input period_s]}]
puts "input_ppm = [dict get $input error_ppm]"

# A sample that did not decode leaves the ring without a stage-3 leg, so it prints none of the
# ring's figures.
if {!$decoded} {
    exit 0
}

# START to the first drive edge, in crystal cycles
set enable [measure::first_edge $times $drive $level rising $start_time]
puts "enable_cycles = [expr {($enable - $start_time) * $series_hz}]"

# CLK_INJ over whole loops after ring closure
set inject [measure::crossings_between $times $clock $level rising $ring_start]
lassign [measure::even_loops $inject] first last
puts "inj_error_ppm = [dict get [measure::period_error $inject $series_hz $first $last] error_ppm]"
puts "inj_periods = [expr {$last - $first}]"
puts "inj_vs_input_ppm = [dict get [measure::period_error $inject $input_hz $first $last] error_ppm]"

# rising against falling loop delay, from the ring output's high and low times
lassign [measure::high_low $times $out $level $ring_start] high low
puts "rise_fall_ppm = [expr {($high - $low) / ($high + $low) * 2e6}]"
