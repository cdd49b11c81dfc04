# Path study post-processor tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches path path_post.tcl]
set cases [file join $root tests cases path]

# Name a case file
proc case {name} {
    return [file join $::cases $name.txt]
}

# Read a case and return the message of its input error, or ok
proc refusal {name} {
    try {
        path_post::read [case $name]
    } trap {PATH INPUT} {message} {
        return [string map [list $::cases/ {}] $message]
    }
    return ok
}

# Figures of a report as a dict
proc figures {kit acrl} {
    set result {}
    foreach line [path_post::report [path_post::read [case $kit]] [path_post::read [case $acrl]]] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

puts "path_post.test: worst edges and ratio"

test path_post-1.1 {worst edges of both designs and their ratio} -body {
    set figures [figures kit_good acrl_good]
    list [dict get $figures kit_worst_ns] [dict get $figures acrl_worst_ns] \
        [dict get $figures kit_enable_ns] [dict get $figures acrl_fall_ns] \
        [dict get $figures delay_ratio] [dict get $figures acrl_hold_peak_pct]
} -result {200.000 180.000 150.000 50.000 0.9000 5.000}

test path_post-1.2 {ratio just past 1.0 is printed past 1.0} -body {
    dict get [figures acrl_at_limit acrl_past_limit] delay_ratio
} -result 1.0010

test path_post-1.3 {equal worst edges give 1.0} -body {
    dict get [figures acrl_at_limit acrl_at_limit] delay_ratio
} -result 1.0000

test path_post-1.6 {an ACRL run without EN is set against the kit's data edges} -body {
    set figures [figures kit_good acrl_no_enable]
    list [dict get $figures kit_worst_ns] [dict get $figures kit_data_ns] \
        [dict get $figures delay_ratio] [dict exists $figures acrl_hold_peak_pct]
} -result {200.000 200.000 0.8000 0}

test path_post-1.7 {the kit's slower EN edge is left out of a data ratio} -body {
    list [dict get [figures kit_enable_worst acrl_no_enable] delay_ratio] \
        [dict get [figures kit_enable_worst acrl_good] delay_ratio]
} -result {0.8000 0.6000}

test path_post-1.4 {worst rise and fall found when the worst comes first} -body {
    set edges [path_post::worst [path_post::read [case worst_first]]]
    lmap key {rise fall} {
        lassign [dict get $edges $key] delay name
        format {%.1f %s} [expr {$delay * 1e9}] $name
    }
} -result {{300.0 A0_back0} {200.0 A0_from0}}

test path_post-1.5 {worst rise and fall found when the worst comes last} -body {
    set edges [path_post::worst [path_post::read [case worst_last]]]
    list [lindex [dict get $edges rise] 1] [lindex [dict get $edges fall] 1]
} -result {A0_back0 A0_from0}

test path_post-1.6 {kit worse than ACRL, and ACRL worse than kit, both orders} -body {
    list [dict get [figures worst_first worst_last] delay_ratio] \
        [dict get [figures worst_last worst_first] delay_ratio] \
        [dict get [figures kit_good acrl_past_limit] delay_ratio] \
        [dict get [figures acrl_past_limit kit_good] delay_ratio]
} -result {1.0000 1.0000 1.0010 0.9990}

test path_post-1.7 {MATCH at exactly 90% of VDD counts as settled} -body {
    refusal settled_at_limit
} -result ok

puts "path_post.test: broken inputs"

test path_post-2.1 {a missing measurement fails} -body {
    refusal missing_measure
} -result {missing_measure.txt:2: event line needs 6 fields, found 5}

test path_post-2.2 {a garbled number fails} -body {
    refusal garbled_number
} -result {garbled_number.txt:2: '1.1e-O6' is not a number}

test path_post-2.3 {nan fails} -body {
    refusal nan_number
} -result {nan_number.txt:2: 'nan' is not a number}

test path_post-2.4 {no vdd line fails} -body {
    refusal no_vdd
} -result {no_vdd.txt:1: event line before the vdd line}

test path_post-2.5 {MATCH short of its rail fails} -body {
    refusal not_settled
} -result {not_settled.txt:2: MATCH after A0_back0 settled at 89.8% of VDD}

test path_post-2.6 {a settle event left high fails} -body {
    refusal settle_high_low
} -result {settle_high_low.txt:2: MATCH after en_off_mismatch0 settled at 10.2% of VDD}

test path_post-2.7 {MATCH before its input fails} -body {
    refusal negative_delay
} -result {negative_delay.txt:2: event A0_from0 has MATCH before its input}

test path_post-2.8 {an unknown edge fails} -body {
    refusal wrong_edge
} -result {wrong_edge.txt:2: edge must be rise or fall, found up}

test path_post-2.9 {an unknown line kind fails} -body {
    refusal unknown_kind
} -result {unknown_kind.txt:2: unknown line kind 'delay'}

test path_post-2.10 {a run without events fails} -body {
    refusal no_event
} -result {no_event.txt: no event}

test path_post-2.11 {a missing file fails} -body {
    refusal absent
} -result {absent.txt: cannot read}

test path_post-2.12 {runs at different supplies fail} -body {
    catch {figures kit_other_vdd acrl_good} message
    set message
} -result {ratio: the runs have different supplies}

test path_post-2.13 {the program exits 1 on a broken run} -body {
    set folder [file join [temporaryDirectory] path_post_broken]
    file mkdir $folder
    file copy -force [case garbled_number] [file join $folder edges.txt]
    set code [catch {exec [info nameofexecutable] [file join $root benches path path_post.tcl] \
        $folder $folder 2>@1} message]
    file delete -force $folder
    list $code [string match {*is not a number*} $message]
} -result {1 1}

# Run the program on two case files
proc program {args} {
    set folders {}
    foreach {name} [lrange $args end-1 end] {
        set folder [file join [temporaryDirectory] path_post_$name]
        file mkdir $folder
        file copy -force [case $name] [file join $folder edges.txt]
        lappend folders $folder
    }
    set code [catch {exec [info nameofexecutable] [file join $::root benches path path_post.tcl] \
        {*}[lrange $args 0 end-2] {*}$folders 2>@1} message]
    foreach folder $folders {file delete -force $folder}
    # drop the note that exec adds for a non-zero exit
    set lines [split [string map {"child process exited abnormally" ""} $message] \n]
    return [list $code [lindex [lsearch -all -inline -not $lines {}] end]]
}

puts "path_post.test: the ratio limit"

test path_post-3.1 {a ratio just past the limit exits 1} -body {
    program -max 1.0 acrl_at_limit acrl_past_limit
} -result {1 {path_post: delay ratio 1.0010 is over 1.0}}

test path_post-3.2 {a ratio on the limit passes} -body {
    program -max 1.0 acrl_at_limit acrl_at_limit
} -result {0 {delay_ratio = 1.0000}}

test path_post-3.3 {a ratio under the limit passes} -body {
    program -max 1.0 acrl_past_limit acrl_at_limit
} -result {0 {delay_ratio = 0.9990}}

test path_post-3.4 {a garbled limit is refused} -body {
    program -max one acrl_at_limit acrl_good
} -result {1 {path_post: -max needs a positive number}}

cleanupTests
