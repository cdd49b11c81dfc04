# Characteriser measures

# Reads the results.txt of a run and turns the raw measures of one edge
# into delay, slew, energy and input charge. Any missing or garbled value
# is an error, which the caller names with cell, arc and corner.

namespace eval measure {}

# Read a results file
# Lines are "PREFIX NAME VALUE". Returns a dict of PREFIX to a dict of NAME
# to VALUE.
proc measure::read {path} {
    if {[catch {open $path} channel]} {
        error "no results file $path"
    }
    set text [::read $channel]
    close $channel
    set results [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$path:$lineNumber: cannot read '$line'"
        }
        lassign $line prefix name value
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path:$lineNumber: $prefix $name is '$value', not a number"
        }
        if {[dict exists $results $prefix $name]} {
            error "$path:$lineNumber: $prefix $name given twice"
        }
        dict set results $prefix $name $value
    }
    if {[dict size $results] == 0} {
        error "$path holds no results"
    }
    return $results
}

# One value of a run
proc measure::get {results prefix name} {
    if {![dict exists $results $prefix $name]} {
        error "no $name of $prefix in the results"
    }
    return [dict get $results $prefix $name]
}

# Delay and slew of one edge
# edge is the output's edge. The output must start within 10% of one rail
# and end within 10% of the other. Returns a dict of delay and slew (s).
proc measure::timing {results run prefix edge vdd} {
    set tin [get $results $run tin]
    foreach name {t50 t20 t80 vstart vend} {
        set $name [get $results $prefix $name]
    }
    set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set end [expr {$vdd - $start}]
    if {abs($vstart - $start) > 0.1 * $vdd} {
        error "$prefix starts at $vstart V, not within 10% of $start V"
    }
    if {abs($vend - $end) > 0.1 * $vdd} {
        error "$prefix ends at $vend V, not within 10% of $end V: the window is too short"
    }
    set slew [expr {$edge eq "rise" ? $t80 - $t20 : $t20 - $t80}]
    if {$slew <= 0} {
        error "$prefix has a slew of $slew s: the output does not pass 20% and 80% in order"
    }
    return [dict create delay [expr {$t50 - $tin}] slew $slew]
}

# Energy of one edge from its supply
# The supply's charge over the window, less the standing current of the
# first state up to the input's 50% point and of the last state after it,
# and less the load's C V^2 when the output rises. Returns J.
proc measure::energy {results run prefix edge vdd stop load} {
    set tin [get $results $run tin]
    foreach name {qdd idd0 iddend} {
        set $name [get $results $prefix $name]
    }
    # ngspice gives a source's current into its positive node
    set total [expr {-$vdd * $qdd}]
    set standing [expr {-$vdd * ($idd0 * $tin + $iddend * ($stop - $tin))}]
    set energy [expr {$total - $standing}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}

# Input charge of one edge over the swing, as a capacitance (F)
# The standing input current is taken off the same way as in energy.
proc measure::capacitance {results run prefix vdd stop} {
    set tin [get $results $run tin]
    foreach name {qin iin0 iinend} {
        set $name [get $results $prefix $name]
    }
    set charge [expr {$qin - $iin0 * $tin - $iinend * ($stop - $tin)}]
    return [expr {abs($charge) / $vdd}]
}

# Index of the greatest value, the first of equals
proc measure::slowest {values} {
    if {$values eq ""} {
        error "no values to pick the slowest from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}
