# Cell characteriser

# Characterises the library's cells on the netlists that signoff extract
# writes, at each corner of the library's limits file, and writes one
# Liberty file a corner and one Verilog model a cell.
#
#   tclsh tcl/char/char.tcl ?-workers N? ?-build FOLDER? ?-kit? CELL ...
#
# With -kit the cells are kit cells, the reference of the datasheets: their
# function files are in benches/kit, their areas in the kit's LEF, and
# their tables take the indices of the library's Liberty at each corner,
# so that both libraries are read at the same points. They go to
# FOLDER/lib/kit_CORNER.lib with no Verilog, and their runs to
# FOLDER/char_kit.
#
# Steps at each corner: a timed run of every cell into its largest real
# load, the side-state search of each arc with more than one side state,
# one table deck for each arc, output edge and candidate side state, and
# one leakage deck for each cell. Each corner's table indices come from
# its own timed run. Runs go to FOLDER/char/CORNER, the Liberty to
# FOLDER/lib/acrl_CORNER.lib, the models to FOLDER/verilog and the time
# of each step to FOLDER/char/profile.txt.

set charDir [file dirname [file normalize [info script]]]
source [file join $charDir arcs.tcl]
source [file join $charDir pool.tcl]
source [file join $charDir decks.tcl]
source [file join $charDir measure.tcl]
source [file join $charDir liberty.tcl]
source [file join $charDir verilog.tcl]

namespace eval char {
    variable root [file normalize [file join $::charDir .. ..]]

    # Table indices as shares of the timed run's slew and load
    variable slewShares {0.00390625 0.015625 0.0625 0.25 1}
    variable loadShares {0.0625 0.125 0.25 0.5 1}

    # Settling time of a window, in the timed run's slowest edge
    variable settleShare 4

    # Table points of the side-state search, slew and load index
    # The top slew and middle load. A second point, the middle slew and top
    # load, found the same candidates on every edge at each corner's own
    # indices; tests/char_checks.test checks the candidates at fast ramps.
    variable searchPoints {{4 2}}

    # Plan's budget of the leaf Liberty stage, and its cells: ten leaf cells
    # and the flip-flop (s)
    variable stageBudget 600
    variable plannedCells 11

    # Run folder under the build folder: char, or char_kit for kit cells
    variable runs char
}

# Corners of a limits file
# Reads each [[corner]] block's name, process, vdd and temp.
proc char::corners {path} {
    if {[catch {open $path} channel]} {
        error "char: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set corners {}
    set inCorner 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inCorner} {
                lappend corners $corner
            }
            set inCorner [expr {$line eq {[[corner]]}}]
            set corner [dict create]
            continue
        }
        if {$inCorner && [regexp {^(\w+)\s*=\s*(\S+)} $line -> key value]} {
            dict set corner $key [string trim $value \"]
        }
    }
    if {$inCorner} {
        lappend corners $corner
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "char: a corner of $path has no $key"
            }
        }
    }
    if {$corners eq ""} {
        error "char: $path has no corner"
    }
    return $corners
}

# Round up to a number of significant digits
proc char::round_up {value digits} {
    if {$value <= 0} {
        error "char: cannot round $value, which is not positive"
    }
    set scale [expr {10.0 ** (floor(log10($value)) - $digits + 1)}]
    return [expr {ceil($value / $scale - 1e-9) * $scale}]
}

# Table indices from a top value
proc char::indices {top shares} {
    return [lmap share $shares {format %.3g [expr {$top * $share}]}]
}

# One cell: function, ports, netlist, area and arcs
# A kit cell's function file is in benches/kit and its area in the kit's
# LEF.
proc char::load_cell {name build {kit 0}} {
    variable root
    global env
    if {$kit} {
        set function [file join $root benches kit $name.func]
        set lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    } else {
        set function [file join $root cells $name $name.func]
        set lef [file join $build lef $name.lef]
    }
    set cell [levels_deck::read_function $function]
    set netlist [file join $build extracted $name.spice]
    if {[catch {open $netlist} channel]} {
        error "char: no extracted netlist of $name, $netlist (make extract)"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "char: $netlist has no subcircuit $name"
    }
    dict set cell netlist $netlist
    dict set cell ports [string trim $ports]
    dict set cell area [area $name $lef]
    dict set cell arcs [arcs::list_arcs $cell]
    return $cell
}

# Area of a cell from its LEF
proc char::area {name path} {
    if {[catch {open $path} channel]} {
        error "char: no LEF of $name, $path"
    }
    set text [read $channel]
    close $channel
    # Find the macro, then its first SIZE, which must come before its END
    if {![regexp -indices "MACRO\\s+$name\\s" $text macro]
            || ![regexp -start [lindex $macro 1] -indices "\nEND $name\\s" $text end]
            || ![regexp -start [lindex $macro 1] -indices {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} \
                $text size widthRange heightRange]
            || [lindex $size 0] > [lindex $end 0]} {
        error "char: $path has no SIZE of $name"
    }
    set width [string range $text {*}$widthRange]
    set height [string range $text {*}$heightRange]
    return [expr {$width * $height}]
}

# Job of one deck
# The empty results.txt replaces that of an earlier run, as the deck
# appends to it. kind names the step in the time profile.
proc char::job {label folder deck {kind other}} {
    return [dict create label $label folder $folder kind $kind \
        files [dict create deck.sp $deck results.txt ""]]
}

# Read a run's results, naming the run in any error
proc char::results {job} {
    if {[catch {measure::read [file join [dict get $job folder] results.txt]} results]} {
        error "[dict get $job label]: $results"
    }
    return $results
}

# Sizing from the timed run
# Returns a dict of slew (slowest output slew), load (largest real load),
# settle (window after each ramp), and a note naming the run.
proc char::sizing {job corner cells} {
    variable settleShare
    set results [results $job]
    set vdd [dict get $corner vdd]
    set lead [expr {[dict get $decks::timedWindow [dict get $corner process]] / 20}]
    set slowestSlew 0.0
    set slowestDone 0.0
    set largestLoad 0.0
    set slowestCell ""
    foreach cell $cells {
        set name [dict get $cell name]
        set arc [lindex [dict get $cell arcs] 0]
        foreach edge {rise fall} {
            set run ${name}_$edge
            set outEdge [arcs::output_edge [dict get $arc sense] $edge]
            set stop [dict get $decks::timedWindow [dict get $corner process]]
            if {[catch {
                set timing [measure::timing $results $run $run $outEdge $vdd]
                set load [measure::capacitance $results $run $run $vdd $stop]
                set last [measure::get $results $run [expr {$outEdge eq "rise" ? "t80" : "t20"}]]
            } message]} {
                error "[dict get $job label]: $name [arcs::name $arc] $edge: $message"
            }
            set slew [dict get $timing slew]
            if {$slew > $slowestSlew} {
                set slowestSlew $slew
                set slowestCell "$name [arcs::name $arc], input $edge"
            }
            set slowestDone [expr {max($slowestDone, $last - $lead)}]
            set largestLoad [expr {max($largestLoad, $load)}]
        }
    }
    return [dict create slew $slowestSlew load $largestLoad \
        settle [expr {$settleShare * $slowestDone}] cell $slowestCell]
}

# Table decks and search decks share this run folder layout
proc char::folder {build corner cell arc kind} {
    return [file join $build $char::runs [dict get $corner name] [dict get $cell name] \
        $kind-[string map {@ _at_ ! n} [arcs::name $arc]]]
}

# Side-state search of every arc with more than one side state
# Returns a dict of cell, arc name and output edge to the candidates: the
# slowest side state by delay and by slew at each search point, as indices
# into the arc's side states.
proc char::search {build corner cells slews loads settle workers} {
    variable searchPoints
    set jobs {}
    set keys {}
    foreach cell $cells {
        foreach arc [dict get $cell arcs] {
            if {![dict get $arc simulated] || [llength [dict get $arc states]] < 2} {
                continue
            }
            foreach point $searchPoints {
                lassign $point slewIndex loadIndex
                set label "[dict get $cell name] [arcs::name $arc] side-state search\
                    at [dict get $corner name], slew $slewIndex, load $loadIndex"
                lappend jobs [job $label \
                    [folder $build $corner $cell $arc search$slewIndex$loadIndex] \
                    [decks::search $corner $cell $arc [lindex $slews $slewIndex] \
                        [lindex $loads $loadIndex] $settle] search]
                lappend keys [list $cell $arc]
            }
        }
    }
    pool::run $jobs $workers
    set chosen [dict create]
    foreach job $jobs key $keys {
        lassign $key cell arc
        set results [results $job]
        set count [llength [dict get $arc states]]
        foreach edge {rise fall} {
            set outEdge [arcs::output_edge [dict get $arc sense] $edge]
            set delays {}
            set slewValues {}
            for {set state 0} {$state < $count} {incr state} {
                if {[catch {measure::timing $results ${edge}_s$state ${edge}_s$state $outEdge \
                        [dict get $corner vdd]} timing]} {
                    error "[dict get $job label]: $timing"
                }
                lappend delays [dict get $timing delay]
                lappend slewValues [dict get $timing slew]
            }
            set path [list [dict get $cell name] [arcs::name $arc] $outEdge]
            set candidates {}
            if {[dict exists $chosen {*}$path]} {
                set candidates [dict get $chosen {*}$path]
            }
            lappend candidates [measure::slowest $delays] [measure::slowest $slewValues]
            dict set chosen {*}$path [lsort -integer -unique $candidates]
        }
    }
    return $chosen
}

# One table entry from the candidate side states
# Takes the greatest delay and the greatest slew over the candidates, each
# the results of its own table deck, and the energy of the candidate with
# the greatest delay. run names the entry's edge in every deck. Returns a
# dict of delay, slew and energy.
proc char::entry {candidates run edge vdd load} {
    set delays {}
    set slewValues {}
    foreach results $candidates {
        set timing [measure::timing $results $run $run $edge $vdd]
        lappend delays [dict get $timing delay]
        lappend slewValues [dict get $timing slew]
    }
    set slowest [measure::slowest $delays]
    set results [lindex $candidates $slowest]
    set stop [measure::get $results $run stop]
    return [dict create delay [lindex $delays $slowest] \
        slew [lindex $slewValues [measure::slowest $slewValues]] \
        energy [measure::energy $results $run $run $edge $vdd $stop $load]]
}

# Tables of every simulated arc
# Each output edge has a table deck for each of its candidate side
# states. Returns the cells with their arcs' tables and the pins' rise and
# fall capacitance.
proc char::tables {build corner cells slews loads settle chosen workers} {
    set vdd [dict get $corner vdd]
    set jobs {}
    set keys {}
    foreach cell $cells {
        set arcIndex 0
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc simulated]} {
                # Candidate side states of each output edge
                foreach edge {rise fall} {
                    # The sense maps an edge either way
                    set inEdge [arcs::output_edge [dict get $arc sense] $edge]
                    set states 0
                    set path [list [dict get $cell name] [arcs::name $arc] $edge]
                    if {[dict exists $chosen {*}$path]} {
                        set states [dict get $chosen {*}$path]
                    }
                    set first [llength $jobs]
                    foreach state $states {
                        set side [lindex [dict get $arc states] $state]
                        set label "[dict get $cell name] [arcs::name $arc] output $edge tables\
                            at [dict get $corner name], side state $state"
                        lappend jobs [job $label \
                            [folder $build $corner $cell $arc table-$edge-s$state] \
                            [decks::table $corner $cell $arc $inEdge $side $slews $loads $settle] \
                            table]
                    }
                    lappend keys [list [dict get $cell name] $arcIndex $edge $inEdge \
                        [lrange $jobs $first end]]
                }
            }
            incr arcIndex
        }
    }
    pool::run $jobs $workers

    # Read the tables back
    set byName [dict create]
    foreach cell $cells {
        dict set byName [dict get $cell name] $cell
    }
    foreach key $keys {
        lassign $key name arcIndex edge inEdge edgeJobs
        set cell [dict get $byName $name]
        set arc [lindex [dict get $cell arcs] $arcIndex]
        set pin [dict get $arc pin]
        set candidates [lmap job $edgeJobs {results $job}]
        set label [dict get [lindex $edgeJobs 0] label]
        set rows [dict create delay {} slew {} energy {}]
        for {set slewIndex 0} {$slewIndex < [llength $slews]} {incr slewIndex} {
            set row [dict create delay {} slew {} energy {}]
            set loadIndex 0
            foreach load $loads {
                set run $inEdge${slewIndex}l$loadIndex
                if {[catch {
                    set values [entry $candidates $run $edge $vdd $load]
                    dict for {quantity value} $values {
                        dict lappend row $quantity $value
                    }
                    # Input charge of every candidate and load
                    set charges {}
                    if {[dict exists $cell charge $pin $inEdge]} {
                        set charges [dict get $cell charge $pin $inEdge]
                    }
                    foreach results $candidates {
                        lappend charges [measure::capacitance $results $run $run $vdd \
                            [measure::get $results $run stop]]
                    }
                    dict set cell charge $pin $inEdge $charges
                } message]} {
                    error "$label: $message"
                }
                incr loadIndex
            }
            dict for {quantity values} $row {
                dict lappend rows $quantity $values
            }
        }
        set tables [expr {[dict exists $arc tables] ? [dict get $arc tables] : {}}]
        dict set tables cell_$edge [dict get $rows delay]
        dict set tables ${edge}_transition [dict get $rows slew]
        dict set tables ${edge}_power [dict get $rows energy]
        dict set arc tables $tables
        set arcs [dict get $cell arcs]
        lset arcs $arcIndex $arc
        dict set cell arcs $arcs
        dict set byName $name $cell
    }
    return [lmap cell $cells {plain [dict get $byName [dict get $cell name]]}]
}

# Tables of plain arcs and the pins' capacitance
# A plain arc takes the greatest delay and slew of its when arcs, entry by
# entry, and their mean energy. A pin's capacitance is the mean of its
# input charges over the swing, for each edge.
proc char::plain {cell} {
    set arcs [dict get $cell arcs]
    set index 0
    foreach arc $arcs {
        if {![dict get $arc simulated]} {
            set sources {}
            foreach other $arcs {
                if {[dict get $other simulated] && [dict get $other when] ne ""
                        && [dict get $other pin] eq [dict get $arc pin]
                        && [dict get $other output] eq [dict get $arc output]} {
                    lappend sources [dict get $other tables]
                }
            }
            if {$sources eq ""} {
                error "char: plain arc [arcs::name $arc] of [dict get $cell name] has no when arcs"
            }
            set tables [dict create]
            foreach table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                set combine [expr {[string match *_power $table] ? "mean" : "greatest"}]
                dict set tables $table [combine $combine [lmap source $sources {dict get $source $table}]]
            }
            dict set arc tables $tables
            lset arcs $index $arc
        }
        incr index
    }
    dict set cell arcs $arcs
    set capacitance [dict create]
    foreach pin [dict get $cell inputs] {
        set pair {}
        foreach edge {rise fall} {
            if {![dict exists $cell charge $pin $edge]} {
                error "char: no input charge of [dict get $cell name] pin $pin, $edge"
            }
            set values [dict get $cell charge $pin $edge]
            lappend pair [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
        dict set capacitance $pin $pair
    }
    dict set cell capacitance $capacitance
    return $cell
}

# Combine tables entry by entry
proc char::combine {how tables} {
    set first [lindex $tables 0]
    set result {}
    for {set row 0} {$row < [llength $first]} {incr row} {
        set line {}
        for {set column 0} {$column < [llength [lindex $first $row]]} {incr column} {
            set values [lmap table $tables {lindex $table $row $column}]
            if {$how eq "greatest"} {
                lappend line [tcl::mathfunc::max {*}$values]
            } else {
                lappend line [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            }
        }
        lappend result $line
    }
    return $result
}

# Leakage of every input state of every cell
proc char::leakage {build corner cells workers} {
    set jobs {}
    foreach cell $cells {
        set states [arcs::states [dict get $cell inputs]]
        lappend jobs [job "[dict get $cell name] leakage at [dict get $corner name]" \
            [file join $build $char::runs [dict get $corner name] [dict get $cell name] leakage] \
            [decks::leakage $corner $cell $states] leakage]
    }
    pool::run $jobs $workers
    set result {}
    foreach cell $cells job $jobs {
        set results [results $job]
        set states [arcs::states [dict get $cell inputs]]
        set entries {}
        set index 0
        foreach state $states {
            if {[catch {measure::get $results state$index power} power]} {
                error "[dict get $job label]: $power"
            }
            lappend entries [list $state $power]
            incr index
        }
        dict set cell leakage $entries
        lappend result $cell
    }
    return $result
}

# Table indices of a Liberty file, in s and F
proc char::library_indices {path} {
    lassign [liberty::indices [liberty::read $path]] slews loads
    return [list [lmap value $slews {format %.3g [expr {$value * 1e-9}]}] \
        [lmap value $loads {format %.3g [expr {$value * 1e-12}]}]]
}

# Write a file
proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Time profile of one corner
# Adds up entries of pool::elapsed by kind. Returns a dict of kind to a
# list of decks and seconds.
proc char::profile {entries} {
    set profile [dict create]
    foreach entry $entries {
        lassign $entry kind seconds
        set sum {0 0.0}
        if {[dict exists $profile $kind]} {
            set sum [dict get $profile $kind]
        }
        lassign $sum count total
        dict set profile $kind [list [incr count] [expr {$total + $seconds}]]
    }
    return $profile
}

# Profile as one line
proc char::profile_line {profile} {
    set parts {}
    foreach kind {start-up timed search table leakage} {
        if {[dict exists $profile $kind]} {
            lassign [dict get $profile $kind] count seconds
            lappend parts "$kind $count decks [format %.1f $seconds] s"
        }
    }
    return [join $parts ", "]
}

# Profile of every corner as a table
# Start-up is the time of a deck that loads the models and netlists and
# runs nothing, so its share of a corner is that time for every deck.
proc char::profile_text {profiles} {
    set lines [list "# Generated by tcl/char/char.tcl: time of the decks of each corner, one\
        worker's seconds" "corner kind decks seconds"]
    dict for {corner profile} $profiles {
        dict for {kind entry} $profile {
            lappend lines "$corner $kind [lindex $entry 0] [format %.1f [lindex $entry 1]]"
        }
        set decks [tcl::mathop::+ {*}[lmap {kind entry} $profile {lindex $entry 0}]]
        if {[dict exists $profile start-up]} {
            lappend lines "$corner start-up_share $decks [format %.1f \
                [expr {$decks * [lindex [dict get $profile start-up] 1]}]]"
        }
    }
    return [join $lines \n]\n
}

# Program entry
proc char::main {arguments} {
    variable root
    variable slewShares
    variable loadShares
    variable stageBudget
    variable plannedCells
    set workers 2
    set build build
    set kit 0
    set usage "usage: char.tcl ?-workers N? ?-build FOLDER? ?-kit? CELL ..."
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -workers {set arguments [lassign $arguments workers]}
            -build {set arguments [lassign $arguments build]}
            -kit {set kit 1}
            default {
                puts stderr $usage
                return 2
            }
        }
    }
    if {$arguments eq ""} {
        puts stderr $usage
        return 2
    }
    set build [file normalize $build]
    set prefix [expr {$kit ? "kit" : "acrl"}]
    variable runs [expr {$kit ? "char_kit" : "char"}]
    set cells [lmap name $arguments {load_cell $name $build $kit}]
    set corners [corners [file join $root signoff acrl.limits.toml]]

    # Start-up and timed runs at every corner
    set started [clock milliseconds]
    set jobs {}
    set timed [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        lappend jobs [job "start-up at $name" [file join $build $char::runs $name startup] \
            [decks::startup $corner $cells] start-up]
        dict set timed $name [job "timed run at $name" [file join $build $char::runs $name timed] \
            [decks::timed $corner $cells] timed]
        lappend jobs [dict get $timed $name]
    }
    set mark [llength $pool::elapsed]
    pool::run $jobs $workers
    set firstRuns [lrange $pool::elapsed $mark end]
    set sizing [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set sizing $name [sizing [dict get $timed $name] $corner $cells]
    }
    set total [expr {([clock milliseconds] - $started) / 1000.0}]

    # Each corner in turn
    set order [dict create]
    foreach cell $cells {
        dict set order [dict get $cell name] [concat [dict get $cell inputs] [dict get $cell outputs]]
    }
    set profiles [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set started [clock milliseconds]
        set mark [llength $pool::elapsed]
        set size [dict get $sizing $name]
        set settle [dict get $size settle]

        # Table indices of the corner, from its own timed run
        if {$kit} {
            set reference [file join $build lib acrl_$name.lib]
            lassign [library_indices $reference] slews loads
            set tops "Table indices of [file tail $reference], for comparison with the library."
        } else {
            set slews [indices [round_up [dict get $size slew] 2] $slewShares]
            set loads [indices [round_up [dict get $size load] 2] $loadShares]
            set tops "Table tops from the timed run at $name: output slew\
                [format %.4g [dict get $size slew]] s of [dict get $size cell],\
                into one sg13g2_dfrbpq_1 D input and\
                [format %.3g $decks::wireLoad] F of wire ([format %.4g [dict get $size load]] F)."
        }
        puts "char: $name: timed run: slowest output slew [format %.4g [dict get $size slew]] s\
            ([dict get $size cell]), largest load [format %.4g [dict get $size load]] F"
        puts "char: $name: slews $slews s, loads $loads F, settling window [format %.4g $settle] s"

        set chosen [search $build $corner $cells $slews $loads $settle $workers]
        set lines [list "# cell, arc, output edge, then the candidate side states: the slowest\
            by delay and by slew at each search point, as indices into the arc's side states"]
        dict for {cellName arcsChosen} $chosen {
            dict for {arcName edges} $arcsChosen {
                dict for {edge candidates} $edges {
                    lappend lines "$cellName $arcName $edge $candidates"
                }
            }
        }
        write_file [file join $build $char::runs $name side_states.txt] [join $lines \n]\n
        puts "char: $name: slowest side states of [expr {[llength $lines] - 1}] edges in\
            [file join $build $char::runs $name side_states.txt]"
        set characterised [tables $build $corner $cells $slews $loads $settle $chosen $workers]
        set characterised [leakage $build $corner $characterised $workers]
        set title [expr {$kit ? "Kit cells" : "ACRL cells"}]
        set library [dict create name ${prefix}_$name corner $corner slews $slews loads $loads \
            cells $characterised title "$title at $name,\
                [dict get $corner vdd] V, [dict get $corner temp] C" \
            notes [list "Generated by tcl/char/char.tcl from the netlists of signoff extract." \
                "Driver: a straight ramp, whose 20% to 80% time is the slew index." \
                $tops \
                "Each delay and slew is that of the slowest side state its when allows,\
                    of the candidates that the side-state search found." \
                "Energy: from the supply, less each state's standing current\
                    (split at the input's 50% point) and the load's C V^2 on a rising output." \
                "Leakage: every input state, from .op, supply and input sources."]]
        set path [file join $build lib ${prefix}_$name.lib]
        write_file $path [liberty::write $library]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set total [expr {$total + $seconds}]
        # Take this corner's start-up and timed run from the first runs
        set entries [lrange $pool::elapsed $mark end]
        foreach entry $firstRuns {
            if {[string match "* at $name" [lindex $entry 2]]} {
                lappend entries $entry
            }
        }
        set profile [profile $entries]
        dict set profiles $name $profile
        puts "char: wrote $path, $name took [format %.1f $seconds] s"
        puts "char: $name: [profile_line $profile]"
    }
    write_file [file join $build $char::runs profile.txt] [profile_text $profiles]

    if {$kit} {
        puts "char: [llength $cells] kit cells took [format %.0f $total] s with $workers workers"
        return 0
    }

    # Verilog models from the typical Liberty
    set typical [file join $build lib acrl_[dict get [lindex $corners 0] name].lib]
    set written [verilog::write $typical [file join $build verilog] $order]
    puts "char: wrote Verilog models of [join $written ", "] from $typical"

    # Budget
    set projected [expr {$total * $plannedCells / [llength $cells]}]
    puts "char: [llength $cells] cells took [format %.0f $total] s with $workers workers;\
        $plannedCells cells would take about [format %.0f $projected] s against the plan's\
        [format %.0f $stageBudget] s[expr {$projected > $stageBudget ? ", over budget" : ""}]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit [char::main $::argv]} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
