# Waveform measurements for the period-latch benches

package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata signal crossings period_error envelope worst average paired_periods
    namespace export series_hz first_edge last_edge edges_after edge_number falls_after latched_errors
    namespace export stage3_pairs stage_periods drive_window injection_end ringing_zeros inject_cycles
    namespace export inject_window hold_edges shortest_pulse line_code_times line_rail_windows even_loops
    namespace export high_low selected_tap top_tap tap_times stage_position stage3_margin
    namespace export print_stage3_margin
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

# Edge picking

proc measure::first_edge {times values level edge {after -inf} {before inf}} {
    set found [crossings_between $times $values $level $edge $after $before]
    if {[llength $found] == 0} {
        error "no $edge edge after $after"
    }
    return [lindex $found 0]
}

proc measure::last_edge {times values level edge} {
    set found [crossings $times $values $level $edge]
    if {[llength $found] == 0} {
        error "no $edge edge in the run"
    }
    return [lindex $found end]
}

# The first count edges after a time, so that edge k is index k - 1
proc measure::edges_after {times values level edge after count} {
    set found [crossings_between $times $values $level $edge $after]
    if {[llength $found] < $count} {
        error "only [llength $found] $edge edges after $after, $count needed"
    }
    return [lrange $found 0 [expr {$count - 1}]]
}

# Edge k counted from 1, as the sequencer counts CLK_REF
proc measure::edge_number {edges k} {
    if {![string is integer -strict $k] || $k < 1 || $k > [llength $edges]} {
        error "edge $k never came, only [llength $edges] did"
    }
    return [lindex $edges [expr {$k - 1}]]
}

proc measure::falls_after {times values level rises} {
    set falls {}
    foreach rise $rises {
        set found [crossings_between $times $values $level falling $rise]
        if {[llength $found] == 0} {
            error "no falling edge after the rising edge at $rise"
        }
        lappend falls [lindex $found 0]
    }
    return $falls
}

# Each clock period less the crystal's period paired with it (paired_periods), in seconds
proc measure::latched_errors {times motional edges direction} {
    set errors {}
    foreach crystal [paired_periods $times $motional $edges $direction] \
        start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend errors [expr {($end - $start) - $crystal}]
    }
    return $errors
}

# Stage 3 of the sequencer

# Stage 3 latches the rising period from CLK_REF edge 9 to edge 10, counted from the first edge
# after START, and the falling period between the falls that follow edges 10 and 11. Its rail
# window runs from edge 9 to the second of those falls.
proc measure::stage3_pairs {times clock level start} {
    set rises [edges_after $times $clock $level rising $start 11]
    set falls [falls_after $times $clock $level [lrange $rises 9 10]]
    return [dict create rise [lrange $rises 8 9] fall $falls window [list [lindex $rises 8] [lindex $falls 1]]]
}

# Period k of a list runs from CLK_REF edge k to edge k + 1 (rising) or from the fall after edge
# k to the fall after edge k + 1 (falling), edges counted from 1 after START or the hold's
# release. Stages 1 and 2 latch rising periods 5 and 7, stage 3 rising period 9 and falling
# period 10, the same pairs as stage3_pairs.
proc measure::stage_periods {rising falling} {
    if {[llength $rising] < 9 || [llength $falling] < 10} {
        error "stage 3 needs 9 rising and 10 falling periods, not [llength $rising] and [llength $falling]"
    }
    return [dict create stage1 [lindex $rising 4] stage2 [lindex $rising 6] \
        stage3_rise [lindex $rising 8] stage3_fall [lindex $falling 9]]
}

# Injection

# The calibration run stops during injection, so a drv_en that never falls ends the window at
# the last sample. Without a rise after START there was no injection.
proc measure::drive_window {times drive level start} {
    set end [lindex $times end]
    set rises [crossings_between $times $drive $level rising $start]
    if {[llength $rises] == 0} {
        return [dict create injected 0 on $end off $end]
    }
    set on [lindex $rises 0]
    set falls [crossings_between $times $drive $level falling $on]
    set off [expr {[llength $falls] ? [lindex $falls 0] : $end}]
    return [dict create injected 1 on $on off $off]
}

# The whole run ends injection with drv_en falling and READY rising. Either one missing means
# injection never ended, and an envelope taken at the last sample would pass for its end.
proc measure::injection_end {times drive ready level on} {
    if {[llength [crossings_between $times $ready $level rising $on]] == 0} {
        error "READY never rose after drv_en did at $on"
    }
    set falls [crossings_between $times $drive $level falling $on]
    if {[llength $falls] == 0} {
        error "drv_en never fell after $on"
    }
    return [lindex $falls 0]
}

# Rising zero crossings over ringing cycles 2 to 8, taken before injection starts
proc measure::ringing_zeros {times motional start period until} {
    set zeros [crossings_between $times $motional 0.0 rising [expr {$start + 1.5 * $period}] $until]
    if {[llength $zeros] < 7} {
        error "only [llength $zeros] rising zero crossings of the ringing before $until, 7 needed"
    }
    return [lrange $zeros 0 6]
}

# CLK_INJ edges, counted from 0 at drv_en's rise, that bound the ten cycles compared with the
# latch. The calibration run stops after about 13 cycles, so it takes cycles 2 to 12.
proc measure::inject_cycles {bench} {
    switch -- $bench {
        top {return {13 23}}
        calibration {return {2 12}}
        default {error "no injection window for bench '$bench'"}
    }
}

proc measure::inject_window {bench edges} {
    lassign [inject_cycles $bench] first last
    if {$last >= [llength $edges]} {
        error "only [llength $edges] CLK_INJ edges, the window ends at edge $last"
    }
    return [list [lindex $edges $first] [lindex $edges $last]]
}

# TIA hold

# CLK_REF after the hold's release (ACTIVE rising): rising edges 1 to 12 and falling edges 1.5
# to 11.5, each the first fall after its rising edge. The span runs from edge 1 to edge 12.
proc measure::hold_edges {times clock active level} {
    set releases [crossings $times $active $level rising]
    if {[llength $releases] == 0} {
        error "the hold never released (no rising edge of ACTIVE)"
    }
    set release [lindex $releases 0]
    set rises [edges_after $times $clock $level rising $release 12]
    set falls [falls_after $times $clock $level [lrange $rises 0 10]]
    return [dict create release $release rises $rises falls $falls \
        span [list [lindex $rises 0] [lindex $rises end]]]
}

# Shortest high or low time, which shows a runt pulse
proc measure::shortest_pulse {times values level from to} {
    set edges [lsort -real [concat [crossings_between $times $values $level rising $from $to] \
        [crossings_between $times $values $level falling $from $to]]]
    if {[llength $edges] < 2} {
        error "fewer than two edges between $from and $to"
    }
    set shortest inf
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set shortest [expr {min($shortest, $b - $a)}]
    }
    return $shortest
}

# Delay line bench

# The sequencer reads the rising stage-3 code just before CLK_REF edge 11 and the falling code
# just before edge 12, so both are sampled 5 ns ahead of their edge.
proc measure::line_code_times {edges} {
    return [list [expr {[edge_number $edges 11] - 5e-9}] [expr {[edge_number $edges 12] - 5e-9}]]
}

# The rail is averaged over the stage-3 latch, from edge 9 to the falling sample half a period
# after edge 11, and over the ring, from one period after its closure to the end.
proc measure::line_rail_windows {edges ring_start end period} {
    set latch [list [edge_number $edges 9] [expr {[edge_number $edges 11] + $period / 2}]]
    set ring [list [expr {$ring_start + $period}] $end]
    return [dict create latch $latch ring $ring]
}

# From the second CLK_INJ edge after closure over an even number of loops, so the rising and
# falling loop delays weigh equally. Returns the first and last edge index.
proc measure::even_loops {edges} {
    if {[llength $edges] < 3} {
        error "only [llength $edges] CLK_INJ edges after ring closure, 3 needed"
    }
    return [list 1 [expr {1 + 2 * (([llength $edges] - 2) / 2)}]]
}

# Total high and low time of the ring's output over its whole loops after a time
proc measure::high_low {times values level after} {
    set rises [crossings_between $times $values $level rising $after]
    if {[llength $rises] < 2} {
        error "only [llength $rises] rising edges after $after, 2 needed"
    }
    set falls [crossings_between $times $values $level falling [lindex $rises 0]]
    set loops [expr {min([llength $rises], [llength $falls]) - 1}]
    if {$loops < 1} {
        error "no whole loop after $after"
    }
    set high 0.0
    set low 0.0
    for {set i 0} {$i < $loops} {incr i} {
        set high [expr {$high + [lindex $falls $i] - [lindex $rises $i]}]
        set low [expr {$low + [lindex $rises [expr {$i + 1}]] - [lindex $falls $i]}]
    }
    return [list $high $low]
}

# The high one of count select lines from SEL<first>, or -1 for none or several
proc measure::selected_tap {codes first count at level} {
    set found {}
    for {set j 0} {$j < $count} {incr j} {
        lassign [signal $codes SEL[expr {$first + $j}]] times values
        if {[value_at $times $values $at] > $level} {
            lappend found $j
        }
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : -1}]
}

# Highest bank output Q0 to Q<count-1> that reads the wanted bit, -1 for none
proc measure::top_tap {codes at wanted level {count 32}} {
    set top -1
    for {set j 0} {$j < $count} {incr j} {
        lassign [signal $codes Q$j] times values
        set bit [expr {[value_at $times $values $at] > $level}]
        if {$bit == $wanted} {
            set top $j
        }
    }
    return $top
}

# Stage-3 margin

# First crossing of each tap after a time, in either direction, {} for a tap not reached
proc measure::tap_times {data names level after} {
    set found {}
    foreach name $names {
        lassign [signal $data $name] times values
        set first {}
        foreach edge {rising falling} {
            set edges [crossings_between $times $values $level $edge $after]
            if {[llength $edges] > 0 && ($first eq {} || [lindex $edges 0] < $first)} {
                set first [lindex $edges 0]
            }
        }
        lappend found $first
    }
    return $found
}

# Where the edge stood in a stage at a sample time, in elements from the first tap: the last
# tap it had passed plus the part of the next element it had run. Also returns the mean
# element over the taps reached in a row from the first.
proc measure::stage_position {tap_times at} {
    set reached {}
    foreach time $tap_times {
        if {$time eq {}} {
            break
        }
        lappend reached $time
    }
    set count [llength $reached]
    if {$count < 2} {
        error "only $count taps reached in a row, 2 needed"
    }
    set element [expr {([lindex $reached end] - [lindex $reached 0]) / ($count - 1)}]
    if {$at < [lindex $reached 0]} {
        error "sample at $at before the first tap at [lindex $reached 0]"
    }
    set top 0
    while {$top + 1 < $count && [lindex $reached [expr {$top + 1}]] <= $at} {
        incr top
    }
    if {$top + 1 < $count} {
        set next [expr {[lindex $reached [expr {$top + 1}]] - [lindex $reached $top]}]
    } else {
        set next $element
    }
    set position [expr {$top + ($at - [lindex $reached $top]) / $next}]
    return [dict create position $position element $element]
}

# The stage-3 position moves by one stage-2 element as the residue runs through the stage-2
# element it was sampled in, so each stage-3 sample can land anywhere in a window that wide in
# fine elements, placed by the stage-2 sample's part element. The margin is the least distance,
# in fine elements, from either sample's window to the codes the sequencer rejects (0 and the
# top tap).
proc measure::stage3_margin {stage2 rise fall taps} {
    set part [expr {[dict get $stage2 position] - floor([dict get $stage2 position])}]
    set fine [expr {([dict get $rise element] + [dict get $fall element]) / 2.0}]
    set width [expr {[dict get $stage2 element] / $fine}]
    set margin inf
    set windows {}
    foreach sample [list $rise $fall] {
        set low [expr {[dict get $sample position] - $part * $width}]
        set high [expr {$low + $width}]
        lappend windows [list $low $high]
        set margin [expr {min($margin, $low - 1.0, ($taps - 1) - $high)}]
    }
    return [dict create margin $margin width $width windows $windows]
}

# Reads stage2.dat, rise3.dat and fall3.dat from a run folder and prints the positions, the
# window width and the margin. Returns the names of the files missing, and prints nothing then.
proc measure::print_stage3_margin {folder level} {
    set missing {}
    foreach name {stage2 rise3 fall3} {
        if {![file isfile [file join $folder $name.dat]]} {
            lappend missing $name.dat
        }
    }
    if {[llength $missing] > 0} {
        return $missing
    }
    set samples {}
    foreach name {stage2 rise3 fall3} first {20 44 44} count {24 32 32} {
        set data [read_wrdata [file join $folder $name.dat]]
        lassign [signal $data window_clock] times clock
        set at [first_edge $times $clock $level rising]
        set names {}
        for {set j $first} {$j < $first + $count} {incr j} {
            lappend names [expr {$name eq "stage2" ? "tapb$j" : "tap$j"}]
        }
        set from [lindex $times 0]
        dict set samples $name [stage_position [tap_times $data $names $level $from] $at]
    }
    set result [stage3_margin [dict get $samples stage2] [dict get $samples rise3] [dict get $samples fall3] 32]
    puts "stage2_position = [dict get $samples stage2 position]"
    puts "stage3_rise_position = [dict get $samples rise3 position]"
    puts "stage3_fall_position = [dict get $samples fall3 position]"
    puts "stage3_window = [dict get $result width]"
    puts "stage3_margin = [dict get $result margin]"
    return {}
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
