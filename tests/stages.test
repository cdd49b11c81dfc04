# CI stage budget tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set stages [file join $root tests stages.sh]

# Summary of a stages file with a total, as bash prints it
proc summary {lines total} {
    set path [makeFile [join $lines \n] stages.txt]
    return [exec bash -c "source [list $::stages]; CI_STAGES=[list $path] stage_summary $total"]
}

# Line of one row of a summary
proc row_line {text row} {
    foreach line [split $text \n] {
        if {[string match "$row*" $line]} {
            return [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return "no row $row"
}

puts "stages.test: rows against their budgets"

test stages-past-budget "a row one second past its budget is printed over budget" -body {
    row_line [summary {"liberty 400 liberty" "liberty 201 kit"} 1000] "Leaf Liberty"
} -result {Leaf Liberty, two corners, every leaf cell 601 600 over budget}

test stages-at-budget "a row at its budget is not over" -body {
    row_line [summary {"tests 300 own tests"} 1000] "Own tests"
} -result {Own tests 300 300}

test stages-no-budget "a row without a budget is never over" -body {
    row_line [summary {"path 5000 path study"} 1000] "Path study"
} -result {Path study, schematic and extracted (no budget once compare runs) 5000 none}

test stages-total-limit "a total one second past the CI limit is printed so" -body {
    row_line [summary {"tests 1 own tests"} 3601] "Total"
} -result {Total, with set-up 3601 3480 over the CI limit}

test stages-total-plan "a total past the plan's total but inside the limit is printed so" -body {
    row_line [summary {"tests 1 own tests"} 3481] "Total"
} -result {Total, with set-up 3481 3480 over the plan's total}

puts "stages.test: one stage"

test stages-run "a stage prints its time and budget and keeps the command's exit status" -body {
    set path [makeFile "" stages.txt]
    set script "source [list $stages]; CI_STAGES=[list $path] stage levels probe false; echo status \$?"
    set output [exec bash -c $script]
    list [regexp {== probe: \d+ s, exit 1 \(budget of its row 120 s\)} $output] \
        [regexp {status 1} $output] [string trim [exec cat $path]]
} -result {1 1 {levels 0 probe}}

test stages-unknown-row "a stage of no plan row fails" -body {
    exec bash -c "source [list $stages]; stage nosuchrow probe true; echo status \$?"
} -result {stages: no plan row nosuchrow for stage probe
status 1}

puts "stages.test: listed miss of a ratio stage"

set cases [file join $root tests cases stages]

# Exit status and message of over_limit_only on a case file
proc over_limit {name} {
    set path [file join $::cases $name]
    catch {exec bash -c "source [list $::stages]; over_limit_only [list $path] 2 path-extracted\
        && echo listed"} output
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [lindex $lines end]
}

test stages-over-limit "both corners over the ratio limit are the listed miss" -body {
    over_limit over_limit.txt
} -result listed

test stages-over-limit-sub-make "the same failure reported by make under make test is the listed miss" -body {
    over_limit over_limit_sub_make.txt
} -result listed

test stages-run-failed-sub-make "a failed run under make test is no listed miss" -body {
    over_limit run_failed_sub_make.txt
} -match glob -result {stages: * holds a failure other than a ratio over its limit}

test stages-one-corner "a corner without its ratio is no listed miss" -body {
    over_limit one_corner.txt
} -match glob -result {stages: 1 of 2 delay ratios in *}

test stages-run-failed "a failed run beside ratios over the limit is no listed miss" -body {
    over_limit run_failed.txt
} -match glob -result {stages: * holds a failure other than a ratio over its limit}

test stages-under-limit "a failure with every ratio inside the limit is no listed miss" -body {
    over_limit under_limit.txt
} -match glob -result {stages: no ratio over its limit in *}

test stages-no-output "a missing output is no listed miss" -body {
    over_limit no_such_output.txt
} -match glob -result {stages: no output *}

cleanupTests
