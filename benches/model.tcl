#!/usr/bin/env tclsh
# Model bench: the block benches at signoff's corner, then the real-number model

source [file join [file dirname [info script]] .. scripts measure.tcl]

set root [pwd]
set work $env(SIGNOFF_DIR)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# Deck assembly

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc subckt_names {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Includes are inlined, as signoff does with a deck, so that the cells it supplies can be
# taken out of the levels above them.
proc inline {path} {
    set lines {}
    foreach line [split [string map [list {$ROOT} $::root] [read_text $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            lappend lines [inline [string trim $included {"'}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc without_subckts {text names} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {!$skipping && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $names} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [regexp -nocase {^\s*\.ends\M} $line]} {
            set skipping 0
        }
    }
    return [join $kept \n]
}

# Bench runs

proc figures_of {path} {
    set found [dict create]
    if {![file isfile $path]} {
        return $found
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [measure::is_number $value]} {
            dict set found $name [scan $value %g]
        }
    }
    return $found
}

# One bench deck in its own folder, with signoff's header and netlist, started in the
# background so that the block benches of a corner run side by side. They run at a lower
# priority, so that the calibration runs beside them in CI keep a core each: those are the
# longest runs of the sign-off, and they set its length.
proc start_bench {name deck} {
    global env work stdcells started
    set folder [file join $work $name]
    file mkdir $folder
    file delete -force [file join $folder status]

    set cells [read_text $env(SIGNOFF_NETLIST)]
    set body [inline $deck]
    set title [lindex [split $body \n] 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    set body [without_subckts $body [subckt_names $cells]]
    set parts [list $title [read_text $env(SIGNOFF_HEADER)] ".include $env(SIGNOFF_NETLIST)"]
    if {[regexp -nocase {\msg13g2_[a-z0-9_]+} $body] && ![regexp -nocase {\.subckt\s+sg13g2_} $cells]} {
        lappend parts ".include $stdcells"
    }
    lappend parts $body
    write_text [file join $folder run.sp] [join $parts \n]\n

    dict set started $name [clock milliseconds]
    lappend ::running {*}[exec sh -c "cd '$folder' && nice -n 10 ngspice -b run.sp > run.log 2>&1; echo \$? > status.part && mv status.part status" &]
}

# On any failure the benches still running are stopped with the bench
proc stop_benches {} {
    foreach pid $::running {
        catch {exec pkill -P $pid}
        catch {exec kill $pid}
    }
}

# Waits for a bench started above; a failed run, an ngspice error or a missing figure stops
# the whole bench.
proc finish_bench {name wanted {post {}}} {
    global work started
    set folder [file join $work $name]
    while {![file isfile [file join $folder status]]} {
        after 2000
    }
    set code [string trim [read_text [file join $folder status]]]
    set log [read_text [file join $folder run.log]]
    if {$code ne "0"} {
        error "$name: ngspice exited with $code, see [file join $folder run.log]"
    }
    foreach pattern {{(?n)^Error} {simulation\(s\) aborted} {Timestep too small} {(?n)^\s*Error:}} {
        if {[regexp $pattern $log]} {
            error "$name: ngspice reported an error, see [file join $folder run.log]"
        }
    }
    if {$post ne {}} {
        if {[catch {exec env SIGNOFF_DIR=$folder tclsh {*}$post > [file join $folder post.log] 2>@1} message]} {
            error "$name: post script failed: $message"
        }
    }
    set found [dict merge [figures_of [file join $folder run.log]] [figures_of [file join $folder post.log]]]
    foreach figure $wanted {
        if {![dict exists $found $figure]} {
            error "$name: no figure $figure in its log"
        }
    }
    puts [format "bench_%s_seconds = %.1f" $name [expr {([clock milliseconds] - [dict get $started $name]) / 1e3}]]
    return $found
}

# TIA edge delay: CLK_REF rising edges 4 to 12 after the hold release, each against the last
# zero crossing of the motional current before it. The delay is taken modulo half a period,
# so the sign the bench gives the motional current does not enter it.
proc tia_delay {folder} {
    set data [measure::read_wrdata [file join $folder tia_step.dat]]
    lassign [measure::signal $data 1] times motional
    lassign [measure::signal $data 2] - clock_ref
    lassign [measure::signal $data 4] - active
    set hold [measure::hold_edges $times $clock_ref $active [expr {$::env(SIGNOFF_VDD) / 2.0}]]
    set zeros [measure::crossings $times $motional 0.0 rising]
    set sum 0.0
    set edges [lrange [dict get $hold rises] 3 end]
    foreach edge $edges {
        set before [lindex [lmap zero $zeros {expr {$zero < $edge ? $zero : [continue]}}] end]
        if {$before eq {}} {
            error "tia_step: no zero crossing before the CLK_REF edge at $edge"
        }
        set sum [expr {$sum + fmod($edge - $before, 0.5 / [measure::series_hz])}]
    }
    return [expr {$sum / [llength $edges]}]
}

# Block benches, all started at once, the two longest first

set started [dict create]
set running {}
start_bench line benches/line.sp
start_bench pierce benches/pierce.sp
start_bench tia_noise benches/tia_noise.sp
start_bench chain benches/delay_chain.sp
start_bench tia_step benches/tia_step.sp
start_bench driver benches/driver.sp

if {[catch {
    set tia [finish_bench tia_noise {jitter_ps vm_v idd_ma}]
    set chain [finish_bench chain {d1_rise_ns d1_fall_ns d2_rise_ps d2_fall_ps d3_rise_ps d3_fall_ps}]
    set step [finish_bench tia_step {hold_ns} {benches/tia_step_post.tcl}]
    set driver [finish_bench driver {vdrv_level rdrv_rise_ohm rdrv_fall_ohm im_end_ua}]
    set pierce [finish_bench pierce {
        im_ss_ua rneg_0p3 rneg_0p6 rneg_1p0 rneg_1p5
        rneg_start_0p3 rneg_start_0p6 rneg_start_1p0 rneg_start_1p5
        trip_frac tau_filter_us tau_bias_us i_run_ua i_start_ua}]
    set line [finish_bench line {
        decoded stage1_tap stage2_tap stage3_rise_top stage3_fall_top idd_line_ua} {benches/line_post.tcl}]
} message options]} {
    stop_benches
    error $message [dict get $options -errorinfo]
}

if {[dict get $line decoded] != 1 || ![dict exists $line inj_error_ppm]} {
    error "line: the transistor line did not decode, so the model has nothing to agree with"
}

# Model parameters

# Each corner compiles its own copy, because the corners run side by side
source [file join $root model model.tcl]
set model::image [file join $work period_latch_model.vvp]
model::build

proc figure {bench name {scale 1.0}} {
    return [expr {[dict get $bench $name] * $scale}]
}

set vdd $env(SIGNOFF_VDD)
set parameters [list \
    +lm=25.3e-3 +cm=10e-15 +rm=100 +c0=5e-12 \
    +vdd=$vdd \
    +vstep=[expr {$vdd + [figure $tia vm_v]}] \
    +tia_jitter=[figure $tia jitter_ps 1e-12] \
    +tia_delay=[tia_delay [file join $work tia_step]] \
    +tia_hold=[figure $step hold_ns 1e-9] \
    +d1_rise=[figure $chain d1_rise_ns 1e-9] \
    +d1_fall=[figure $chain d1_fall_ns 1e-9] \
    +d2_rise=[figure $chain d2_rise_ps 1e-12] \
    +d2_fall=[figure $chain d2_fall_ps 1e-12] \
    +d3_rise=[figure $chain d3_rise_ps 1e-12] \
    +d3_fall=[figure $chain d3_fall_ps 1e-12] \
    +vdrv=[figure $driver vdrv_level] \
    +rdrv=[expr {([figure $driver rdrv_rise_ohm] + [figure $driver rdrv_fall_ohm]) / 2}] \
    {*}[model::pierce_parameters $pierce] \
    +i_tia=[figure $tia idd_ma 1e-3] \
    +i_line=[figure $line idd_line_ua 1e-6] \
    +max_cycles=20000]

# The line's fixed delays come from the transistor line's codes once, and are then kept, so
# that a sweep of the crystal moves the codes as it would on the circuit.
set fit [model::run {*}$parameters +noiseless=1 \
    +fit_k1=[expr {int([figure $line stage1_tap])}] \
    +fit_k2=[expr {int([figure $line stage2_tap])}] \
    +fit_c3_rise=[expr {int([figure $line stage3_rise_top])}] \
    +fit_c3_fall=[expr {int([figure $line stage3_fall_top])}]]
lappend parameters +t_launch=[dict get $fit t_launch_ns]e-9 +t_hand2=[dict get $fit t_hand2_ns]e-9 \
    +t_hand3=[dict get $fit t_hand3_ns]e-9

set channel [open [file join $work model.par] w]
puts $channel "# model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl from the block benches beside it"
puts $channel [join $parameters \n]
close $channel

# Model runs

# The widened runs force CLK_INJ to the transistor line's error plus and minus three sigma of
# the latched period, whose jitter is that of two edges.
set series_period [expr {1.0 / [measure::series_hz]}]
set period_sigma_ppm [expr {sqrt(2.0) * [figure $tia jitter_ps 1e-12] / $series_period * 1e6}]
set line_error [figure $line inj_error_ppm]
set widened [list [expr {$line_error - 3 * $period_sigma_ppm}] [expr {$line_error + 3 * $period_sigma_ppm}]]

set jitter_seed 20261222
set runs [list \
    [list {*}$parameters +noiseless=1 +trace=[file join $work envelope.csv]] \
    [list {*}$parameters +noiseless=1 +force_error_ppm=[lindex $widened 0]] \
    [list {*}$parameters +noiseless=1 +force_error_ppm=[lindex $widened 1]] \
    [list {*}$parameters +noiseless=0 +seed=$jitter_seed]]
lassign [model::run_all $runs 1] noiseless low high seeded

foreach {name run} [list noiseless $noiseless widened_low $low widened_high $high seeded $seeded] {
    if {[dict get $run startup_cycles] < 0} {
        puts "note: the $name run did not settle within 20000 cycles"
    }
}

# Figures

foreach name {k1 k2 c3_rise c3_fall t_launch_ns t_hand2_ns t_hand3_ns enable_cycles ringing_ua inj_duty im_end_ua im_steady_ua} {
    puts "model_$name = [dict get $noiseless $name]"
}
puts "model_inj_error_ppm = [dict get $noiseless inj_error_ppm]"
puts "line_inj_error_ppm = $line_error"
puts "agreement_ppm = [expr {abs([dict get $noiseless inj_error_ppm] - $line_error)}]"

puts "period_sigma_ppm = $period_sigma_ppm"
puts "widened_low_ppm = [lindex $widened 0]"
puts "widened_high_ppm = [lindex $widened 1]"
puts "startup_cycles_low = [dict get $low startup_cycles]"
puts "startup_cycles_high = [dict get $high startup_cycles]"
set cycles [list [dict get $low startup_cycles] [dict get $high startup_cycles]]
if {[lsearch -exact -real $cycles -1] >= 0} {
    puts "startup_cycles = -1"
} else {
    puts "startup_cycles = [tcl::mathfunc::max {*}$cycles]"
}
puts "startup_cycles_noiseless = [dict get $noiseless startup_cycles]"
puts "startup_cycles_seeded = [dict get $seeded startup_cycles]"
puts "seeded_inj_error_ppm = [dict get $seeded inj_error_ppm]"

foreach block {tia line driver pierce clkout idle} {
    puts "energy_${block}_nj = [dict get $noiseless energy_${block}_nj]"
}
puts "energy_nj = [dict get $noiseless energy_nj]"
