#!/usr/bin/env tclsh
# Model start-up with a fresh TIA jitter: tclsh tests/startup_check.tcl PARAMETERS CORNER LINE_ERROR_PPM

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts measure.tcl]
source [file join $root model model.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tests/startup_check.tcl PARAMETERS CORNER LINE_ERROR_PPM"
    exit 2
}
lassign $argv parameter_file corner line_error

# tia_noise on this tree's netlists
set out [file join build signoff startup-check-$corner]
# signoff sim exits non-zero when a row is missed; the jitter figure is read all the same
# and a run that printed none fails below
catch {exec signoff sim signoff/period-latch.toml tia_noise --corner $corner --out $out >@ stdout 2>@ stderr}
set jitter {}
set channel [open [file join $out spec tia_noise $corner run.log]]
foreach line [split [read $channel] \n] {
    regexp {^\s*jitter_ps\s*=\s*(\S+)\s*$} $line -> jitter
}
close $channel
set jitter [measure::number $jitter "jitter_ps"]

# widened pair, three sigma of the latched period (two edges) about the line's error
set sigma [expr {sqrt(2.0) * $jitter * 1e-12 * [measure::series_hz] * 1e6}]
set errors [list [expr {$line_error - 3 * $sigma}] [expr {$line_error + 3 * $sigma}]]

# recorded parameters with this jitter, each run within 3000 cycles
set model::image [file join $root $out period_latch_model.vvp]
model::build
set parameters [concat [model::read_parameters $parameter_file] +tia_jitter=[expr {$jitter * 1e-12}]]
set worst 0
foreach error $errors {
    set cycles [dict get [model::run {*}$parameters +noiseless=1 +force_error_ppm=$error] startup_cycles]
    puts [format "startup_cycles at %.0f ppm = %s" $error $cycles]
    if {$cycles < 0 || $cycles > 3000} {
        set worst -1
    } elseif {$worst >= 0} {
        set worst [expr {max($worst, $cycles)}]
    }
}
if {$worst < 0} {
    puts "startup_cycles over 3000"
    exit 1
}
puts "startup_cycles = $worst"
