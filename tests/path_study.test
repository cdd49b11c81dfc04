# Path study acceptance tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 tests
source [file join $root benches path study.tcl]

# Levels as study::levels returns them
proc levels {low high} {
    return [dict create low [list $low sf_n40c_0v36 {acrl_eq32 one_mismatch z3}] \
        high [list $high fs_85c_0v44 {acrl_eq32 eq0 z0}]]
}

# Write a level point folder with one low and one high node
proc point {build design point low high} {
    set folder [file join $build op $design $point]
    file mkdir $folder
    set channel [open [file join $folder levels.txt] w]
    puts $channel "vdd 0.40"
    puts $channel "acrl_eq32 one_mismatch z3 0 [expr {0.004 * $low}]"
    puts $channel "acrl_eq32 eq0 z0 1 [expr {0.004 * $high}]"
    close $channel
}

puts "path_study.test: acceptance"

test path_study-1.1 {levels and ratios inside the limits are accepted} -body {
    study::accept [levels 9.99 90.01] {tt 0.99 ss 1.0}
} -result {1 {}}

test path_study-1.2 {a low level just past 10% is refused} -body {
    study::accept [levels 10.001 95] {tt 0.5 ss 0.5}
} -result {0 {{low level 10.00% at sf_n40c_0v36}}}

test path_study-1.3 {a high level just under 90% is refused} -body {
    study::accept [levels 5 89.999] {tt 0.5 ss 0.5}
} -result {0 {{high level 90.00% at fs_85c_0v44}}}

test path_study-1.4 {a ratio just past 1.0 at ss is refused} -body {
    study::accept [levels 5 95] {tt 0.5 ss 1.0001}
} -result {0 {{ratio 1.000 at ss}}}

test path_study-1.5 {a ratio just past 1.0 at tt is refused} -body {
    study::accept [levels 5 95] {tt 1.0001 ss 0.5}
} -result {0 {{ratio 1.000 at tt}}}

test path_study-1.6 {a missing corner is refused} -body {
    study::accept [levels 5 95] {tt 0.5}
} -result {0 {{no delay run at ss}}}

puts "path_study.test: worst levels over the points"

# Two orders of unequal levels: the worst point comes first, then last
foreach {case worstPoint} {first ff_85c_0v44 last tt_n40c_0v36} {
    test path_study-2.$case "worst low and high found when the worst point comes $case" -body {
        set build [file join [temporaryDirectory] study_$case]
        dict for {name settings} [path::points] {
            point $build design $name 2 98
        }
        point $build design $worstPoint 7 93
        set result [study::levels [file join $build op design]]
        file delete -force $build
        list [lrange [dict get $result low] 0 1] [lrange [dict get $result high] 0 1]
    } -result [list [list 7.0 $worstPoint] [list 93.0 $worstPoint]]
}

test path_study-2.3 {a missing level point fails} -body {
    set build [file join [temporaryDirectory] study_missing]
    point $build design tt_n40c_0v36 2 98
    set code [catch {study::levels [file join $build op design]} message]
    file delete -force $build
    list $code [string match {*cannot read*} $message]
} -result {1 1}

puts "path_study.test: currents"

test path_study-3.1 {a drawn current reads positive} -body {
    set file [file join [temporaryDirectory] currents.txt]
    set channel [open $file w]
    puts $channel "vdd 0.40\ncurrent eq0 -2.5E-09\ncurrent idle_equal -1.0E-12"
    close $channel
    set currents [study::currents $file]
    file delete $file
    list [study::nanoamps [dict get $currents eq0]] [study::nanoamps [dict get $currents idle_equal]]
} -result {2.50 0.0010}

test path_study-3.3 {a current fed into the supply fails} -body {
    set file [file join [temporaryDirectory] currents.txt]
    set channel [open $file w]
    puts $channel "vdd 0.40\ncurrent eq0 -2.5E-09\ncurrent idle_equal 1.0E-12"
    close $channel
    set code [catch {study::currents $file} message]
    file delete $file
    list $code [string match {*idle_equal feeds current into the supply} $message]
} -result {1 1}

test path_study-3.4 {a file without currents fails} -body {
    set file [file join [temporaryDirectory] currents.txt]
    set channel [open $file w]
    puts $channel "vdd 0.40"
    close $channel
    set code [catch {study::currents $file} message]
    file delete $file
    list $code [string match {*no current} $message]
} -result {1 1}

test path_study-3.2 {a garbled current fails} -body {
    set file [file join [temporaryDirectory] currents.txt]
    set channel [open $file w]
    puts $channel "vdd 0.40\ncurrent eq0 2.5E-O9"
    close $channel
    set code [catch {study::currents $file} message]
    file delete $file
    list $code [string match {*garbled line*} $message]
} -result {1 1}

cleanupTests
