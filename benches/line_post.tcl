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

# CLK_REF edges counted as the sequencer counts them, from the first after START
set start_time [lindex [measure::crossings $times $start $level rising] 0]
set edges [measure::crossings_between $times $reference $level rising $start_time]
proc edge {k} {
    global edges
    if {$k > [llength $edges]} {
        error "CLK_REF edge $k never came"
    }
    return [lindex $edges [expr {$k - 1}]]
}

set code_error [expr {[lindex $flag end] > $level ? 1 : 0}]
puts "code_error = $code_error"

# Selected taps from the select lines at the end of the run
lassign [measure::signal $codes 1] code_times
proc selected {codes first count at} {
    global level
    set found {}
    for {set j 0} {$j < $count} {incr j} {
        lassign [measure::signal $codes SEL[expr {$first + $j}]] times values
        if {[measure::value_at $times $values $at] > $level} {
            lappend found $j
        }
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : -1}]
}
set end [lindex $code_times end]
set taps [list [selected $codes 0 20 $end] [selected $codes 20 24 $end] [selected $codes 44 28 $end]]
foreach stage {1 2 3} tap $taps {
    puts "stage${stage}_tap = $tap"
}

# A ring closed on a code that raised code_error, or on a stage with no single selected tap,
# injects at no latched period, so such a sample prints no injection error and fails its row.
set decoded [expr {!$code_error && -1 ni $taps}]
puts "decoded = $decoded"

# Stage-3 codes as the sequencer reads them: the rising code just before edge 11, the falling
# code just before edge 12. The bank's outputs are read with the sequencer's C3 of 0.
proc top_tap {codes at wanted} {
    global level
    set top -1
    for {set j 0} {$j < 28} {incr j} {
        lassign [measure::signal $codes Q$j] times values
        set bit [expr {[measure::value_at $times $values $at] > $level}]
        if {$bit == $wanted} {
            set top $j
        }
    }
    return $top
}
puts "stage3_rise_top = [top_tap $codes [expr {[edge 11] - 5e-9}] 1]"
puts "stage3_fall_top = [top_tap $codes [expr {[edge 12] - 5e-9}] 0]"

# Switched line rail over the stage-3 latch (edge 9 to the falling sample) and over the ring
set ring_start [lindex [measure::crossings $times $ring $level rising] end]
if {$ring_start eq ""} {
    error "RING never rose"
}
set latch_rail [measure::average $times $rail [edge 9] [expr {[edge 11] + $period / 2}]]
set ring_rail [measure::average $times $rail [expr {$ring_start + $period}] [lindex $times end]]
puts "rail_latch_mv = [expr {$latch_rail * 1e3}]"
puts "rail_ring_mv = [expr {$ring_rail * 1e3}]"
puts "rail_shift_uv = [expr {($ring_rail - $latch_rail) * 1e6}]"

# CLK_INJ over an even number of loops from the second edge after ring closure, so the
# rising and falling loop delays weigh equally
set inject [measure::crossings_between $times $clock $level rising $ring_start]
set last [expr {1 + 2 * (([llength $inject] - 2) / 2)}]
if {$decoded} {
    puts "inj_error_ppm = [dict get [measure::period_error $inject $series_hz 1 $last] error_ppm]"
}
puts "inj_periods = [expr {$last - 1}]"

# The same against the square on CLK_REF, whose period the sweeps of the input move: its mean
# period over every rising edge after START
set input [measure::period_error $edges $series_hz 0 [expr {[llength $edges] - 1}]]
set input_hz [expr {1.0 / [dict get $input period_s]}]
puts "input_ppm = [dict get $input error_ppm]"
if {$decoded} {
    puts "inj_vs_input_ppm = [dict get [measure::period_error $inject $input_hz 1 $last] error_ppm]"
}

# rising against falling loop delay, from the ring output's high and low times
set rises [measure::crossings_between $times $out $level rising $ring_start]
set falls [measure::crossings_between $times $out $level falling [lindex $rises 0]]
set high 0.0
set low 0.0
set loops [expr {min([llength $rises], [llength $falls]) - 1}]
for {set i 0} {$i < $loops} {incr i} {
    set high [expr {$high + [lindex $falls $i] - [lindex $rises $i]}]
    set low [expr {$low + [lindex $rises [expr {$i + 1}]] - [lindex $falls $i]}]
}
puts "rise_fall_ppm = [expr {($high - $low) / ($high + $low) * 2e6}]"
