# Mismatch hand check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ngspice.tcl]
set folder [file join $root build tests mismatch_hand]
file mkdir $folder

# Device and bias
set width 0.30
set length 0.13
set gate 0.20
set drain 0.36
set temperature 85
set sampleCount 30
# Seed of this test alone, as signoff uses seeds 1 to 30
set seed 4217

# Kit threshold mismatch of sg13_lv_nmos, in V um
set thresholdMismatch 0.0039

# Gate step of the slope deck, in V
set gateStep 0.010

# Log of a run
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Currents from a log
# Takes the line RESULT name value for each name, and fails on a missing,
# repeated or garbled value.
proc readCurrents {log names} {
    set text [slurp $log]
    set currents {}
    foreach name $names {
        set found [regexp -all -inline -line "^RESULT $name\\M(.*)\$" $text]
        if {[llength $found] == 0} {
            error "mismatch_hand: no current for $name in $log"
        }
        if {[llength $found] > 2} {
            error "mismatch_hand: more than one current for $name in $log"
        }
        lappend currents [string trim [lindex $found 1]]
    }
    return $currents
}

# Check a current
proc checkCurrent {value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        error "mismatch_hand: current \"$value\" is not a positive number"
    }
}

# Sample deck
# One instance per sample, each with its own zero-volt meter, so that
# ngspice draws each instance's mismatch on its own.
proc sampleDeck {} {
    global width length gate drain temperature sampleCount seed
    set lines [list "* $sampleCount mismatch samples of a ${width}/${length} um NMOS" \
        ".lib cornerMOSlv.lib mos_tt_mismatch" ".option seed=$seed" \
        ".temp $temperature" "Vgate gate 0 $gate" "Vdrain drain 0 $drain"]
    set control [list .control "set num_threads=1" op]
    for {set index 1} {$index <= $sampleCount} {incr index} {
        lappend lines "Vmeter$index drain d$index 0" \
            "XM$index d$index gate 0 0 sg13_lv_nmos w=${width}u l=${length}u"
        lappend control "echo \"RESULT sample$index \$&i(vmeter$index)\""
    }
    return [join [concat $lines $control .endc .end] \n]\n
}

# Slope deck
# Two nominal devices, with gates half a step either side of the bias.
proc slopeDeck {} {
    global width length gate drain temperature gateStep
    set low [format %.4f [expr {$gate - $gateStep / 2}]]
    set high [format %.4f [expr {$gate + $gateStep / 2}]]
    set lines [list "* Subthreshold slope of a nominal ${width}/${length} um NMOS" \
        ".lib cornerMOSlv.lib mos_tt" ".temp $temperature" \
        "Vlow glow 0 $low" "Vhigh ghigh 0 $high" "Vdrain drain 0 $drain" \
        "Vmeterlow drain dlow 0" "Vmeterhigh drain dhigh 0" \
        "XMlow dlow glow 0 0 sg13_lv_nmos w=${width}u l=${length}u" \
        "XMhigh dhigh ghigh 0 0 sg13_lv_nmos w=${width}u l=${length}u"]
    set control [list .control "set num_threads=1" op \
        "echo \"RESULT low \$&i(vmeterlow)\"" \
        "echo \"RESULT high \$&i(vmeterhigh)\""]
    return [join [concat $lines $control .endc .end] \n]\n
}

# Thermal voltage in V
proc thermalVoltage {celsius} {
    return [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
}

# Slope factor n
proc slopeFactor {lowCurrent highCurrent step thermal} {
    checkCurrent $lowCurrent
    checkCurrent $highCurrent
    if {$highCurrent <= $lowCurrent} {
        error "mismatch_hand: current does not rise with the gate"
    }
    return [expr {$step / ($thermal * log($highCurrent / $lowCurrent))}]
}

# Hand sigma of ln Id
proc handSigma {slope thermal} {
    global thresholdMismatch width length
    set thresholdSigma [expr {$thresholdMismatch / sqrt($width * $length)}]
    return [expr {$thresholdSigma / ($slope * $thermal)}]
}

# Compare the spread with the hand figure
# With 30 samples the sample sigma has a standard error of about 13%
# (1/sqrt(58)), so a true match stays inside 0.6 to 1.5 by three standard
# errors or more, while a factor of 2 either way lands near 0.5 or 2.0.
proc compareSpread {currents hand} {
    if {[llength $currents] < 2} {
        error "mismatch_hand: [llength $currents] currents, need at least 2"
    }
    if {![string is double -strict $hand] || !($hand > 0 && $hand < Inf)} {
        error "mismatch_hand: hand sigma \"$hand\" is not a positive number"
    }
    # take the logs
    set logs {}
    foreach current $currents {
        checkCurrent $current
        lappend logs [expr {log($current)}]
    }
    # find the sample sigma
    set count [llength $logs]
    set mean [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set squares 0.0
    foreach value $logs {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sample [expr {sqrt($squares / ($count - 1))}]
    set ratio [expr {$sample / $hand}]
    set accepted [expr {$ratio >= 0.6 && $ratio <= 1.5}]
    return [dict create sample $sample hand $hand ratio $ratio accepted $accepted]
}

# Currents of a given spread
# Alternate signs of one value give a sample sigma of exactly one.
proc currentsOfSpread {sigma} {
    global sampleCount
    set unit [expr {sqrt(($sampleCount - 1.0) / $sampleCount)}]
    set currents {}
    for {set index 0} {$index < $sampleCount} {incr index} {
        set sign [expr {$index % 2 ? 1 : -1}]
        lappend currents [expr {4e-9 * exp($sign * $unit * $sigma)}]
    }
    return $currents
}

# Sample currents, run once
proc sampleCurrents {} {
    global folder sampleCount sampleRun
    if {[info exists sampleRun]} {
        return $sampleRun
    }
    puts "mismatch_hand.test: running $sampleCount mismatch samples"
    flush stdout
    set log [ngspice::run [file join $folder samples] [dict create deck.sp [sampleDeck]]]
    set names {}
    for {set index 1} {$index <= $sampleCount} {incr index} {
        lappend names sample$index
    }
    set sampleRun [readCurrents $log $names]
    return $sampleRun
}

test mismatch_hand-1.1 {each instance draws its own mismatch} -body {
    set currents [sampleCurrents]
    foreach current $currents {
        checkCurrent $current
    }
    # count the distinct currents
    set distinct [llength [lsort -unique -real $currents]]
    puts "mismatch_hand.test: $distinct distinct currents of [llength $currents],\
        from [format %.3g [tcl::mathfunc::min {*}$currents]] A\
        to [format %.3g [tcl::mathfunc::max {*}$currents]] A"
    set distinct
} -result 30

test mismatch_hand-1.2 {sample spread of ln Id matches the kit formula} -body {
    set currents [sampleCurrents]
    # run the slope deck
    puts "mismatch_hand.test: running the nominal slope deck"
    flush stdout
    set log [ngspice::run [file join $folder slope] [dict create deck.sp [slopeDeck]]]
    lassign [readCurrents $log {low high}] lowCurrent highCurrent
    # work out the hand figure
    set thermal [thermalVoltage $temperature]
    set slope [slopeFactor $lowCurrent $highCurrent $gateStep $thermal]
    set hand [handSigma $slope $thermal]
    set result [compareSpread $currents $hand]
    puts "mismatch_hand.test: UT [format %.4f $thermal] V, n [format %.3f $slope],\
        sigma Vt [format %.2f [expr {1000 * $hand * $slope * $thermal}]] mV"
    puts "mismatch_hand.test: sample sigma [format %.3f [dict get $result sample]],\
        hand sigma [format %.3f [dict get $result hand]],\
        ratio [format %.3f [dict get $result ratio]]"
    dict get $result accepted
} -result 1

test mismatch_hand-2.1 {comparison refuses twice and half the hand figure} -body {
    # feed spreads around a fixed hand figure
    set hand 0.46
    set verdicts {}
    foreach factor {2.0 0.5 1.0} {
        set result [compareSpread [currentsOfSpread [expr {$factor * $hand}]] $hand]
        puts "mismatch_hand.test: spread $factor times the hand figure,\
            ratio [format %.3f [dict get $result ratio]],\
            accepted [dict get $result accepted]"
        lappend verdicts [dict get $result accepted]
    }
    set verdicts
} -result {0 0 1}

test mismatch_hand-2.2 {comparison fails on an empty list} -body {
    puts "mismatch_hand.test: comparing an empty list"
    compareSpread {} 0.46
} -returnCodes error -match glob -result {mismatch_hand: 0 currents, need at least 2}

test mismatch_hand-2.3 {comparison fails on a non-number} -body {
    puts "mismatch_hand.test: comparing a list with a non-number"
    compareSpread {3.1e-9 5.4e-9 2.7E-O9} 0.46
} -returnCodes error -match glob -result {mismatch_hand: current "2.7E-O9" is not a positive number}

test mismatch_hand-2.4 {comparison fails on a zero current} -body {
    puts "mismatch_hand.test: comparing a list with a zero current"
    compareSpread {3.1e-9 0 2.7e-9} 0.46
} -returnCodes error -match glob -result {mismatch_hand: current "0" is not a positive number}

cleanupTests
