# Levels bench post-processor

namespace eval levels {}

# Input errors
proc levels::fail {where message} {
    throw {LEVELS INPUT} "$where: $message"
}

# Number parsing
# string is double -strict also takes hex, Inf, NaN and values that overflow
# to Inf, and expr reads 010 as octal 8. Only plain decimal text is taken,
# and scan converts it so that it stays decimal.
proc levels::number {text valueName} {
    upvar 1 $valueName value
    # Apply the Tcl number test
    if {![string is double -strict $text]} {
        return 0
    }
    # Refuse all but decimal notation
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    # Convert and refuse overflow
    scan $text %g value
    return [expr {abs($value) < Inf}]
}

# File reading
# Inside this namespace the name read means this procedure, so the builtin
# is called as ::read.
proc levels::read {file} {
    # Load the text
    if {[catch {
        set channel [open $file r]
        try {
            set text [::read $channel]
        } finally {
            close $channel
        }
    } reason options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set reason [lindex $code end]
        }
        fail $file "cannot read ($reason)"
    }

    # Parse each line
    set vdd ""
    set vddLine ""
    set nodes {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set where $file:$lineNumber
        set fields [regexp -all -inline {\S+} $line]

        # Skip blank and comment lines
        if {[llength $fields] == 0 || [string match #* [lindex $fields 0]]} {
            continue
        }

        # Take the vdd line
        # A first field of vdd always makes a vdd line, never a cell.
        if {[lindex $fields 0] eq "vdd"} {
            if {[llength $fields] != 2} {
                fail $where "vdd line needs 2 fields, found [llength $fields]"
            }
            if {$vddLine ne ""} {
                fail $where "repeated vdd line, first on line $vddLine"
            }
            set text [lindex $fields 1]
            if {![number $text vdd] || $vdd <= 0} {
                fail $where "vdd must be a positive number, found $text"
            }
            set vddLine $lineNumber
            continue
        }

        # Check the node line
        if {[llength $fields] != 5} {
            fail $where "node line needs 5 fields, found [llength $fields]"
        }
        lassign $fields cell state node expected text
        # Keep = out of the names, as the location lines must not hold one
        if {[string first = "$cell $state $node"] >= 0} {
            fail $where "cell, state and node names must not contain ="
        }
        if {$expected ni {0 1 raised}} {
            fail $where "expected value must be 0, 1 or raised, found $expected"
        }
        if {![number $text volts]} {
            fail $where "voltage is not a number, found $text"
        }
        lappend nodes [dict create line $lineNumber cell $cell state $state \
            node $node expected $expected volts $volts]
    }

    # Require the vdd line
    if {$vddLine eq ""} {
        fail $file "no vdd line"
    }
    return [dict create file $file vdd $vdd nodes $nodes]
}

# Extreme tracking
# Equal values keep the first node in file order.
proc levels::keep {summaryName figure direction percent location} {
    upvar 1 $summaryName summary
    if {[dict exists $summary $figure]} {
        set best [dict get $summary $figure value]
        if {$direction eq "highest" && $percent <= $best} {
            return
        }
        if {$direction eq "lowest" && $percent >= $best} {
            return
        }
    }
    dict set summary $figure [dict create value $percent at $location]
}

# Level summary
proc levels::summarise {levels} {
    set file [dict get $levels file]
    set vdd [dict get $levels vdd]

    # Find the extremes
    set summary {}
    foreach node [dict get $levels nodes] {
        set percent [expr {100.0 * [dict get $node volts] / $vdd}]
        set location [list [dict get $node cell] [dict get $node state] \
            [dict get $node node]]
        switch -- [dict get $node expected] {
            0 {
                keep summary low_pct highest $percent $location
            }
            1 {
                keep summary high_pct lowest $percent $location
            }
            raised {
                keep summary x_raised_min_pct lowest $percent $location
                keep summary x_raised_max_pct highest $percent $location
            }
        }
    }

    # Require both logic levels
    if {![dict exists $summary low_pct]} {
        fail $file "no expected-0 node"
    }
    if {![dict exists $summary high_pct]} {
        fail $file "no expected-1 node"
    }
    return $summary
}

# Report lines
proc levels::report {summary} {
    set labels {
        low_pct {worst low}
        high_pct {worst high}
        x_raised_min_pct {lowest raised}
        x_raised_max_pct {highest raised}
    }
    set lines {}
    foreach {figure label} $labels {
        if {![dict exists $summary $figure]} {
            continue
        }
        lappend lines [format {%s = %.6f} $figure \
            [dict get $summary $figure value]]
        lappend lines "$label: [join [dict get $summary $figure at]]"
    }
    return $lines
}

# Program entry
proc levels::main {arguments} {
    # Choose the input file
    if {[llength $arguments] > 1} {
        puts stderr "levels_post: usage: levels_post.tcl ?file?"
        return 2
    }
    if {[llength $arguments] == 1} {
        set file [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set file [file join $::env(SIGNOFF_DIR) levels.txt]
    } else {
        puts stderr "levels_post: SIGNOFF_DIR is not set and no file was given"
        return 1
    }

    # Build the whole report before printing any of it
    try {
        set lines [report [summarise [read $file]]]
    } trap {LEVELS INPUT} {message} {
        puts stderr "levels_post: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

# Main program
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [levels::main $::argv]
}
