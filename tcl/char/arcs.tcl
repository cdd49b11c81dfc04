# Timing arcs of a cell

# Finds every arc of a cell from its function file: for each input and
# output, the side states that pass an edge through, grouped by sense. A
# binate input gets one arc for each sense, with a when of the side inputs
# that are constant across that group, and the plain arc that Liberty
# also needs.

set charDir [file dirname [file normalize [info script]]]
source [file join $charDir .. .. benches levels_deck.tcl]

namespace eval arcs {}

# Every state of a list of inputs
proc arcs::states {inputs} {
    return [levels_deck::all_states $inputs]
}

# Side states that pass an edge of one input to one output
# Returns a list of {state sense}, sense positive or negative.
proc arcs::sensitizing {cell pin output} {
    set function [dict get $cell functions $output]
    set others [lsearch -all -inline -exact -not [dict get $cell inputs] $pin]
    set found {}
    foreach side [states $others] {
        set low [levels_deck::value $function [dict replace $side $pin 0]]
        set high [levels_deck::value $function [dict replace $side $pin 1]]
        if {$low == $high} {
            continue
        }
        lappend found [list $side [expr {$high ? "positive" : "negative"}]]
    }
    return $found
}

# When of a group of side states
# Takes the side inputs that hold one value across the group, and checks
# that they pick out exactly that group among all passing states.
proc arcs::when {group passing} {
    set literals {}
    set first [lindex $group 0]
    foreach name [dict keys $first] {
        set value [dict get $first $name]
        set constant 1
        foreach side $group {
            if {[dict get $side $name] != $value} {
                set constant 0
                break
            }
        }
        if {$constant} {
            lappend literals [expr {$value ? $name : "!$name"}]
        }
    }
    set when [join $literals " & "]
    foreach side $passing {
        set inGroup [expr {$side in $group}]
        set allowed [expr {$when eq "" ? 1 : [levels_deck::value $when $side]}]
        if {$inGroup != $allowed} {
            error "arcs: no when of single inputs picks out [llength $group] side states"
        }
    }
    return $when
}

# Arcs of a cell
# Each arc is a dict: output, pin, when, sense (positive_unate,
# negative_unate or non_unate), states (side states it allows) and
# simulated (0 for a plain arc of a binate input, whose tables are the
# slowest of its when arcs).
proc arcs::list_arcs {cell} {
    set arcs {}
    foreach output [dict get $cell outputs] {
        foreach pin [dict get $cell inputs] {
            set passing [sensitizing $cell $pin $output]
            if {$passing eq ""} {
                continue
            }
            set groups [dict create]
            foreach entry $passing {
                lassign $entry side sense
                dict lappend groups $sense $side
            }
            set sides [lmap entry $passing {lindex $entry 0}]
            if {[dict size $groups] == 1} {
                lappend arcs [dict create output $output pin $pin when "" \
                    sense [lindex [dict keys $groups] 0]_unate states $sides simulated 1]
                continue
            }
            # binate input: one arc each sense, then the plain arc
            foreach sense {positive negative} {
                set group [dict get $groups $sense]
                lappend arcs [dict create output $output pin $pin when [when $group $sides] \
                    sense ${sense}_unate states $group simulated 1]
            }
            lappend arcs [dict create output $output pin $pin when "" \
                sense non_unate states $sides simulated 0]
        }
    }
    return $arcs
}

# Output edge for an input edge
proc arcs::output_edge {sense edge} {
    if {$sense eq "positive_unate"} {
        return $edge
    }
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Short name of an arc, as in file names and messages
proc arcs::name {arc} {
    set name "[dict get $arc pin]-[dict get $arc output]"
    if {[dict get $arc when] ne ""} {
        append name "@[string map {" " "" & . ! n} [dict get $arc when]]"
    }
    return $name
}
