# Load and pull-up sizing tables

source [file join [file dirname [file normalize [info script]]] .. ngspice.tcl]

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Corners
    variable corners {
        sf {process sf vdd 0.36 temp -40}
        ss {process ss vdd 0.36 temp -40}
        tt {process tt vdd 0.40 temp 25}
    }
    variable loadCorners {sf ss}

    # Sizes and bias
    variable width 0.15
    variable loadCounts {1 2 3 4}
    variable loadLengths {0.13 0.5 1 2 8}
    variable loadDrain 0.10
    variable pullupLengths {0.13 0.5 1 2 4 8}
    variable pullupGates {0 0.10}
    variable pullupDrainFraction 0.10
}

# Point names
proc sizing::loadName {count length} {
    return load_n${count}_l[expr {round($length * 1000)}]
}
proc sizing::pullupName {gate length} {
    return pullup_g[expr {round($gate * 1000)}]_l[expr {round($length * 1000)}]
}

# Points of one corner
# Each point is a dict of name, type, count, width, length, gate, drain.
proc sizing::points {corner} {
    variable corners
    variable loadCorners
    variable loadCounts
    variable loadLengths
    variable loadDrain
    variable pullupLengths
    variable pullupGates
    variable pullupDrainFraction
    variable width
    set vdd [dict get $corners $corner vdd]
    set points {}
    # list the load stacks
    if {$corner in $loadCorners} {
        foreach count $loadCounts {
            foreach length $loadLengths {
                lappend points [dict create name [loadName $count $length] \
                    type nmos count $count width $width length $length \
                    gate $vdd drain $loadDrain]
            }
        }
    }
    # list the pull-ups
    set pullupDrain [format %.4g [expr {$vdd * $pullupDrainFraction}]]
    foreach length $pullupLengths {
        foreach gate $pullupGates {
            lappend points [dict create name [pullupName $gate $length] \
                type pmos count 1 width $width length $length \
                gate $gate drain $pullupDrain]
        }
    }
    return $points
}

# Deck of one corner
# The source and bulk of a point sit on VSS for NMOS and on VDD for PMOS,
# and each current is signed to be positive in the conducting direction.
proc sizing::deck {corner points} {
    variable corners
    dict with corners $corner {}
    set lines [list "* Sizing deck at $process, $vdd V, $temp C" \
        ".temp $temp" ".lib cornerMOSlv.lib mos_$process" "VDD vdd 0 $vdd"]
    set control [list .control "set num_threads=1" op]
    foreach point $points {
        dict with point {}
        # pick the rail and the current sign
        if {$type eq "nmos"} {
            set rail 0
            set sign -
        } else {
            set rail vdd
            set sign ""
        }
        lappend lines "* $name" \
            "Vg_$name g_$name 0 $gate" "Vd_$name d_$name 0 $drain"
        # chain the stack from drain to rail
        set top d_$name
        for {set index 1} {$index <= $count} {incr index} {
            set bottom [expr {$index == $count ? $rail : "n_${name}_$index"}]
            lappend lines "X${name}_$index $top g_$name $bottom $rail\
                sg13_lv_$type w=${width}u l=${length}u"
            set top $bottom
        }
        # echo the current
        lappend control "let $name = ${sign}i(vd_$name)" \
            "echo \"RESULT $name \$&$name\""
    }
    return [join [concat $lines $control .endc .end] \n]\n
}

# File text
proc sizing::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# One ngspice run
proc sizing::run {folder text} {
    return [ngspice::run $folder [dict create deck.sp $text]]
}

# One number from a log
# Only plain decimal text is taken, as expr reads 010 as octal and
# string is double also takes Inf and NaN.
proc sizing::value {log name} {
    set found [regexp -all -inline -line "^RESULT $name\\M(.*)\$" [slurp $log]]
    if {[llength $found] == 0} {
        error "sizing: no value for $name in $log"
    }
    if {[llength $found] > 2} {
        error "sizing: more than one value for $name in $log"
    }
    set text [string trim [lindex $found 1]]
    set decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $text] || [scan $text %g number] != 1
            || !(abs($number) < Inf)} {
        error "sizing: garbled value \"$text\" for $name in $log"
    }
    return $number
}

# Current in pA to three figures
proc sizing::picoamps {amps} {
    set current [expr {$amps * 1e12}]
    set digits [expr {max(0, 2 - int(floor(log10($current))))}]
    return [format %.${digits}f $current]
}

# Document
proc sizing::document {path currents} {
    variable corners
    variable loadCorners
    variable loadCounts
    variable loadLengths
    variable loadDrain
    variable pullupLengths
    variable pullupGates
    variable pullupDrainFraction
    variable width
    # heading and corners
    set out [list "<!-- Generated by benches/sizing/sizing.tcl.\
        Run `tclsh benches/sizing/sizing.tcl` from the repository root\
        with PDK_ROOT set to write it again. -->" \
        "# Sizing tables of the ACRL load and pull-up" "" \
        "You use these tables to choose the load stack and the pull-up\
        length of an ACRL gate. Each figure is a drain current from a\
        schematic operating point in ngspice, in pA, for devices $width um wide." \
        "" "| Corner | Process | VDD | Temperature | Pull-up drain |" \
        "|---|---|---|---|---|"]
    dict for {corner settings} $corners {
        dict with settings {}
        lappend out "| $corner | $process | $vdd V | $temp °C\
            | [format %.3f [expr {$vdd * $pullupDrainFraction}]] V |"
    }
    # load tables
    lappend out "" "## Load" "" \
        "The load is a stack of NMOS from `x` to `VSS` with every gate at\
        `VDD`. The top drain sits at $loadDrain V, which is about where\
        `x` sits while the pre-drive is on. You set the load by width and\
        stack count and keep the length at its minimum, because halo\
        implants make a longer NMOS stronger below threshold."
    foreach corner $loadCorners {
        lappend out "" "Load current in pA at $corner, by stack count and\
            length in um" "" \
            "| Stack | [join $loadLengths { | }] |" \
            "|---[string repeat {|---} [llength $loadLengths]]|"
        foreach count $loadCounts {
            set row "| $count |"
            foreach length $loadLengths {
                set amps [dict get $currents $corner [loadName $count $length]]
                append row " [picoamps $amps] |"
            }
            lappend out $row
        }
    }
    # pull-up table
    lappend out "" "## Pull-up" "" \
        "The pull-up is one PMOS with its source at `VDD` and its drain at\
        the low output level of [expr {round($pullupDrainFraction * 100)}]%\
        of `VDD`. Its gate is `x`, which sits at `VSS` while the pre-drive\
        is off and near the load's top drain voltage while it is on. The tt\
        columns are there for context." "" \
        "Pull-up current in pA, by length in um and by corner and gate voltage" ""
    set head "| Length |"
    set rule "|---|"
    dict for {corner settings} $corners {
        foreach gate $pullupGates {
            append head " $corner, gate $gate V |"
            append rule ---|
        }
    }
    lappend out $head $rule
    foreach length $pullupLengths {
        set row "| $length |"
        dict for {corner settings} $corners {
            foreach gate $pullupGates {
                set amps [dict get $currents $corner [pullupName $gate $length]]
                append row " [picoamps $amps] |"
            }
        }
        lappend out $row
    }
    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

# Every corner
proc sizing::main {} {
    variable root
    variable corners
    set currents {}
    dict for {corner settings} $corners {
        # run one deck per corner
        set points [points $corner]
        puts "sizing: running $corner with [llength $points] points"
        set log [run [file join $root build sizing $corner] [deck $corner $points]]
        # read back every point
        foreach point $points {
            set name [dict get $point name]
            set amps [value $log $name]
            if {$amps <= 0} {
                error "sizing: current of $name at $corner is $amps A,\
                    not positive, see $log"
            }
            dict set currents $corner $name $amps
        }
        puts "sizing: read [llength $points] values at $corner"
    }
    set path [file join $root doc sizing_tables.md]
    document $path $currents
    puts "sizing: wrote $path"
}

# Run only when called as a script, so tests can source the procedures
if {[info exists argv0] &&
        [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sizing::main message]} {
        puts stderr $message
        exit 1
    }
}
