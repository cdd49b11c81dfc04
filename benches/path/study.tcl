# Path study tables

# Reads the runs of the path study under build/path and writes the study's
# generated tables. A point is accepted when every ACRL node and x meets the
# levels at all 20 level points, and the worst MATCH edge, data or EN, is at
# most the kit comparator's at tt and at ss.
#
#   tclsh benches/path/study.tcl OUTPUT.md [BUILD_FOLDER]

set study_dir [file dirname [file normalize [info script]]]
source [file join $study_dir path.tcl]
source [file join $study_dir path_post.tcl]
source [file join $study_dir .. levels_post.tcl]

namespace eval study {
    # Limits of the specification rows
    variable lowLimit 10.0
    variable highLimit 90.0
    variable ratioLimit 1.0
    variable ratioCorners {tt ss}

    # Corners of the current tables and their level points
    variable currentPoints {
        tt tt_nominal
        ss ss_n40c_0v36
        sf_cold sf_n40c_0v36
        fs_hot fs_85c_0v44
        ff_hot ff_85c_0v44
    }
    variable currentStates {eq0 one_mismatch all_different idle_equal idle_different}
}

# Worst levels of one design over all level points
# Returns a dict: low {pct point where}, high {pct point where}, and the raised
# x share of every state at every point.
proc study::levels {folder} {
    set result [dict create]
    dict for {point settings} [path::points] {
        if {$point eq "tt_nominal"} continue
        set summary [levels::summarise [levels::read [file join $folder $point levels.txt]]]
        set low [dict get $summary low_pct]
        set high [dict get $summary high_pct]
        if {![dict exists $result low] || [dict get $low value] > [lindex [dict get $result low] 0]} {
            dict set result low [list [dict get $low value] $point [dict get $low at]]
        }
        if {![dict exists $result high] || [dict get $high value] < [lindex [dict get $result high] 0]} {
            dict set result high [list [dict get $high value] $point [dict get $high at]]
        }
    }
    return $result
}

# Acceptance of one design
# Returns {accepted reasons}.
proc study::accept {levels ratios} {
    variable lowLimit
    variable highLimit
    variable ratioLimit
    variable ratioCorners
    set reasons {}
    set low [lindex [dict get $levels low] 0]
    set high [lindex [dict get $levels high] 0]
    if {$low > $lowLimit} {
        lappend reasons [format {low level %.2f%% at %s} $low [lindex [dict get $levels low] 1]]
    }
    if {$high < $highLimit} {
        lappend reasons [format {high level %.2f%% at %s} $high [lindex [dict get $levels high] 1]]
    }
    foreach corner $ratioCorners {
        if {![dict exists $ratios $corner]} {
            lappend reasons "no delay run at $corner"
        } elseif {[dict get $ratios $corner] > $ratioLimit} {
            lappend reasons [format {ratio %.3f at %s} [dict get $ratios $corner] $corner]
        }
    }
    return [list [expr {[llength $reasons] == 0}] $reasons]
}

# Supply currents of one op run, in A
proc study::currents {file} {
    if {[catch {open $file r} channel]} {
        throw {PATH INPUT} "$file: cannot read"
    }
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "current"} continue
        if {[llength $fields] != 3 || ![path_post::number [lindex $fields 2] value]} {
            throw {PATH INPUT} "$file: garbled line '$line'"
        }
        # ngspice gives the source current, which is negative when drawn
        if {$value > 0} {
            throw {PATH INPUT} "$file: state [lindex $fields 1] feeds current into the supply"
        }
        dict set result [lindex $fields 1] [expr {-$value}]
    }
    if {[dict size $result] == 0} {
        throw {PATH INPUT} "$file: no current"
    }
    return $result
}

# Raised x of one state at one point, slice and reduction, as % of VDD
proc study::raised {file state} {
    set levels [levels::read $file]
    set vdd [dict get $levels vdd]
    set slice {}
    set reduction -
    foreach node [dict get $levels nodes] {
        if {[dict get $node state] ne $state || [dict get $node expected] ne "raised"} continue
        set share [format %.0f [expr {100.0 * [dict get $node volts] / $vdd}]]
        switch -glob -- [dict get $node node] {
            xs*.x {lappend slice $share}
            xr.x {set reduction $share}
        }
    }
    if {[llength $slice] == 0} {
        return [list - $reduction]
    }
    set low [tcl::mathfunc::min {*}$slice]
    set high [tcl::mathfunc::max {*}$slice]
    return [list [expr {$low == $high ? $low : "$low to $high"}] $reduction]
}

# Format a current in nA
proc study::nanoamps {amps} {
    set value [expr {$amps * 1e9}]
    if {abs($value) >= 100} {return [format %.0f $value]}
    if {abs($value) >= 1} {return [format %.2f $value]}
    return [format %.4f $value]
}

# Whole study
proc study::main {arguments} {
    variable currentPoints
    variable currentStates
    lassign $arguments output build
    if {$output eq ""} {
        puts stderr "usage: study.tcl OUTPUT.md ?BUILD_FOLDER?"
        return 2
    }
    if {$build eq ""} {set build build/path}

    # Collect every design
    set designs {}
    foreach name [dict keys $path::candidates] {
        foreach gating {gated ungated} {lappend designs $name/$gating}
    }
    set rows {}
    set kitRows {}
    foreach corner [dict keys $path::delayCorners] {
        set kit($corner) [path_post::read [file join $build delay kit $corner edges.txt]]
        set edges [path_post::worst $kit($corner)]
        lappend kitRows [format {| %s | %.1f | %s | %.1f | %s |} $corner \
            [expr {[lindex [dict get $edges data] 0] * 1e9}] [lindex [dict get $edges data] 1] \
            [expr {[lindex [dict get $edges enable] 0] * 1e9}] [lindex [dict get $edges enable] 1]]
        set kitWorst($corner) [lindex [dict get $edges worst] 0]
    }
    set best ""
    foreach design $designs {
        puts "study: reading $design"
        set ratios [dict create]
        set cells {}
        foreach corner [dict keys $path::delayCorners] {
            set run [path_post::read [file join $build delay $design $corner edges.txt]]
            set edges [path_post::worst $run]
            set ratio [expr {[lindex [dict get $edges worst] 0] / $kitWorst($corner)}]
            dict set ratios $corner $ratio
            lappend cells [format {%.3f (%s)} $ratio [lindex [dict get $edges worst] 1]]
        }
        set levels [levels [file join $build op $design]]
        lassign [accept $levels $ratios] accepted reasons
        lassign [path::design $design] netlist
        set devices [path::devices $netlist]
        lassign [dict get $levels low] low lowPoint lowAt
        lassign [dict get $levels high] high highPoint highAt
        lappend rows [format {| %s | %s | %.2f (%s, %s) | %.2f (%s, %s) | %d | %s |} $design \
            [join $cells { | }] $low $lowPoint [lindex $lowAt 2] $high $highPoint \
            [lindex $highAt 2] $devices \
            [expr {$accepted ? "yes" : "no: [join $reasons {, }]"}]]
        set worstRatio [expr {max([dict get $ratios tt], [dict get $ratios ss])}]
        if {$accepted && [string match */gated $design]
                && ($best eq "" || $worstRatio < [lindex $best 1])} {
            set best [list $design $worstRatio]
        }
        set designLevels($design) $levels
    }

    # Write the tables
    set day [clock format [clock seconds] -format %Y-%m-%d]
    set out [list "<!-- Generated by benches/path/study.tcl on $day from the runs of `make study` in $build; do not edit. -->" \
        "# Path study tables" "" \
        "## Kit comparator" "" \
        "Worst MATCH edge of `kit_eq32`, in ns, 50% of the input pin to 50% of MATCH." "" \
        "| Corner | Data edge | Event | EN edge | Event |" "|---|---|---|---|---|" \
        {*}$kitRows "" "## Candidates" "" \
        "Each ratio is the candidate's worst MATCH edge, data or EN, over the kit comparator's at the same corner, with the event that set it. Levels are the worst over the 20 level points, with the point and the node." "" \
        "| Design | Ratio tt | Ratio ss | Ratio tt 0.30 V | Worst low (% of VDD) | Worst high (% of VDD) | Devices | Accepted |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows ""]
    if {$best eq ""} {
        lappend out "No gated candidate is accepted." ""
    } else {
        lappend out "Accepted point: `[lindex $best 0]`, the accepted gated candidate with the lowest worst ratio at tt and ss." ""
    }

    # Raised x at tt
    lappend out "## Raised x at tt" "" \
        "`x` in % of VDD at tt, 0.40 V, 25 °C, in each state where its pre-drive is on: the slices (lowest to highest), then the reduction. A dash is an x at rest." "" \
        "| Design | [join [dict keys [path::states]] { | }] |" \
        "|---[string repeat {|---} [llength [dict keys [path::states]]]]|"
    foreach design $designs {
        set cells {}
        foreach state [dict keys [path::states]] {
            lassign [raised [file join $build op $design tt_nominal levels.txt] $state] slice reduction
            lappend cells "$slice, $reduction"
        }
        lappend out "| $design | [join $cells { | }] |"
    }

    # Currents at every corner
    foreach {corner point} $currentPoints {
        lappend out "" "## Supply current at $corner" "" \
            "From `.op`, in nA, at [dict get [path::points] $point vdd] V, [dict get [path::points] $point temp] °C." "" \
            "| Design | [join $currentStates { | }] |" \
            "|---[string repeat {|---} [llength $currentStates]]|"
        foreach design [concat kit $designs] {
            set currents [currents [file join $build op $design $point currents.txt]]
            set cells [lmap state $currentStates {nanoamps [dict get $currents $state]}]
            lappend out "| $design | [join $cells { | }] |"
        }
    }
    set channel [open $output w]
    puts $channel [join $out \n]
    close $channel
    puts "study: wrote $output"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit [study::main $::argv]} message]} {
        puts stderr "study: $message"
        exit 1
    }
}
