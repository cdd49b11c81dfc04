# Levels bench writer

# Writes the levels deck from the cells' function files: one instance of
# each cell for each input state of its class list, with every output, ACRL
# node and control node judged against the function.
#
#   tclsh benches/levels_deck.tcl reduced OUT.sp FUNC ...
#   tclsh benches/levels_deck.tcl full OUT.sp FUNC ...
#
# A reduced deck takes each cell's state classes (the func file's states
# line), which set the extremes of every level. A full deck takes every
# input state, for the test that compares the two.

namespace eval levels_deck {}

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

# Deck text
proc levels_deck::deck {cells mode} {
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
    lappend lines "VDD VDD 0 {vdd}" "VHI HI 0 {vdd}"
    set echoes [list {echo "vdd $&v(VDD)" > levels.txt}]
    foreach cell $cells {
        set name [dict get $cell name]
        set short [regsub {^acrl_} $name {}]
        set inputs [dict get $cell inputs]
        set states [states $cell $mode]
        lappend lines "" "* $name, [llength $states] states"
        foreach state $states {
            set label [label $inputs $state]
            set instance X${short}_$label
            set pins [lmap input $inputs {expr {[dict get $state $input] ? "HI" : "0"}}]
            foreach output [dict get $cell outputs] {
                lappend pins ${output}_${short}_$label
            }
            lappend lines "$instance [join $pins] VDD 0 $name"

            # Judge the outputs
            foreach output [dict get $cell outputs] {
                set expected [value [dict get $cell functions $output] $state]
                lappend echoes "echo \"$name $label $output $expected\
                    \$&v(${output}_${short}_$label)\" >> levels.txt"
            }
            # Judge the inner ACRL nodes
            dict for {node expression} [dict get $cell acrl] {
                if {$expression eq ""} {
                    continue
                }
                set expected [value $expression $state]
                lappend echoes "echo \"$name $label $node $expected\
                    \$&v($instance.$node)\" >> levels.txt"
            }
            # Judge the control nodes
            dict for {node expression} [dict get $cell control] {
                set expected [expr {[value $expression $state] ? "raised" : "0"}]
                lappend echoes "echo \"$name $label $node $expected\
                    \$&v($instance.$node)\" >> levels.txt"
            }
        }
    }
    lappend lines "" .control op {*}$echoes .endc .end
    return [join $lines \n]\n
}

# Program entry
proc levels_deck::main {arguments} {
    if {[llength $arguments] < 3 || [lindex $arguments 0] ni {reduced full}} {
        puts stderr "levels_deck: usage: levels_deck.tcl reduced|full OUT.sp FUNC ..."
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
