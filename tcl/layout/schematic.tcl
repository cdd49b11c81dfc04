# Schematic reader

# Reads one hand-written subcircuit and keeps its devices, so that a layout
# recipe takes every size from the schematic and from nowhere else.

namespace eval schematic {
    variable devices
    array set devices {}
    variable ports {}
}

# Convert a SPICE size with unit suffix to microns
proc schematic::microns {text} {
    if {![regexp -nocase {^([0-9.]+)(u|n)?$} $text -> value unit]} {
        error "size '$text' is not a number in u or n"
    }
    switch -nocase -- $unit {
        n {return [expr {$value / 1000.0}]}
        default {return [expr {double($value)}]}
    }
}

# Read the subcircuit of a cell
proc schematic::read {path cell} {
    variable devices
    variable ports
    array unset devices
    array set devices {}
    set handle [open $path r]
    set lines [split [::read $handle] "\n"]
    close $handle
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        # Take an instance of a kit device
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} {
            error "$path: line '$line' is no subcircuit instance"
        }
        lassign [lrange $words 1 5] drain gate source bulk kind
        set w ""
        set l ""
        foreach pair [lrange $words 6 end] {
            if {[regexp -nocase {^w=(.*)$} $pair -> value]} {set w [microns $value]}
            if {[regexp -nocase {^l=(.*)$} $pair -> value]} {set l [microns $value]}
            if {[regexp -nocase {^m=} $pair]} {
                error "$path: $name has m=, repeat the instance instead"
            }
        }
        if {$w eq "" || $l eq ""} {
            error "$path: $name has no w or l"
        }
        set devices($name) [dict create kind $kind w $w l $l \
            drain $drain gate $gate source $source bulk $bulk]
    }
    if {[llength $ports] == 0} {
        error "$path: no subcircuit $cell"
    }
    return [array size devices]
}

# One field of a device
proc schematic::get {name field} {
    variable devices
    if {![info exists devices($name)]} {
        error "schematic has no device $name"
    }
    return [dict get $devices($name) $field]
}

# Names of all devices
proc schematic::names {} {
    variable devices
    return [lsort [array names devices]]
}
