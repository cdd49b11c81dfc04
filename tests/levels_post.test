# Levels post-processor tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

# Paths
set testsDir [file dirname [file normalize [info script]]]
set script [file normalize [file join $testsDir .. benches levels_post.tcl]]
set casesDir [file join $testsDir cases levels]
source $script

# Clear SIGNOFF_DIR, which the tests set themselves
unset -nocomplain ::env(SIGNOFF_DIR)

# Helpers

# Name a case file
proc case {name} {
    return [file join $::casesDir $name.txt]
}

# Run the post-processor as a program
# Returns the exit status, the standard output and the standard error.
proc run {args} {
    lassign [chan pipe] errorRead errorWrite
    set pipe [open |[list [info nameofexecutable] $::script {*}$args \
        2>@ $errorWrite] r]
    close $errorWrite
    set output [string trimright [read $pipe] \n]
    set errors [string trimright [read $errorRead] \n]
    close $errorRead
    # Take the exit status from close
    set code 0
    if {[catch {close $pipe} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $errorCode 2]
    }
    return [list $code $output $errors]
}

# Run a case that must fail
# Returns the exit status, the stderr line count and the message, and any
# standard output that should not be there.
proc failure {args} {
    lassign [run {*}$args] code output errors
    set result "exit $code lines [llength [split $errors \n]]: $errors"
    if {$output ne ""} {
        append result " output: $output"
    }
    return $result
}

# Read the figures of a report
proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Read the locations of a report
proc locations {output} {
    set locations {}
    foreach line [split $output \n] {
        if {[regexp {^([^=:]+): ([^=]+)$} $line -> label location]} {
            dict set locations $label $location
        }
    }
    return $locations
}

# Run a case and pick figures and locations
proc picked {name args} {
    lassign [run [case $name]] code output errors
    if {$code != 0} {
        return "exit $code: $errors"
    }
    set figures [figures $output]
    set locations [locations $output]
    set result {}
    foreach key $args {
        if {[dict exists $figures $key]} {
            lappend result [dict get $figures $key]
        } elseif {[dict exists $locations $key]} {
            lappend result [dict get $locations $key]
        } else {
            lappend result missing
        }
    }
    return $result
}

# Clean case
# The clean case is named levels.txt so that its folder can stand in for a
# run folder. Worked by hand at vdd 0.40 V, with percent = 100 * V / 0.40.
#   expected 0   0.0012 0.3, 0.0004 0.1, 0.0020 0.5, 0.0024 0.6, 0.0008 0.2
#                highest is 0.6 at acrl_xnor2_1 A0_B1 Y
#   expected 1   0.3992 99.8, 0.3980 99.5, 0.3960 99.0
#                lowest is 99.0 at acrl_xnor2_1 A1_B1 Y
#   raised       0.0900 22.5 at A1_B0 x, 0.1000 25.0 at A0_B1 x
set cleanReport [join {
    {low_pct = 0.600000}
    {worst low: acrl_xnor2_1 A0_B1 Y}
    {high_pct = 99.000000}
    {worst high: acrl_xnor2_1 A1_B1 Y}
    {x_raised_min_pct = 22.500000}
    {lowest raised: acrl_xnor2_1 A1_B0 x}
    {x_raised_max_pct = 25.000000}
    {highest raised: acrl_xnor2_1 A0_B1 x}
} \n]

test clean-case-report {clean case gives the hand-worked report} -body {
    run [case levels]
} -result [list 0 $cleanReport {}]

test clean-case-from-signoff-dir {SIGNOFF_DIR names the run folder} -setup {
    set ::env(SIGNOFF_DIR) $casesDir
} -body {
    run
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result [list 0 $cleanReport {}]

test clean-case-procedures {procedures give the figures when sourced} -body {
    set summary [levels::summarise [levels::read [case levels]]]
    list [format %.4f [dict get $summary low_pct value]] \
        [dict get $summary low_pct at] \
        [format %.4f [dict get $summary x_raised_max_pct value]] \
        [dict get $summary x_raised_max_pct at]
} -result {0.6000 {acrl_xnor2_1 A0_B1 Y} 25.0000 {acrl_xnor2_1 A0_B1 x}}

test no-raised-figures {no raised line leaves out the raised figures} -body {
    lassign [run [case low_under]] code output
    list $code [string match *raised* $output]
} -result {0 0}

# Limits
# The limits are 10 % for low nodes and 90 % for high nodes.

test low-just-over-limit {low node at 10.01 % reads above 10} -body {
    set value [picked low_over low_pct]
    list $value [expr {$value > 10}]
} -result {10.010000 1}

test low-hair-over-limit {low node at 10.00004 % still prints above 10} -body {
    set value [picked low_hair_over low_pct]
    list $value [expr {$value > 10}]
} -result {10.000040 1}

test low-just-under-limit {low node at 9.99 % reads below 10} -body {
    set value [picked low_under low_pct]
    list $value [expr {$value < 10}]
} -result {9.990000 1}

test high-just-over-limit {high node at 90.01 % reads above 90} -body {
    set value [picked high_over high_pct]
    list $value [expr {$value > 90}]
} -result {90.010000 1}

test high-just-under-limit {high node at 89.99 % reads below 90} -body {
    set value [picked high_under high_pct]
    list $value [expr {$value < 90}]
} -result {89.990000 1}

# Worst picking

test low-worst-first {highest low first, location follows} -body {
    picked low_worst_first low_pct {worst low}
} -result {0.750000 {acrl_xnor2_1 A1_B0 Y}}

test low-worst-last {highest low last, location follows} -body {
    picked low_worst_last low_pct {worst low}
} -result {0.750000 {acrl_xnor2_1 A0_B1 Y}}

test high-worst-first {lowest high first, location follows} -body {
    picked high_worst_first high_pct {worst high}
} -result {97.500000 {acrl_xnor2_1 A0_B0 Y}}

test high-worst-last {lowest high last, location follows} -body {
    picked high_worst_last high_pct {worst high}
} -result {97.500000 {acrl_xnor2_1 A1_B1 Y}}

test raised-rising {raised min first and max last} -body {
    picked raised_rising x_raised_min_pct {lowest raised} \
        x_raised_max_pct {highest raised}
} -result {20.000000 {acrl_xnor2_1 A1_B0 x} 25.000000 {acrl_xnor2_1 A1_B1 x}}

test raised-falling {raised max first and min last} -body {
    picked raised_falling x_raised_min_pct {lowest raised} \
        x_raised_max_pct {highest raised}
} -result {20.000000 {acrl_xnor2_1 A1_B1 x} 25.000000 {acrl_xnor2_1 A1_B0 x}}

test equal-values-keep-first {equal values keep the first node} -body {
    set summary [levels::summarise [dict create file memory vdd 0.4 nodes {
        {cell c state S0 node Y expected 0 volts 0.002}
        {cell c state S1 node Y expected 0 volts 0.002}
        {cell c state S0 node Z expected 1 volts 0.398}
        {cell c state S1 node Z expected 1 volts 0.398}
    }]]
    list [dict get $summary low_pct at] [dict get $summary high_pct at]
} -result {{c S0 Y} {c S0 Z}}

# Negative voltages

test negative-low-reported {negative low voltage is reported as negative} -body {
    picked negative_low low_pct {worst low}
} -result {-0.100000 {acrl_xnor2_1 A0_B0 x}}

test negative-low-not-clamped {tiny negative low voltage is not clamped} -body {
    set summary [levels::summarise [dict create file memory vdd 0.4 nodes {
        {cell c state S0 node Y expected 0 volts -1e-9}
        {cell c state S1 node Y expected 1 volts 0.4}
    }]]
    set value [dict get $summary low_pct value]
    list [expr {$value < 0}] [lindex [levels::report $summary] 0]
} -result {1 {low_pct = -0.000000}}

# Input errors
# Each must exit 1 with one stderr line naming the file and, if any, the line.

test missing-file {missing file fails} -body {
    failure [case absent]
} -match glob -result {exit 1 lines 1: levels_post: *absent.txt: cannot read (no such file or directory)}

test no-input {no SIGNOFF_DIR and no argument fails} -body {
    failure
} -result {exit 1 lines 1: levels_post: SIGNOFF_DIR is not set and no file was given}

test no-vdd {no vdd line fails} -body {
    failure [case no_vdd]
} -match glob -result {exit 1 lines 1: levels_post: *no_vdd.txt: no vdd line}

test vdd-twice {second vdd line fails} -body {
    failure [case vdd_twice]
} -match glob -result {exit 1 lines 1: levels_post: *vdd_twice.txt:5: repeated vdd line, first on line 2}

test vdd-zero {zero vdd fails} -body {
    failure [case vdd_zero]
} -match glob -result {exit 1 lines 1: levels_post: *vdd_zero.txt:2: vdd must be a positive number, found 0}

test vdd-negative {negative vdd fails} -body {
    failure [case vdd_negative]
} -match glob -result {exit 1 lines 1: levels_post: *vdd_negative.txt:2: vdd must be a positive number, found -0.40}

test four-fields {node line with 4 fields fails} -body {
    failure [case four_fields]
} -match glob -result {exit 1 lines 1: levels_post: *four_fields.txt:4: node line needs 5 fields, found 4}

test bad-voltage {voltage 0.3.1 fails} -body {
    failure [case bad_voltage]
} -match glob -result {exit 1 lines 1: levels_post: *bad_voltage.txt:4: voltage is not a number, found 0.3.1}

test nan-voltage {voltage NaN fails} -body {
    failure [case nan_voltage]
} -match glob -result {exit 1 lines 1: levels_post: *nan_voltage.txt:3: voltage is not a number, found NaN}

test bad-expected {expected value 2 fails} -body {
    failure [case bad_expected]
} -match glob -result {exit 1 lines 1: levels_post: *bad_expected.txt:4: expected value must be 0, 1 or raised, found 2}

test no-high {no expected-1 node fails} -body {
    failure [case no_high]
} -match glob -result {exit 1 lines 1: levels_post: *no_high.txt: no expected-1 node}

test no-low {no expected-0 node fails} -body {
    failure [case no_low]
} -match glob -result {exit 1 lines 1: levels_post: *no_low.txt: no expected-0 node}

test name-with-equals {name with = fails} -body {
    failure [case name_equals]
} -match glob -result {exit 1 lines 1: levels_post: *name_equals.txt:4: cell, state and node names must not contain =}

# Number parsing
# Leading zeros stay decimal, and hex and overflow are refused.

test number-forms {only finite decimal numbers are taken} -body {
    set result {}
    foreach text {010 -1e-9 .5 0x10 Inf 1e500} {
        set value ""
        lappend result [levels::number $text value] $value
    }
    return $result
} -result {1 10.0 1 -1e-9 1 0.5 0 {} 0 {} 0 Inf}

cleanupTests
