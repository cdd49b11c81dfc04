# Routed block tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tcl block routing_cost.tcl]
set cases [file join $root tests cases block]
set output [file join [temporaryDirectory] routing_cost.md]
set block [file join $root build block acrl_block]

# Run the routing cost table on two block folders
proc cost {first second} {
    file delete $::output
    set code [catch {exec [info nameofexecutable] $::script $::output \
        [file join $::cases $first] [file join $::cases $second] 2>@1} message]
    set text ""
    if {[file exists $::output]} {
        set handle [open $::output r]
        set text [read $handle]
        close $handle
    }
    return [list $code $message $text]
}

# Sum the routed wire of the signal nets in a DEF, in um
# Every segment joins two points on one axis; a point alone is a via and a
# RECT is a patch, neither of which is wire.
proc def_wire_length {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS DISTANCE MICRONS (\d+) ;} $text - units]} {
        error "no units in $path"
    }
    if {![regexp {\nNETS \d+ ;(.*)\nEND NETS} $text - nets]} {
        error "no NETS section in $path"
    }
    set total 0
    foreach statement [regexp -all -inline {(?:ROUTED|NEW) [^\n;]*} $nets] {
        regsub -all {RECT \([^)]*\)} $statement {} statement
        set points [regexp -all -inline {\( [^)]* \)} $statement]
        set last ""
        foreach point $points {
            lassign [string trim $point "() "] x y
            if {$last ne ""} {
                lassign $last last_x last_y
                if {$x eq "*"} {set x $last_x}
                if {$y eq "*"} {set y $last_y}
                incr total [expr {abs($x - $last_x) + abs($y - $last_y)}]
            }
            set last [list $x $y]
        }
    }
    return [expr {$total / double($units)}]
}

test block-1.1 {two blocks give a row each and their ratio} -body {
    puts "block.test: routing cost of two blocks"
    lassign [cost shuffled reference] code message text
    list $code [regexp {\| shuffled \| 4000 \| 600 \| 40 \| 3 \| 0 \| 3 \| 25.0% \| 2500.0 \| 50 \|} $text] \
        [regexp {\| reference \| 2000 \| 300 \| 2 \| 9 \| 0 \| 3 \|} $text] \
        [regexp {\| shuffled over reference \| 2.00 \| 2.00 \| \| \| \| \| \| 2.00 \| 0.50 \|} $text]
} -result {0 1 1 1}

test block-1.2 {iterations are taken by index, not by their order in the file} -body {
    puts "block.test: iterations out of order, in both orders of the figures"
    lassign [cost reference shuffled] code message text
    list $code [regexp {\| shuffled \| 4000 \| 600 \| 40 \| 3 \|} $text] \
        [regexp {\| reference \| 2000 \| 300 \| 2 \| 9 \|} $text] \
        [regexp {\| reference over shuffled \| 0.50 \|} $text]
} -result {0 1 1 1}

test block-1.3 {one iteration has no count before the last} -body {
    puts "block.test: one detailed routing iteration"
    lassign [cost one_iteration reference] code message text
    list $code [regexp {\| one_iteration \| 1000 \| 100 \| 0 \| none, one iteration \| 0 \| 1 \|} $text]
} -result {0 1}

test block-1.4 {a missing key fails} -body {
    puts "block.test: no wire length"
    lassign [cost no_wire_length reference] code message
    list $code [string match {*has no detailedroute__route__wirelength*} $message]
} -result {1 1}

test block-1.5 {garbled metrics fail} -body {
    puts "block.test: garbled JSON"
    lassign [cost garbled reference] code message
    list $code [string match {*cannot read*as JSON*} $message]
} -result {1 1}

test block-1.6 {a missing report fails} -body {
    puts "block.test: no final report"
    lassign [cost no_report reference] code message
    list $code [string match {*no metrics file*6_report.json*} $message]
} -result {1 1}

test block-1.7 {a value that is not a number fails} -body {
    puts "block.test: vias given as a word"
    lassign [cost not_a_number reference] code message
    list $code [string match {*detailedroute__route__vias*is not a number*} $message]
} -result {1 1}

test block-1.8 {the DEF wire sum of a small case} -body {
    puts "block.test: wire sum of tiny.def"
    def_wire_length [file join $cases tiny.def]
} -result 7.0

# Second measure of the built block
# make test builds the block first, so a missing block fails here.
test block-2.1 {the flow's wire length and utilisation of acrl_block match a second measure} -body {
    puts "block.test: acrl_block wire length from its DEF, utilisation from its core"
    set def [file join [temporaryDirectory] acrl_block.def]
    set tcl [file join [temporaryDirectory] acrl_block_def.tcl]
    set handle [open $tcl w]
    puts $handle "read_db [file join $block 6_final.odb]"
    puts $handle "write_def $def"
    puts $handle {set core [[ord::get_db_block] getCoreArea]}
    puts $handle {puts "core [expr {([$core xMax] - [$core xMin]) / 1000.0}] [expr {([$core yMax] - [$core yMin]) / 1000.0}]"}
    close $handle
    set log [exec openroad -exit $tcl 2>@1]
    regexp {core (\S+) (\S+)} $log - core_width core_height
    set sum [def_wire_length $def]

    # The flow's own figures
    set handle [open [file join $block logs 5_2_route.json] r]
    regexp {"detailedroute__route__wirelength": ([0-9.]+)} [read $handle] - flow_wire
    close $handle
    set handle [open [file join $block logs 6_report.json] r]
    set report [read $handle]
    close $handle
    regexp {"finish__design__instance__utilization": ([0-9.]+)} $report - flow_utilisation
    regexp {"finish__design__instance__area__stdcell": ([0-9.]+)} $report - cell_area
    set utilisation [expr {$cell_area / ($core_width * $core_height)}]
    puts [format "block.test: wire %.0f um in the DEF, %.0f um from the router; utilisation %.4f by hand, %.4f from the flow" \
        $sum $flow_wire $utilisation $flow_utilisation]
    file delete $def $tcl
    list [expr {abs($sum - $flow_wire) <= 0.02 * $flow_wire}] \
        [expr {abs($utilisation - $flow_utilisation) <= 0.005}]
} -result {1 1}

file delete $output
cleanupTests
