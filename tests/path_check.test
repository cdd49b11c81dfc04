# Path study figures against second simulations

# The path bench times MATCH edges with ngspice measures, Gear integration and
# tight tolerances, and takes supply currents of the whole comparator from
# .op. Here the accepted design at tt is simulated again in two other ways.
# A plain deck moves only A2, runs with trapezoidal integration and a 400th
# of the event period as its largest step, writes the waveforms, and the
# crossings are interpolated here. The current of the one-mismatch state is
# rebuilt from separate runs of one slice in a mismatch, seven equal
# slices, the reduction with one input high and the pull-up control.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 tests
source [file join $root benches path path.tcl]
source [file join $root benches path path_post.tcl]
set folder [file join $root build tests path_check]
set design $path::accepted/gated
file delete -force $folder

# First 50% crossing of a column after a time, by linear interpolation
proc crossing {times values after level rising} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $after} continue
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {($rising && $v0 < $level && $v1 >= $level) || (!$rising && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no crossing of $level after $after"
}

puts "path_check.test: delay of $design at tt, bench and second simulation"

test path_check-1.1 {MATCH delays of A2 agree with a plain transient within 3%} -body {
    # Run the bench on bit 2 only
    set ::env(PATH_BITS) 2
    exec tclsh [file join $root benches path path.tcl] delay $design tt [file join $folder bench]
    unset ::env(PATH_BITS)
    set bench {}
    foreach event [dict get [path_post::read [file join $folder bench edges.txt]] events] {
        lassign $event name edge delay
        dict set bench $name $delay
    }

    # Move A2 alone in a plain deck
    lassign [path::design $design] netlist top
    set vdd 0.40
    set period 1e-6
    set lines [path::header "A2 second simulation" tt 25]
    lappend lines "VDD VDD 0 $vdd" "VAUX AUX 0 $vdd"
    foreach name [path::inputs] {
        set source [expr {$name eq "EN" ? 0 : $vdd}]
        if {$name eq "A2"} {
            set source "pwl(0 $vdd 1e-6 $vdd 1.001e-6 0 2e-6 0 2.001e-6 $vdd)"
        }
        lappend lines "V$name src$name 0 $source" "XI$name $name src$name AUX 0 sg13g2_inv_1"
    }
    lappend lines "XDUT [join [path::inputs]] MATCH VDD 0 $top" \
        "XLOAD Q 0 MATCH AUX AUX 0 sg13g2_dfrbpq_1" "CWIRE MATCH 0 10f" \
        ".tran [expr {$period / 400}] 3e-6" .control "set num_threads=1" run \
        "wrdata waves.txt v(A2) v(MATCH)" .endc .end
    path::simulate [file join $folder plain] [join $lines \n]\n $netlist

    # Read the waveforms and interpolate
    set channel [open [file join $folder plain waves.txt]]
    set times {}
    set pin {}
    set output {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] < 4} continue
        lappend times [lindex $line 0]
        lappend pin [lindex $line 1]
        lappend output [lindex $line 3]
    }
    close $channel
    set half [expr {$vdd / 2}]
    set fall [expr {[crossing $times $output 1e-6 $half 0] - [crossing $times $pin 1e-6 $half 1]}]
    set rise [expr {[crossing $times $output 2e-6 $half 1] - [crossing $times $pin 2e-6 $half 0]}]
    puts [format "path_check.test: A2 fall %.2f ns against %.2f ns, rise %.2f ns against %.2f ns" \
        [expr {[dict get $bench A2_from0] * 1e9}] [expr {$fall * 1e9}] \
        [expr {[dict get $bench A2_back0] * 1e9}] [expr {$rise * 1e9}]]
    list [expr {abs([dict get $bench A2_from0] / $fall - 1) < 0.03}] \
        [expr {abs([dict get $bench A2_back0] / $rise - 1) < 0.03}]
} -result {1 1}

puts "path_check.test: one-mismatch current of $design at tt, whole and in parts"

test path_check-2.1 {the whole comparator draws what its parts draw, within 2%} -body {
    exec tclsh [file join $root benches path path.tcl] op $design tt_nominal [file join $folder whole]
    set channel [open [file join $folder whole currents.txt]]
    regexp -line {^current one_mismatch (\S+)$} [read $channel] -> whole
    close $channel

    # Run each part on its own supply
    # one_mismatch has A13 high: slice 3, bit 1, differs.
    lassign [path::design $design] netlist top
    set sizes [path::candidate $path::accepted]
    set lines [path::header "one-mismatch parts" tt 25]
    lappend lines "VHI HI 0 0.40" "VS_MISMATCH vdd_mismatch 0 0.40" "VS_EQUAL vdd_equal 0 0.40" \
        "VS_NOR vdd_nor 0 0.40" "VS_CONTROL vdd_control 0 0.40" \
        "XMISMATCH 0 HI 0 0 0 0 0 0 neq_mismatch z_mismatch 0 vdd_mismatch 0 acrl_study_slice"
    for {set slice 0} {$slice < 7} {incr slice} {
        lappend lines "XEQUAL$slice 0 0 0 0 0 0 0 0 neq_equal$slice z_equal$slice 0 vdd_equal 0 acrl_study_slice"
    }
    set inputs {0 0 0 HI 0 0 0 0}
    if {[dict get $sizes feed] eq "z"} {
        lappend inputs HI HI HI 0 HI HI HI HI
    }
    lappend lines "XNOR [join $inputs] 0 match_nor vdd_nor 0 acrl_study_nor" \
        "XCONTROL HI pc pc_n vdd_control 0 acrl_study_pctl" \
        .control "set num_threads=1" op \
        "echo current \$&i(VS_MISMATCH) \$&i(VS_EQUAL) \$&i(VS_NOR) \$&i(VS_CONTROL) > parts.txt" \
        .endc .end
    path::simulate [file join $folder parts] [join $lines \n]\n $netlist
    set channel [open [file join $folder parts parts.txt]]
    set parts [lrange [read $channel] 1 end]
    close $channel
    set sum [tcl::mathop::+ {*}$parts]
    puts [format "path_check.test: whole %.4g A, parts %.4g A" [expr {-$whole}] [expr {-$sum}]]
    expr {$whole < 0 && abs($whole / $sum - 1) < 0.02}
} -result 1

cleanupTests
