# Mismatch margin bench

# Estimates how many sigma of local mismatch each level-setting state of a
# cell stands from the 10% limit, on the study's own seeds.
#
#   tclsh benches/margin/margin.tcl margin CANDIDATE CELL POINT FOLDER
#   tclsh benches/margin/margin.tcl shift CANDIDATE CELL POINT STATE FOLDER
#   tclsh benches/margin/margin.tcl levels CANDIDATE POINT FOLDER
#   tclsh benches/margin/margin.tcl current CANDIDATE FOLDER
#
# A ratioed node passes when x rises far enough and the pull-down then beats
# the pull-up. Neither level is close to normal, as x tips over steeply, but
# at a fixed bias the log of a current ratio is, since each log current is
# linear in the threshold shifts below threshold. So the bench forces the
# node to its limit (10% or 90% of VDD) and x to each step of a sweep, and
# takes in every sample
#   s1 = ln(pre-drive / load) at x, above 0 when x settles above x, and
#   s2 = ln(pull-down / pull-up) at the node's limit with x there.
# The two involve different devices, so they are independent. With each
# normal from its mean and spread, the failure probability of a low state
# is at most the sum over the steps of P(x settles between x_k and x_k+1)
# times P(s2 < 0 at x_k), and the margin is that probability in sigma. A
# high state mirrors it. The shift command is the second method: the
# smallest threshold shift in sigma of every device that brings the node
# to its limit, found by the Hasofer-Lind iteration on the nominal model.

set margin_dir [file dirname [file normalize [info script]]]
source [file join $margin_dir cells.tcl]
source [file join $margin_dir candidates.tcl]
source [file join $margin_dir .. ngspice.tcl]
source [file join $margin_dir .. levels_deck.tcl]
package require math::special

namespace eval margin {
    variable root [file normalize [file join $margin_dir .. ..]]

    # Margin points: process, supply, temperature, seed
    # The study's seeds start at 1001. Sign-off draws its samples with seeds
    # 1 to 30, which the study never uses.
    variable points {
        tt_85c_0v36 {process tt vdd 0.36 temp 85 seed 1001}
        tt_85c_0v44 {process tt vdd 0.44 temp 85 seed 1002}
        fs_85c_0v44 {process fs vdd 0.44 temp 85 seed 1003}
        ff_85c_0v44 {process ff vdd 0.44 temp 85 seed 1004}
    }

    # Required margins in sigma
    variable required {tt_85c_0v36 3.6 tt_85c_0v44 3.6 fs_85c_0v44 3.0 ff_85c_0v44 3.0}

    # Samples of each state, and steps of the x sweep up to half of VDD
    # A high level stands tens of sigma clear, so its states take fewer
    # samples. Run time grows faster than the instance count. Past half of
    # VDD the pull-up is off by many sigma, so the sweep stops there and
    # spends its steps where x decides.
    variable samples {low 120 high 40}
    variable steps 16

    # Level-setting states: label, inputs, expected level
    # Every bit and sense of a slice is the same circuit, so bit 0 stands
    # for all, in each sense and with the other pairs held at 00 and at 11.
    # Each input of the reduction is the same circuit, and input 0 and 7
    # stand for all.
    variable states {
        acrl_xnor2_1 {
            A1_B0 {1 0} low A0_B1 {0 1} low A0_B0 {0 0} high A1_B1 {1 1} high
        }
        acrl_eq4_1 {
            A1000_B0000 {1 0 0 0 0 0 0 0} low A0000_B1000 {0 0 0 0 1 0 0 0} low
            A0111_B1111 {0 1 1 1 1 1 1 1} low A1111_B0111 {1 1 1 1 0 1 1 1} low
            A0000_B0000 {0 0 0 0 0 0 0 0} high A1111_B1111 {1 1 1 1 1 1 1 1} high
        }
        acrl_nor8_1 {
            A10000000 {1 0 0 0 0 0 0 0} low A00000001 {0 0 0 0 0 0 0 1} low
            A00000000 {0 0 0 0 0 0 0 0} high
        }
    }

    # Threshold mismatch of the kit, V um
    variable pelgrom {nmos 0.0039 pmos 0.0022}
}

# Point settings
proc margin::point {name} {
    variable points
    if {![dict exists $points $name]} {
        error "margin: no point $name"
    }
    return [dict get $points $name]
}

# Normal tail and its inverse
# P(N < -z) from the complementary error function, and the z of a tail
# probability by bisection. Margins beyond 37 sigma read as 37. Tcllib's
# erfc returns 0 for arguments below about -27, so a negative z takes the
# complement of the positive tail.
proc margin::tail {z} {
    if {$z < 0} {
        return [expr {1.0 - [tail [expr {-$z}]]}]
    }
    return [expr {0.5 * [math::special::erfc [expr {$z / sqrt(2.0)}]]}]
}
proc margin::sigma {probability} {
    if {$probability > 0.5} {
        return [expr {-[sigma [expr {1.0 - $probability}]]}]
    }
    set low 0.0
    set high 37.0
    if {$probability <= [tail $high]} {
        return $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[tail $middle] > $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Mean over spread of a list
proc margin::ratio {values} {
    set count [llength $values]
    if {$count < 3} {
        error "margin: $count samples are too few for a spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($sum / ($count - 1))}]
    if {$spread <= 0} {
        error "margin: samples without spread"
    }
    return [expr {$mean / $spread}]
}

# Failure probability of one state
# s1 and s2 are lists over the sweep, each a list of sample values; s1 at
# the first step (x at VSS) is not used. A low state fails in the bin above
# x_k through s2 at x_k, and above the sweep through s2 at its top, where
# the pull-up is weakest. A high state fails in the bin below x_k through s2
# at x_k, and always above the sweep.
proc margin::failure {level s1 s2} {
    set count [llength $s2]
    if {[llength $s1] != $count || $count < 2} {
        error "margin: sweeps of unequal or too few steps"
    }
    set m2 [lmap values $s2 {ratio $values}]
    set probability 0.0
    if {$level eq "low"} {
        # P(x at or above x_k): 1 at VSS, then from s1
        set above [list 1.0]
        for {set k 1} {$k < $count} {incr k} {
            lappend above [expr {1.0 - [tail [ratio [lindex $s1 $k]]]}]
        }
        lappend above 0.0
        for {set k 0} {$k < $count} {incr k} {
            set bin [expr {max([lindex $above $k] - [lindex $above $k+1], 0.0)}]
            set probability [expr {$probability + $bin * [tail [lindex $m2 $k]]}]
        }
    } else {
        # P(x at or below x_k): 0 under VSS, then from s1, and x above the
        # sweep counts as failing
        set below [list 0.0]
        for {set k 1} {$k < $count} {incr k} {
            lappend below [expr {1.0 - [tail [ratio [lindex $s1 $k]]]}]
        }
        for {set k 1} {$k < $count} {incr k} {
            set bin [expr {max([lindex $below $k] - [lindex $below $k-1], 0.0)}]
            set probability [expr {$probability + $bin * [tail [lindex $m2 $k]]}]
        }
        set probability [expr {$probability + max(1.0 - [lindex $below end], 0.0)}]
    }
    return $probability
}

# Margin deck of one cell at one point
# Every sample is an instance, as each draws its own mismatch. Returns the
# deck and the list of instances, each {name state}.
proc margin::deck {candidate cellName pointName} {
    variable samples
    variable steps
    variable states
    set settings [point $pointName]
    dict with settings {}
    set sizes [dict get [candidate $candidate] $cellName]
    set low [format %.6f [expr {0.1 * $vdd}]]
    set high [format %.6f [expr {0.9 * $vdd}]]
    set lines [list "* margin bench, $candidate $cellName at $pointName" \
        ".lib cornerMOSlv.lib mos_${process}_mismatch" ".option seed=$seed" ".temp $temp" \
        "VDD VDD 0 $vdd" "VHI HI 0 $vdd" "VLOW LOWLIMIT 0 $low" "VHIGH HIGHLIMIT 0 $high" \
        "VSWEEP SWEEP 0 0" [cell $cellName $sizes 1]]
    set instances {}
    set index 0
    foreach {label inputs level} [dict get $states $cellName] {
        set pins [lmap value $inputs {expr {$value ? "HI" : 0}}]
        set limit [expr {$level eq "low" ? "LOWLIMIT" : "HIGHLIMIT"}]
        for {set sample 0} {$sample < [dict get $samples $level]} {incr sample} {
            lappend lines "X$index [join $pins] out$index VDD 0 $limit SWEEP $cellName"
            lappend instances [list x$index $label]
            incr index
        }
    }

    # Sweep x and write the four currents of every instance
    set top [format %.6f [expr {0.5 * $vdd}]]
    set step [format %.6f [expr {0.5 * $vdd / $steps}]]
    lappend lines .control "set num_threads=1" "option abstol=1e-18" \
        "dc VSWEEP 0 $top $step"
    set vectors {}
    foreach instance $instances {
        set name [lindex $instance 0]
        foreach meter {vpu vpd vpr vld} {
            lappend vectors "i(v.$name.$meter)"
        }
    }
    set chunk 0
    for {set first 0} {$first < [llength $vectors]} {incr first 400} {
        lappend lines "wrdata currents$chunk.txt [join [lrange $vectors $first $first+399]]"
        incr chunk
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n $instances $chunk]
}

# Read the currents of a margin run
# Returns the sweep and, for each instance, four lists over the sweep.
proc margin::currents {folder instances chunks} {
    set columns {}
    set sweep {}
    for {set chunk 0} {$chunk < $chunks} {incr chunk} {
        set file [file join $folder currents$chunk.txt]
        if {[catch {open $file} channel]} {
            error "margin: no $file"
        }
        set rows {}
        foreach line [split [read $channel] \n] {
            if {[string trim $line] eq ""} continue
            set row [regexp -all -inline {\S+} $line]
            foreach value $row {
                if {![string is double -strict $value]} {
                    error "margin: $file holds '$value', not a number"
                }
            }
            lappend rows $row
        }
        close $channel
        if {$rows eq ""} {
            error "margin: $file is empty"
        }
        set sweep [lmap row $rows {lindex $row 0}]
        set width [llength [lindex $rows 0]]
        for {set column 1} {$column < $width} {incr column 2} {
            lappend columns [lmap row $rows {lindex $row $column}]
        }
    }
    if {[llength $columns] != 4 * [llength $instances]} {
        error "margin: [llength $columns] currents for [llength $instances] instances"
    }
    return [list $sweep $columns]
}

# Margins of every state from a run's currents
# Returns a dict: state -> {level margin}.
proc margin::analyse {cellName sweep columns instances} {
    variable states
    set result [dict create]
    foreach {label inputs level} [dict get $states $cellName] {
        set s1 [lrepeat [llength $sweep] {}]
        set s2 [lrepeat [llength $sweep] {}]
        set index 0
        foreach instance $instances {
            if {[lindex $instance 1] eq $label} {
                lassign [lrange $columns [expr {4 * $index}] [expr {4 * $index + 3}]] \
                    up down pre load
                for {set k 0} {$k < [llength $sweep]} {incr k} {
                    foreach name {up down pre load} {
                        set $name.k [lindex [set $name] $k]
                    }
                    # A load at x = VSS carries no current
                    if {$k > 0} {
                        if {${pre.k} <= 0 || ${load.k} <= 0} {
                            error "margin: $cellName $label has a pre-drive or load\
                                current of no sign at step $k"
                        }
                        set value [expr {log(${pre.k} / ${load.k})}]
                        lset s1 $k end+1 [expr {$level eq "low" ? $value : -$value}]
                    }
                    if {${up.k} <= 0 || ${down.k} <= 0} {
                        error "margin: $cellName $label has a pull-up or pull-down\
                            current of no sign at step $k"
                    }
                    set value [expr {log(${down.k} / ${up.k})}]
                    lset s2 $k end+1 [expr {$level eq "low" ? $value : -$value}]
                }
            }
            incr index
        }
        if {[llength [lindex $s2 0]] == 0} {
            error "margin: $cellName has no samples of $label"
        }
        set probability [failure $level $s1 $s2]
        dict set result $label [list $level [sigma $probability]]
    }
    return $result
}

# Run the margin bench of one cell at one point
proc margin::run_margin {candidate cellName pointName folder} {
    lassign [deck $candidate $cellName $pointName] text instances chunks
    ngspice::run $folder [dict create deck.sp $text]
    lassign [currents $folder $instances $chunks] sweep columns
    set margins [analyse $cellName $sweep $columns $instances]
    set lines [list "# margins of $candidate $cellName at $pointName, sigma"]
    dict for {label entry} $margins {
        lassign $entry level value
        lappend lines [format "state %s %s %s %.3f" $cellName $label $level $value]
    }
    write [file join $folder margins.txt] [join $lines \n]\n
    return $margins
}

# Write a file
proc margin::write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Devices of a cell and their threshold spread
proc margin::spreads {text} {
    variable pelgrom
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(X\S+) .* sg13_lv_(nmos|pmos) w=([0-9.]+)u l=([0-9.]+)u} $line \
                -> name kind width length]} {
            dict set result $name [expr {[dict get $pelgrom $kind] / sqrt($width * $length)}]
        }
    }
    return $result
}

# Limit function of the second method
# Runs one deck on the nominal model with one instance for each vector of
# shifts in sigma, the node forced to its limit and x free, and returns
# g = ln(pull-down / pull-up) of each, signed so that g < 0 fails.
proc margin::limit {candidate cellName pointName label vectors folder} {
    variable states
    set settings [point $pointName]
    dict with settings {}
    set sizes [dict get [candidate $candidate] $cellName]
    set spreads [spreads [cell $cellName $sizes]]
    set names [dict keys $spreads]
    foreach {entry inputs level} [dict get $states $cellName] {
        if {$entry eq $label} break
    }
    if {$entry ne $label} {
        error "margin: $cellName has no state $label"
    }
    set limitVolts [format %.6f [expr {($level eq "low" ? 0.1 : 0.9) * $vdd}]]
    set lines [list "* threshold shift deck, $candidate $cellName $label at $pointName" \
        ".lib cornerMOSlv.lib mos_$process" ".temp $temp" "VDD VDD 0 $vdd" "VHI HI 0 $vdd" \
        "VLIMIT LIMIT 0 $limitVolts"]
    set control [list .control "set num_threads=1" "option abstol=1e-18" op]
    set pins [lmap value $inputs {expr {$value ? "HI" : 0}}]
    set index 0
    foreach vector $vectors {
        # Shift each gate by its sigma times the vector's entry
        set shifts [dict create]
        foreach name $names u $vector {
            dict set shifts $name [expr {$u * [dict get $spreads $name]}]
        }
        set text [cell $cellName $sizes 1 $shifts]
        regsub "^.subckt $cellName " $text ".subckt shifted$index " text
        lappend lines $text "X$index [join $pins] out$index VDD 0 LIMIT free$index shifted$index"
        lappend control "echo g $index \$&i(v.x$index.vpd) \$&i(v.x$index.vpu) >> limit.txt"
        incr index
    }
    lappend lines {*}$control .endc .end
    file delete -force [file join $folder limit.txt]
    ngspice::run $folder [dict create deck.sp [join $lines \n]\n]
    set channel [open [file join $folder limit.txt]]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] != 4} continue
        lassign $line - - down up
        if {![string is double -strict $down] || ![string is double -strict $up]
                || $down <= 0 || $up <= 0} {
            error "margin: shift run gave '$line'"
        }
        set value [expr {log($down / $up)}]
        lappend values [expr {$level eq "low" ? $value : -$value}]
    }
    close $channel
    if {[llength $values] != [llength $vectors]} {
        error "margin: shift run gave [llength $values] of [llength $vectors] values"
    }
    return [list $names $values]
}

# Second method: the most probable failure point
# Hasofer-Lind iteration with forward differences of 0.1 sigma: the next
# point is the foot of the linearised limit on the line of its gradient.
# Returns beta, the distance of the failure point in sigma, and the devices
# that carry most of it.
proc margin::run_shift {candidate cellName pointName label folder} {
    set sizes [dict get [candidate $candidate] $cellName]
    set count [dict size [spreads [cell $cellName $sizes]]]
    set u [lrepeat $count 0.0]
    set step 0.1
    set lines [list "# second method, $candidate $cellName $label at $pointName"]
    for {set iteration 1} {$iteration <= 8} {incr iteration} {
        # Perturb each device in turn
        set vectors [list $u]
        for {set index 0} {$index < $count} {incr index} {
            lappend vectors [lreplace $u $index $index [expr {[lindex $u $index] + $step}]]
        }
        lassign [limit $candidate $cellName $pointName $label $vectors $folder] names values
        set g [lindex $values 0]
        set gradient [lmap value [lrange $values 1 end] {expr {($value - $g) / $step}}]
        set dot 0.0
        set norm 0.0
        foreach component $gradient ui $u {
            set dot [expr {$dot + $component * $ui}]
            set norm [expr {$norm + $component ** 2}]
        }
        if {$norm <= 0} {
            error "margin: the limit does not change with any threshold"
        }
        set scale [expr {($dot - $g) / $norm}]
        set u [lmap component $gradient {expr {$scale * $component}}]
        set beta [expr {sqrt([tcl::mathop::+ {*}[lmap ui $u {expr {$ui ** 2}}]])}]
        lappend lines [format "iteration %d g %.4f beta %.3f" $iteration $g $beta]
        puts [lindex $lines end]
    }
    # Confirm the limit at the final point
    lassign [limit $candidate $cellName $pointName $label [list $u] $folder] names values
    lappend lines [format "final g %.4f beta %.3f" [lindex $values 0] $beta]
    set ranked [lsort -real -decreasing -index 1 [lmap name $names ui $u {list $name $ui}]]
    foreach entry [lrange $ranked 0 3] {
        lappend lines [format "device %s %.3f" {*}$entry]
    }
    foreach entry [lrange [lsort -real -increasing -index 1 $ranked] 0 3] {
        lappend lines [format "device %s %.3f" {*}$entry]
    }
    write [file join $folder shift.txt] [join $lines \n]\n
    return $beta
}

# Nominal levels of a candidate's cells at one level point
# The levels deck of the three cells, on the candidate's schematics.
proc margin::run_levels {candidate pointName folder} {
    variable root
    set settings [levelPoint $pointName]
    dict with settings {}
    set functions [lmap cellName {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {
        levels_deck::read_function [file join $root cells $cellName $cellName.func]
    }]
    set text [levels_deck::deck $functions reduced]
    set text [string map [list "{vdd}" $vdd] $text]
    set sizes [candidate $candidate]
    set cells ""
    foreach cellName {acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1} {
        append cells [cell $cellName [dict get $sizes $cellName]]
    }
    set header [list "* levels at $pointName, $candidate" ".lib cornerMOSlv.lib mos_$process" \
        ".temp $temp" $cells]
    set text [join $header \n]\n$text
    regsub {\.control\n} $text ".control\nset num_threads=1\n" text
    ngspice::run $folder [dict create deck.sp $text]
}

# Standing current of a candidate's comparator
# Eight slices into one reduction at tt, 0.40 V, 25 C, with operands equal
# and with one bit different (bit 13). Writes currents.txt.
proc margin::run_current {candidate folder} {
    set sizes [candidate $candidate]
    set lines [list "* standing current, $candidate" ".lib cornerMOSlv.lib mos_tt" ".temp 25" \
        [cell acrl_eq4_1 [dict get $sizes acrl_eq4_1]] \
        [cell acrl_nor8_1 [dict get $sizes acrl_nor8_1]] "VHI HI 0 0.40"]
    set control [list .control "set num_threads=1" op "echo vdd 0.40 > currents.txt"]
    foreach {state different} {equal -1 one_mismatch 13} {
        lappend lines "V$state vdd_$state 0 0.40"
        set outputs {}
        for {set slice 0} {$slice < 8} {incr slice} {
            # Hold every operand low but the different bit
            set pins {}
            foreach operand {A B} {
                for {set bit 0} {$bit < 4} {incr bit} {
                    set high [expr {$operand eq "A" && 4 * $slice + $bit == $different}]
                    lappend pins [expr {$high ? "HI" : 0}]
                }
            }
            lappend lines "X${state}_$slice [join $pins] neq_${state}_$slice vdd_$state 0 acrl_eq4_1"
            lappend outputs neq_${state}_$slice
        }
        lappend lines "X${state}_r [join $outputs] match_$state vdd_$state 0 acrl_nor8_1"
        lappend control "echo current $state \$&i(V$state) >> currents.txt"
    }
    lappend lines {*}$control .endc .end
    ngspice::run $folder [dict create deck.sp [join $lines \n]\n]
}

# Level points: tt nominal and every corner at both ends of supply and
# temperature, named as in the path study
proc margin::levelPoint {name} {
    if {$name eq "tt_nominal"} {
        return {process tt vdd 0.40 temp 25}
    }
    if {![regexp {^(tt|ss|sf|fs|ff)_(n40|85)c_0v(36|44)$} $name -> process temp vdd]} {
        error "margin: no level point $name"
    }
    return [list process $process vdd 0.$vdd temp [string map {n40 -40} $temp]]
}

# Program entry
proc margin::main {arguments} {
    set command [lindex $arguments 0]
    set started [clock milliseconds]
    switch -- $command {
        margin {
            if {[llength $arguments] != 5} {
                error "usage: margin.tcl margin CANDIDATE CELL POINT FOLDER"
            }
            lassign $arguments - candidate cellName pointName folder
            puts "margin: $candidate $cellName at $pointName in $folder"
            dict for {label entry} [run_margin $candidate $cellName $pointName $folder] {
                puts [format "margin: %s %s %s %.2f sigma" $cellName $label {*}$entry]
            }
        }
        shift {
            if {[llength $arguments] != 6} {
                error "usage: margin.tcl shift CANDIDATE CELL POINT STATE FOLDER"
            }
            lassign $arguments - candidate cellName pointName label folder
            puts "margin: second method, $candidate $cellName $label at $pointName"
            puts [format "margin: beta %.2f sigma" \
                [run_shift $candidate $cellName $pointName $label $folder]]
        }
        current {
            if {[llength $arguments] != 3} {
                error "usage: margin.tcl current CANDIDATE FOLDER"
            }
            lassign $arguments - candidate folder
            puts "margin: standing current of $candidate"
            run_current $candidate $folder
        }
        levels {
            if {[llength $arguments] != 4} {
                error "usage: margin.tcl levels CANDIDATE POINT FOLDER"
            }
            lassign $arguments - candidate pointName folder
            puts "margin: levels of $candidate at $pointName"
            run_levels $candidate $pointName $folder
        }
        default {
            error "usage: margin.tcl margin|shift|levels|current ..."
        }
    }
    puts [format "margin: %s took %.1f s" $command \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit [margin::main $::argv]} message]} {
        puts stderr "margin: $message"
        exit 1
    }
}
