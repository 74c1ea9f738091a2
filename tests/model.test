# Tests of the real-number model against answers worked by hand

package require tcltest
namespace import ::tcltest::*

source [file normalize [file join [file dirname [info script]] .. model model.tcl]]

set model_cases [file normalize [file join [file dirname [info script]] cases]]
set model_typical [model::read_parameters [file join $model_cases model_typ.par]]
set model_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $model_scratch

# Bench crystal
set model_lm 25.3e-3
set model_cm 10e-15
set model_period [expr {2 * acos(-1.0) * sqrt($model_lm * $model_cm)}]

proc model_within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Peak motional current after 100 cycles of a square of plus and minus vdrv, detuned by
# error_ppm. The drive period is the series period times (1 + error), so df T is 100 error.
proc model_drive_current {vdrv error_ppm} {
    global model_lm model_period
    set pi [expr {acos(-1.0)}]
    set current [expr {4 / $pi * $vdrv * 100 * $model_period / (2 * $model_lm)}]
    set x [expr {$pi * 100 * $error_ppm * 1e-6}]
    if {$x != 0} {
        set current [expr {$current * abs(sin($x) / $x)}]
    }
    return $current
}

# Ideal drivers, Pierce core off, nothing after the injection. A 10 ns launch path puts the
# midpoint tap near half the loop, so CLK_INJ is close to a square of 50% duty.
set model_drive_only {+rdrv=0 +vdrv=0.8 +pierce=0 +noiseless=1 +max_cycles=120 +t_launch=10e-9}

test model-build {the model compiles in Icarus} -body {
    file exists [model::build]
} -result 1

test model-drive {motional current after 100 cycles of ideal drive at resonance} -body {
    set figures [model::run {*}$model_drive_only +force_error_ppm=0]
    set expected [expr {[model_drive_current 0.8 0] * 1e6}]
    list [expr {round($expected)}] [expr {abs([dict get $figures inj_duty] - 0.5) < 0.02}]  [model_within [dict get $figures im_end_ua] $expected 0.03]
} -result {201 1 1}

test model-duty {an uneven CLK_INJ duty scales the drive's fundamental by sin(pi duty)} -body {
    set figures [model::run {*}$model_drive_only +force_error_ppm=0 +t_launch=2e-9]
    set duty [dict get $figures inj_duty]
    set expected [expr {[model_drive_current 0.8 0] * sin(acos(-1.0) * $duty) * 1e6}]
    list [expr {abs($duty - 0.5) > 0.05}] [model_within [dict get $figures im_end_ua] $expected 0.02]
} -result {1 1}

test model-detuning {2000 ppm either way keeps the sinc factor of the detuning} -body {
    lassign [model::run_all [list [list {*}$model_drive_only +force_error_ppm=0] \
        [list {*}$model_drive_only +force_error_ppm=2000] [list {*}$model_drive_only +force_error_ppm=-2000]]] \
        centre high low
    set factor [expr {[model_drive_current 0.8 2000] / [model_drive_current 0.8 0]}]
    set result [format %.3f $factor]
    foreach figures [list $high $low] {
        lappend result [model_within [expr {[dict get $figures im_end_ua] / [dict get $centre im_end_ua]}] $factor 0.015]
        lappend result [model_within [dict get $figures im_end_ua] [expr {[model_drive_current 0.8 2000] * 1e6}] 0.03]
    }
    set result
} -result {0.935 1 1 1 1}

test model-ringing {ringing after the step is vstep times sqrt(Cm/Lm)} -body {
    set result {}
    foreach {vstep lm cm} {1.6 25.3e-3 10e-15  1.2 25.3e-3 10e-15  1.6 12.65e-3 20e-15} {
        set figures [model::run +vstep=$vstep +lm=$lm +cm=$cm +noiseless=1 +pierce=0 +max_cycles=20]
        lappend result [model_within [dict get $figures ringing_ua] [expr {$vstep * sqrt($cm / $lm) * 1e6}] 0.03]
    }
    set result
} -result {1 1 1}

# Line codes worked by hand for a period of 99.940 ns and a 1 ns launch path. The launches on
# rising CLK_REF edges run falling through the line.
# Stage 1 over 8.18 ns falling elements: 98.94 ns reaches 12 elements (98.16 ns) but not 13
# (106.34 ns), so k1 = 11.
# Stage 2: stage 1 takes 11 x 8.18 = 89.98 ns, leaving 8.96 ns, which reaches 8 falling
# elements of 1.02 ns (8.16 ns) but not 9 (9.18 ns), so k2 = 7.
# Stage 3, rising sample: 1 + 89.98 + 7.14 = 98.12 ns leaves 1.82 ns, 20 elements of 90 ps.
# Stage 3, falling sample: 1 + 90.2 + 7.0 = 98.2 ns leaves 1.74 ns, 17 elements of 100 ps.
# The ring carries 19 fine elements: loops of 99.83 and 100.10 ns, mean 99.965 ns.
set model_line {+d1_rise=8.2e-9 +d1_fall=8.18e-9 +d2_rise=1e-9 +d2_fall=1.02e-9 +d3_rise=100e-12 +d3_fall=90e-12
    +t_launch=1e-9 +noiseless=1 +max_cycles=120}

test model-codes {stage codes and ring period for chosen element delays} -body {
    set figures [model::run {*}$model_line]
    set expected [expr {(99.965e-9 / $model_period - 1) * 1e6}]
    list [dict get $figures k1] [dict get $figures k2] [dict get $figures c3_rise] [dict get $figures c3_fall] \
        [dict get $figures code_error] [expr {abs([dict get $figures inj_error_ppm] - $expected) < 0.5}]
} -result {11 7 20 17 0 1}

test model-code-error {a saturated stage-3 code or an empty stage 1 raises code_error and stops} -body {
    lassign [model::run_all [list [list {*}$model_line +d3_rise=50e-12 +d3_fall=50e-12] \
        [list {*}$model_line +t_launch=95e-9]]] saturated empty
    list [dict get $saturated c3_rise] [dict get $saturated code_error] [dict exists $saturated inj_error_ppm] \
        [dict get $saturated startup_cycles] [dict get $empty code_error] [dict get $empty startup_cycles]
} -result {31 1 0 -1 1 -1}

test model-startup-trend {start-up takes longer as the injection error grows either way} -body {
    set errors {-5800 -2000 0 2000 5800}
    set lists {}
    foreach error $errors {
        lappend lists [list {*}$model_typical +noiseless=1 +force_error_ppm=$error]
    }
    set cycles {}
    set currents {}
    foreach figures [model::run_all $lists] {
        lappend cycles [dict get $figures startup_cycles]
        lappend currents [dict get $figures im_end_ua]
    }
    lassign $cycles low_far low_near centre high_near high_far
    lassign $currents current_low_far current_low_near current_centre current_high_near current_high_far
    list [expr {$centre > 100}] [expr {$centre < $low_near && $low_near < $low_far}] \
        [expr {$centre < $high_near && $high_near < $high_far}] \
        [expr {$current_centre > $current_high_near && $current_high_near > $current_high_far}] \
        [expr {$current_centre > $current_low_near && $current_low_near > $current_low_far}]
} -result {1 1 1 1 1}

test model-jitter {the seed sets the jitter, and a noiseless run ignores it} -body {
    set lists {}
    foreach seed {1 1 2 3 4 5} {
        lappend lists [list {*}$model_typical +seed=$seed +max_cycles=120]
    }
    foreach seed {1 2} {
        lappend lists [list {*}$model_typical +seed=$seed +noiseless=1 +max_cycles=120]
    }
    set runs [model::run_all $lists]
    set codes {}
    foreach figures [lrange $runs 1 5] {
        lappend codes [list [dict get $figures c3_rise] [dict get $figures c3_fall]]
    }
    list [expr {[lindex $runs 0] eq [lindex $runs 1]}] [expr {[llength [lsort -unique $codes]] > 1}] \
        [expr {[lindex $runs 6] eq [lindex $runs 7]}]
} -result {1 1 1}

# With a motional branch too weak to draw current, each of the 200 drive edges charges one pin
# and C0 across a swing of 2 VDRV, except the first, which starts from both pins low.
test model-energy {driver energy is C V^2 an edge, and the blocks follow their currents} -body {
    set figures [model::run +lm=25.3e3 +cm=1e-20 +cpin=3e-12 +cload=20e-12 +c0=5e-12 +vdrv=0.76 +rdrv=134 \
        +force_error_ppm=0 +pierce=0 +noiseless=1 +max_cycles=120 +vdd=1.2 +i_tia=2e-3 +i_line=0.5e-3 \
        +i_clkout=0.25e-3 +i_idle=10e-6]
    set driver [expr {(200 * (23e-12 + 10e-12) - 5e-12) * 0.76 * 0.76 * 1e9}]
    set ready [expr {([dict get $figures enable_cycles] + 100) * $model_period}]
    set end [expr {120 * $model_period}]
    list [model_within [dict get $figures energy_driver_nj] $driver 0.01] \
        [model_within [dict get $figures energy_tia_nj] [expr {2e-3 * 1.2 * $ready * 1e9}] 0.001] \
        [model_within [dict get $figures energy_line_nj] [expr {0.5e-3 * 1.2 * $ready * 1e9}] 0.001] \
        [model_within [dict get $figures energy_clkout_nj] [expr {0.25e-3 * 1.2 * ($end - $ready) * 1e9}] 0.01] \
        [model_within [dict get $figures energy_idle_nj] [expr {10e-6 * 1.2 * $end * 1e9}] 0.001] \
        [dict get $figures energy_pierce_nj]
} -result {1 1 1 1 1 0.000}

test model-trace {the trace holds a header and one row a cycle} -body {
    set path [file join $model_scratch trace.csv]
    set figures [model::run {*}$model_typical +noiseless=1 +max_cycles=150 +trace=$path]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set end_row [lindex [split [lindex $lines 113] ,] 2]
    list [lindex $lines 0] [expr {abs([llength $lines] - 151) <= 2}] \
        [model_within [expr {$end_row * 1e6}] [dict get $figures im_end_ua] 0.02]
} -result {time_s,im_peak_a,envelope_a 1 1}

test model-unknown {a misspelt parameter is an error, not a silent default} -body {
    model::run +vdrive=0.8
} -returnCodes error -result {the model has no parameter vdrive}

file delete -force $model_scratch
