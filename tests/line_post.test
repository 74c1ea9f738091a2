# Tests of benches/line_post.tcl on synthetic line runs

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set post [file join $root benches line_post.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] line-post-test-[pid]]
file mkdir $scratch

# Helpers

# A square of 0 and vdd with 1 ns ramps, rising at each time in rises and falling at each in falls
proc square {time rises falls vdd} {
    set value 0.0
    foreach edge [lsort -real [concat $rises $falls]] {
        if {$time < $edge} {
            break
        }
        set target [expr {$edge in $rises ? $vdd : 0.0}]
        set value [expr {$time >= $edge + 1e-9 ? $target : ($target == 0.0 ? $vdd * (1 - ($time - $edge) / 1e-9) : $vdd * ($time - $edge) / 1e-9)}]
    }
    return $value
}

proc write_run {folder names columns} {
    set channel [open $folder w]
    puts $channel " [join [lmap name $names {list time $name}] {  }]"
    set times [lindex $columns 0]
    for {set i 0} {$i < [llength $times]} {incr i} {
        set row {}
        foreach vector [lrange $columns 1 end] {
            lappend row [format %.12e [lindex $times $i]] [format %.9e [lindex $vector $i]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# A line run: START at 100 ns, CLK_REF at 100 ns from 150 ns, the ring closed at 1300 ns and
# running at ring_period after a second cycle 5 ns longer, DRV_EN rising at 1310 ns, code_error
# at its end level, the given selected taps, and a rail rising 1 mV a microsecond from vdd
proc line_run {name ring_period error_level taps} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set vdd 1.2

    set reference_rises {}
    set reference_falls {}
    for {set k 0} {$k < 16} {incr k} {
        lappend reference_rises [expr {150e-9 + $k * 100e-9}]
        lappend reference_falls [expr {200e-9 + $k * 100e-9}]
    }
    set ring_rises {}
    set ring_falls {}
    for {set k 0} {$k < 5} {incr k} {
        set stretch [expr {$k >= 2 ? 5e-9 : 0.0}]
        lappend ring_rises [expr {1300e-9 + $k * $ring_period + $stretch}]
        lappend ring_falls [expr {1300e-9 + ($k + 0.5) * $ring_period + $stretch}]
    }

    set columns [lrepeat 9 {}]
    for {set i 0} {$i <= 3600} {incr i} {
        set time [expr {$i * 0.5e-9}]
        set row [list $time \
            [square $time $ring_rises $ring_falls $vdd] \
            [square $time $ring_rises $ring_falls $vdd] \
            [square $time {1300e-9} {} $vdd] \
            [expr {$time > 1500e-9 ? $error_level : 0.0}] \
            [square $time $reference_rises $reference_falls $vdd] \
            [expr {$vdd + $time * 1e3}] \
            [square $time {100e-9} {} $vdd] \
            [square $time {1310e-9} {} $vdd]]
        for {set j 0} {$j < 9} {incr j} {
            lset columns $j end+1 [lindex $row $j]
        }
    }
    write_run [file join $folder line.dat] {v(clk_inj) v(out) v(ring) v(code_error) v(clk_ref) v(vdd_line) v(start) v(drv_en)} $columns

    # Select lines SEL0 to SEL75 from 1 us to the end, and bank outputs Q0 to Q31 that read
    # Q0 to Q11 high up to 1.2 us, between edges 11 and 12, and Q21 to Q31 high after
    set names {}
    set columns [list {1e-6 1.2e-6 1.2001e-6 1.8e-6}]
    for {set j 0} {$j < 76} {incr j} {
        lappend names v(sel$j)
        lappend columns [expr {$j in $taps ? [lrepeat 4 $vdd] : {0 0 0 0}}]
    }
    for {set j 0} {$j < 32} {incr j} {
        lappend names v(q$j)
        lappend columns [list [expr {$j < 12 ? $vdd : 0}] [expr {$j < 12 ? $vdd : 0}] \
            [expr {$j > 20 ? $vdd : 0}] [expr {$j > 20 ? $vdd : 0}]]
    }
    write_run [file join $folder codes.dat] $names $columns
    return $folder
}

proc post {folder} {
    global post
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    set code [catch {exec [info nameofexecutable] $post 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures]
}

# Stage 1 tap 5, stage 2 tap 7 (SEL27), stage 3 tap 12 (SEL56)
set good_taps {5 27 56}

# Decoded and undecoded samples

test line-decoded {a decoded ring at 100 ns prints its injection error against series resonance} -body {
    lassign [post [line_run decoded 100e-9 0.0 $good_taps]] code figures
    set expected [expr {(1.0 / 100e-9 - [measure::series_hz]) / [measure::series_hz] * 1e6}]
    list $code [dict get $figures decoded] [expr {abs([dict get $figures inj_error_ppm] - $expected) < 1.0}]
} -result {0 1 1}

test line-decoded-sign {a ring 1000 ppm fast of series resonance reads about +1000 ppm} -body {
    set period [expr {1.0 / ([measure::series_hz] * 1.001)}]
    lassign [post [line_run fast $period 0.0 $good_taps]] code figures
    expr {abs([dict get $figures inj_error_ppm] - 1000.0) < 1.0}
} -result 1

test line-codes {stage-3 codes read before edges 11 and 12, and CLK_INJ from the second edge} -body {
    lassign [post [line_run codes 100e-9 0.0 $good_taps]] code figures
    list $code [dict get $figures stage3_rise_top] [dict get $figures stage3_fall_top] [dict get $figures inj_periods]
} -result {0 11 20 2}

test line-rails {the rail over the latch, edge 9 to half a period after edge 11, and over the ring} -body {
    lassign [post [line_run rails 100e-9 0.0 $good_taps]] code figures
    set period [expr {1.0 / [measure::series_hz]}]
    # the square's ramps cross half way 0.5 ns after each edge
    set latch [expr {1200.0 + (950.5e-9 + 1150.5e-9 + $period / 2) / 2 * 1e6}]
    set ring [expr {1200.0 + (1300.5e-9 + $period + 1.8e-6) / 2 * 1e6}]
    list $code [expr {abs([dict get $figures rail_latch_mv] - $latch) < 1e-4}] \
        [expr {abs([dict get $figures rail_ring_mv] - $ring) < 1e-4}]
} -result {0 1 1}

test line-code-error {a sample that raised code_error prints no injection error} -body {
    lassign [post [line_run flagged 100e-9 1.2 $good_taps]] code figures
    list $code [dict get $figures code_error] [dict get $figures decoded] \
        [dict exists $figures inj_error_ppm] [dict exists $figures inj_vs_input_ppm]
} -result {0 1 0 0 0}

test line-no-tap {a stage with no selected tap prints no injection error} -body {
    lassign [post [line_run untapped 100e-9 0.0 {5 27}]] code figures
    list $code [dict get $figures stage3_tap] [dict get $figures decoded] [dict exists $figures inj_error_ppm]
} -result {0 -1 0 0}

test line-two-taps {a stage with two selected taps prints no injection error} -body {
    lassign [post [line_run doubled 100e-9 0.0 {5 27 56 57}]] code figures
    list $code [dict get $figures stage3_tap] [dict get $figures decoded] [dict exists $figures inj_error_ppm]
} -result {0 -1 0 0}

test line-enable {START to the first drive edge in crystal cycles, and none for a sample that raised code_error} -body {
    lassign [post [line_run enable 100e-9 0.0 $good_taps]] code figures
    lassign [post [line_run enable_flagged 100e-9 1.2 $good_taps]] flagged_code flagged
    set expected [expr {(1310.5e-9 - 100.5e-9) * [measure::series_hz]}]
    list $code [expr {abs([dict get $figures enable_cycles] - $expected) < 1e-6}] $flagged_code \
        [dict exists $flagged enable_cycles]
} -result {0 1 0 0}

test line-missing {a run folder without its codes fails and prints no injection error} -body {
    set folder [line_run missing 100e-9 0.0 $good_taps]
    file delete [file join $folder codes.dat]
    lassign [post $folder] code figures
    list $code [dict exists $figures inj_error_ppm]
} -result {1 0}

file delete -force $scratch
