# Build and run the real-number model from Tcl

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source [file join $root model period_latch_model.sv]
    variable image [file join $root build model period_latch_model.vvp]
}

proc model::build {} {
    variable source
    variable image
    if {[auto_execok iverilog] eq ""} {
        error "iverilog not found"
    }
    file mkdir [file dirname $image]
    exec iverilog -g2012 -o $image $source
    return $image
}

# Every plusarg name the model reads
proc model::known_names {} {
    variable source
    set channel [open $source]
    set text [read $channel]
    close $channel
    set names {}
    foreach {match name} [regexp -all -inline {arg_(?:real|int)\("(\w+)"} $text] {
        lappend names $name
    }
    foreach {match name} [regexp -all -inline {\$value\$plusargs\("(\w+)=} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# A parameter file holds one +name=value a line; blank lines and lines from # are skipped
proc model::read_parameters {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set arguments {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^\+\w+=\S+$} $line]} {
            error "$path: not a +name=value line: $line"
        }
        lappend arguments $line
    }
    return $arguments
}

# The model takes the first of repeated plusargs, so later ones are merged in here instead.
# An unknown name stops the run, because the model would ignore it.
proc model::arguments {args} {
    set known [known_names]
    set values [dict create]
    foreach argument $args {
        if {![regexp {^\+(\w+)=(.*)$} $argument -> name value]} {
            error "not a +name=value argument: $argument"
        }
        if {$name ni $known} {
            error "the model has no parameter $name"
        }
        dict set values $name $value
    }
    set merged {}
    dict for {name value} $values {
        lappend merged +$name=$value
    }
    return $merged
}

proc model::parse {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "the model printed no figures: $output"
    }
    return $figures
}

proc model::run {args} {
    variable image
    return [parse [exec vvp -n $image {*}[arguments {*}$args]]]
}

# Runs each argument list, a few at a time, and returns the figures in the same order
proc model::run_all {lists {jobs 4}} {
    variable image
    variable pending
    variable results
    set pending 0
    set results [dict create]
    set next 0
    set count [llength $lists]
    while {$next < $count || $pending > 0} {
        while {$pending < $jobs && $next < $count} {
            set channel [open |[list vvp -n $image {*}[arguments {*}[lindex $lists $next]]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model::collect $channel $next ""]
            incr pending
            incr next
        }
        vwait model::pending
    }
    set figures {}
    for {set index 0} {$index < $count} {incr index} {
        lappend figures [parse [dict get $results $index]]
    }
    return $figures
}

proc model::collect {channel index text} {
    variable pending
    variable results
    append text [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            append text \n$message
        }
        dict set results $index $text
        incr pending -1
    } else {
        fileevent $channel readable [list model::collect $channel $index $text]
    }
}

# Pierce core parameters from the figures of the pierce bench
proc model::pierce_parameters {figures} {
    set parameters [list +im_ss=[expr {[dict get $figures im_ss_ua] * 1e-6}]]
    foreach point {0p3 0p6 1p0 1p5} {
        lappend parameters +rneg_run_$point=[dict get $figures rneg_$point]
        lappend parameters +rneg_start_$point=[dict get $figures rneg_start_$point]
    }
    lappend parameters +trip_frac=[dict get $figures trip_frac] \
        +tau_filter=[expr {[dict get $figures tau_filter_us] * 1e-6}] \
        +tau_bias=[expr {[dict get $figures tau_bias_us] * 1e-6}] \
        +i_pierce_start=[expr {[dict get $figures i_start_ua] * 1e-6}] \
        +i_pierce_run=[expr {[dict get $figures i_run_ua] * 1e-6}]
    return $parameters
}
