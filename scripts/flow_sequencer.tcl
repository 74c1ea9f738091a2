# Sequencer through the ihp-sg13g2 flow, timed at the slow and fast Liberty corners

package require md5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "flow_sequencer: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
}
set flowHome $::env(FLOW_HOME)
set workHome $root/build/flow
set variant base
set results $workHome/results/ihp-sg13g2/sequencer/$variant
set staDir $workHome/sta
set libDir $flowHome/platforms/ihp-sg13g2/lib
set corners [dict create \
    slow $libDir/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $libDir/sg13g2_stdcell_fast_1p32V_m40C.lib]

# ABC hangs on a long TMPDIR.
set ::env(TMPDIR) /tmp

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Input digest
set digestText $flowHome\n
foreach path [list rtl/sequencer.sv scripts/flow_sequencer.tcl {*}[lsort [glob flow/*]]] {
    append digestText $path\n[read_text $path]\n
}
set digest [string tolower [md5::md5 -hex $digestText]]
set digestFile $workHome/inputs.md5

# Flow
# A stored result is reused only when every input file is byte for byte the same, because the
# flow's own make rules do not notice a changed config.mk.
set finalOdb $results/6_final.odb
set finalSpef $results/6_final.spef
set reuse [expr {[file exists $digestFile] && [string trim [read_text $digestFile]] eq $digest
                 && [file exists $finalOdb] && [file exists $finalSpef]}]

if {$reuse} {
    puts "reusing the flow result in build/flow (inputs unchanged)"
} else {
    file delete $digestFile
    foreach kind {logs objects reports results} {
        file delete -force $workHome/$kind/ihp-sg13g2/sequencer/$variant
    }
    file mkdir $workHome
    set flowLog $workHome/flow.log
    set start [clock seconds]
    puts "running the flow, log in build/flow/flow.log"
    set status [catch {
        exec make -f $flowHome/Makefile DESIGN_CONFIG=$root/flow/config.mk \
            WORK_HOME=$workHome FLOW_VARIANT=$variant NUM_CORES=2 >& $flowLog
    } message]
    if {$status} {
        set lines [split [string trimright [read_text $flowLog]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "the flow stopped: [lindex [split $message \n] end]"
    }
    puts "flow finished in [expr {[clock seconds] - $start}] s"
    foreach path [list $finalOdb $finalSpef] {
        if {![file exists $path]} {
            fail "the flow left no [file tail $path]"
        }
    }
    write_text $digestFile $digest\n
}

# OpenROAD sessions
proc run_openroad {name script} {
    global staDir
    file mkdir $staDir
    write_text $staDir/$name.tcl $script
    if {[catch {exec openroad -no_init -exit $staDir/$name.tcl >& $staDir/$name.log} message]} {
        fail "openroad session $name failed, see $staDir/$name.log"
    }
    return [read_text $staDir/$name.log]
}

proc result {log name} {
    if {![regexp -line "^result $name (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in the openroad log"
    }
    return $value
}

# Timing at each corner
# The SPEF comes from the flow's own OpenRCX extraction of the routed design, which has one
# nominal rule set, so both corners read the same parasitics.
set setupSlack {}
set holdSlack {}
dict for {corner liberty} $corners {
    set log [run_openroad $corner [subst -nocommands {
read_liberty $liberty
read_db $finalOdb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $finalSpef
report_parasitic_annotation -report_unannotated

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "result setup [sta::worst_slack -max]"
puts "result hold [sta::worst_slack -min]"
}]]

    # A corner with no timed path reports an infinite slack.
    set setup [result $log setup]
    set hold [result $log hold]
    foreach value [list $setup $hold] {
        if {abs($value) > 1e6} {
            fail "no constrained path at the $corner corner"
        }
    }
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    lappend setupSlack $setup
    lappend holdSlack $hold
}

# Routing check
set drcReport $staDir/drc.rpt
file delete $drcReport
set log [run_openroad drc [subst -nocommands {
read_db $finalOdb
drt::check_drc -output_file $drcReport
set block [ord::get_db_block]
puts "result markers [[\$block findMarkerCategory DRC] getMarkerCount]"

set cells 0
foreach instance [\$block getInsts] {
    if {![[\$instance getMaster] isFiller]} {
        incr cells
    }
}
puts "result cells \$cells"
report_design_area
}]]

if {![file exists $drcReport]} {
    fail "check_drc wrote no report"
}
set violations [regexp -all -line {^violation type:} [read_text $drcReport]]
if {$violations != [result $log markers]} {
    fail "check_drc report and markers disagree"
}
if {[regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} $log -> area utilization]} {
    puts "final design: [result $log cells] cells without fill, $area um2, $utilization% of the core"
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setupSlack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$holdSlack]]
puts "route_violations = $violations"
