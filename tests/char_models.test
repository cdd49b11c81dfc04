# Verilog models against the function files

# Runs each cell's Verilog model, as make lib writes it, through every
# input state in Icarus Verilog with its specify delays, and compares each
# output with the cell's function file. For acrl_eq4_1 this stands in for
# signoff's logic check on the model, which cannot run on that cell (see
# signoff/pending); the levels bench judges the cell's transistors in every
# state.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches levels_deck.tcl]
set runs [file join $root build char_checks models]

# Test bench that prints every state's outputs
# Each state is held for 1 ms of model time, far past any specify delay.
proc bench {cell} {
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    set lines [list "`timescale 1ns / 1ps" "module bench;"]
    foreach input $inputs {
        lappend lines "  reg $input;"
    }
    foreach output $outputs {
        lappend lines "  wire $output;"
    }
    set connections [lmap port [concat $inputs $outputs] {string cat ".$port" "($port)"}]
    lappend lines "  $name dut ([join $connections ", "]);" "  integer code;" "  initial begin" \
        "    for (code = 0; code < [expr {1 << [llength $inputs]}]; code = code + 1) begin"
    set bit 0
    foreach input $inputs {
        lappend lines "      $input = code\[$bit\];"
        incr bit
    }
    set format [join [lmap output $outputs {string cat "%b"}] " "]
    lappend lines "      #1000000;" "      \$display(\"%0d $format\", code, [join $outputs ", "]);" \
        "    end" "  end" "endmodule"
    return [join $lines \n]\n
}

# States whose model outputs differ from the function
proc differences {name {model ""}} {
    global root runs
    set cell [levels_deck::read_function [file join $root cells $name $name.func]]
    if {$model eq ""} {
        set model [file join $root build verilog $name.v]
    }
    if {![file exists $model]} {
        error "no model $model (make lib)"
    }
    set folder [file join $runs [file rootname [file tail $model]]]
    file mkdir $folder
    set channel [open [file join $folder bench.v] w]
    puts -nonewline $channel [bench $cell]
    close $channel
    exec iverilog -gspecify -o [file join $folder bench.vvp] [file join $folder bench.v] $model
    set output [exec vvp -n [file join $folder bench.vvp]]
    set states [levels_deck::all_states [dict get $cell inputs]]
    set seen 0
    set wrong {}
    foreach line [split $output \n] {
        if {![regexp {^(\d+) ([01xz ]+)$} $line -> code values]} {
            continue
        }
        incr seen
        set state [lindex $states $code]
        foreach output [dict get $cell outputs] value $values {
            set expected [levels_deck::value [dict get $cell functions $output] $state]
            if {$value ne $expected} {
                lappend wrong "state $code: $output is $value, the function gives $expected"
            }
        }
    }
    if {$seen != [llength $states]} {
        error "the bench printed $seen of [llength $states] states"
    }
    puts "char models: $name, [llength $states] states"
    return [join $wrong \n]
}

foreach name {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {
    test model-$name "the Verilog model of $name gives its function in every state" -body {
        differences $name
    } -result {}
}

# The bench itself

set cases [file join $root tests cases char]

test model-wrong "a model with the wrong function is caught in each state it gets wrong" -body {
    differences acrl_xnor2_1 [file join $cases wrong_xnor2.v]
} -result [join {{state 0: Y is 0, the function gives 1} {state 1: Y is 1, the function gives 0}
    {state 2: Y is 1, the function gives 0} {state 3: Y is 0, the function gives 1}} \n]

test model-missing "a missing model fails" -body {
    catch {differences acrl_xnor2_1 [file join $cases no_such_model.v]} message
    set message
} -match glob -result {no model *no_such_model.v (make lib)}

test model-garbled "a model that does not compile fails" -body {
    catch {differences acrl_xnor2_1 [file join $cases garbled_xnor2.v]} message
    string match *syntax* $message
} -result 1

cleanupTests
