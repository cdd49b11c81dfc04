# Pin access check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tcl layout pin_access.tcl]
set cases [file join $root tests cases pin_access]
set report [file join [temporaryDirectory] pin_access report.md]

# Run the check on one LEF and return its exit status and output
proc access {cell lef} {
    file delete $::report
    set code [catch {exec env CELLS=$cell LEFS=$lef REPORT=$::report \
        openroad -exit $::script 2>@1} message]
    return [list $code $message]
}

test pin_access-1.1 {a landing the size of the Via1 pad is reached} -body {
    puts "pin_access.test: landing of 0.29 by 0.21 um"
    lassign [access pin_case [file join $cases landing_clear.lef]] code message
    list $code [string match {*0 pins without access*} $message] [file exists $report]
} -result {0 1 1}

test pin_access-1.2 {a landing 0.005 um short is not} -body {
    puts "pin_access.test: landing of 0.29 by 0.205 um"
    lassign [access pin_case [file join $cases landing_short.lef]] code message
    list $code [string match {*row 0 R0: missed A*} $message] \
        [string match {*8 pins without access*} $message]
} -result {1 1 1}

test pin_access-1.3 {a garbled LEF fails} -body {
    puts "pin_access.test: garbled LEF"
    lindex [access pin_case [file join $cases garbled.lef]] 0
} -result 1

test pin_access-1.4 {a missing LEF fails} -body {
    puts "pin_access.test: missing LEF"
    lindex [access pin_case [file join $cases absent.lef]] 0
} -result 1

test pin_access-1.5 {a cell that no LEF holds fails} -body {
    puts "pin_access.test: cell absent_cell in no LEF"
    lassign [access absent_cell [file join $cases landing_clear.lef]] code message
    list $code [string match {*no LEF macro for absent_cell*} $message]
} -result {1 1}

file delete -force [file dirname $report]
cleanupTests
