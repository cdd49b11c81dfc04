# Mismatch post-processor tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

# Paths
set testsDir [file dirname [file normalize [info script]]]
set script [file normalize [file join $testsDir .. benches mismatch_post.tcl]]
set casesDir [file join $testsDir cases mismatch]
source $script

# Clear SIGNOFF_DIR, which the tests set themselves
unset -nocomplain ::env(SIGNOFF_DIR)

# Helpers

# Name a case file
proc case {name} {
    return [file join $::casesDir $name.txt]
}

# Report lines of a case, from the procedures
proc report {name} {
    return [levels::report [mismatch::summarise [mismatch::read [case $name]]]]
}

# Refusal of a case, as the program entry prints it
proc refusal {name message} {
    return "mismatch_post: [case $name]$message\n"
}

# Run the post-processor as a program
# Returns the exit status and what it printed, standard error last.
proc program {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} printed options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $printed
        }
        regsub {\n?child process exited abnormally$} $printed {} printed
    }
    return [list $code $printed]
}

# Clean case
# The clean case is named mismatch.txt so that its folder can stand in for a
# run folder. Worked by hand at vdd 0.40 V, with percent = 100 * V / 0.40.
#   expected 0   0.0012 0.3, 0.0024 0.6, 0.0020 0.5, 0.0004 0.1
#                highest is 0.6 at acrl_xnor2_1 A1_B0, copy 2, Y
#   expected 1   0.3992 99.8, 0.3980 99.5, 0.3996 99.9, 0.3960 99.0
#                lowest is 99.0 at acrl_eq4_1 A0000_B0000, copy 1, Z
set cleanReport [join {
    {low_pct = 0.600000}
    {worst low: acrl_xnor2_1 A1_B0 2 Y}
    {high_pct = 99.000000}
    {worst high: acrl_eq4_1 A0000_B0000 1 Z}
} \n]

puts "mismatch_post.test: clean case"

test mismatch_post-1.1 {the clean case gives the hand-worked report} -body {
    program [case mismatch]
} -result [list 0 $cleanReport]

test mismatch_post-1.2 {SIGNOFF_DIR names the run folder} -setup {
    set ::env(SIGNOFF_DIR) $casesDir
} -body {
    program
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result [list 0 $cleanReport]

test mismatch_post-1.3 {the deck's results file is mismatch.txt} -setup {
    set ::env(SIGNOFF_DIR) [file join $testsDir cases levels]
} -body {
    program
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {1 {mismatch_post: *levels/mismatch.txt: cannot read (no such file or directory)}}

puts "mismatch_post.test: worst copy"

test mismatch_post-2.1 {the highest low in the first copy is found} -body {
    lrange [report low_worst_first] 0 1
} -result {{low_pct = 0.750000} {worst low: acrl_xnor2_1 A1_B0 1 Y}}

test mismatch_post-2.2 {the highest low in the last copy is found} -body {
    lrange [report low_worst_last] 0 1
} -result {{low_pct = 0.750000} {worst low: acrl_xnor2_1 A1_B0 4 Y}}

test mismatch_post-2.3 {the lowest high in the first copy is found} -body {
    lrange [report high_worst_first] 2 3
} -result {{high_pct = 97.500000} {worst high: acrl_xnor2_1 A1_B1 1 Y}}

test mismatch_post-2.4 {the lowest high in the last copy is found} -body {
    lrange [report high_worst_last] 2 3
} -result {{high_pct = 97.500000} {worst high: acrl_xnor2_1 A1_B1 4 Y}}

puts "mismatch_post.test: limit"

test mismatch_post-3.1 {a low level at 10.001 % reads above 10} -body {
    set lines [report low_over]
    regexp {^low_pct = (\S+)$} [lindex $lines 0] -> value
    list $value [expr {$value > 10}] [lindex $lines 1]
} -result {10.001000 1 {worst low: acrl_xnor2_1 A1_B0 3 Y}}

test mismatch_post-3.2 {a low level at 9.999 % reads below 10} -body {
    set lines [report low_under]
    regexp {^low_pct = (\S+)$} [lindex $lines 0] -> value
    list $value [expr {$value < 10}] [lindex $lines 1]
} -result {9.999000 1 {worst low: acrl_xnor2_1 A1_B0 3 Y}}

puts "mismatch_post.test: refused copies"

test mismatch_post-4.1 {a missing copy fails} -body {
    mismatch::main [list [case missing_copy]]
} -result 1 -errorOutput [refusal missing_copy \
    {:8: acrl_xnor2_1 A1_B0 Y lacks copy 3 of 4}]

test mismatch_post-4.2 {a repeated copy fails} -body {
    mismatch::main [list [case repeated_copy]]
} -result 1 -errorOutput [refusal repeated_copy \
    {:8: repeated copy 2 of acrl_xnor2_1 A1_B0 Y, first on line 7}]

test mismatch_post-4.3 {a copy above the count fails} -body {
    mismatch::main [list [case copy_above]]
} -result 1 -errorOutput [refusal copy_above \
    {:8: copy 3 of acrl_xnor2_1 A1_B0 Y is above the count of 2}]

test mismatch_post-4.4 {a garbled copy number fails} -body {
    mismatch::main [list [case bad_copy]]
} -result 1 -errorOutput [refusal bad_copy \
    {:7: copy must be a whole number from 1, found 2x}]

test mismatch_post-4.5 {copy number 0 fails} -body {
    mismatch::main [list [case zero_copy]]
} -result 1 -errorOutput [refusal zero_copy \
    {:5: copy must be a whole number from 1, found 0}]

test mismatch_post-4.6 {node lines of a cell with no copies line fail} -body {
    mismatch::main [list [case no_copies]]
} -result 1 -errorOutput [refusal no_copies \
    {:6: node line of acrl_nor8_1, which has no copies line}]

test mismatch_post-4.7 {a second copies line of one cell fails} -body {
    mismatch::main [list [case copies_twice]]
} -result 1 -errorOutput [refusal copies_twice \
    {:5: repeated copies line of acrl_xnor2_1, first on line 3}]

test mismatch_post-4.8 {a garbled copy count fails} -body {
    mismatch::main [list [case bad_count]]
} -result 1 -errorOutput [refusal bad_count \
    {:3: copy count must be a whole number from 1, found 2.0}]

test mismatch_post-4.9 {a copies line of a cell with no node lines fails} -body {
    mismatch::main [list [case copies_without_nodes]]
} -result 1 -errorOutput [refusal copies_without_nodes \
    {:4: copies line of acrl_nor8_1, which has no node lines}]

puts "mismatch_post.test: refused lines and files"

test mismatch_post-5.1 {a garbled voltage fails} -body {
    mismatch::main [list [case bad_voltage]]
} -result 1 -errorOutput [refusal bad_voltage \
    {:5: voltage is not a number, found 0.0.1}]

test mismatch_post-5.2 {no vdd line fails} -body {
    mismatch::main [list [case no_vdd]]
} -result 1 -errorOutput [refusal no_vdd {: no vdd line}]

test mismatch_post-5.3 {a node line without its copy number fails} -body {
    mismatch::main [list [case five_fields]]
} -result 1 -errorOutput [refusal five_fields \
    {:5: node line needs 6 fields, found 5}]

test mismatch_post-5.4 {a raised control node fails} -body {
    mismatch::main [list [case raised]]
} -result 1 -errorOutput [refusal raised \
    {:6: expected value must be 0 or 1, found raised}]

test mismatch_post-5.5 {no expected-0 node fails} -body {
    mismatch::main [list [case no_low]]
} -result 1 -errorOutput [refusal no_low {: no expected-0 node}]

test mismatch_post-5.6 {no expected-1 node fails} -body {
    mismatch::main [list [case no_high]]
} -result 1 -errorOutput [refusal no_high {: no expected-1 node}]

test mismatch_post-5.7 {a missing file fails} -body {
    mismatch::main [list [case absent]]
} -result 1 -errorOutput [refusal absent \
    {: cannot read (no such file or directory)}]

test mismatch_post-5.8 {no SIGNOFF_DIR and no argument fails} -body {
    mismatch::main {}
} -result 1 -errorOutput "mismatch_post: SIGNOFF_DIR is not set and no file was given\n"

puts "mismatch_post.test: program exit"

test mismatch_post-6.1 {a failing case exits 1 with one line and no report} -body {
    program [case missing_copy]
} -result [list 1 [string trimright [refusal missing_copy \
    {:8: acrl_xnor2_1 A1_B0 Y lacks copy 3 of 4}] \n]]

test mismatch_post-6.2 {two arguments exit 2} -body {
    program [case mismatch] [case mismatch]
} -result {2 {mismatch_post: usage: mismatch_post.tcl ?file?}}

cleanupTests
