# Reduced against full levels bench

# Runs one wide cell's levels bench with its reduced state classes and with
# every input state, and checks that both find the same worst level of
# every node: the highest low, the lowest high and the lowest raised x.
#
#   tclsh benches/levels_compare.tcl run CELL POINT reduced|full NETLIST FOLDER
#   tclsh benches/levels_compare.tcl compare REDUCED_LEVELS FULL_LEVELS
#
# POINT is sf_n40c_0v36 or fs_85c_0v44, where the spread between states is
# largest. NETLIST is the cell's netlist, normally from signoff extract.

set compare_dir [file dirname [file normalize [info script]]]
source [file join $compare_dir levels_deck.tcl]
source [file join $compare_dir levels_post.tcl]
source [file join $compare_dir ngspice.tcl]

namespace eval levels_compare {
    variable root [file normalize [file join $compare_dir ..]]

    # Operating points: process, temperature, supply
    variable points {
        sf_n40c_0v36 {process sf temp -40 vdd 0.36}
        fs_85c_0v44 {process fs temp 85 vdd 0.44}
    }

    # Largest difference taken as the same level, in % of VDD
    # The same state solved in a larger matrix moves by about 1e-6 of VDD,
    # and a different worst state moves the figure far more.
    variable tolerance 0.01
}

# Write and run one deck
proc levels_compare::run {cell point mode netlist folder} {
    variable root
    variable points
    if {![dict exists $points $point]} {
        error "levels compare: no point $point"
    }
    if {![file readable $netlist]} {
        error "levels compare: cannot read netlist $netlist"
    }
    dict with points $point {}
    set function [levels_deck::read_function [file join $root cells $cell $cell.func]]
    set body [split [string trimright [levels_deck::deck [list $function] $mode]] \n]
    if {[lindex $body end] ne ".end"} {
        error "levels compare: deck does not end in .end"
    }
    set lines [list "* levels of $cell, $mode states, at $point" \
        ".lib cornerMOSlv.lib mos_$process" ".temp $temp" ".param vdd=$vdd" \
        ".include [file normalize $netlist]" {*}[lrange $body 0 end-1] .end]
    puts "levels compare: $cell, $mode states, at $point"
    set start [clock milliseconds]
    ngspice::run $folder [dict create deck.sp [join $lines \n]\n]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "levels compare: %s, %s states, at %s took %.1f s" $cell $mode $point $seconds]
    if {![file exists [file join $folder levels.txt]]} {
        error "levels compare: the run in $folder wrote no levels.txt"
    }
}

# Worst level of each node and expected value
# Low nodes keep the highest level, high and raised nodes the lowest. Equal
# values keep the first state in file order.
proc levels_compare::worst {levels} {
    set worst [dict create]
    foreach node [dict get $levels nodes] {
        set expected [dict get $node expected]
        set key "[dict get $node node] $expected"
        set percent [expr {100.0 * [dict get $node volts] / [dict get $levels vdd]}]
        if {[dict exists $worst $key]} {
            set kept [dict get $worst $key value]
            if {$expected eq "0" ? $percent <= $kept : $percent >= $kept} {
                continue
            }
        }
        dict set worst $key [dict create value $percent state [dict get $node state]]
    }
    return $worst
}

# Compare two level files
# Every node and expected value of the full run must appear in the reduced
# run at the same worst level. Returns the report lines and whether all agree.
proc levels_compare::compare {reducedFile fullFile} {
    variable tolerance
    set reduced [worst [levels::read $reducedFile]]
    set full [worst [levels::read $fullFile]]
    if {[dict size $full] == 0} {
        throw {LEVELS INPUT} "$fullFile: no node lines"
    }
    set same 1
    set lines {}
    foreach key [lsort [dict keys $full]] {
        set fullValue [dict get $full $key value]
        set fullState [dict get $full $key state]
        if {![dict exists $reduced $key]} {
            lappend lines [format "%s: full %.4f (%s), reduced has no such node, differs" \
                $key $fullValue $fullState]
            set same 0
            continue
        }
        set reducedValue [dict get $reduced $key value]
        set verdict same
        if {abs($reducedValue - $fullValue) > $tolerance} {
            set verdict differs
            set same 0
        }
        lappend lines [format "%s: reduced %.4f (%s), full %.4f (%s), %s" $key \
            $reducedValue [dict get $reduced $key state] $fullValue $fullState $verdict]
    }
    return [list $lines $same]
}

# Program entry
proc levels_compare::main {arguments} {
    set command [lindex $arguments 0]
    try {
        if {$command eq "run" && [llength $arguments] == 6} {
            run {*}[lrange $arguments 1 end]
            return 0
        }
        if {$command eq "compare" && [llength $arguments] == 3} {
            lassign [compare {*}[lrange $arguments 1 end]] lines same
            puts [join $lines \n]
            if {!$same} {
                puts "levels compare: the reduced states miss the worst level"
                return 1
            }
            puts "levels compare: same worst levels"
            return 0
        }
    } trap {LEVELS INPUT} {message} {
        puts stderr "levels compare: $message"
        return 1
    } on error {message} {
        puts stderr $message
        return 1
    }
    puts stderr "levels_compare: usage: levels_compare.tcl run CELL POINT MODE NETLIST FOLDER\
        | compare REDUCED FULL"
    return 2
}

# Main program
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [levels_compare::main $::argv]
}
