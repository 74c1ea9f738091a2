#!/usr/bin/env tclsh
# Figures of the line bench from line.dat in the run folder

source [file join [file dirname [info script]] .. scripts measure.tcl]

set series_hz [expr {1.0 / (2 * acos(-1) * sqrt(25.3e-3 * 10e-15))}]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) line.dat]]

# ring start
lassign [measure::signal $data 3] times ring
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set starts [measure::crossings $times $ring $level rising]
if {[llength $starts] == 0} {
    error "RING never rose"
}
# the last rise, since RING may glitch while the supplies start
set ring_start [lindex $starts end]

# CLK_INJ period over the first ten loops after the second
lassign [measure::signal $data 1] times clock
set edges [measure::crossings_between $times $clock $level rising $ring_start]
set result [measure::period_error $edges $series_hz 2 10]
puts "inj_error_ppm = [dict get $result error_ppm]"

# rising against falling loop delay, from the ring output's high and low times
lassign [measure::signal $data 2] times out
set rises [measure::crossings_between $times $out $level rising $ring_start]
set falls [measure::crossings_between $times $out $level falling [lindex $rises 0]]
set high 0.0
set low 0.0
for {set i 1} {$i <= 4} {incr i} {
    set high [expr {$high + [lindex $falls $i] - [lindex $rises $i]}]
    set low [expr {$low + [lindex $rises [expr {$i + 1}]] - [lindex $falls $i]}]
}
puts "rise_fall_ppm = [expr {($high - $low) / ($high + $low) * 2e6}]"

# decode flag
lassign [measure::signal $data 4] times flag
puts "code_error = [expr {[lindex $flag end] > $level ? 1 : 0}]"
