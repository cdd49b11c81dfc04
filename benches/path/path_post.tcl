# Path study post-processor

# Reads the edges.txt of a kit run and of an ACRL run at one corner and
# prints each design's worst MATCH edge and their ratio. An ACRL run without
# EN edges is compared on data edges only.
#
#   tclsh benches/path/path_post.tcl ?-max RATIO? KIT_FOLDER ACRL_FOLDER
#
# With -max, a ratio above RATIO exits 1 after the report.
# Every event must have both crossings, a positive delay and an MATCH that
# settles within 10% of its rail before the next event, or the run fails.

namespace eval path_post {}

# Input errors
proc path_post::fail {where message} {
    throw {PATH INPUT} "$where: $message"
}

# Plain decimal number
# string is double also takes hex, Inf and NaN, and expr reads 010 as
# octal, so only decimal text is taken and scan converts it.
proc path_post::number {text valueName} {
    upvar 1 $valueName value
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    scan $text %g value
    return [expr {abs($value) < Inf}]
}

# Numbers of one line
proc path_post::numbers {where fields} {
    set values {}
    foreach text $fields {
        if {![number $text value]} {
            fail $where "'$text' is not a number"
        }
        lappend values $value
    }
    return $values
}

# Read one edges.txt
# Returns a dict: vdd, events (name edge delay), holds (name peak), all in
# seconds and volts.
proc path_post::read {file} {
    if {[catch {open $file r} channel]} {
        fail $file "cannot read"
    }
    set text [::read $channel]
    close $channel
    set vdd ""
    set events {}
    set holds {}
    set counts {vdd 2 event 6 settle 4 hold 4}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set where $file:$lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set kind [lindex $fields 0]
        if {![dict exists $counts $kind]} {
            fail $where "unknown line kind '$kind'"
        }
        set expected [dict get $counts $kind]
        if {[llength $fields] != $expected} {
            fail $where "$kind line needs $expected fields, found [llength $fields]"
        }
        if {$kind eq "vdd"} {
            if {$vdd ne ""} {fail $where "repeated vdd line"}
            lassign [numbers $where [lrange $fields 1 1]] vdd
            if {$vdd <= 0} {fail $where "vdd must be positive"}
            continue
        }
        if {$vdd eq ""} {fail $where "$kind line before the vdd line"}
        set name [lindex $fields 1]
        switch -- $kind {
            event {
                set edge [lindex $fields 2]
                if {$edge ni {rise fall}} {fail $where "edge must be rise or fall, found $edge"}
                lassign [numbers $where [lrange $fields 3 5]] input output settled
                set delay [expr {$output - $input}]
                if {$delay <= 0} {fail $where "event $name has MATCH before its input"}
                checkSettled $where $name [expr {$edge eq "rise"}] $settled $vdd
                lappend events [list $name $edge $delay]
            }
            settle {
                set level [lindex $fields 2]
                if {$level ni {0 1}} {fail $where "level must be 0 or 1, found $level"}
                lassign [numbers $where [lrange $fields 3 3]] settled
                checkSettled $where $name $level $settled $vdd
            }
            hold {
                lassign [numbers $where [lrange $fields 2 3]] peak settled
                checkSettled $where $name 0 $settled $vdd
                lappend holds [list $name $peak]
            }
        }
    }
    if {$vdd eq ""} {fail $file "no vdd line"}
    if {[llength $events] == 0} {fail $file "no event"}
    return [dict create vdd $vdd events $events holds $holds]
}

# Settled level within 10% of its rail
# The share is rounded to six decimals of a percent, as the levels bench
# prints it, so that a level exactly on the limit is not lost to rounding.
proc path_post::checkSettled {where name high volts vdd} {
    set percent [format %.6f [expr {100.0 * $volts / $vdd}]]
    if {($high && $percent < 90) || (!$high && $percent > 10)} {
        fail $where "MATCH after $name settled at [format %.1f $percent]% of VDD"
    }
}

# Worst edges of one run
# Returns a dict of rise, fall, data, enable and worst, each {delay name}.
# Equal delays keep the first event in file order.
proc path_post::worst {run} {
    set result [dict create]
    foreach event [dict get $run events] {
        lassign $event name edge delay
        set group [expr {[string match en_* $name] ? "enable" : "data"}]
        foreach key [list $edge $group worst] {
            if {![dict exists $result $key] || $delay > [lindex [dict get $result $key] 0]} {
                dict set result $key [list $delay $name]
            }
        }
    }
    return $result
}

# Highest MATCH while EN rises on a mismatch, as a share of VDD
proc path_post::holdPeak {run} {
    set peak 0
    foreach hold [dict get $run holds] {
        set peak [expr {max($peak, [lindex $hold 1])}]
    }
    return [expr {100.0 * $peak / [dict get $run vdd]}]
}

# Report lines of one corner
proc path_post::report {kit acrl} {
    if {[dict get $kit vdd] != [dict get $acrl vdd]} {
        fail ratio "the runs have different supplies"
    }
    set lines {}
    foreach {label run} [list kit $kit acrl $acrl] {
        set edges [worst $run]
        dict for {key value} $edges {
            lassign $value delay name
            lappend lines [format {%s_%s_ns = %.3f} $label $key [expr {$delay * 1e9}]] \
                "$label $key edge: $name"
        }
        # Give the peak only where EN rose on a mismatch
        if {[llength [dict get $run holds]] > 0} {
            lappend lines [format {%s_hold_peak_pct = %.3f} $label [holdPeak $run]]
        }
        set worst($label) $edges
    }

    # Compare over the groups of the ACRL run
    # A design built from the plain cells has no EN, so its worst data edge
    # is set against the kit's worst data edge alone.
    set group worst
    if {![dict exists $worst(acrl) enable]} {
        set group data
        lappend lines "ratio over data edges: the ACRL run has no EN edge"
    }
    lappend lines [format {delay_ratio = %.4f} \
        [expr {[lindex [dict get $worst(acrl) $group] 0] / [lindex [dict get $worst(kit) $group] 0]}]]
    return $lines
}

# Ratio of a report
proc path_post::ratio {lines} {
    foreach line $lines {
        if {[regexp {^delay_ratio = (\S+)$} $line -> value]} {
            return $value
        }
    }
    fail report "no delay_ratio line"
}

# Program entry
proc path_post::main {arguments} {
    set limit ""
    if {[lindex $arguments 0] eq "-max"} {
        set limit [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![number $limit limit] || $limit <= 0} {
            puts stderr "path_post: -max needs a positive number"
            return 2
        }
    }
    if {[llength $arguments] != 2} {
        puts stderr "path_post: usage: path_post.tcl ?-max RATIO? KIT_FOLDER ACRL_FOLDER"
        return 2
    }
    lassign $arguments kitFolder acrlFolder
    try {
        set lines [report [read [file join $kitFolder edges.txt]] \
            [read [file join $acrlFolder edges.txt]]]
    } trap {PATH INPUT} {message} {
        puts stderr "path_post: $message"
        return 1
    }
    puts [join $lines \n]
    # Compare the printed ratio, which is what the reader sees
    if {$limit ne "" && [ratio $lines] > $limit} {
        puts stderr "path_post: delay ratio [ratio $lines] is over $limit"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [path_post::main $::argv]
}
