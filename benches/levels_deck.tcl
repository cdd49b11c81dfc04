# Levels bench writer

# Writes the levels deck from the cells' function files: one instance of
# each cell for each input state of its class list, with every output, ACRL
# node and control node judged against the function.
#
#   tclsh benches/levels_deck.tcl reduced OUT.sp FUNC ...
#   tclsh benches/levels_deck.tcl full OUT.sp FUNC ...
#   tclsh benches/levels_deck.tcl mismatch OUT.sp FUNC ...
#
# A reduced deck takes each cell's state classes (the func file's states
# line), which set the extremes of every level. A full deck takes every
# input state, for the test that compares the two. A mismatch deck takes
# the reduced states in copies, without the control nodes, for the
# mismatch rows.

namespace eval levels_deck {
    # Draws of each ratioed decision, as the worst of 240 lies near 2.8 sigma
    variable draws 240
    # Mismatch samples of the locked rows in signoff/skew.limits.toml
    variable samples 30
}

# Function file reading
# Lines are: cell NAME, input PIN, output PIN, supply PIN, ground PIN,
# function PIN {EXPR}, acrl NODE ?{EXPR}?, control NODE {EXPR} and
# states CLASS. An acrl node without an expression is an output.
proc levels_deck::read_function {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set cell [dict create file $file inputs {} outputs {} functions {} acrl {} \
        control {} states all]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "levels deck: $file:$lineNumber: cannot read '$line'"
        }
        set key [lindex $line 0]
        set name [lindex $line 1]
        switch -- $key {
            cell {dict set cell name $name}
            input {dict lappend cell inputs $name}
            output {dict lappend cell outputs $name}
            supply - ground {}
            function {dict set cell functions $name [lindex $line 2]}
            acrl {dict set cell acrl $name [lindex $line 2]}
            control {dict set cell control $name [lindex $line 2]}
            states {dict set cell states $name}
            default {error "levels deck: $file:$lineNumber: unknown key '$key'"}
        }
    }

    # Require a whole description
    foreach key {name inputs outputs} {
        if {![dict exists $cell $key] || [dict get $cell $key] eq ""} {
            error "levels deck: $file has no $key"
        }
    }
    foreach output [dict get $cell outputs] {
        if {![dict exists $cell functions $output]} {
            error "levels deck: $file has no function of output $output"
        }
    }
    dict for {node expression} [dict get $cell acrl] {
        if {$expression eq "" && ![dict exists $cell functions $node]} {
            error "levels deck: $file: acrl node $node is no output and has no expression"
        }
    }
    if {[dict get $cell states] ni {all pairs ones}} {
        error "levels deck: $file: unknown state class '[dict get $cell states]'"
    }
    return $cell
}

# Value of an expression in one state
proc levels_deck::value {expression state} {
    set names [lsort -decreasing [dict keys $state]]
    foreach name $names {
        set expression [regsub -all "\\m$name\\M" $expression [dict get $state $name]]
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "levels deck: '$expression' names an input that the state lacks"
    }
    # Evaluate the substituted text, which holds only digits and operators
    return [expr "($expression) ? 1 : 0"]
}

# State from a list of values in input order
proc levels_deck::state {inputs values} {
    set state [dict create]
    foreach name $inputs value $values {
        dict set state $name $value
    }
    return $state
}

# Every input state, counting up with the first input as the lowest bit
proc levels_deck::all_states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend values [expr {($code >> $bit) & 1}]
        }
        lappend states [state $inputs $values]
    }
    return $states
}

# Equal and single-mismatch states of a slice
# The inputs are A0..An and B0..Bn. Every equal state is taken. A single
# mismatch is taken in each bit and sense with the other pairs all at 00
# or all at 11.
proc levels_deck::pair_states {inputs} {
    set bits [expr {[llength $inputs] / 2}]
    set states {}
    # every equal state
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set values {}
        foreach operand {A B} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend values [expr {($code >> $bit) & 1}]
            }
        }
        lappend states [state $inputs $values]
    }
    # each single mismatch with the others held
    foreach held {0 1} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            foreach sense {{1 0} {0 1}} {
                set state [dict create]
                foreach operand {A B} {
                    for {set other 0} {$other < $bits} {incr other} {
                        dict set state $operand$other $held
                    }
                }
                dict set state A$bit [lindex $sense 0]
                dict set state B$bit [lindex $sense 1]
                lappend states [state $inputs [lmap name $inputs {dict get $state $name}]]
            }
        }
    }
    return $states
}

# All low, all high, each input alone high and alone low
proc levels_deck::one_states {inputs} {
    set count [llength $inputs]
    set states [list [state $inputs [lrepeat $count 0]] [state $inputs [lrepeat $count 1]]]
    foreach alone {1 0} {
        for {set index 0} {$index < $count} {incr index} {
            set values [lrepeat $count [expr {1 - $alone}]]
            lset values $index $alone
            lappend states [state $inputs $values]
        }
    }
    return $states
}

# States of one cell
proc levels_deck::states {cell mode} {
    set inputs [dict get $cell inputs]
    set class [expr {$mode eq "full" ? "all" : [dict get $cell states]}]
    switch -- $class {
        all {return [all_states $inputs]}
        pairs {
            set expected {}
            foreach operand {A B} {
                for {set bit 0} {$bit < [llength $inputs] / 2} {incr bit} {
                    lappend expected $operand$bit
                }
            }
            if {$inputs ne $expected} {
                error "levels deck: pair states need inputs A0.. then B0.., found $inputs"
            }
            return [pair_states $inputs]
        }
        ones {return [one_states $inputs]}
    }
}

# State label
# Inputs sharing a prefix are written as one bit string, first input first:
# A=1, B=0 gives A1_B0, and A0..A3 = 1000 with B0..B3 = 0 gives A1000_B0000.
proc levels_deck::label {inputs state} {
    set groups {}
    foreach name $inputs {
        regexp {^(.*?)[0-9]*$} $name -> prefix
        dict append groups $prefix [dict get $state $name]
    }
    set parts {}
    dict for {prefix bits} $groups {
        lappend parts $prefix$bits
    }
    return [join $parts _]
}

# Level-setting states of a cell
# A state sets a level when it expects a ratioed node low, an ACRL output
# included.
proc levels_deck::level_states {cell} {
    set count 0
    foreach state [states $cell reduced] {
        set low 0
        dict for {node expression} [dict get $cell acrl] {
            # Take an ACRL output's function
            if {$expression eq ""} {
                set expression [dict get $cell functions $node]
            }
            if {![value $expression $state]} {
                set low 1
            }
        }
        incr count $low
    }
    return $count
}

# Copies of each state of a cell in the mismatch deck
proc levels_deck::copies {cell} {
    variable draws
    variable samples
    set count [level_states $cell]
    if {$count == 0} {
        error "levels deck: [dict get $cell file]: no state sets a ratioed node low"
    }
    # Round up the draws that each state owes
    set divisor [expr {$samples * $count}]
    return [expr {($draws + $divisor - 1) / $divisor}]
}

# Header lines of a deck
proc levels_deck::header {mode} {
    if {$mode eq "mismatch"} {
        variable draws
        variable samples
        return [list \
            "* mismatch bench: every output and ACRL node of every cell, in copies" \
            "* Generated by benches/levels_deck.tcl (mismatch states) from the cells'" \
            "* function files; do not edit. Writes mismatch.txt in the run folder, which" \
            "* benches/mismatch_post.tcl turns into low_pct and high_pct." \
            "*" \
            "* Each instance draws its own mismatch, so every copy of a state is one more" \
            "* draw of its ratioed decisions. The deck repeats each reduced state of the" \
            "* levels bench in enough copies that every ratioed decision is drawn at" \
            "* least $draws times in $samples samples. Only cells with few states that set a" \
            "* ratioed node low take more than one copy."]
    }
    set lines [list "* levels bench: every output, ACRL node and x of every cell" \
        "* Generated by benches/levels_deck.tcl ($mode states) from the cells' function" \
        "* files; do not edit. Writes levels.txt in the run folder, which" \
        "* benches/levels_post.tcl turns into low_pct, high_pct and the raised x."]
    if {$mode eq "reduced"} {
        lappend lines "*" \
            "* A cell of eight inputs has 256 states, and one instance for each makes a" \
            "* deck of some 13,000 devices whose .op takes about a minute at sf cold, in" \
            "* each of 24 runs. The wide cells take only the states that set the extremes." \
            "* A slice's node Z sits highest (its worst high) in an equal state, and" \
            "* every equal state is taken. It sits lowest-driven in a single mismatch," \
            "* where one branch pulls against the pull-up and x is raised the least," \
            "* so each bit and sense is taken, with the other pairs all 00 or all 11," \
            "* which bracket their branches' leakage. A reduction's output is high only" \
            "* with every input low, and weakest low with one input high, so it takes" \
            "* all low, all high, and each input alone high and alone low. A test" \
            "* runs every state at sf cold and fs hot and finds the same worst levels."
    }
    return $lines
}

# Deck text
# A mismatch deck names each copy's instance and output nets with a _copyN
# suffix and judges each node with the copy number after the state.
proc levels_deck::deck {cells mode} {
    set lines [header $mode]
    lappend lines "VDD VDD 0 {vdd}" "VHI HI 0 {vdd}"
    if {$mode eq "mismatch"} {
        set results mismatch.txt
        set states reduced
    } else {
        set results levels.txt
        set states $mode
    }
    set echoes [list "echo \"vdd \$&v(VDD)\" > $results"]

    # State the copies of each cell
    set copies [dict create]
    foreach cell $cells {
        set name [dict get $cell name]
        dict set copies $name 1
        if {$mode eq "mismatch"} {
            dict set copies $name [copies $cell]
            lappend echoes "echo \"copies $name [dict get $copies $name]\" >> $results"
        }
    }

    foreach cell $cells {
        set name [dict get $cell name]
        set short [regsub {^acrl_} $name {}]
        set inputs [dict get $cell inputs]
        set cellStates [states $cell $states]
        set count [dict get $copies $name]
        set section "* $name, [llength $cellStates] states"
        if {$mode eq "mismatch"} {
            append section ", [level_states $cell] setting a ratioed node low, " \
                [expr {$count == 1 ? "1 copy" : "$count copies"}]
        }
        lappend lines "" $section
        foreach state $cellStates {
            set label [label $inputs $state]
            for {set copy 1} {$copy <= $count} {incr copy} {
                # Name the copy
                if {$mode eq "mismatch"} {
                    set suffix _copy$copy
                    set judged "$label $copy"
                } else {
                    set suffix ""
                    set judged $label
                }
                set instance X${short}_$label$suffix
                set pins [lmap input $inputs {expr {[dict get $state $input] ? "HI" : "0"}}]
                foreach output [dict get $cell outputs] {
                    lappend pins ${output}_${short}_$label$suffix
                }
                lappend lines "$instance [join $pins] VDD 0 $name"

                # Judge the outputs
                foreach output [dict get $cell outputs] {
                    set expected [value [dict get $cell functions $output] $state]
                    lappend echoes "echo \"$name $judged $output $expected\
                        \$&v(${output}_${short}_$label$suffix)\" >> $results"
                }
                # Judge the inner ACRL nodes
                dict for {node expression} [dict get $cell acrl] {
                    if {$expression eq ""} {
                        continue
                    }
                    set expected [value $expression $state]
                    lappend echoes "echo \"$name $judged $node $expected\
                        \$&v($instance.$node)\" >> $results"
                }
                # Judge the control nodes, which the mismatch rows leave out
                if {$mode eq "mismatch"} {
                    continue
                }
                dict for {node expression} [dict get $cell control] {
                    set expected [expr {[value $expression $state] ? "raised" : "0"}]
                    lappend echoes "echo \"$name $judged $node $expected\
                        \$&v($instance.$node)\" >> $results"
                }
            }
        }
    }
    # KLU gives the same levels in about two thirds of the time of the
    # default solver here, and half on the full-state deck
    lappend lines "" ".options klu" .control op {*}$echoes .endc .end
    return [join $lines \n]\n
}

# Program entry
proc levels_deck::main {arguments} {
    if {[llength $arguments] < 3 || [lindex $arguments 0] ni {reduced full mismatch}} {
        puts stderr "levels_deck: usage: levels_deck.tcl reduced|full|mismatch OUT.sp FUNC ..."
        return 2
    }
    set files [lassign $arguments mode out]
    if {[catch {
        set cells [lmap file $files {read_function $file}]
        set text [deck $cells $mode]
    } message]} {
        puts stderr $message
        return 1
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "levels deck: $mode states of [llength $cells] cells in $out"
    return 0
}

# Main program
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [levels_deck::main $::argv]
}
