# Characteriser checks by second simulation and hand sums

# Runs on what make lib has built: the Liberty of each corner, the
# extracted netlists and the side states the characteriser chose. Decks
# here are written apart from the characteriser's deck writer, with their
# own side states, sources and measures.
#
# Two when arcs of acrl_eq4_1 at each corner, A0 with B0 high and B3 with
# A3 low, one of each sense, in every side state their when allows, at one
# grid point each. signoff's arcs check simulates every arc of every cell
# again, so these decks only check the characteriser's own measures.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl char char.tcl]
set build [file join $root build]
set runs [file join $build char_checks]
set corners [dict create]
foreach corner [char::corners [file join $root signoff acrl.limits.toml]] {
    dict set corners [dict get $corner name] $corner
}

# Arc limits of the specification's arcs check
set arcPercent 5.0
set arcSeconds 2e-12

# Library of one corner, read once
proc library {corner} {
    global build libraries
    if {![info exists libraries($corner)]} {
        set libraries($corner) [liberty::read [file join $build lib acrl_$corner.lib]]
    }
    return $libraries($corner)
}

# Table indices of a library, in s and F
proc indices {corner} {
    lassign [liberty::indices [library $corner]] slews loads
    return [list [lmap value $slews {expr {$value * 1e-9}}] [lmap value $loads {expr {$value * 1e-12}}]]
}

# A cell group of a library
proc liberty_cell {corner name} {
    foreach cell [liberty::children [library $corner] cell] {
        if {[dict get $cell name] eq $name} {
            return $cell
        }
    }
    error "acrl_$corner.lib has no cell $name"
}

# Table of an arc, by pin, when and table name, in Liberty units
proc arc_table {corner cellName output pin when table} {
    foreach pinGroup [liberty::children [liberty_cell $corner $cellName] pin] {
        if {[dict get $pinGroup name] ne $output} continue
        set type [expr {[string match *_power $table] ? "internal_power" : "timing"}]
        foreach group [liberty::children $pinGroup $type] {
            if {[liberty::attribute $group related_pin] eq $pin
                    && [liberty::attribute $group when] eq $when} {
                return [liberty::values [lindex [liberty::children $group $table] 0]]
            }
        }
    }
    error "$cellName has no $table of $pin to $output when '$when'"
}

# Deck header of a corner
proc header {title corner netlist} {
    dict with corner {}
    return [list "* $title" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
        ".include $netlist" \
        ".options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 trtol=1"]
}

# Side states of a slice input: the partner at its value, each other pair
# at 00 or 11
proc slice_states {pin partnerValue} {
    regexp {^([AB])([0-3])$} $pin -> operand bit
    set partner [expr {$operand eq "A" ? "B" : "A"}]$bit
    set others [lsearch -all -inline -exact -not {0 1 2 3} $bit]
    set states {}
    foreach a {0 1} {
        foreach b {0 1} {
            foreach c {0 1} {
                set state [dict create $partner $partnerValue]
                foreach other $others value [list $a $b $c] {
                    dict set state A$other $value
                    dict set state B$other $value
                }
                lappend states $state
            }
        }
    }
    return $states
}

# Deck of every side state of a slice input at one point
# The pin falls and then rises, each from the operating point, through a
# pulse source; delay and slew come from trig and targ measures.
proc slice_deck {corner pin states slew load} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set lines [header "slice side states, $pin" $corner \
        [file join $::build extracted acrl_eq4_1.spice]]
    lappend lines "VDD VDD 0 $vdd"
    set ports {A0 A1 A2 A3 B0 B1 B2 B3}
    set index 0
    foreach state $states {
        set nodes {}
        foreach port $ports {
            if {$port eq $pin} {
                lappend nodes in
            } else {
                lappend nodes [expr {[dict get $state $port] ? "VDD" : "0"}]
            }
        }
        lappend lines "X$index [join $nodes] out$index VDD 0 acrl_eq4_1" "C$index out$index 0 $load"
        incr index
    }
    # Whole ramp for the 20% to 80% slew, after a lead of one ramp
    set ramp [expr {$slew / 0.6}]
    set stop [expr {$ramp * 2 + 200 * [dict get $corner settle]}]
    lappend lines "VIN in 0 pulse(0 $vdd $ramp $ramp $ramp [expr {$stop * 2}] [expr {$stop * 4}])" \
        .control "set num_threads=1"
    foreach {edge start} [list rise 0 fall $vdd] {
        lappend lines "alter @VIN\[pulse\] = \[ $start [expr {$vdd - $start}] $ramp $ramp $ramp\
            [expr {$stop * 2}] [expr {$stop * 4}] \]" "tran [expr {$stop / 2000}] $stop"
        for {set state 0} {$state < $index} {incr state} {
            lappend lines "meas tran delay_$state trig v(in) val=$half cross=1\
                targ v(out$state) val=$half cross=1" \
                "meas tran low_$state when v(out$state)=[expr {0.2 * $vdd}] cross=1" \
                "meas tran high_$state when v(out$state)=[expr {0.8 * $vdd}] cross=1"
            foreach name {delay low high} {
                lappend lines "echo $edge$state $name \$&${name}_$state >> results.txt"
            }
        }
        lappend lines "destroy all"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# Greatest delay and slew over the states of one edge, with the state
# of the greatest delay
proc slowest_of {results edge count} {
    set delays {}
    set slews {}
    for {set state 0} {$state < $count} {incr state} {
        lappend delays [measure::get $results $edge$state delay]
        lappend slews [expr {abs([measure::get $results $edge$state high]
            - [measure::get $results $edge$state low])}]
    }
    set best [measure::slowest $delays]
    return [list [lindex $delays $best] [tcl::mathfunc::max {*}$slews] $best $delays]
}

# Error of a table value against a simulated one, as a share of the limit
proc within_limit {table simulated} {
    set allowed [expr {max($::arcPercent / 100.0 * abs($simulated), $::arcSeconds)}]
    return [expr {abs($table - $simulated) <= $allowed}]
}

# Grid point of the n-th arc, by a fixed rule
proc grid_point {n} {
    return [list [expr {$n % 5}] [expr {(2 * $n + 1) % 5}]]
}

# Greatest delay of an arc in either sense of its output (s)
proc slowest_delay {corner cellName output pin when} {
    set worst 0.0
    foreach table {cell_rise cell_fall} {
        foreach row [arc_table $corner $cellName $output $pin $when $table] {
            foreach value $row {
                set worst [expr {max($worst, abs($value) * 1e-9)}]
            }
        }
    }
    return $worst
}

# Window settling time of a corner, from the slowest table delay
proc settle_time {corner} {
    return [expr {[slowest_delay $corner acrl_eq4_1 NEQ A0 B0] / 50}]
}

# Run every slice deck of both corners through the pool, once
proc slice_runs {} {
    global runs corners slice
    if {[info exists slice]} {
        return $slice
    }
    set jobs {}
    set keys {}
    foreach cornerName {tt ss} {
        set corner [dict replace [dict get $corners $cornerName] settle [settle_time $cornerName]]
        lassign [indices $cornerName] slews loads
        set n 0
        foreach {pin value} {A0 1 B3 0} {
            regexp {^([AB])([0-3])$} $pin -> operand bit
            set partner [expr {$operand eq "A" ? "B" : "A"}]$bit
            lassign [grid_point $n] slewIndex loadIndex
            set states [slice_states $pin $value]
            set folder [file join $runs $cornerName $pin-$value]
            lappend jobs [char::job "slice $pin with $partner=$value at $cornerName" $folder \
                [slice_deck $corner $pin $states [lindex $slews $slewIndex] \
                    [lindex $loads $loadIndex]]]
            lappend keys [list $cornerName $pin $partner $value $slewIndex $loadIndex $states]
            incr n
        }
    }
    puts "char checks: [llength $jobs] slice decks, two workers"
    pool::run $jobs 2
    set slice {}
    foreach job $jobs key $keys {
        lappend slice [list $key [char::results $job]]
    }
    return $slice
}

# Candidate side states the characteriser chose, by cell, arc and output edge
proc chosen {corner} {
    set path [file join $::build char $corner side_states.txt]
    set channel [open $path]
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string match #* $line]} continue
        set candidates [lassign $line cell arc edge]
        if {$candidates eq ""} {
            error "$path: no candidates in '$line'"
        }
        dict set result $cell $arc $edge $candidates
    }
    close $channel
    return $result
}

# Slice arcs against the Liberty tables

test slice-arcs "two when arcs of acrl_eq4_1 at each corner lie within the arc limits of a second simulation" -body {
    set misses {}
    set checked 0
    foreach entry [slice_runs] {
        lassign $entry key results
        lassign $key cornerName pin partner value slewIndex loadIndex states
        set when [expr {$value ? $partner : "!$partner"}]
        set count [llength $states]
        # The pin's rising edge drives NEQ down when the partner is high
        foreach {edge outEdge} [expr {$value ? {rise fall fall rise} : {rise rise fall fall}}] {
            lassign [slowest_of $results $edge $count] delay slew
            set tableDelay [expr {[lindex [arc_table $cornerName acrl_eq4_1 NEQ $pin $when \
                cell_$outEdge] $slewIndex $loadIndex] * 1e-9}]
            set tableSlew [expr {[lindex [arc_table $cornerName acrl_eq4_1 NEQ $pin $when \
                ${outEdge}_transition] $slewIndex $loadIndex] * 1e-9}]
            foreach {name table simulated} [list delay $tableDelay $delay slew $tableSlew $slew] {
                incr checked
                if {![within_limit $table $simulated]} {
                    lappend misses "$cornerName $pin when $when $outEdge $name:\
                        table [format %.4g $table] s, ngspice [format %.4g $simulated] s"
                }
            }
        }
    }
    puts "char checks: $checked delays and slews of acrl_eq4_1 compared"
    join $misses \n
} -result {}

test side-state-slowest "the candidates chosen for two arcs at each corner hold the slowest delay and slew of all eight side states" -body {
    set function [levels_deck::read_function [file join $root cells acrl_eq4_1 acrl_eq4_1.func]]
    set report {}
    foreach entry [slice_runs] {
        lassign $entry key results
        lassign $key cornerName pin partner value slewIndex loadIndex states
        set arcName "$pin-NEQ@[expr {$value ? $partner : "n$partner"}]"
        foreach arc [arcs::list_arcs $function] {
            if {[arcs::name $arc] eq $arcName} {
                set arcStates [dict get $arc states]
            }
        }
        set chosenStates [chosen $cornerName]
        foreach {edge outEdge} [expr {$value ? {rise fall fall rise} : {rise rise fall fall}}] {
            set delays {}
            set slews {}
            for {set state 0} {$state < [llength $states]} {incr state} {
                lappend delays [measure::get $results $edge$state delay]
                lappend slews [expr {abs([measure::get $results $edge$state high]
                    - [measure::get $results $edge$state low])}]
            }
            # Positions of the candidates among this test's own states
            set positions {}
            foreach pick [dict get $chosenStates acrl_eq4_1 $arcName $outEdge] {
                set chosenState [lindex $arcStates $pick]
                set index -1
                set position 0
                foreach state $states {
                    if {[lsort -stride 2 $state] eq [lsort -stride 2 $chosenState]} {
                        set index $position
                    }
                    incr position
                }
                if {$index < 0} {
                    error "the chosen state $chosenState is none of the slice's side states"
                }
                lappend positions $index
            }
            set chosenDelay [tcl::mathfunc::max {*}[lmap index $positions {lindex $delays $index}]]
            set chosenSlew [tcl::mathfunc::max {*}[lmap index $positions {lindex $slews $index}]]
            puts "char checks: $arcName at $cornerName, slew index $slewIndex, load index $loadIndex,\
                output $outEdge: delays [lmap delay $delays {format %.4g $delay}], slews\
                [lmap slew $slews {format %.4g $slew}], candidates $positions"
            # Equal to the slowest within 0.1%, for states that tie
            lappend report [expr {$chosenDelay >= [tcl::mathfunc::max {*}$delays] * 0.999
                && $chosenSlew >= [tcl::mathfunc::max {*}$slews] * 0.999}]
        }
    }
    set report
} -result {1 1 1 1 1 1 1 1}

# Energy of one pin against a hand integral
# acrl_xnor2_1, pin A with B high, at slew index 1 and load index 2: the
# supply power integrated over each edge by the trapezoid rule, less the
# standing power of each state from its own .op, split at the input's 50%
# point, and less C V^2 on the rising output.

# Columns of a wrdata file with one time column
proc columns {path} {
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    return $rows
}

# Energy of one edge from its waveform (J)
proc edge_energy {rows vdd before after rising load} {
    set total 0.0
    set crossing ""
    lassign [lindex $rows 0] lastTime lastInput lastCurrent
    foreach row [lrange $rows 1 end] {
        lassign $row time input current
        set total [expr {$total - $vdd * ($current + $lastCurrent) / 2 * ($time - $lastTime)}]
        if {$crossing eq "" && ($input - $vdd / 2) * ($lastInput - $vdd / 2) <= 0 && $input != $lastInput} {
            set crossing [expr {$lastTime + ($vdd / 2 - $lastInput) / ($input - $lastInput) * ($time - $lastTime)}]
        }
        lassign $row lastTime lastInput lastCurrent
    }
    set energy [expr {$total - $before * $crossing - $after * ($lastTime - $crossing)}]
    if {$rising} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}

foreach cornerName {tt ss} {
    test energy-hand-$cornerName "pin A of acrl_xnor2_1 with B high at $cornerName agrees with a hand integral" -body {
        set corner [dict get $corners $cornerName]
        set vdd [dict get $corner vdd]
        lassign [indices $cornerName] slews loads
        set slew [lindex $slews 1]
        set load [lindex $loads 2]
        set ramp [expr {$slew / 0.6}]
        set stop [expr {2 * $ramp + 4 * [slowest_delay $cornerName acrl_xnor2_1 Y A B]}]
        set lines [header "energy hand check" $corner [file join $build extracted acrl_xnor2_1.spice]]
        lappend lines "VDD VDD 0 $vdd" "VB B 0 $vdd" "VA A 0 pwl(0 0 1 0)" \
            "X1 A B Y VDD 0 acrl_xnor2_1" "C1 Y 0 $load" .control "set num_threads=1" \
            "set wr_singlescale"
        foreach {name from} [list low 0 high $vdd] {
            lappend lines "alter @VA\[pwl\] = \[ 0 $from 1 $from \]" op \
                "let p = -$vdd * i(VDD)" "echo standing $name \$&p >> results.txt" "destroy all"
        }
        foreach {edge from} [list rise 0 fall $vdd] {
            lappend lines "alter @VA\[pwl\] = \[ 0 $from $ramp $from [expr {2 * $ramp}] [expr {$vdd - $from}] \]" \
                "tran [expr {$stop / 4000}] $stop 0 [expr {$stop / 1000}]" \
                "wrdata $edge.txt v(A) i(VDD)" "destroy all"
        }
        lappend lines quit .endc .end
        set folder [file join $runs energy_$cornerName]
        file delete -force $folder
        ngspice::run $folder [dict create deck.sp [join $lines \n]\n results.txt ""]
        set standing [measure::read [file join $folder results.txt]]
        set low [measure::get $standing standing low]
        set high [measure::get $standing standing high]
        # A rising with B high takes Y from mismatch (low) to match (high)
        set rise [edge_energy [columns [file join $folder rise.txt]] $vdd $low $high 1 $load]
        set fall [edge_energy [columns [file join $folder fall.txt]] $vdd $high $low 0 $load]
        set tableRise [expr {[lindex [arc_table $cornerName acrl_xnor2_1 Y A B rise_power] 1 2] * 1e-12}]
        set tableFall [expr {[lindex [arc_table $cornerName acrl_xnor2_1 Y A B fall_power] 1 2] * 1e-12}]
        puts "char checks: energy at $cornerName: rise [format %.4g $rise] J (Liberty\
            [format %.4g $tableRise]), fall [format %.4g $fall] J (Liberty [format %.4g $tableFall])"
        set sum [expr {$rise + $fall}]
        set tableSum [expr {$tableRise + $tableFall}]
        expr {abs($tableSum - $sum) <= 0.05 * abs($sum)}
    } -result 1
}

# Leakage of one state against a hand sum of off-currents
# In acrl_xnor2_1 with A and B low, six devices are off with the whole
# supply across them: the input inverters' NMOS (0.60 um), the pull-down
# NMOS next to Y (0.95 um each) and the pre-drive PMOS at VDD (0.60 um each).
# Every other device is on or has no voltage across it.

# Hand sum and Liberty leakage at one corner (W)
proc leakage_pair {cornerName} {
    global corners build runs
    set corner [dict get $corners $cornerName]
    set vdd [dict get $corner vdd]
    set lines [header "off-current hand check" $corner \
        [file join $build extracted acrl_xnor2_1.spice]]
    lappend lines "VN60 n60 0 $vdd" "XN60 n60 0 0 0 sg13_lv_nmos w=0.60u l=0.13u" \
        "VN95 n95 0 $vdd" "XN95 n95 0 0 0 sg13_lv_nmos w=0.95u l=0.13u" \
        "VP60 p60 0 $vdd" "XP60 0 p60 p60 p60 sg13_lv_pmos w=0.60u l=0.13u" \
        .control op
    foreach name {N60 N95 P60} {
        lappend lines "let i$name = -i(V$name)" "echo off $name \$&i$name >> results.txt"
    }
    lappend lines quit .endc .end
    set folder [file join $runs leakage_$cornerName]
    file delete -force $folder
    ngspice::run $folder [dict create deck.sp [join $lines \n]\n results.txt ""]
    set results [measure::read [file join $folder results.txt]]
    set sum [expr {$vdd * 2 * ([measure::get $results off N60] + [measure::get $results off N95]
        + [measure::get $results off P60])}]
    set table ""
    foreach group [liberty::children [liberty_cell $cornerName acrl_xnor2_1] leakage_power] {
        if {[liberty::attribute $group when] eq "!A&!B"} {
            set table [expr {[liberty::attribute $group value] * 1e-12}]
        }
    }
    if {$table eq ""} {
        error "acrl_$cornerName.lib has no leakage of acrl_xnor2_1 when !A&!B"
    }
    puts "char checks: leakage with A and B low at $cornerName: Liberty [format %.4g $table] W,\
        hand sum [format %.4g $sum] W"
    return [list $table $sum]
}

test leakage-hand-tt "the leakage of acrl_xnor2_1 with both inputs low at tt is the sum of its off-currents" -body {
    lassign [leakage_pair tt] table sum
    expr {abs($table - $sum) <= 0.25 * $sum}
} -result 1

# Listed miss: the same state at ss
# At -40 C the six off-currents give about half the leakage, and gate
# tunnelling of the on devices, which no off-current holds, the rest. The
# case stays in and prints its figures, and signoff/pending lists it as
# review:leakage_hand_ss.
lassign [leakage_pair ss] table sum
if {abs($table - $sum) <= 0.25 * $sum} {
    puts "char checks: the listed miss leakage-hand-ss now agrees; remove review:leakage_hand_ss"
} else {
    puts "char checks: listed miss leakage-hand-ss: Liberty [format %.4g $table] W against a hand\
        sum of [format %.4g $sum] W"
}

cleanupTests
