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

# Leave the counts for all.tcl to report.
file delete -force $scratch
