# Tests of scripts/measure.tcl on synthetic signals with known answers

package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts measure.tcl]]
source $script

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set pi [expr {acos(-1.0)}]

# Helpers

# A file in wrdata form, with a time column before every vector
proc wrdata_file {name names times args} {
    set lines {}
    if {[llength $names] != 0} {
        set header {}
        foreach vector $names {
            lappend header time $vector
        }
        lappend lines " [join $header {  }]"
    }
    for {set i 0} {$i < [llength $times]} {incr i} {
        set row {}
        foreach vector $args {
            lappend row [format %.9e [lindex $times $i]] [format %.9e [lindex $vector $i]]
        }
        lappend lines " [join $row {  }]"
    }
    return [makeFile [join $lines \n] $name]
}

proc sampled_sine {frequency amplitude offset phase step stop} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {![near $value $target $tolerance]} {
            return 0
        }
    }
    return 1
}

proc cli {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $code $output]
}

# Reading wrdata

test read-pairs {two vectors by name and by position} -body {
    set path [wrdata_file pairs.dat {v(a) v(b)} {0 1e-9 2e-9} {0.1 0.2 0.3} {1.5 -1.5 2.5}]
    set data [measure::read_wrdata $path]
    list [measure::signal $data b] [measure::signal $data 1]
} -result {{{0.0 1e-9 2e-9} {1.5 -1.5 2.5}} {{0.0 1e-9 2e-9} {0.1 0.2 0.3}}}

test read-missing {a missing file is an error} -body {
    measure::read_wrdata [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no such file}

test read-empty {an empty file and a header alone are errors} -body {
    set empty [makeFile {} empty.dat]
    set header [makeFile " time v(a)" header.dat]
    list [catch {measure::read_wrdata $empty} first] $first [catch {measure::read_wrdata $header} second] $second
} -match glob -result {1 {*no data} 1 {*no data}}

test read-garbled {a word among numbers, a nan and a short line are errors} -body {
    set word [makeFile " 0.0 1.0\n 1e-9 1.O\n 2e-9 0.5" word.dat]
    set nan [makeFile " 0.0 1.0\n 1e-9 0.5\n 2e-9 nan" nan.dat]
    set short [makeFile " 0.0 1.0\n 1e-9\n 2e-9 0.5" short.dat]
    list [catch {measure::read_wrdata $word} first] $first [catch {measure::read_wrdata $nan} second] $second \
        [catch {measure::read_wrdata $short} third] $third
} -match glob -result {1 {*:2: '1.O' is not a number} 1 {*:3: 'nan' is not a number} 1 {*:2: 1 columns where 2 were before}}

# Crossings

test crossings-rising {rising zero crossings of an offset sine fall on whole periods} -body {
    lassign [sampled_sine 10e6 1.0 0.2 0.0 0.13e-9 1.02e-6] times values
    set found [measure::crossings $times $values 0.2 rising]
    set expected {}
    for {set k 1} {$k <= 10} {incr k} {
        lappend expected [expr {$k * 100e-9}]
    }
    all_near $found $expected 1e-12
} -result 1

test crossings-falling {falling crossings lie half a period later} -body {
    lassign [sampled_sine 10e6 1.0 0.2 0.0 0.13e-9 1.02e-6] times values
    set found [measure::crossings $times $values 0.2 falling]
    set expected {}
    for {set k 0} {$k < 10} {incr k} {
        lappend expected [expr {($k + 0.5) * 100e-9}]
    }
    all_near $found $expected 1e-12
} -result 1

test crossings-window {only crossings strictly inside the window, rising and falling apart} -body {
    lassign [sampled_sine 10e6 1.0 0.2 0.0 0.13e-9 1.02e-6] times values
    set rising [measure::crossings_between $times $values 0.2 rising 250e-9 500e-9]
    set falling [measure::crossings_between $times $values 0.2 falling 260e-9]
    list [all_near $rising {300e-9 400e-9} 1e-12] [llength $falling] [all_near [lindex $falling 0] 350e-9 1e-12]
} -result {1 7 1}

# Period error

test ppm-high {edges 800 ppm fast} -body {
    set frequency [expr {10.006e6 * (1 + 800e-6)}]
    set edges {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend edges [expr {1e-6 + $k / $frequency}]
    }
    set result [measure::period_error $edges 10.006e6 0 100]
    list [near [dict get $result error_ppm] 800 0.01] [near [dict get $result period_s] [expr {1.0 / $frequency}] 1e-18]
} -result {1 1}

test ppm-low {edges 1500 ppm slow give a negative error} -body {
    set frequency [expr {10.006e6 * (1 - 1500e-6)}]
    set edges {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend edges [expr {$k / $frequency}]
    }
    near [dict get [measure::period_error $edges 10.006e6 0 100] error_ppm] -1500 0.01
} -result 1

test ppm-range {only the chosen edges count} -body {
    set edges {}
    set time 0.0
    for {set k 0} {$k <= 60} {incr k} {
        lappend edges $time
        set time [expr {$time + ($k < 10 ? 110e-9 : 100e-9)}]
    }
    list [near [dict get [measure::period_error $edges 10e6 10 60] error_ppm] 0 0.01] \
        [near [dict get [measure::period_error $edges 10e6 0 60] error_ppm] 0 100]
} -result {1 0}

test ppm-indices {a reversed or missing edge range is an error} -body {
    set edges {0 1e-7 2e-7}
    list [catch {measure::period_error $edges 10e6 2 1}] [catch {measure::period_error $edges 10e6 0 3}] \
        [catch {measure::period_error $edges 10e6 0 x}]
} -result {1 1 1}

test ppm-sine {a sine 300 ppm slow sampled at uneven steps} -body {
    set frequency [expr {10e6 * (1 - 300e-6)}]
    expr {srand(7)}
    set times {}
    set values {}
    for {set time 0.0} {$time < 5e-6} {set time [expr {$time + (0.05 + 0.2 * rand()) * 1e-9}]} {
        lappend times $time
        lappend values [expr {0.6 + 0.5 * sin(2 * $pi * $frequency * $time + 0.3)}]
    }
    set edges [measure::crossings $times $values 0.6 rising]
    near [dict get [measure::period_error $edges 10e6 2 [expr {[llength $edges] - 1}]] error_ppm] -300 0.5
} -result 1

# Envelope

test envelope-steady {peak of a sine with offset and phase, not its peak-to-peak} -body {
    lassign [sampled_sine 10e6 3e-6 1e-6 0.7 0.1e-9 2e-6] times values
    set result [measure::envelope $times $values 10e6 0.5e-6 1.5e-6]
    list [near [dict get $result peak] 3e-6 3e-10] [near [dict get $result mean] 3e-6 3e-10] [dict get $result cycles]
} -result {1 1 10}

test envelope-growing {a rising envelope gives the amplitude of its last cycle} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        lappend times $time
        lappend values [expr {(1.0 + $time / 2e-6) * sin(2 * $pi * 10e6 * $time)}]
    }
    set result [measure::envelope $times $values 10e6 1e-6 2e-6]
    list [near [dict get $result peak] 1.975 1e-3] [near [dict get $result mean] 1.75 1e-3]
} -result {1 1}

test envelope-window {a window outside the samples is an error} -body {
    lassign [sampled_sine 10e6 1.0 0.0 0.0 0.1e-9 1e-6] times values
    measure::envelope $times $values 10e6 0.5e-6 1.2e-6
} -returnCodes error -match glob -result {window * is not inside the samples*}

# Worst case

test worst-orders {the largest magnitude wins in either order, with its sign} -body {
    list [measure::worst {3 -5 4}] [measure::worst {-5 3 4}] [measure::worst {5 -3}] [measure::worst {-3 5}] \
        [measure::worst {-1200 900}] [measure::worst {900 -1200}]
} -result {-5.0 -5.0 5.0 5.0 -1200.0 -1200.0}

test worst-tie {on equal magnitudes the first value wins} -body {
    list [measure::worst {4 -4}] [measure::worst {-4 4}]
} -result {4.0 -4.0}

test worst-bad {an empty list or a word is an error} -body {
    list [catch {measure::worst {}}] [catch {measure::worst {1 abc}}]
} -result {1 1}

# Paired periods

test paired-chirp {each clock period is paired with the signal period under it} -body {
    # a signal whose period grows by 1 ns a cycle, and clock edges 30 ns after each zero crossing
    set times {}
    set values {}
    set zeros {}
    set time 0.0
    for {set k 0} {$k < 8} {incr k} {
        set period [expr {100e-9 + $k * 1e-9}]
        lappend zeros $time
        for {set i 0} {$i < 200} {incr i} {
            lappend times [expr {$time + $i * $period / 200}]
            lappend values [expr {sin(2 * $pi * $i / 200.0)}]
        }
        set time [expr {$time + $period}]
    }
    lappend times $time
    lappend values 0.0
    set edges {}
    foreach k {2 3 4 5} {
        lappend edges [expr {[lindex $zeros $k] + 30e-9}]
    }
    all_near [measure::paired_periods $times $values $edges rising] {102e-9 103e-9 104e-9} 1e-12
} -result 1

test paired-short {too few crossings after the first edge is an error} -body {
    set times {0 1e-9 2e-9 3e-9}
    set values {-1 1 -1 1}
    list [catch {measure::paired_periods $times $values {0.5e-9 5e-9 9e-9} rising}] \
        [catch {measure::paired_periods $times $values {0.5e-9} rising}]
} -result {1 1}

# Time average

test average-ramp {the mean of a ramp over uneven steps is its midpoint value} -body {
    set times {0 1e-9 1.5e-9 4e-9 10e-9}
    set values {}
    foreach time $times {
        lappend values [expr {2.0 + 3e8 * $time}]
    }
    near [measure::average $times $values 1.2e-9 8e-9] [expr {2.0 + 3e8 * 4.6e-9}] 1e-12
} -result 1

test average-step {a step half way through a window averages to the midpoint of its levels} -body {
    set times {0 5e-9 5.000001e-9 10e-9}
    set values {1.0 1.0 3.0 3.0}
    near [measure::average $times $values 0 10e-9] 2.0 1e-5
} -result 1

test average-bad {a window outside the samples or reversed is an error} -body {
    set times {0 1e-9 2e-9}
    set values {1 1 1}
    list [catch {measure::average $times $values 0 3e-9}] [catch {measure::average $times $values 1e-9 0.5e-9}]
} -result {1 1}

# Series resonance

test series-bench {the benches' crystal resonates at 10.0060 MHz (1 / 2 pi sqrt(2.53e-16 s^2))} -body {
    format %.1f [measure::series_hz]
} -result 10005985.5

test series-quarter {a quarter of Lm Cm doubles the frequency} -body {
    format %.6f [expr {[measure::series_hz 25.3e-3 2.5e-15] / [measure::series_hz]}]
} -result 2.000000

test series-bad {a zero or negative Lm or Cm is an error} -body {
    list [catch {measure::series_hz 0 10e-15}] [catch {measure::series_hz 25.3e-3 -1e-15}]
} -result {1 1}

# Command line

test cli-gated {rising clock edges while the gate is high} -body {
    set times {}
    set clock {}
    set gate {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend clock [expr {sin(2 * $pi * 10e6 * $time - $pi / 2) > 0 ? 1.2 : 0.0}]
        lappend gate [expr {$time > 250e-9 && $time < 830e-9 ? 1.2 : 0.0}]
    }
    set path [wrdata_file gated.dat {v(clk_inj) v(drv_en)} $times $clock $gate]
    cli -name drive_cycles gated_edges $path v(clk_inj) drv_en 50%
} -result {0 {drive_cycles = 6}}

test cli-missing {a missing file exits non-zero and prints no figure} -body {
    lassign [cli ppm [file join $scratch absent.dat] 1 0.6 rising 10e6 0 10] code output
    list $code [string match "*=*" $output]
} -result {1 0}

# Synthetic benches

proc time_grid {step stop} {
    set times {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# A square of 0 and vdd whose 1 ns ramps cross vdd / 2 exactly at the given times. On a grid of
# 0.25 ns both samples around a crossing lie on the ramp, so the crossing comes back exactly.
proc square_wave {times rises falls {vdd 1.2}} {
    set edges [lsort -real -index 0 [concat [lmap t $rises {list $t $vdd}] [lmap t $falls {list $t 0.0}]]]
    set count [llength $edges]
    set index 0
    set values {}
    foreach time $times {
        while {$index < $count && [lindex $edges $index 0] - 0.5e-9 <= $time} {
            incr index
        }
        if {$index == 0} {
            lappend values 0.0
            continue
        }
        lassign [lindex $edges [expr {$index - 1}]] edge target
        set before [expr {$index > 1 ? [lindex $edges [expr {$index - 2}] 1] : 0.0}]
        set progress [expr {min(1.0, ($time - $edge + 0.5e-9) / 1e-9)}]
        lappend values [expr {$before + ($target - $before) * $progress}]
    }
    return $values
}

# A crystal current of half sines whose rising zero crossings come every 100 ns from 20 ns and
# whose falling ones come 50 ns later plus 0.5 ps a cycle, so its falling period is 0.5 ps
# longer than its rising one and a pair taken on the wrong edge shows
proc crystal_wave {times {amplitude 1e-6}} {
    global pi
    set zeros {}
    for {set n 0} {$n < 40} {incr n} {
        lappend zeros [expr {20e-9 + $n * 100e-9}] [expr {70e-9 + $n * 100.0005e-9}]
    }
    set index 0
    set values {}
    foreach time $times {
        while {$index < [llength $zeros] && [lindex $zeros $index] <= $time} {
            incr index
        }
        if {$index == 0 || $index == [llength $zeros]} {
            lappend values 0.0
            continue
        }
        set from [lindex $zeros [expr {$index - 1}]]
        set to [lindex $zeros $index]
        set sign [expr {$index % 2 ? 1.0 : -1.0}]
        lappend values [expr {$sign * $amplitude * sin($pi * ($time - $from) / ($to - $from))}]
    }
    return $values
}

# CLK_REF with a pulse from 60 to 130 ns, across START or the release, then rising edge k at
# 150 ns plus periods 1 to k - 1, where period k is 100 ns + k ps, and each fall 50 ns + 3k ps
# after its rise. Against crystal_wave rising period k is k ps long and falling period k is
# k + 2.5 ps long, so every period has its own error. Edge k is index k of the lists.
proc reference_edges {count} {
    set rises {60e-9}
    set falls {130e-9}
    set time 150e-9
    for {set k 1} {$k <= $count} {incr k} {
        lappend rises $time
        lappend falls [expr {$time + 50e-9 + 3e-12 * $k}]
        set time [expr {$time + 100e-9 + 1e-12 * $k}]
    }
    return [list $rises $falls]
}

# CLK_INJ from on: cycle m (from edge m to m + 1, counted from 0) lasts 100 ns + 2m ps
proc inject_edges {on count} {
    set edges {}
    set time [expr {$on + 20e-9}]
    for {set m 0} {$m < $count} {incr m} {
        lappend edges $time
        set time [expr {$time + 100e-9 + 2e-12 * $m}]
    }
    return $edges
}

proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc run_post {bench folder args} {
    global root
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set code [catch {exec [info nameofexecutable] [file join $root benches $bench] {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

set root [file normalize [file join [file dirname [info script]] ..]]
set grid [time_grid 0.25e-9 1.6e-6]
lassign [reference_edges 13] reference_rises reference_falls
set reference [square_wave $grid $reference_rises $reference_falls]
set crystal [crystal_wave $grid]
set start_wave [square_wave $grid {100e-9} {}]

# Edge picking

test first-edge {the first edge after a time, and an error when none comes} -body {
    set times [time_grid 0.25e-9 500e-9]
    set values [square_wave $times {100e-9 300e-9} {200e-9}]
    list [ps [measure::first_edge $times $values 0.6 rising]] [ps [measure::first_edge $times $values 0.6 rising 150e-9]] \
        [ps [measure::first_edge $times $values 0.6 falling 0 250e-9]] \
        [catch {measure::first_edge $times $values 0.6 rising 350e-9} message] $message
} -result {100000.000 300000.000 200000.000 1 {no rising edge after 350e-9}}

test last-edge {the last rising edge, and an error on a flat signal} -body {
    set times [time_grid 0.25e-9 500e-9]
    set values [square_wave $times {100e-9 300e-9} {200e-9}]
    list [ps [measure::last_edge $times $values 0.6 rising]] \
        [catch {measure::last_edge $times [lrepeat [llength $times] 0.0] 0.6 rising}]
} -result {300000.000 1}

test edges-after {the first edges after START, none before it, and too few is an error} -body {
    set edges [measure::edges_after $grid $reference 0.6 rising 100e-9 3]
    list [all_near $edges [lrange $reference_rises 1 3] 1e-18] \
        [catch {measure::edges_after $grid $reference 0.6 rising 100e-9 14} message] $message
} -result {1 1 {only 13 rising edges after 100e-9, 14 needed}}

test edge-number {edges counted from 1, and an edge that never came is an error} -body {
    list [measure::edge_number {1e-7 2e-7 3e-7} 1] [measure::edge_number {1e-7 2e-7 3e-7} 3] \
        [catch {measure::edge_number {1e-7 2e-7 3e-7} 4} message] $message \
        [catch {measure::edge_number {1e-7 2e-7 3e-7} 0}]
} -result {1e-7 3e-7 1 {edge 4 never came, only 3 did} 1}

test falls-after {the fall after each rise, and an absent falling edge is an error} -body {
    set times [time_grid 0.25e-9 500e-9]
    set values [square_wave $times {100e-9 300e-9} {150e-9}]
    list [ps [lindex [measure::falls_after $times $values 0.6 {100e-9}] 0]] \
        [catch {measure::falls_after $times $values 0.6 {100e-9 300e-9}} message] $message
} -result {150000.000 1 {no falling edge after the rising edge at 300e-9}}

# Stage periods

test latched-errors {each period less the crystal's, k ps on rising period k, k + 2.5 on falling} -body {
    set rises [lrange $reference_rises 1 12]
    set falls [measure::falls_after $grid $reference 0.6 [lrange $rises 0 10]]
    list [lmap error [measure::latched_errors $grid $crystal $rises rising] {ps $error}] \
        [lmap error [measure::latched_errors $grid $crystal $falls falling] {ps $error}]
} -result {{1.000 2.000 3.000 4.000 5.000 6.000 7.000 8.000 9.000 10.000 11.000} {3.500 4.500 5.500 6.500 7.500 8.500 9.500 10.500 11.500 12.500}}

test stage3-pairs {stage 3 latches rising edges 9 to 10 and the falls after edges 10 and 11} -body {
    set pairs [measure::stage3_pairs $grid $reference 0.6 100e-9]
    list [all_near [dict get $pairs rise] [lrange $reference_rises 9 10] 1e-18] \
        [all_near [dict get $pairs fall] [lrange $reference_falls 10 11] 1e-18] \
        [all_near [dict get $pairs window] [list [lindex $reference_rises 9] [lindex $reference_falls 11]] 1e-18]
} -result {1 1 1}

test stage3-errors {the stage-3 figures are rising period 9 and falling period 10, not a neighbour} -body {
    set pairs [measure::stage3_pairs $grid $reference 0.6 100e-9]
    list [ps [lindex [measure::latched_errors $grid $crystal [dict get $pairs rise] rising] 0]] \
        [ps [lindex [measure::latched_errors $grid $crystal [dict get $pairs fall] falling] 0]]
} -result {9.000 12.500}

test stage3-start {edges before START do not count, so a later START moves the pair} -body {
    set late [measure::stage3_pairs $grid $reference 0.6 200e-9]
    list [all_near [dict get $late rise] [lrange $reference_rises 10 11] 1e-18] \
        [ps [lindex [measure::latched_errors $grid $crystal [dict get $late rise] rising] 0]]
} -result {1 10.000}

test stage3-short {ten rising edges after START, or no fall after edge 11, is an error} -body {
    set times [time_grid 0.25e-9 1.25e-6]
    lassign [reference_edges 11] rises falls
    set ten [square_wave $times [lrange $rises 0 10] [lrange $falls 0 9]]
    set held [square_wave $times $rises [lrange $falls 0 10]]
    list [catch {measure::stage3_pairs $times $ten 0.6 100e-9} first] $first \
        [catch {measure::stage3_pairs $times $held 0.6 100e-9} second] [string match "no falling edge*" $second]
} -result {1 {only 10 rising edges after 100e-9, 11 needed} 1 1}

test stage-periods {stages 1 and 2 take rising periods 5 and 7, stage 3 rising 9 and falling 10} -body {
    set rising {1 2 3 4 5 6 7 8 9 10 11}
    set falling {101 102 103 104 105 106 107 108 109 110}
    list [measure::stage_periods $rising $falling] \
        [catch {measure::stage_periods $rising [lrange $falling 0 8]}] [catch {measure::stage_periods {1 2} $falling}]
} -result {{stage1 5 stage2 7 stage3_rise 9 stage3_fall 110} 1 1}

# TIA hold

test hold-edges {twelve rising edges from the release, and the falls after the first eleven} -body {
    set active [square_wave $grid {120e-9} {}]
    set hold [measure::hold_edges $grid $reference $active 0.6]
    list [ps [dict get $hold release]] [all_near [dict get $hold rises] [lrange $reference_rises 1 12] 1e-18] \
        [all_near [dict get $hold falls] [lrange $reference_falls 1 11] 1e-18] \
        [all_near [dict get $hold span] [list [lindex $reference_rises 1] [lindex $reference_rises 12]] 1e-18]
} -result {120000.000 1 1 1}

test hold-figures {the hold's stage figures match the whole circuit's pairs} -body {
    set active [square_wave $grid {120e-9} {}]
    set hold [measure::hold_edges $grid $reference $active 0.6]
    set rising [measure::latched_errors $grid $crystal [dict get $hold rises] rising]
    set falling [measure::latched_errors $grid $crystal [dict get $hold falls] falling]
    dict map {stage error} [measure::stage_periods $rising $falling] {ps $error}
} -result {stage1 5.000 stage2 7.000 stage3_rise 9.000 stage3_fall 12.500}

test hold-missing {no release, or eleven edges after it, is an error} -body {
    set flat [lrepeat [llength $grid] 0.0]
    set late [square_wave $grid {300e-9} {}]
    list [catch {measure::hold_edges $grid $reference $flat 0.6} first] $first \
        [catch {measure::hold_edges $grid $reference $late 0.6} second] $second
} -result {1 {the hold never released (no rising edge of ACTIVE)} 1 {only 11 rising edges after 3e-7, 12 needed}}

test shortest-pulse {a 3 ns runt inside the window, none outside it, too few edges an error} -body {
    set times [time_grid 0.25e-9 600e-9]
    set values [square_wave $times {100e-9 200e-9 400e-9} {150e-9 203e-9 450e-9}]
    list [ps [measure::shortest_pulse $times $values 0.6 0 500e-9]] \
        [ps [measure::shortest_pulse $times $values 0.6 300e-9 500e-9]] \
        [catch {measure::shortest_pulse $times $values 0.6 420e-9 500e-9}]
} -result {3000.000 50000.000 1}

# Injection

test drive-window {drv_en's first rise after START and the first fall after it} -body {
    set times [time_grid 0.25e-9 1.5e-6]
    set drive [square_wave $times {50e-9 500e-9 1300e-9} {70e-9 1200e-9 1400e-9}]
    set window [measure::drive_window $times $drive 0.6 100e-9]
    list [dict get $window injected] [ps [dict get $window on]] [ps [dict get $window off]]
} -result {1 500000.000 1200000.000}

test drive-open {a drv_en that never falls runs to the last sample, one that never rises is no injection} -body {
    set times [time_grid 0.25e-9 1.5e-6]
    set open [measure::drive_window $times [square_wave $times {500e-9} {}] 0.6 100e-9]
    set none [measure::drive_window $times [square_wave $times {50e-9} {70e-9}] 0.6 100e-9]
    list [dict get $open injected] [ps [dict get $open off]] [dict get $none injected] [ps [dict get $none on]]
} -result {1 1500000.000 0 1500000.000}

test injection-end {the whole run's injection ends when drv_en falls, and needs READY} -body {
    set times [time_grid 0.25e-9 1.5e-6]
    set drive [square_wave $times {500e-9} {1200e-9}]
    set ready [square_wave $times {1210e-9} {}]
    set flat [lrepeat [llength $times] 0.0]
    list [ps [measure::injection_end $times $drive $ready 0.6 500e-9]] \
        [catch {measure::injection_end $times $drive $flat 0.6 500e-9} first] $first \
        [catch {measure::injection_end $times [square_wave $times {500e-9} {}] $ready 0.6 500e-9} second] $second
} -result {1200000.000 1 {READY never rose after drv_en did at 500e-9} 1 {drv_en never fell after 500e-9}}

test inject-window {cycles 2 to 12 in the calibration run, 13 to 23 in the whole run} -body {
    set edges [inject_edges 500e-9 30]
    set figures {}
    foreach bench {calibration top} {
        lassign [measure::inject_window $bench $edges] from to
        lappend figures [measure::inject_cycles $bench] [ps [expr {($to - $from) / 10.0 - 100e-9}]]
    }
    set figures
} -result {{2 12} 13.000 {13 23} 35.000}

test inject-window-short {a run that stops before the window ends, or an unknown bench, is an error} -body {
    set edges [inject_edges 500e-9 12]
    list [catch {measure::inject_window calibration $edges} message] $message \
        [llength [measure::inject_window calibration [inject_edges 500e-9 13]]] [catch {measure::inject_cycles line}]
} -result {1 {only 12 CLK_INJ edges, the window ends at edge 12} 2 1}

test ringing-zeros {cycles 2 to 8 of the ringing, and injection starting too soon is an error} -body {
    set zeros [measure::ringing_zeros $grid $crystal 20e-9 100e-9 1e-6]
    list [lmap zero $zeros {ps $zero}] [catch {measure::ringing_zeros $grid $crystal 20e-9 100e-9 700e-9}]
} -result {{220000.000 320000.000 420000.000 520000.000 620000.000 720000.000 820000.000} 1}

# Delay line bench

test line-code-times {the codes are read 5 ns before CLK_REF edges 11 and 12} -body {
    set edges [lrange $reference_rises 1 end]
    list [all_near [measure::line_code_times $edges] \
        [list [expr {[lindex $reference_rises 11] - 5e-9}] [expr {[lindex $reference_rises 12] - 5e-9}]] 1e-18] \
        [catch {measure::line_code_times [lrange $edges 0 10]} message] $message
} -result {1 1 {edge 12 never came, only 11 did}}

test line-rail-windows {the latch from edge 9 to half a period after edge 11, the ring a period after closure} -body {
    set edges [lrange $reference_rises 1 end]
    set windows [measure::line_rail_windows $edges 1.3e-6 1.8e-6 100e-9]
    list [all_near [dict get $windows latch] [list [lindex $reference_rises 9] [expr {[lindex $reference_rises 11] + 50e-9}]] 1e-18] \
        [all_near [dict get $windows ring] {1.4e-6 1.8e-6} 1e-18] \
        [catch {measure::line_rail_windows [lrange $edges 0 9] 1.3e-6 1.8e-6 100e-9}]
} -result {1 1 1}

test line-rail-average {a rail that rises 1 mV a microsecond reads the latch window's midpoint} -body {
    set rail [lmap time $grid {expr {1.2 + 1e3 * $time}}]
    set windows [measure::line_rail_windows [lrange $reference_rises 1 end] 1.3e-6 1.6e-6 100e-9]
    lassign [dict get $windows latch] from to
    format %.4f [expr {([measure::average $grid $rail $from $to] - 1.2) * 1e6}]
} -result [format %.4f [expr {([lindex $reference_rises 9] + [lindex $reference_rises 11] + 50e-9) / 2 * 1e9}]]

test even-loops {an even number of loops from the second edge, and too few edges an error} -body {
    list [measure::even_loops {1 2 3 4 5 6 7}] [measure::even_loops {1 2 3 4 5 6 7 8}] [measure::even_loops {1 2 3}] \
        [catch {measure::even_loops {1 2}} message] $message
} -result {{1 5} {1 7} {1 1} 1 {only 2 CLK_INJ edges after ring closure, 3 needed}}

test high-low {high and low time over whole loops, and no loop is an error} -body {
    set times [time_grid 0.25e-9 800e-9]
    set rises {300e-9 400e-9 500e-9 600e-9 700e-9}
    set falls {360e-9 460e-9 560e-9 660e-9 760e-9}
    set out [square_wave $times $rises $falls]
    list [lmap value [measure::high_low $times $out 0.6 250e-9] {ps $value}] \
        [catch {measure::high_low $times $out 0.6 650e-9} message] $message
} -result {{240000.000 160000.000} 1 {only 1 rising edges after 650e-9, 2 needed}}

test line-taps {one high select line gives its tap, none or two give -1, and the top bank bit} -body {
    set names {}
    set columns {}
    foreach {name value} {sel0 0 sel1 1.2 sel2 0 sel3 1.2 sel4 1.2 q0 1.2 q1 1.2 q2 0 q3 1.2} {
        lappend names time v($name)
        lappend columns {0 1e-6} [list $value $value]
    }
    for {set j 4} {$j < 32} {incr j} {
        lappend names time v(q$j)
        lappend columns {0 1e-6} {0 0}
    }
    set codes [dict create path codes names $names columns $columns]
    list [measure::selected_tap $codes 0 3 1e-6 0.6] [measure::selected_tap $codes 0 1 1e-6 0.6] \
        [measure::selected_tap $codes 2 3 1e-6 0.6] [measure::top_tap $codes 0.5e-6 1 0.6] [measure::top_tap $codes 0.5e-6 0 0.6]
} -result {1 -1 -1 3 31}

test stage-position {the last tap passed plus the part of the next element, and the mean element} -body {
    set columns {}
    set names {}
    set tap_grid [time_grid 0.01e-9 20e-9]
    foreach j {0 1 2 3} {
        lappend names time v(tap$j)
        lappend columns $tap_grid [square_wave $tap_grid [list [expr {2e-9 + $j * 1e-9}]] {}]
    }
    set data [dict create path taps names $names columns $columns]
    set reached [measure::tap_times $data {tap0 tap1 tap2 tap3} 0.6 0]
    set result [measure::stage_position $reached 3.75e-9]
    list [format %.3f [dict get $result position]] [format %.3f [expr {[dict get $result element] * 1e9}]] \
        [catch {measure::stage_position [list [lindex $reached 0] {} {}] 3e-9} message] $message
} -result {1.750 1.000 1 {only 1 taps reached in a row, 2 needed}}

test stage3-margin {each sample's window spans one stage-2 element, placed by the stage-2 part element} -body {
    set stage2 [dict create position 7.25 element 1e-9]
    set rise [dict create position 12.5 element 100e-12]
    set fall [dict create position 14.0 element 100e-12]
    set result [measure::stage3_margin $stage2 $rise $fall 32]
    list [format %.2f [dict get $result width]] [format %.2f [dict get $result margin]] \
        [lmap window [dict get $result windows] {lmap edge $window {format %.2f $edge}}]
} -result {10.00 9.00 {{10.00 20.00} {11.50 21.50}}}

# Post scripts on synthetic runs

test tia-step-post {the TIA bench prints every period's error, the stage figures and the 20 ns low pulse after the release} -body {
    set folder [file join $scratch tia_step]
    file mkdir $folder
    set active [square_wave $grid {120e-9} {}]
    set path [wrdata_file tia_step.dat {i(vim) v(clk_ref) v(start) v(xtia.act)} $grid $crystal $reference $start_wave $active]
    file rename $path [file join $folder tia_step.dat]
    lassign [run_post tia_step_post.tcl $folder] code figures
    list $code [dict get $figures clk_ref_rise_1_ps] [dict get $figures clk_ref_fall_10_ps] \
        [dict get $figures clk_ref_stage1_ps] [dict get $figures clk_ref_stage2_ps] \
        [dict get $figures clk_ref_stage3_rise_ps] [dict get $figures clk_ref_stage3_fall_ps] \
        [dict get $figures clk_ref_min_pulse_ns] \
        [expr {[dict get $figures ringing_pull_ppm] == [format %.1f [expr {(10e6 / [measure::series_hz] - 1) * 1e6}]]}]
} -result {0 1.00 12.50 5.00 7.00 9.00 12.50 20.00 1}

# A calibration run on a 0.25 ns grid to 2.9 us: START at 100 ns, CLK_REF as above, drv_en
# from 1.3 us, CLK_INJ 20 ns later with one stray pulse before, READY and code_error low, a flat
# rail
proc calibration_run {name reference_wave} {
    global scratch pi
    set times [time_grid 0.25e-9 2.9e-6]
    set drive [square_wave $times {1.3e-6} {}]
    set inject_rises [concat {500e-9} [inject_edges 1.3e-6 16]]
    set inject [square_wave $times $inject_rises [lmap edge $inject_rises {expr {$edge + 50e-9}}]]
    set flat [lrepeat [llength $times] 0.0]
    set rail [lrepeat [llength $times] 1.2]
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [wrdata_file $name.dat \
        {i(vim) v(xdut.clk_ref) v(xdut.clk_inj) v(xdut.drv_en) v(ready) v(xdut.code_error) v(start) v(xdut.ring) v(xdut.vdd_line) v(xi) v(xo)} \
        $times [crystal_wave $times] [{*}$reference_wave $times] $inject $drive $flat $flat \
        [square_wave $times {100e-9} {}] $flat $rail $flat $rail]
    file rename $path [file join $folder calibration.dat]
    return $folder
}

proc synthetic_reference {times} {
    lassign [reference_edges 13] rises falls
    square_wave $times $rises $falls
}

test calibration-post {the calibration bench's stage-3 pairs, enable cycles and injection window} -body {
    lassign [run_post top_post.tcl [calibration_run calibration synthetic_reference] calibration] code figures
    list $code [dict get $figures decoded] [format %.3f [dict get $figures clk_ref_stage3_rise_ps]] \
        [format %.3f [dict get $figures clk_ref_stage3_fall_ps]] [format %.6f [dict get $figures enable_cycles]] \
        [dict get $figures drive_cycles] [format %.3f [dict get $figures inj_vs_latched_ps]] \
        [expr {abs([dict get $figures rail_shift_uv]) < 1e-6}]
} -result [list 0 1 9.000 12.500 [format %.6f [expr {1.2e-6 * [measure::series_hz]}]] 16 2.000 1]

proc short_reference {times} {
    lassign [reference_edges 10] rises falls
    square_wave $times $rises $falls
}

test calibration-short {a calibration run with ten CLK_REF edges after START prints no stage-3 figure} -body {
    lassign [run_post top_post.tcl [calibration_run short short_reference] calibration] code figures output
    list $code [dict exists $figures clk_ref_stage3_rise_ps] [string match "*only 10 rising edges*" $output]
} -result {1 0 1}

# Leave the counts for all.tcl to report.
file delete -force $scratch
