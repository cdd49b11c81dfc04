# Mismatch study tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches margin study.tcl]
set cases [file join $root tests cases margin]

# Devices of a netlist, one normalised line each, sorted
proc devices {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend lines [join [regexp -all -inline {\S+} $line]]
        }
    }
    return [lsort $lines]
}

# Samples with a given mean over spread
# Two values either side of the mean give a spread of exactly 1 / sqrt(2)
# times their distance, so a list of n pairs has a known ratio.
proc samples {mean spread count} {
    set half [expr {$spread * sqrt(($count - 1.0) / $count)}]
    set values {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend values [expr {$mean - $half}] [expr {$mean + $half}]
    }
    return $values
}

# Normal tail

test margin-1.1 {the tail at 3 sigma is the table's 1.350e-3} -body {
    format %.4e [margin::tail 3.0]
} -result 1.3499e-03

test margin-1.2 {sigma inverts the tail at 4.2 and at 0} -body {
    list [format %.4f [margin::sigma [margin::tail 4.2]]] \
        [format %.4f [margin::sigma 0.5]]
} -result {4.2000 0.0000}

test margin-1.3 {a probability above one half gives a negative margin} -body {
    format %.3f [margin::sigma [margin::tail -1.5]]
} -result -1.500

# Mean over spread

test margin-2.1 {ratio of a known sample} -body {
    format %.4f [margin::ratio [samples 2.0 0.5 40]]
} -result 4.0000

test margin-2.2 {two samples are too few} -body {
    margin::ratio {1.0 2.0}
} -returnCodes error -result {margin: 2 samples are too few for a spread}

test margin-2.3 {samples without spread fail} -body {
    margin::ratio {1.0 1.0 1.0}
} -returnCodes error -result {margin: samples without spread}

# Failure probability
# With x certain to settle high (s1 far above zero at every step) a low
# state fails only through s2 at the last step, and with x certain to stay
# at VSS only through s2 at the first.

test margin-3.1 {x always high: the margin is that of s2 at the top of the sweep} -body {
    set s1 [lrepeat 4 [samples 50.0 1.0 40]]
    set s2 [list [samples -1.0 1.0 40] [samples 0.0 1.0 40] [samples 1.0 1.0 40] \
        [samples 3.7 1.0 40]]
    format %.2f [margin::sigma [margin::failure low $s1 $s2]]
} -result 3.70

test margin-3.2 {x always at VSS: the margin is that of s2 at VSS} -body {
    set s1 [lrepeat 4 [samples -50.0 1.0 40]]
    set s2 [list [samples 2.5 1.0 40] [samples 5.0 1.0 40] [samples 6.0 1.0 40] \
        [samples 7.0 1.0 40]]
    format %.2f [margin::sigma [margin::failure low $s1 $s2]]
} -result 2.50

test margin-3.3 {a high state mirrors it: x always at VSS fails through s2 at the first step} -body {
    set s1 [lrepeat 4 [samples 50.0 1.0 40]]
    set s2 [list [samples 0.0 1.0 40] [samples 4.1 1.0 40] [samples 2.0 1.0 40] \
        [samples 1.0 1.0 40]]
    format %.2f [margin::sigma [margin::failure high $s1 $s2]]
} -result 4.10

test margin-3.6 {a high state whose x may rise above the sweep fails there} -body {
    set s1 [list {} [samples 50.0 1.0 40] [samples 0.0 1.0 40]]
    set s2 [list [samples 9.0 1.0 40] [samples 9.0 1.0 40] [samples 9.0 1.0 40]]
    format %.3f [margin::failure high $s1 $s2]
} -result 0.500

test margin-3.4 {x half above a step: both bins add} -body {
    # P(x above step 1) is one half, so each bin holds one half
    set s1 [list {} [samples 0.0 1.0 40] [samples -50.0 1.0 40]]
    set s2 [list [samples 3.0 1.0 40] [samples 4.0 1.0 40] [samples 9.0 1.0 40]]
    set expected [expr {0.5 * [margin::tail 3.0] + 0.5 * [margin::tail 4.0]}]
    expr {abs([margin::failure low $s1 $s2] / $expected - 1) < 1e-9}
} -result 1

test margin-3.5 {sweeps of unequal length fail} -body {
    margin::failure low [list {} {}] [list [samples 1 1 4]]
} -returnCodes error -result {margin: sweeps of unequal or too few steps}

# Currents of a run

test margin-4.1 {a garbled current fails} -body {
    margin::currents [file join $cases garbled] {{x0 A1_B0}} 1
} -returnCodes error -match glob -result {margin: *currents0.txt holds '4.1e-9x', not a number}

test margin-4.2 {a missing currents file fails} -body {
    margin::currents [file join $cases missing] {{x0 A1_B0}} 1
} -returnCodes error -match glob -result {margin: no *currents0.txt}

test margin-4.3 {fewer columns than instances fail} -body {
    margin::currents [file join $cases short] {{x0 A1_B0} {x1 A1_B0}} 1
} -returnCodes error -result {margin: 4 currents for 2 instances}

test margin-4.4 {a pull-up current of no sign fails} -body {
    set instances [lrepeat 4 {x0 A1_B0}]
    set columns {}
    foreach instance $instances {
        lappend columns {1e-9 1e-9} {1e-12 1e-12} {1e-12 1e-12} {1e-9 1e-9}
    }
    lset columns 0 {1e-9 0.0}
    margin::analyse acrl_xnor2_1 {0.0 0.1} $columns $instances
} -returnCodes error -match glob -result {margin: acrl_xnor2_1 A1_B0 has a pull-up or pull-down current of no sign at step 1}

# Acceptance
# The worst state of a cell must meet the point's margin; just past the
# limit fails, in either order of the states.

proc margins_with {first second} {
    set margins [dict create]
    dict for {pointName -} $margin::points {
        foreach cellName $study::cells {
            dict set margins $pointName $cellName S1 [list low 9.0]
            dict set margins $pointName $cellName S2 [list low 9.0]
        }
    }
    dict set margins tt_85c_0v36 acrl_eq4_1 S1 [list low $first]
    dict set margins tt_85c_0v36 acrl_eq4_1 S2 [list low $second]
    return $margins
}
set goodLevels {low_pct {1.0 tt_nominal {}} high_pct {99.0 tt_nominal {}}}
set goodRatios {tt 0.9 ss 0.9 tt_0v30 0.9}

test margin-4.5 {a state without samples fails} -body {
    margin::analyse acrl_xnor2_1 {0.0 0.1} {} {}
} -returnCodes error -result {margin: acrl_xnor2_1 has no samples of A1_B0}

test margin-5.1 {a worst state just past 3.6 sigma fails, in either order} -body {
    list [study::accepted [margins_with 3.59 9.0] $goodLevels $goodRatios] \
        [study::accepted [margins_with 9.0 3.59] $goodLevels $goodRatios] \
        [study::accepted [margins_with 3.61 9.0] $goodLevels $goodRatios]
} -result {0 0 1}

test margin-5.2 {the worst state is named, in either order} -body {
    list [lindex [study::worst_margin [margins_with 4.0 5.0] tt_85c_0v36 acrl_eq4_1] 1] \
        [lindex [study::worst_margin [margins_with 5.0 4.0] tt_85c_0v36 acrl_eq4_1] 1]
} -result {S1 S2}

test margin-5.3 {a ratio just past 1.0 at ss fails} -body {
    study::accepted [margins_with 9.0 9.0] $goodLevels {tt 0.9 ss 1.001 tt_0v30 1.5}
} -result 0

test margin-5.4 {a low level just past 10% fails} -body {
    study::accepted [margins_with 9.0 9.0] {low_pct {10.001 x {}} high_pct {99.0 x {}}} \
        $goodRatios
} -result 0

test margin-5.5 {a garbled margins file fails} -body {
    set study::build [file join $cases runs]
    study::margins garbled
} -returnCodes error -match glob -result {study: *margins.txt: cannot read 'state acrl_xnor2_1 A1_B0 low four'}

# Cell writer

test margin-6.1 {the accepted point writes the committed schematics' devices} -body {
    set sizes [margin::candidate $margin::accepted]
    set result {}
    foreach cellName $study::cells {
        set channel [open [file join $root cells $cellName $cellName.spice]]
        set text [read $channel]
        close $channel
        lappend result [expr {[devices $text] eq [devices [margin::cell $cellName \
            [dict get $sizes $cellName]]]}]
    }
    set result
} -result {1 1 1}

test margin-6.2 {a metered cell measures four currents and forces two nodes} -body {
    set text [margin::cell acrl_xnor2_1 [dict get $margin::today acrl_xnor2_1] 1]
    lmap line [split $text \n] {
        if {![string match V* $line]} continue
        set line
    }
} -result {{VPU Y_pu Y 0} {VPD Y Y_pd 0} {VPR x_pre x 0} {VLD x x_load 0} {VFN FORCE Y 0} {VFX XFORCE x 0}}

test margin-6.3 {a shift puts a source in series with the gate} -body {
    set text [margin::cell acrl_xnor2_1 [dict get $margin::today acrl_xnor2_1] 1 {XU 0.01}]
    lsearch -all -inline -glob [split $text \n] *g_XU*
} -result {{VSHXU g_XU x 0.010000} {XU Y_pu g_XU VDD VDD sg13_lv_pmos w=0.70u l=0.13u}}

test margin-6.4 {an unknown candidate fails} -body {
    margin::candidate nokit
} -returnCodes error -result {margin: no candidate nokit}

cleanupTests
