# Mismatch bench post-processor

# Number parsing, extreme tracking and the report lines come from the levels
# post-processor, whose main program runs only when it is the script itself.
source [file join [file dirname [file normalize [info script]]] levels_post.tcl]

namespace eval mismatch {}

# Input errors
proc mismatch::fail {where message} {
    throw {MISMATCH INPUT} "$where: $message"
}

# File loading
proc mismatch::load {file} {
    try {
        set channel [open $file r]
        try {
            return [::read $channel]
        } finally {
            close $channel
        }
    } trap POSIX {reason options} {
        fail $file "cannot read ([lindex [dict get $options -errorcode] end])"
    } on error {reason} {
        fail $file "cannot read ($reason)"
    }
}

# File reading
# Lines are vdd VOLTS, copies CELL COUNT, and node lines of CELL STATE COPY
# NODE EXPECTED VOLTS. A first field of vdd or copies always makes that
# line, never a cell.
proc mismatch::read {file} {
    set vdd ""
    set vddLine ""
    set counts [dict create]
    set groups [dict create]
    set nodes {}
    set lineNumber 0
    foreach line [split [load $file] \n] {
        incr lineNumber
        set where $file:$lineNumber
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]

        # Skip blank and comment lines
        if {[llength $fields] == 0 || [string match #* $key]} {
            continue
        }

        switch -- $key {
            vdd {
                # Take the supply
                if {[llength $fields] != 2} {
                    fail $where "vdd line needs 2 fields, found [llength $fields]"
                }
                if {$vddLine ne ""} {
                    fail $where "repeated vdd line, first on line $vddLine"
                }
                set text [lindex $fields 1]
                if {![levels::number $text vdd] || $vdd <= 0} {
                    fail $where "vdd must be a positive number, found $text"
                }
                set vddLine $lineNumber
            }
            copies {
                # Take a cell's copy count
                if {[llength $fields] != 3} {
                    fail $where "copies line needs 3 fields, found [llength $fields]"
                }
                lassign $fields - cell count
                if {[dict exists $counts $cell]} {
                    fail $where "repeated copies line of $cell, first on line\
                        [dict get $counts $cell line]"
                }
                if {![regexp {^[1-9][0-9]*$} $count]} {
                    fail $where "copy count must be a whole number from 1, found $count"
                }
                dict set counts $cell [dict create count $count line $lineNumber]
            }
            default {
                # Check the node line
                if {[llength $fields] != 6} {
                    fail $where "node line needs 6 fields, found [llength $fields]"
                }
                lassign $fields cell state copy node expected text
                # Keep = out of the names, as the location lines must not hold one
                if {[string first = "$cell $state $node"] >= 0} {
                    fail $where "cell, state and node names must not contain ="
                }
                if {![regexp {^[1-9][0-9]*$} $copy]} {
                    fail $where "copy must be a whole number from 1, found $copy"
                }
                if {$expected ni {0 1}} {
                    fail $where "expected value must be 0 or 1, found $expected"
                }
                if {![levels::number $text volts]} {
                    fail $where "voltage is not a number, found $text"
                }

                # Refuse a second line of one copy
                set group [list $cell $state $node]
                if {[dict exists $groups $group $copy]} {
                    fail $where "repeated copy $copy of [join $group],\
                        first on line [dict get $groups $group $copy]"
                }
                dict set groups $group $copy $lineNumber

                # Carry the copy in the state, so that a location reads cell,
                # state, copy and node
                lappend nodes [dict create line $lineNumber cell $cell \
                    state [list $state $copy] node $node expected $expected \
                    volts $volts]
            }
        }
    }

    # Require the vdd line
    if {$vddLine eq ""} {
        fail $file "no vdd line"
    }
    check $file $counts $groups
    return [dict create file $file vdd $vdd nodes $nodes]
}

# Copy checks
# Every cell, state and node must have each copy from 1 to its cell's count.
proc mismatch::check {file counts groups} {
    set judged [dict create]
    dict for {group lines} $groups {
        set cell [lindex $group 0]
        set first [tcl::mathfunc::min {*}[dict values $lines]]

        # Require the cell's count
        if {![dict exists $counts $cell]} {
            fail $file:$first "node line of $cell, which has no copies line"
        }
        set count [dict get $counts $cell count]
        dict set judged $cell 1

        # Refuse a copy above the count
        foreach copy [lsort -integer [dict keys $lines]] {
            if {$copy > $count} {
                fail $file:[dict get $lines $copy] "copy $copy of [join $group]\
                    is above the count of $count"
            }
        }

        # Name the missing copies
        set missing {}
        for {set copy 1} {$copy <= $count} {incr copy} {
            if {![dict exists $lines $copy]} {
                lappend missing $copy
            }
        }
        if {$missing ne ""} {
            fail $file:$first "[join $group] lacks copy [join $missing {, }]\
                of $count"
        }
    }

    # Refuse a count without node lines
    dict for {cell entry} $counts {
        if {![dict exists $judged $cell]} {
            fail $file:[dict get $entry line] "copies line of $cell, which has no\
                node lines"
        }
    }
}

# Level summary
# The levels summary finds the extremes, and its input errors become ours.
proc mismatch::summarise {mismatch} {
    try {
        return [levels::summarise $mismatch]
    } trap {LEVELS INPUT} {message} {
        throw {MISMATCH INPUT} $message
    }
}

# Program entry
proc mismatch::main {arguments} {
    # Choose the input file
    switch -- [llength $arguments] {
        0 {
            if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
                puts stderr "mismatch_post: SIGNOFF_DIR is not set and no file was given"
                return 1
            }
            set file [file join $::env(SIGNOFF_DIR) mismatch.txt]
        }
        1 {
            set file [lindex $arguments 0]
        }
        default {
            puts stderr "mismatch_post: usage: mismatch_post.tcl ?file?"
            return 2
        }
    }

    # Print the report once it is whole
    try {
        puts [join [levels::report [summarise [read $file]]] \n]
    } trap {MISMATCH INPUT} {message} {
        puts stderr "mismatch_post: $message"
        return 1
    }
    return 0
}

# Main program
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [mismatch::main $::argv]
}
