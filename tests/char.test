# Characteriser tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl char char.tcl]
set cases [file join $root tests cases char]

# Read a cell's function file
proc cell {name} {
    return [levels_deck::read_function [file join $::root cells $name $name.func]]
}

# Arcs of a cell as name, sense and side-state count
proc arc_list {function} {
    return [lmap arc [arcs::list_arcs $function] {
        list [arcs::name $arc] [dict get $arc sense] [llength [dict get $arc states]]
    }]
}

# Error message of a script, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Results of one edge with the output from vstart to vend
proc edge_results {edge vstart vend} {
    set times [expr {$edge eq "rise" ? {t20 1.0e-6 t50 1.2e-6 t80 1.5e-6}
        : {t80 1.0e-6 t50 1.2e-6 t20 1.5e-6}}]
    return [dict create run {tin 0.5e-6} out [dict merge $times \
        [dict create vstart $vstart vend $vend]]]
}

# Arcs

test arcs-xnor2 "acrl_xnor2_1 has a when arc for each sense of each input and a plain arc" -body {
    arc_list [cell acrl_xnor2_1]
} -result {{A-Y@B positive_unate 1} {A-Y@nB negative_unate 1} {A-Y non_unate 2}\
    {B-Y@A positive_unate 1} {B-Y@nA negative_unate 1} {B-Y non_unate 2}}

test arcs-eq4-slice-input "a slice input has eight side states under each when" -body {
    lrange [arc_list [cell acrl_eq4_1]] 0 2
} -result {{A0-NEQ@nB0 positive_unate 8} {A0-NEQ@B0 negative_unate 8} {A0-NEQ non_unate 16}}

test arcs-eq4-when "the when of a slice input names its partner alone" -body {
    lmap arc [lrange [arcs::list_arcs [cell acrl_eq4_1]] 0 1] {dict get $arc when}
} -result {!B0 B0}

test arcs-nor8 "every input of acrl_nor8_1 is negative unate with one side state" -body {
    lsort -unique [lmap entry [arc_list [cell acrl_nor8_1]] {lrange $entry 1 2}]
} -result {{negative_unate 1}}

test arcs-no-when "an input with no single-input when is refused" -body {
    refusal {arcs::list_arcs [levels_deck::read_function [file join $cases xor3.func]]}
} -result {arcs: no when of single inputs picks out 2 side states}

test arcs-output-edge "output edges follow the sense" -body {
    list [arcs::output_edge positive_unate rise] [arcs::output_edge negative_unate rise] \
        [arcs::output_edge negative_unate fall]
} -result {rise fall rise}

# Results files

test read-good "a results file is read into prefixes and names" -body {
    measure::read [file join $cases results_good.txt]
} -result {rise0 {tin 5E-07} rise0_g0l0 {t50 6.5E-07}}

test read-missing "a missing results file fails" -body {
    refusal {measure::read [file join $cases no_such_results.txt]}
} -match glob -result {no results file *}

test read-failed-measure "a failed measure, echoed with no value, fails" -body {
    refusal {measure::read [file join $cases results_failed_measure.txt]}
} -match glob -result {*:2: cannot read 'rise0_g0l0 t50'}

test read-garbled "a garbled number fails" -body {
    refusal {measure::read [file join $cases results_garbled.txt]}
} -match glob -result {*:2: rise0_g0l0 t50 is '1.2.3', not a number}

test read-nan "nan fails" -body {
    refusal {measure::read [file join $cases results_nan.txt]}
} -match glob -result {*:2: rise0_g0l0 t50 is 'nan', not a number}

test read-twice "a value given twice fails" -body {
    refusal {measure::read [file join $cases results_twice.txt]}
} -match glob -result {*:2: rise0 tin given twice}

test read-empty "an empty results file fails" -body {
    refusal {measure::read [file join $cases results_empty.txt]}
} -match glob -result {* holds no results}

test get-missing "a missing value fails" -body {
    refusal {measure::get [dict create run {tin 1}] run t50}
} -result {no t50 of run in the results}

# Delay and slew

test timing-rise "a rising output gives delay from the input's 50% point and slew 20% to 80%" -body {
    set timing [measure::timing [edge_results rise 0.0 0.4] run out rise 0.4]
    list [format %.3g [dict get $timing delay]] [format %.3g [dict get $timing slew]]
} -result {7e-07 5e-07}

test timing-fall "a falling output gives its slew from 80% down to 20%" -body {
    set timing [measure::timing [edge_results fall 0.4 0.0] run out fall 0.4]
    list [format %.3g [dict get $timing delay]] [format %.3g [dict get $timing slew]]
} -result {7e-07 5e-07}

test timing-start-inside "an output starting 9.9% off its rail is taken" -body {
    format %.3g [dict get [measure::timing [edge_results rise 0.0396 0.4] run out rise 0.4] delay]
} -result 7e-07

test timing-start-past "an output starting 10.1% off its rail fails" -body {
    refusal {measure::timing [edge_results rise 0.0404 0.4] run out rise 0.4}
} -result {out starts at 0.0404 V, not within 10% of 0.0 V}

test timing-end-inside "an output ending 9.9% short of its rail is taken" -body {
    format %.3g [dict get [measure::timing [edge_results fall 0.4 0.0396] run out fall 0.4] slew]
} -result 5e-07

test timing-end-past "an output ending 10.1% short of its rail fails" -body {
    refusal {measure::timing [edge_results fall 0.4 0.0404] run out fall 0.4}
} -result {out ends at 0.0404 V, not within 10% of 0.0 V: the window is too short}

test timing-swapped-edge "a slew read against the wrong edge fails" -body {
    refusal {measure::timing [edge_results rise 0.4 0.0] run out fall 0.4}
} -match glob -result {out has a slew of -5*e-7 s: the output does not pass 20% and 80% in order}

# Energy and capacitance
# A rising output with 100 fC from the supply over 10 us, 1 nA standing
# before the input's 50% point at 2 us and 3 nA after it, into 1 fF at
# 0.4 V: 40 fJ, less 0.4 * (2 + 24) fJ standing and 0.16 fJ of the load.

test energy-hand "energy takes off each state's standing current and the load's C V^2" -body {
    set results [dict create run {tin 2e-6} out {qdd -1e-13 idd0 -1e-9 iddend -3e-9}]
    format %.4g [measure::energy $results run out rise 0.4 10e-6 1e-15]
} -result {2.944e-14}

test energy-falling "a falling output keeps the load's C V^2" -body {
    set results [dict create run {tin 2e-6} out {qdd -1e-13 idd0 -1e-9 iddend -3e-9}]
    format %.4g [measure::energy $results run out fall 0.4 10e-6 1e-15]
} -result {2.96e-14}

# 1.7 fC less 0.02 fC and 0.16 fC standing, over 0.4 V
test capacitance-hand "input capacitance is charge over swing, less the standing input current" -body {
    set results [dict create run {tin 2e-6} out {qin 1.7e-15 iin0 1e-11 iinend 2e-11}]
    format %.4g [measure::capacitance $results run out 0.4 10e-6]
} -result {3.8e-15}

# Slowest side state

test slowest-second "the greater of two values is picked when it comes second" -body {
    measure::slowest {1.0e-6 2.0e-6}
} -result 1

test slowest-first "the greater of two values is picked when it comes first" -body {
    measure::slowest {2.0e-6 1.0e-6}
} -result 0

test slowest-negative "negative delays are ordered too" -body {
    measure::slowest {-3.0e-6 -1.0e-6 -2.0e-6}
} -result 1

test slowest-none "no values fails" -body {
    refusal {measure::slowest {}}
} -result {no values to pick the slowest from}

test slowest-garbled "a garbled value fails" -body {
    refusal {measure::slowest {1.0 fast}}
} -result {'fast' is not a number}

# Table entries from candidate side states

# Results of one run in each of two candidate decks, each with a delay and slew
proc two_groups {delay0 slew0 delay1 slew1} {
    set candidates {}
    foreach group {0 1} delay [list $delay0 $delay1] slew [list $slew0 $slew1] {
        set t50 [expr {1e-6 + $delay}]
        lappend candidates [dict create run [dict create tin 1e-6 t50 $t50 \
            t20 [expr {$t50 - $slew / 2}] t80 [expr {$t50 + $slew / 2}] vstart 0.0 vend 0.4 \
            qdd [expr {-1e-14 * ($group + 1)}] idd0 0.0 iddend 0.0 stop 1e-5]]
    }
    return $candidates
}

# Delay, slew and energy of an entry, rounded
proc entry_values {candidates} {
    set values [char::entry $candidates run rise 0.4 0.0]
    return [lmap quantity {delay slew energy} {format %.3g [dict get $values $quantity]}]
}

test entry-second-slower "the second candidate's greater delay and slew are taken" -body {
    entry_values [two_groups 1e-6 2e-7 3e-6 4e-7]
} -result {3e-06 4e-07 8e-15}

test entry-first-slower "the first candidate's greater delay and slew are taken" -body {
    entry_values [two_groups 3e-6 4e-7 1e-6 2e-7]
} -result {3e-06 4e-07 4e-15}

test entry-split "delay and slew may come from different candidates" -body {
    entry_values [two_groups 3e-6 2e-7 1e-6 4e-7]
} -result {3e-06 4e-07 4e-15}

# Plain arcs

test combine-greatest "a plain arc takes the greater delay whichever arc holds it" -body {
    char::combine greatest {{{1 4} {5 2}} {{3 2} {1 6}}}
} -result {{3 4} {5 6}}

test combine-mean "a plain arc takes the mean energy" -body {
    char::combine mean {{{1.0 4.0}} {{3.0 2.0}}}
} -result {{2.0 3.0}}

# Table indices

test round-up-edge "a slew on a rounding edge stays" -body {
    format %.4g [char::round_up 5.5e-6 2]
} -result 5.5e-06

test round-up-past "a slew just past a rounding edge goes up a step" -body {
    format %.4g [char::round_up 5.5001e-6 2]
} -result 5.6e-06

test round-up-zero "a slew of zero fails" -body {
    refusal {char::round_up 0 2}
} -result {char: cannot round 0, which is not positive}

test indices "indices are the top value's shares" -body {
    char::indices 5.6e-6 $char::slewShares
} -result {2.19e-08 8.75e-08 3.5e-07 1.4e-06 5.6e-06}

# Areas

test area-library "a library cell's area comes from its LEF" -body {
    format %.3f [char::area acrl_eq4_1 [file join $root lef acrl_eq4_1.lef]]
} -result 103.421

test area-kit "a kit cell's area comes from its macro in the kit's LEF" -body {
    format %.4f [char::area sg13g2_and2_1 [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref \
        sg13g2_stdcell lef sg13g2_stdcell.lef]]
} -result [format %.4f [expr {2.4 * 3.78}]]

test area-missing "a cell that the LEF lacks fails" -body {
    refusal {char::area acrl_nor8_1 [file join $root lef acrl_eq4_1.lef]}
} -match glob -result {char: * has no SIZE of acrl_nor8_1}

# Corners

test corners-limits "the corners come from the library's limits file" -body {
    lmap corner [char::corners [file join $root signoff acrl.limits.toml]] {
        dict values $corner
    }
} -result {{tt tt 0.40 25} {ss ss 0.36 -40}}

test corners-none "limits with no corner fail" -body {
    refusal {char::corners [file join $cases no_corner.toml]}
} -match glob -result {char: * has no corner}

test corners-incomplete "a corner with no temperature fails" -body {
    refusal {char::corners [file join $cases corner_without_temp.toml]}
} -match glob -result {char: a corner of * has no temp}

# Decks

test ramp "a ramp's 20% to 80% time is the slew" -body {
    lassign [decks::ramp 0 0.4 1e-6 3e-6] - - start - end
    format %.4g [expr {0.6 * ($end - $start)}]
} -result 3e-06

# Deck writers

# Function of acrl_xnor2_1 with a netlist and ports, and its first arc
proc xnor2_function {} {
    return [dict merge [cell acrl_xnor2_1] {netlist xnor2.spice ports {A B Y VDD VSS}}]
}

test table-deck "a table deck has one instance tied to its side state, and one run each slew and load" -body {
    set function [xnor2_function]
    set arc [lindex [arcs::list_arcs $function] 0]
    set deck [decks::table {name tt process tt vdd 0.40 temp 25} $function $arc fall {B 1} \
        {1e-8 1e-7} {1e-15 2e-15 4e-15} 1e-6]
    list [regexp -all -line {^Xdut in_dut vdd out vdd 0 acrl_xnor2_1$} $deck] \
        [regexp -all -line {^tran } $deck] [regexp -all -line {^meas tran fall\dl\d_tin } $deck] \
        [regexp -all -line {^op$} $deck] [regexp -all -line {^alter C_load = } $deck]
} -result {1 6 6 2 6}

test table-deck-windows "the first slew of each load takes the settling window and the others its finish" -body {
    set function [xnor2_function]
    set arc [lindex [arcs::list_arcs $function] 0]
    set deck [decks::table {name tt process tt vdd 0.40 temp 25} $function $arc fall {B 1} \
        {1e-8 1e-7} {1e-15 2e-15} 1e-6]
    regexp -all -inline -line {^let stop = .*$} $deck
} -result {{let stop = 1.86667e-08 + 1e-06} {let stop = 1.86667e-08 + 1e-06}\
    {let stop = 1.68667e-07 + 3 * finish_0} {let stop = 1.68667e-07 + 3 * finish_1}}

# Charge window of a first edge, run on a 10 ns RC
# The output's 80% crossing comes about 15 ns after the ramp, well past
# one ramp, so the charge window ends some 45 ns after it; the settling
# window is either longer or shorter than that.
proc rc_first_edge {folder settle} {
    set lines [list "* first edge of an RC" "VIN in 0 pwl(0 0 1 0)" "VDD vdd 0 0.4" \
        "RDD vdd 0 1meg" "R1 in out 10k" "C1 out 0 1p" .control "let finish_0 = 0"]
    lappend lines {*}[decks::edge run VIN in 0 0.4 1e-9 1e-9 $settle finish_0 1 rise out 0.4 \
        VDD ""] quit .endc .end
    set job [char::job rc [file join [temporaryDirectory] $folder] [join $lines \n]\n]
    pool::run [list $job] 1
    set results [char::results $job]
    file delete -force [file join [temporaryDirectory] $folder]
    set rampEnd [expr {1e-9 + 1e-9 / 0.6}]
    set finish [expr {[dict get $results run t80] - $rampEnd}]
    return [list [dict get $results run stop] [expr {$rampEnd + 3 * $finish}] \
        [expr {$rampEnd + $settle}]]
}

test edge-charge-window "a first edge integrates its charges over three finishes when it settles longer" -body {
    lassign [rc_first_edge rc_long 1e-6] stop window
    expr {abs($stop / $window - 1) < 1e-3}
} -result 1

test edge-charge-settle "a first edge keeps its settling window when that is shorter" -body {
    lassign [rc_first_edge rc_short 20e-9] stop window settled
    list [expr {$settled < $window}] [expr {abs($stop / $settled - 1) < 1e-3}]
} -result {1 1}

test edge-charge-later "a later edge integrates its charges over its whole window" -body {
    set lines [decks::edge run VIN in 0 0.4 1e-9 1e-9 1e-6 finish_0 0 rise out 0.4 VDD ""]
    lsearch -all -inline -regexp $lines {charge_stop}
} -result {{let charge_stop = stop} {meas tran run_qdd integ i(VDD) from=0 to=$&charge_stop}\
    {echo run stop $&charge_stop >> results.txt}}

test table-deck-standing "a table deck echoes the standing currents of both states into each run" -body {
    set function [xnor2_function]
    set arc [lindex [arcs::list_arcs $function] 0]
    set deck [decks::table {name tt process tt vdd 0.40 temp 25} $function $arc rise {B 1} \
        {1e-8} {1e-15} 1e-6]
    regexp -all -inline -line {^echo rise0l0 i\S+ .*$} $deck
} -result {{echo rise0l0 idd0 $&before_VDD >> results.txt}\
    {echo rise0l0 iddend $&after_VDD >> results.txt}\
    {echo rise0l0 iin0 $&before_VPIN >> results.txt}\
    {echo rise0l0 iinend $&after_VPIN >> results.txt}}

test search-deck "a search deck sets the side sources for each state and runs each edge once a state" -body {
    set function [dict merge [cell acrl_eq4_1] \
        {netlist eq4.spice ports {A0 A1 A2 A3 B0 B1 B2 B3 NEQ VDD VSS}}]
    set arc [lindex [arcs::list_arcs $function] 0]
    set deck [decks::search {name tt process tt vdd 0.40 temp 25} $function $arc 1e-8 1e-15 1e-6]
    list [regexp -all -line {^VS_\w+ side_\w+ 0 0$} $deck] \
        [regexp -all -line {^alter @VS_\w+\[dc\] = } $deck] [regexp -all -line {^tran } $deck] \
        [regexp -all -line {^meas tran (rise|fall)_s\d_tin } $deck]
} -result {7 112 16 16}

# Liberty

# A one-cell library of an inverter with a when arc
proc small_library {} {
    set table {{1e-9 2e-9} {3e-9 4e-9}}
    set energy {{1e-15 1e-15} {1e-15 1e-15}}
    set arc [dict create output Y pin A when "!B" sense negative_unate states {} \
        tables [dict create cell_rise $table cell_fall $table rise_transition $table \
            fall_transition $table rise_power $energy fall_power $energy]]
    set cell [dict create name small inputs {A B} outputs Y functions {Y {!(A | B)}} \
        area 2.0 leakage [list [list {A 0 B 0} 1e-12] [list {A 1 B 0} 3e-12] \
            [list {A 0 B 1} 3e-12] [list {A 1 B 1} 5e-12]] \
        capacitance {A {1e-15 2e-15} B {1e-15 1e-15}} arcs [list $arc]]
    return [dict create name small_tt title "small" notes {} \
        corner {name tt process tt vdd 0.4 temp 25} slews {1e-8 1e-7} loads {1e-15 2e-15} \
        cells [list $cell]]
}

test liberty-round-trip "a written library reads back with its tables and whens" -body {
    set path [makeFile [liberty::write [small_library]] small.lib]
    set library [liberty::read $path]
    set cell [lindex [liberty::children $library cell] 0]
    set pin [lindex [liberty::children $cell pin] 2]
    set timing [lindex [liberty::children $pin timing] 0]
    list [dict get $cell name] [liberty::attribute $cell cell_leakage_power] \
        [liberty::attribute [lindex [liberty::children $cell pin] 0] capacitance] \
        [liberty::attribute $timing when] \
        [liberty::values [lindex [liberty::children $timing cell_rise] 0]]
} -result {small 3 0.0015 !B {{1 2} {3 4}}}

test liberty-indices "a library's indices read back in its own units" -body {
    liberty::indices [liberty::read [makeFile [liberty::write [small_library]] small.lib]]
} -result {{10 100} {0.001 0.002}}

test liberty-indices-missing "a library with no delay template fails" -body {
    refusal {liberty::indices [liberty::read [file join $cases letters_in_table.lib]]}
} -result {liberty: the library has no delay_5x5 template}

test liberty-unclosed "a library with an unclosed group fails" -body {
    refusal {liberty::read [file join $cases unclosed.lib]}
} -match glob -result {liberty: * ends inside group cell}

test liberty-letters "a word in a table fails" -body {
    set library [liberty::read [file join $cases letters_in_table.lib]]
    set timing [lindex [liberty::children [lindex [liberty::children \
        [lindex [liberty::children $library cell] 0] pin] 0] timing] 0]
    refusal {liberty::values [lindex [liberty::children $timing cell_rise] 0]}
} -result {liberty: 'fast' in cell_rise is not a number}

# Verilog

test verilog-model "a model's specify path takes the least slew and middle load" -body {
    set path [makeFile [liberty::write [small_library]] small.lib]
    set cell [lindex [liberty::children [liberty::read $path] cell] 0]
    set lines [split [verilog::model $cell {A B Y} small.lib] \n]
    lsearch -all -inline -regexp $lines {assign|=>}
} -result {{  assign Y = ~(A | B);} {    if (~B) (A => Y) = (2, 2);}}

test verilog-negative "a negative delay at the least slew fails" -body {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set arc [lindex [dict get $cell arcs] 0]
    dict set arc tables cell_rise {{-1e-9 -2e-9} {3e-9 4e-9}}
    dict set cell arcs [list $arc]
    dict set library cells [list $cell]
    set path [makeFile [liberty::write $library] negative.lib]
    set parsed [lindex [liberty::children [liberty::read $path] cell] 0]
    refusal {verilog::model $parsed {A B Y} negative.lib}
} -result {verilog: the cell_rise of an arc of small is negative at the least slew}

test verilog-port "a port that the Liberty lacks fails" -body {
    set path [makeFile [liberty::write [small_library]] small.lib]
    set cell [lindex [liberty::children [liberty::read $path] cell] 0]
    refusal {verilog::model $cell {A B C Y} small.lib}
} -result {verilog: port C of small is no pin of the Liberty cell}

# Summary tables

source [file join $root tcl char summary.tcl]

# Summary row of the small library with a second arc of other delays
proc summary_row {first second} {
    set library [small_library]
    set cell [lindex [dict get $library cells] 0]
    set arcs {}
    foreach {pin values} [list A $first B $second] {
        set arc [lindex [dict get $cell arcs] 0]
        dict set arc pin $pin
        dict set arc tables cell_rise [list $values $values]
        lappend arcs $arc
    }
    dict set cell arcs $arcs
    dict set library cells [list $cell]
    set path [makeFile [liberty::write $library] summary.lib]
    set parsed [lindex [liberty::children [liberty::read $path] cell] 0]
    namespace eval summary {set slewIndex 1; set loadIndex 1}
    return [lrange [summary::row $parsed] 2 2]
}

test summary-worst-second "the summary takes the slower arc when it comes second" -body {
    summary_row {1e-9 2e-9} {3e-9 4e-9}
} -result 4

test summary-worst-first "the summary takes the slower arc when it comes first" -body {
    summary_row {3e-9 4e-9} {1e-9 2e-9}
} -result 4

test summary-no-leakage "a cell with no leakage fails" -body {
    set text [liberty::write [small_library]]
    regsub -all {leakage_power \(\) \{[^\}]*\}} $text "" text
    set path [makeFile $text noleakage.lib]
    refusal {summary::row [lindex [liberty::children [liberty::read $path] cell] 0]}
} -result {summary: cell small has no leakage}

# Worker pool

# Job of a small deck with one resistor
proc resistor_job {folder label {line "R1 a 0 1k"}} {
    set deck [join [list "* pool test" "V1 a 0 1" $line .control op \
        "echo run v \$&v(a) >> results.txt" quit .endc .end] \n]\n
    return [char::job $label [file join [temporaryDirectory] $folder] $deck]
}

test pool-runs "two workers run three decks, each in its own folder" -body {
    set jobs [list [resistor_job pool_a a] [resistor_job pool_b b] [resistor_job pool_c c]]
    pool::run $jobs 2
    lmap job $jobs {format %g [dict get [char::results $job] run v]}
} -result {1 1 1}

test pool-failure "a run that fails names its label" -body {
    set jobs [list [resistor_job pool_d good] [resistor_job pool_e "bad deck" "X1 a 0 no_such_cell"]]
    refusal {pool::run $jobs 2}
} -match glob -result {bad deck: ngspice: *}

# A run long enough for the short ones to pass it: a transient of some
# 300,000 steps
proc long_job {folder} {
    set deck [join [list "* pool test, long run" "V1 a 0 pulse(0 1 0 1n 1n 1u 2u)" "R1 a b 1k" \
        "C1 b 0 1p" .control "tran 1n 300u" "echo run v 1 >> results.txt" quit .endc .end] \n]\n
    return [char::job long [file join [temporaryDirectory] $folder] $deck]
}

test pool-overtaken "short runs beside a long one are collected as they end" -body {
    set mark [llength $pool::elapsed]
    pool::run [list [resistor_job pool_f first] [long_job pool_g] [resistor_job pool_h second] \
        [resistor_job pool_i third]] 2
    lmap entry [lrange $pool::elapsed $mark end] {lindex $entry 2}
} -result {first second third long}

test profile-sums "the profile adds up decks and seconds of each kind" -body {
    set profile [char::profile {{table 2.0 a} {search 1.5 b} {table 3.0 c}}]
    list [dict get $profile table] [dict get $profile search] [char::profile_line $profile]
} -result {{2 5.0} {1 1.5} {search 1 decks 1.5 s, table 2 decks 5.0 s}}

test pool-workers "no workers fails" -body {
    refusal {pool::run {} 0}
} -result {pool: workers must be a whole number of at least 1, not '0'}

# Remove the run folders
foreach folder {pool_a pool_b pool_c pool_d pool_e pool_f pool_g pool_h pool_i} {
    file delete -force [file join [temporaryDirectory] $folder]
}

cleanupTests
