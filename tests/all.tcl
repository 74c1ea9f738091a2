# Runs every tests/*.test in this interpreter and ends with the counts

package require tcltest

set failedFiles {}
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    if {[catch {source $file} message]} {
        puts "$file: $message"
        lappend failedFiles $file
    }
}

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + [llength $failedFiles]}]
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
