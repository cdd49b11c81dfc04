# Levels comparison tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches levels_compare.tcl]
set cases [file join $root tests cases levels_compare]

# Name a case file
proc case {name} {
    return [file join $::cases $name.txt]
}

# Verdict of one comparison against the reduced case
proc verdict {full} {
    lassign [levels_compare::compare [case reduced] [case $full]] lines same
    return $same
}

# Message of a refused input, or ok
proc refusal {reduced full} {
    try {
        levels_compare::compare [case $reduced] [case $full]
    } trap {LEVELS INPUT} {message} {
        return [string map [list $::cases/ {}] $message]
    }
    return ok
}

puts "levels_compare.test: tolerance"

test levels_compare-1.1 {a low level 0.0099 points higher is the same} -body {
    verdict full_low_just_under
} -result 1

test levels_compare-1.2 {a low level 0.0101 points higher differs} -body {
    verdict full_low_just_over
} -result 0

puts "levels_compare.test: both orders"

test levels_compare-2.1 {a lower high level in the full run differs} -body {
    verdict full_high_lower
} -result 0

test levels_compare-2.2 {a lower high level in the reduced run differs} -body {
    verdict full_high_higher
} -result 0

test levels_compare-2.3 {a lower raised x in the full run differs} -body {
    verdict full_raised_lower
} -result 0

test levels_compare-2.4 {a node only in the full run differs} -body {
    lassign [levels_compare::compare [case reduced] [case full_extra_node]] lines same
    list $same [lindex $lines 0]
} -result {0 {NEQ 1: full 99.7500 (s1), reduced has no such node, differs}}

puts "levels_compare.test: worst of each node"

test levels_compare-3.1 {worst first in file order} -body {
    set worst [levels_compare::worst [levels::read [case worst_first]]]
    list [dict get $worst {Y 0}] [dict get $worst {Y 1}]
} -result {{value 5.0 state s1} {value 95.0 state s3}}

test levels_compare-3.2 {worst last in file order} -body {
    set worst [levels_compare::worst [levels::read [case worst_last]]]
    list [dict get $worst {Y 0}] [dict get $worst {Y 1}]
} -result {{value 5.0 state s1} {value 95.0 state s3}}

puts "levels_compare.test: refused input"

test levels_compare-4.1 {a garbled voltage fails} -body {
    refusal reduced garbled
} -result {garbled.txt:2: voltage is not a number, found abc}

test levels_compare-4.2 {a missing file fails} -body {
    refusal reduced absent
} -result {absent.txt: cannot read (no such file or directory)}

test levels_compare-4.3 {a full run with no node fails} -body {
    refusal reduced no_nodes
} -result {no_nodes.txt: no node lines}

test levels_compare-4.4 {a run with a missing netlist fails} -body {
    levels_compare::run acrl_nor8_1 sf_n40c_0v36 reduced [case absent] \
        [file join $root build tests levels_compare]
} -returnCodes error -result "levels compare: cannot read netlist [case absent]"

test levels_compare-4.5 {an unknown point fails} -body {
    levels_compare::run acrl_nor8_1 tt_nokit reduced [case reduced] \
        [file join $root build tests levels_compare]
} -returnCodes error -result {levels compare: no point tt_nokit}

test levels_compare-4.6 {the program exits 1 on a difference} -body {
    levels_compare::main [list compare [case reduced] [case full_low_just_over]]
} -output {*reduced states miss the worst level*} -match glob -result 1

cleanupTests
