# Sequencer benches in Icarus, for make logic and the sign-off bench logic

set root [file dirname [file dirname [file normalize [info script]]]]

# signoff hands each run its own folder, so two runs never share build products
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

# Runs a tool with stderr folded into its log, and stops on a non-zero exit
proc run {log args} {
    set status [catch {exec {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        puts $output
        fail "[lindex $args 0] failed, see $log"
    }
    return $output
}

# Value of the one line 'name = N' in a log
proc figure {output name log} {
    set values [regexp -all -inline -line "^$name = (\\S*)\$" $output]
    if {[llength $values] != 2} {
        fail "expected one line '$name = N' in $log, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        fail "garbled figure '$name = $value' in $log"
    }
    return [scan $value %d]
}

set rtl [file join $root rtl sequencer.sv]
set figures [dict create failures 0]

# Both benches count failed checks, and failures is their sum
foreach {top names} {
    sequencer_tb       {checks failures}
    sequencer_reset_tb {checked_moments unknown_outputs failures}
} {
    set bench [file join $root tb $top.sv]
    set image [file join $out $top.vvp]
    set log   [file join $out $top.log]

    run [file join $out $top.compile.log] iverilog -g2012 -Wall -o $image -s $top $bench $rtl
    set output [run $log vvp -n $image]

    foreach name $names {
        if {$name eq "failures"} {
            dict incr figures failures [figure $output $name $log]
        } else {
            dict set figures $name [figure $output $name $log]
        }
    }

    # Mismatch lines, for the run log
    foreach line [split $output \n] {
        if {[regexp {^\s*[0-9.]+ ns } $line]} {
            puts $line
        }
    }
}

# A bench that checked nothing proves nothing
foreach name {checks checked_moments} {
    if {[dict get $figures $name] == 0} {
        fail "$name is 0"
    }
}

puts "logs in $out"
puts "checks = [dict get $figures checks]"
puts "failures = [dict get $figures failures]"
puts "unknown_outputs = [dict get $figures unknown_outputs]"
