# Waveform measurements for the period-latch benches

package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata signal crossings period_error envelope worst average paired_periods
    namespace export series_hz
}

# Tcl's own test also takes nan, inf and hex, which never belong in a waveform.
proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc measure::number {text what} {
    if {![is_number $text]} {
        error "$what is not a number: '$text'"
    }
    return [scan $text %g]
}

# Reading wrdata files

# ngspice writes a time column before every vector, and with wr_vecnames a first line of names.
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set columns {}
    set width 0
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        if {$rows == 0 && [llength $names] == 0 && ![is_number [lindex $fields 0]]} {
            foreach field $fields {
                if {[is_number $field]} {
                    error "$path:$lineNumber: a header mixes names and numbers"
                }
            }
            set names $fields
            continue
        }

        if {$width == 0} {
            set width [llength $fields]
            if {$width % 2 != 0} {
                error "$path:$lineNumber: $width columns, not time and value pairs"
            }
            if {[llength $names] != 0 && [llength $names] != $width} {
                error "$path:$lineNumber: [llength $names] names for $width columns"
            }
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "$path:$lineNumber: [llength $fields] columns where $width were before"
        }

        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$lineNumber: '$field' is not a number"
            }
            lset columns $index end+1 [scan $field %g]
            incr index
        }
        incr rows
    }

    if {$rows == 0} {
        error "$path: no data"
    }
    return [dict create path $path names $names columns $columns]
}

# One vector as {times values}, by its 1-based position or its name (v(out) or out)
proc measure::signal {data which} {
    set columns [dict get $data columns]
    set count [expr {[llength $columns] / 2}]
    if {[string is integer -strict $which]} {
        set position $which
    } else {
        set position 0
        set names [dict get $data names]
        for {set k 1} {$k <= $count} {incr k} {
            set name [lindex $names [expr {2 * $k - 1}]]
            if {[string equal -nocase $name $which] || [string equal -nocase $name "v($which)"]} {
                set position $k
                break
            }
        }
        if {$position == 0} {
            error "[dict get $data path]: no vector '$which' in '[join $names]'"
        }
    }
    if {$position < 1 || $position > $count} {
        error "[dict get $data path]: vector $position of $count asked for"
    }
    return [list [lindex $columns [expr {2 * $position - 2}]] [lindex $columns [expr {2 * $position - 1}]]]
}

# Threshold crossings

# A level written as N% lies that far from the lowest to the highest sample.
proc measure::level {values text} {
    if {[regexp {^(.+)%$} $text -> percent]} {
        set percent [number $percent "level"]
        set low [::tcl::mathfunc::min {*}$values]
        set high [::tcl::mathfunc::max {*}$values]
        return [expr {$low + $percent / 100.0 * ($high - $low)}]
    }
    return [number $text "level"]
}

proc measure::crossings {times values level edge} {
    if {$edge ni {rising falling}} {
        error "edge must be rising or falling, not '$edge'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings need at least two samples with a time each"
    }
    set level [number $level "level"]

    set found {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rising"} {
            set crossed [expr {$previousValue < $level && $value >= $level}]
        } else {
            set crossed [expr {$previousValue > $level && $value <= $level}]
        }
        if {$crossed} {
            lappend found [expr {$previousTime + ($level - $previousValue) * ($time - $previousTime) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $found
}

# Crossings strictly between two times
proc measure::crossings_between {times values level edge after {before inf}} {
    set found {}
    foreach time [crossings $times $values $level $edge] {
        if {$time > $after && $time < $before} {
            lappend found $time
        }
    }
    return $found
}

# Linear interpolation inside the sampled range
proc measure::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the samples"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($time - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

# Periods of a signal paired with clock edges

# Each clock edge is paired with the signal's zero crossings of one direction: the first edge with
# the last crossing before it, the next edges with the crossings counted on from there. Returns
# the signal's period under each clock period, one fewer than the edges.
proc measure::paired_periods {times values edges direction} {
    if {[llength $edges] < 2} {
        error "paired periods need at least two clock edges"
    }
    set zeros [crossings $times $values 0.0 $direction]
    set first [lindex $edges 0]
    set index -1
    foreach zero $zeros {
        if {$zero < $first} {
            incr index
        }
    }
    if {$index < 0 || $index + [llength $edges] > [llength $zeros]} {
        error "too few $direction zero crossings for [llength $edges] clock edges"
    }
    set periods {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        lappend periods [expr {[lindex $zeros [expr {$index + $k}]] - [lindex $zeros [expr {$index + $k - 1}]]}]
    }
    return $periods
}

# Time average

# The samples are joined by straight lines, so uneven steps are fine.
proc measure::average {times values from to} {
    set from [number $from "window start"]
    set to [number $to "window end"]
    if {$to <= $from} {
        error "window end $to must come after its start $from"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is not inside the samples ([lindex $times 0] to [lindex $times end])"
    }
    set t0 $from
    set v0 [value_at $times $values $from]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + ($time - $t0) * ($value + $v0) / 2.0}]
        set t0 $time
        set v0 $value
    }
    set area [expr {$area + ($to - $t0) * ([value_at $times $values $to] + $v0) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

# Series resonance

# The reference of every injection error: the series resonance of a crystal's motional arm,
# f = 1 / (2 pi sqrt(Lm Cm)). With no arguments, the benches' crystal (Lm 25.3 mH, Cm 10 fF).
proc measure::series_hz {{lm 25.3e-3} {cm 10e-15}} {
    if {$lm <= 0 || $cm <= 0} {
        error "series resonance needs a positive Lm and Cm"
    }
    return [expr {1.0 / (2 * acos(-1) * sqrt($lm * $cm))}]
}

# Period error

# Edges are counted from 0. The mean period runs from edge first to edge last.
proc measure::period_error {edges reference first last} {
    set reference [number $reference "reference frequency"]
    if {$reference <= 0} {
        error "reference frequency must be positive"
    }
    foreach index [list $first $last] {
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $edges]} {
            error "edge index '$index' is outside 0 to [expr {[llength $edges] - 1}]"
        }
    }
    if {$last <= $first} {
        error "the last edge ($last) must come after the first ($first)"
    }
    set period [expr {([lindex $edges $last] - [lindex $edges $first]) / ($last - $first)}]
    if {$period <= 0} {
        error "edge times do not increase"
    }
    set error_ppm [expr {(1.0 / $period / $reference - 1.0) * 1e6}]
    return [dict create error_ppm $error_ppm period_s $period]
}

# Envelope

# Each whole cycle from the window's start is demodulated against cos and sin. The samples are
# joined by straight lines and integrated exactly, so uneven steps are fine, but the result is the
# amplitude of that polyline, low by about (omega h)^2 / 12 for a step h (2e-5 at 250 ps and
# 10 MHz). The DC part drops out over whole cycles.
proc measure::envelope {times values frequency from to} {
    set frequency [number $frequency "frequency"]
    set from [number $from "window start"]
    set to [number $to "window end"]
    if {$frequency <= 0} {
        error "frequency must be positive"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is not inside the samples ([lindex $times 0] to [lindex $times end])"
    }
    set period [expr {1.0 / $frequency}]
    set cycles [expr {int(($to - $from) / $period + 1e-9)}]
    if {$cycles < 1} {
        error "window $from to $to holds no whole cycle of $frequency Hz"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]

    set amplitudes {}
    set totalInPhase 0.0
    set totalQuadrature 0.0
    set index 0
    set count [llength $times]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$from + $cycle * $period}]
        set end [expr {$start + $period}]
        while {$index < $count && [lindex $times $index] <= $start} {
            incr index
        }

        set inPhase 0.0
        set quadrature 0.0
        set t0 $start
        set v0 [value_at $times $values $start]
        while {$index < $count && [lindex $times $index] < $end} {
            set t1 [lindex $times $index]
            set v1 [lindex $values $index]
            if {$t1 > $t0} {
                lassign [segment $t0 $v0 $t1 $v1 $start $omega] c s
                set inPhase [expr {$inPhase + $c}]
                set quadrature [expr {$quadrature + $s}]
            }
            set t0 $t1
            set v0 $v1
            incr index
        }
        if {$end > $t0} {
            lassign [segment $t0 $v0 $end [value_at $times $values $end] $start $omega] c s
            set inPhase [expr {$inPhase + $c}]
            set quadrature [expr {$quadrature + $s}]
        }

        lappend amplitudes [expr {2.0 / $period * hypot($inPhase, $quadrature)}]
        set totalInPhase [expr {$totalInPhase + $inPhase}]
        set totalQuadrature [expr {$totalQuadrature + $quadrature}]
    }

    # Every cycle starts at phase 0, so the cycles add up coherently.
    set mean [expr {2.0 / ($cycles * $period) * hypot($totalInPhase, $totalQuadrature)}]
    return [dict create peak [::tcl::mathfunc::max {*}$amplitudes] mean $mean cycles $cycles]
}

# Integrals of the line from (t0, v0) to (t1, v1) times cos and sin of omega (t - start)
proc measure::segment {t0 v0 t1 v1 start omega} {
    set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
    set a0 [expr {$omega * ($t0 - $start)}]
    set a1 [expr {$omega * ($t1 - $start)}]
    set c [expr {($v1 * sin($a1) - $v0 * sin($a0)) / $omega + $slope * (cos($a1) - cos($a0)) / ($omega * $omega)}]
    set s [expr {-($v1 * cos($a1) - $v0 * cos($a0)) / $omega + $slope * (sin($a1) - sin($a0)) / ($omega * $omega)}]
    return [list $c $s]
}

# Worst case

# The value of largest magnitude, with its sign. On a tie the first one wins.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst of an empty list"
    }
    set best {}
    foreach value $values {
        set value [number $value "worst candidate"]
        if {$best eq {} || abs($value) > abs($best)} {
            set best $value
        }
    }
    return $best
}

# Command line

proc measure::usage {} {
    return "usage: tclsh measure.tcl \[-name NAME\] COMMAND ARGS
  edges FILE VECTOR LEVEL rising|falling
  gated_edges FILE CLOCK GATE LEVEL
  ppm FILE VECTOR LEVEL rising|falling REFERENCE_HZ FIRST LAST
  envelope FILE VECTOR FREQUENCY_HZ FROM TO
  worst VALUE ...
VECTOR is a position from 1 or a name from the header. LEVEL may be N% of the swing."
}

# Figures in print order, the main one first
proc measure::command {arguments} {
    set name {}
    if {[lindex $arguments 0] eq "-name"} {
        set name [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set arguments [lassign $arguments command]

    switch -- $command {
        edges {
            expect $arguments 4
            lassign $arguments path vector level edge
            lassign [signal [read_wrdata $path] $vector] times values
            set found [crossings $times $values [level $values $level] $edge]
            if {[llength $found] == 0} {
                error "no $edge edge of $vector in $path"
            }
            set figures [list edges [llength $found] first_edge_s [lindex $found 0] last_edge_s [lindex $found end]]
        }
        gated_edges {
            expect $arguments 4
            lassign $arguments path clock gate level
            set data [read_wrdata $path]
            lassign [signal $data $clock] clockTimes clockValues
            lassign [signal $data $gate] gateTimes gateValues
            set gateLevel [level $gateValues $level]
            set count 0
            foreach time [crossings $clockTimes $clockValues [level $clockValues $level] rising] {
                if {[value_at $gateTimes $gateValues $time] > $gateLevel} {
                    incr count
                }
            }
            set figures [list gated_edges $count]
        }
        ppm {
            expect $arguments 7
            lassign $arguments path vector level edge reference first last
            lassign [signal [read_wrdata $path] $vector] times values
            set found [crossings $times $values [level $values $level] $edge]
            set result [period_error $found $reference $first $last]
            set figures [list error_ppm [dict get $result error_ppm] period_s [dict get $result period_s]]
        }
        envelope {
            expect $arguments 5
            lassign $arguments path vector frequency from to
            lassign [signal [read_wrdata $path] $vector] times values
            set result [envelope $times $values $frequency $from $to]
            set figures [list envelope_peak [dict get $result peak] envelope_mean [dict get $result mean]]
        }
        worst {
            if {[llength $arguments] == 0} {
                error "worst needs at least one value"
            }
            set figures [list worst [worst $arguments]]
        }
        default {
            error [usage]
        }
    }

    if {$name ne {}} {
        set figures [list $name [lindex $figures 1]]
    }
    return $figures
}

proc measure::expect {arguments count} {
    if {[llength $arguments] != $count} {
        error [usage]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::command $argv} figures]} {
        puts stderr "measure: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
