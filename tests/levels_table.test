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

# Worst of each cell, set by a different run for each cell and figure
test table-cells {each cell's worst low and high name their run, in both orders} -body {
    set cells [levels_table::cell_worst [file join $casesDir cells] cfg]
    dict map {cell figures} $cells {
        dict map {figure value} $figures {
            list [format %.2f [lindex $value 0]] [lindex $value 1]
        }
    }
} -result {cell_a {low {2.00 {cfg tt, 25 °C, 0.4 V, Y in s1}} high {97.22 {cfg sf, -40 °C, 0.36 V, Y in s4}}} cell_b {low {3.00 {cfg sf, -40 °C, 0.36 V, Y in s3}} high {97.50 {cfg tt, 25 °C, 0.4 V, Y in s2}}}}

test table-cells-written {the cell table follows the run table} -body {
    set root [file join $casesDir cells]
    levels_table::write $output cfg [levels_table::rows $root cfg] \
        [levels_table::cell_worst $root cfg]
    set handle [open $output r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    lrange $lines end-1 end
} -result {{| cell_a | 2.00 | cfg tt, 25 °C, 0.4 V, Y in s1 | 97.22 | cfg sf, -40 °C, 0.36 V, Y in s4 |} {| cell_b | 3.00 | cfg sf, -40 °C, 0.36 V, Y in s3 | 97.50 | cfg tt, 25 °C, 0.4 V, Y in s2 |}}

test garbled-cells {a garbled voltage fails the cell table too} -body {
    levels_table::cell_worst [file join $casesDir garbled] cfg
} -returnCodes error -match glob -result {*voltage is not a number, found 0.3.9844*}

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
