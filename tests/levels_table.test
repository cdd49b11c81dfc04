# Levels table writer tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

# Paths
set testsDir [file dirname [file normalize [info script]]]
source [file join $testsDir .. benches levels_table.tcl]
set casesDir [file join $testsDir cases levels_table]
set output [file join [temporaryDirectory] levels_table.md]

# Table of the good case, written and read back
test table-good {two runs give two rows with the figures rounded} -body {
    set rows [levels_table::rows [file join $casesDir good] cfg]
    levels_table::write $output cfg $rows
    set handle [open $output r]
    set lines [lrange [split [string trim [read $handle]] "\n"] 4 end]
    close $handle
    join $lines "\n"
} -result {| cfg | sf | -40 | 0.36 | 3.04 | 100.00 | 18.3 to 18.9 |
| cfg | tt | 25 | 0.4 | 0.19 | 99.61 | 16.2 |}

# A raised x that differs between states shows its range
test table-range {unequal raised x gives a range, equal ones one value} -body {
    set rows [levels_table::rows [file join $casesDir good] cfg]
    levels_table::write $output cfg $rows
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list [regexp {\| 18\.3 to 18\.9 \|} $text] [regexp {\| 16\.2 \|} $text]
} -result {1 1}

# Inputs that must fail
test garbled-number {a garbled voltage fails} -body {
    levels_table::rows [file join $casesDir garbled] cfg
} -returnCodes error -match glob -result {*voltage is not a number, found 0.3.9844*}

test missing-raised {a run without a raised x fails} -body {
    levels_table::rows [file join $casesDir no_raised] cfg
} -returnCodes error -match glob -result {*has no raised x*}

test bad-folder {a run folder without corner, temp and vdd fails} -body {
    levels_table::rows [file join $casesDir bad_folder] cfg
} -returnCodes error -match glob -result {*names no corner, temp and vdd*}

test missing-levels {a run folder without levels.txt fails} -body {
    levels_table::rows [file join $casesDir no_levels] cfg
} -returnCodes error -match glob -result {*levels.txt: cannot read*}

test missing-config {a configuration with no runs fails} -body {
    levels_table::rows [file join $casesDir good] nothing
} -returnCodes error -match glob -result {*no levels runs of nothing*}

file delete $output
cleanupTests
