# Levels bench writer tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches levels_deck.tcl]
set cases [file join $root tests cases levels_deck]

# Read a cell's function file
proc cell {name} {
    return [levels_deck::read_function [file join $::root cells $name $name.func]]
}

# Labels of a cell's states
proc labels {name mode} {
    set function [cell $name]
    return [lmap state [levels_deck::states $function $mode] {
        levels_deck::label [dict get $function inputs] $state
    }]
}

# Echo lines of one state in a deck
# Each is the node and its expected value, after the copy number in a
# mismatch deck.
proc echoes {name mode label} {
    set lines {}
    foreach line [split [levels_deck::deck [list [cell $name]] $mode] \n] {
        if {[string match "echo \"$name $label *" $line]} {
            lappend lines [lrange [lindex $line 1] 2 end-1]
        }
    }
    return $lines
}

# Message of a refused function file
proc refusal {name} {
    set file [file join $::cases $name.func]
    try {
        levels_deck::deck [list [levels_deck::read_function $file]] full
    } on error {message} {
        return [string map [list $::cases/ {}] $message]
    }
    return ok
}

puts "levels_deck.test: state classes"

test levels_deck-1.1 {a two-input cell takes every state} -body {
    labels acrl_xnor2_1 reduced
} -result {A0_B0 A1_B0 A0_B1 A1_B1}

test levels_deck-1.2 {the slice takes 16 equal and 16 single-mismatch states} -body {
    set labels [labels acrl_eq4_1 reduced]
    list [llength $labels] [llength [lsort -unique $labels]] [lrange $labels 14 19]
} -result {32 32 {A0111_B0111 A1111_B1111 A1000_B0000 A0000_B1000 A0100_B0000 A0000_B0100}}

test levels_deck-1.3 {the slice's single mismatches hold the others at 11 too} -body {
    lrange [labels acrl_eq4_1 reduced] 24 25
} -result {A1111_B0111 A0111_B1111}

test levels_deck-1.4 {the reduction takes all low, all high, each alone high and low} -body {
    set labels [labels acrl_nor8_1 reduced]
    list [llength $labels] [lrange $labels 0 2] [lindex $labels 10]
} -result {18 {A00000000 A11111111 A10000000} A01111111}

test levels_deck-1.5 {the full deck takes all 256 states} -body {
    set labels [labels acrl_eq4_1 full]
    list [llength $labels] [llength [lsort -unique $labels]]
} -result {256 256}

puts "levels_deck.test: expected values"

test levels_deck-2.1 {a slice mismatch judges NEQ high, Z low, x raised} -body {
    echoes acrl_eq4_1 reduced A1000_B0000
} -result {{NEQ 1} {Z 0} {x raised}}

test levels_deck-2.2 {an equal slice judges NEQ low, Z high, x at rest} -body {
    echoes acrl_eq4_1 reduced A1111_B1111
} -result {{NEQ 0} {Z 1} {x 0}}

test levels_deck-2.3 {the reduction with one input high judges Y low} -body {
    list [echoes acrl_nor8_1 reduced A00000001] [echoes acrl_nor8_1 reduced A00000000]
} -result {{{Y 0} {x raised}} {{Y 1} {x 0}}}

test levels_deck-2.4 {the XNOR2 judges Y and x in each state} -body {
    lmap label {A0_B0 A1_B0} {echoes acrl_xnor2_1 reduced $label}
} -result {{{Y 1} {x 0}} {{Y 0} {x raised}}}

test levels_deck-2.5 {an instance ties each input to its state} -body {
    set deck [levels_deck::deck [list [cell acrl_eq4_1]] reduced]
    regexp -line {^Xeq4_1_A0100_B0000 .*$} $deck line
    set line
} -result {Xeq4_1_A0100_B0000 0 HI 0 0 0 0 0 0 NEQ_eq4_1_A0100_B0000 VDD 0 acrl_eq4_1}

puts "levels_deck.test: refused function files"

test levels_deck-3.1 {an unbalanced line fails} -body {
    refusal garbled
} -result "levels deck: garbled.func:5: cannot read 'function Y \{!A'"

test levels_deck-3.2 {an unknown key fails} -body {
    refusal unknown_key
} -result {levels deck: unknown_key.func:6: unknown key 'colour'}

test levels_deck-3.3 {an output without function fails} -body {
    refusal no_function
} -result {levels deck: no_function.func has no function of output Y}

test levels_deck-3.4 {an inner ACRL node without expression fails} -body {
    refusal inner_node
} -result {levels deck: inner_node.func: acrl node Z is no output and has no expression}

test levels_deck-3.5 {an unknown state class fails} -body {
    refusal unknown_class
} -result {levels deck: unknown_class.func: unknown state class 'some'}

test levels_deck-3.6 {pair states on other inputs fail} -body {
    levels_deck::states [levels_deck::read_function [file join $cases pair_order.func]] reduced
} -returnCodes error -result {levels deck: pair states need inputs A0.. then B0.., found A0 B0 A1 B1}

test levels_deck-3.7 {a function of an unknown input fails} -body {
    refusal unknown_input
} -result {levels deck: '!C' names an input that the state lacks}

test levels_deck-3.8 {a missing function file fails} -body {
    refusal absent
} -returnCodes ok -match glob -result {couldn't open "*absent.func": no such file or directory}

puts "levels_deck.test: mismatch states"

# Deck of the three cells
proc deck {mode} {
    return [levels_deck::deck [lmap name {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {
        cell $name
    }] $mode]
}

test levels_deck-4.1 {the cells set a ratioed node low in 2, 16 and 17 states} -body {
    lmap name {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {levels_deck::level_states [cell $name]}
} -result {2 16 17}

test levels_deck-4.2 {the XNOR2 takes 4 copies, the slice and the reduction 1} -body {
    lmap name {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {levels_deck::copies [cell $name]}
} -result {4 1 1}

test levels_deck-4.3 {the deck states each cell's copies before the node lines} -body {
    set lines [split [deck mismatch] \n]
    set copies [lsearch -all -inline -glob $lines {echo "copies *}]
    set last [lindex [lsearch -all -glob $lines {echo "copies *}] end]
    set first [lsearch -glob $lines {echo "acrl_*}]
    list [lmap line $copies {lindex $line 1}] [expr {$last < $first}]
} -result {{{copies acrl_xnor2_1 4} {copies acrl_eq4_1 1} {copies acrl_nor8_1 1}} 1}

test levels_deck-4.4 {each copy of an XNOR2 state is judged} -body {
    echoes acrl_xnor2_1 mismatch A1_B0
} -result {{1 Y 0} {2 Y 0} {3 Y 0} {4 Y 0}}

test levels_deck-4.5 {each copy has its own instance, output net and probe} -body {
    set deck [deck mismatch]
    list [regexp -all -line -inline {^Xxnor2_1_A0_B1\S* .*$} $deck] \
        [regexp -all -line -inline {Y_xnor2_1_A0_B1\S*\)} $deck]
} -result {{{Xxnor2_1_A0_B1_copy1 0 HI Y_xnor2_1_A0_B1_copy1 VDD 0 acrl_xnor2_1}\
{Xxnor2_1_A0_B1_copy2 0 HI Y_xnor2_1_A0_B1_copy2 VDD 0 acrl_xnor2_1}\
{Xxnor2_1_A0_B1_copy3 0 HI Y_xnor2_1_A0_B1_copy3 VDD 0 acrl_xnor2_1}\
{Xxnor2_1_A0_B1_copy4 0 HI Y_xnor2_1_A0_B1_copy4 VDD 0 acrl_xnor2_1}}\
{Y_xnor2_1_A0_B1_copy1) Y_xnor2_1_A0_B1_copy2) Y_xnor2_1_A0_B1_copy3) Y_xnor2_1_A0_B1_copy4)}}

test levels_deck-4.6 {a slice state is judged once, without its control node} -body {
    echoes acrl_eq4_1 mismatch A1000_B0000
} -result {{1 NEQ 1} {1 Z 0}}

test levels_deck-4.7 {the mismatch deck holds 66 instances and writes mismatch.txt} -body {
    set deck [deck mismatch]
    list [regexp -all -line {^X} $deck] [regexp -all {levels\.txt} $deck] \
        [regexp -all -line {^echo .* >> mismatch\.txt$} $deck]
} -result {66 0 101}

test levels_deck-4.8 {a cell with no low ratioed state fails} -body {
    set file [file join $cases no_low_state.func]
    levels_deck::deck [list [levels_deck::read_function $file]] mismatch
} -returnCodes error -match glob -result {levels deck: *no_low_state.func: no state sets a ratioed node low}

puts "levels_deck.test: reduced and full states unchanged"

test levels_deck-5.1 {the reduced XNOR2 deck is as before the mismatch mode} -body {
    set channel [open [file join $cases xnor2_reduced.sp]]
    set before [read $channel]
    close $channel
    expr {[levels_deck::deck [list [cell acrl_xnor2_1]] reduced] eq $before}
} -result 1

test levels_deck-5.2 {the reduced and full decks take one copy without a suffix} -body {
    lmap mode {reduced full} {
        set deck [deck $mode]
        list [regexp -all -line {^X} $deck] [regexp -all {_copy|mismatch\.txt} $deck]
    }
} -result {{54 0} {516 0}}

cleanupTests
