# Path bench tests on the library's cells

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches path path.tcl]

puts "path_cells.test: comparator of the cells"

test path_cells-1.1 {eight slices feed one reduction, whose Y is MATCH} -body {
    set text [path::cellsComparator "* netlists\n"]
    set slices [regexp -all -line {^XS[0-7] .* acrl_eq4_1$} $text]
    regexp -line {^XR .*$} $text reduction
    regexp -line {^XS3 .*$} $text slice
    list $slices $reduction $slice
} -result {8 {XR NEQ0 NEQ1 NEQ2 NEQ3 NEQ4 NEQ5 NEQ6 NEQ7 MATCH VDD VSS acrl_nor8_1}\
    {XS3 A12 A13 A14 A15 B12 B13 B14 B15 NEQ3 VDD VSS acrl_eq4_1}}

test path_cells-1.2 {the schematic design reads both cells' schematics} -body {
    lassign [path::design cells/schematic] text top
    list $top [regexp -all -line {^\.subckt acrl_(eq4_1|nor8_1) } $text] [path::devices $text]
} -result {acrl_eq32 2 598}

test path_cells-1.3 {a missing extracted netlist fails} -setup {
    set saved $path::root
    set path::root [file join [temporaryDirectory] nowhere]
} -body {
    path::design cells/extracted
} -cleanup {
    set path::root $saved
} -returnCodes error -match glob -result {path: cannot read the extracted netlist of acrl_eq4_1 (*)}

test path_cells-1.4 {an unknown design fails} -body {
    path::design cells/nokit
} -returnCodes error -match glob -result {path: design 'cells/nokit' is not kit*}

puts "path_cells.test: kit comparator on extracted kit cells"

test path_cells-3.1 {each kit cell's netlist is defined inside kit_eq32} -setup {
    set saved $path::root
    set path::root [file join [temporaryDirectory] kit_root]
    file mkdir [file join $path::root build extracted]
    foreach cell {sg13g2_inv_1 sg13g2_nor2b_1} {
        set channel [open [file join $path::root build extracted $cell.spice] w]
        puts $channel ".subckt $cell A Y VDD VSS\n.ends"
        close $channel
    }
} -body {
    set text [path::kitExtracted "* kit\n.subckt kit_eq32 A MATCH VDD VSS\nX1 n A VDD VSS sg13g2_inv_1\nX2 MATCH n A VDD VSS sg13g2_nor2b_1\n.ends\n"]
    set lines [lmap line [split $text \n] {expr {$line eq "" ? [continue] : $line}}]
    list [path::kitCells $text] [lrange $lines 1 3] [lindex $lines end]
} -cleanup {
    file delete -force $path::root
    set path::root $saved
} -result {{sg13g2_inv_1 sg13g2_nor2b_1} {{.subckt kit_eq32 A MATCH VDD VSS} {.subckt sg13g2_inv_1 A Y VDD VSS} .ends} .ends}

test path_cells-3.2 {a missing extracted kit cell fails} -setup {
    lassign [path::design kit] text
    set saved $path::root
    set path::root [file join [temporaryDirectory] nowhere]
} -body {
    path::kitExtracted $text
} -cleanup {
    set path::root $saved
} -returnCodes error -match glob -result {path: cannot read the extracted netlist of sg13g2_* (*)}

test path_cells-3.3 {the kit comparator's ten kit cells} -body {
    lassign [path::design kit] text
    path::kitCells $text
} -result {sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_and4_1 sg13g2_inv_1 sg13g2_nand2b_1 sg13g2_nand4_1 sg13g2_nor2b_1 sg13g2_nor3_1 sg13g2_nor4_1 sg13g2_xor2_1}

test path_cells-3.4 {ngspice takes a netlist defined inside a subcircuit there alone} -body {
    # Two dividers, one through the global cell and one through the local one
    set deck "* local subcircuit definition
.subckt half a y
R1 a y 1k
.ends
.subckt top a y
.subckt half a y
R1 a y 2k
.ends
X1 a y half
.ends
V1 a 0 1
X1 a y1 half
R1 y1 0 1k
X2 a y2 top
R2 y2 0 1k
.control
op
echo \"RESULT global \$&v(y1)\"
echo \"RESULT local \$&v(y2)\"
.endc
.end
"
    set folder [file join [temporaryDirectory] path_cells_nested]
    set log [ngspice::run $folder [dict create deck.sp $deck]]
    set channel [open $log]
    set text [read $channel]
    close $channel
    regexp {RESULT global (\S+)} $text -> global
    regexp {RESULT local (\S+)} $text -> local
    list [format %.4f $global] [format %.4f $local]
} -cleanup {
    file delete -force $folder
} -result {0.5000 0.3333}

puts "path_cells.test: events without EN"

test path_cells-2.1 {a design without EN drops every EN event and keeps the data events} -body {
    set with [lmap event [path::events 1] {dict get $event name}]
    set without [lmap event [path::events 0] {dict get $event name}]
    list [llength $with] [llength $without] [lsearch -all -inline -glob $without *en_*] \
        [lsearch -all -inline -glob $without mismatch_cleared*] [path::enabled cells/extracted] \
        [path::enabled kit]
} -result {116 106 {} {} 0 1}

test path_cells-2.2 {the delay deck of a design without EN holds EN high} -body {
    set deck [path::delayDeck acrl_eq32 tt 1 0]
    regexp -line {^VEN .*$} $deck line
    set line
} -result {VEN srcEN 0 pwl(0 0)}

cleanupTests
