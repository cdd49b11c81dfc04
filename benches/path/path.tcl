# Path study bench

# Writes and runs the ngspice decks of the path study: the whole 32-bit
# comparator MATCH = EN & (A == B) in the kit design and in an ACRL candidate.
#
#   tclsh benches/path/path.tcl delay DESIGN CORNER FOLDER
#   tclsh benches/path/path.tcl op DESIGN POINT FOLDER
#
# DESIGN is kit or kit/extracted, CANDIDATE/gated or CANDIDATE/ungated, or
# cells/schematic or cells/extracted, the comparator of the library's
# cells. The extracted designs take the netlists of signoff extract from
# build/extracted. A delay run times
# every MATCH edge of the event list and writes edges.txt. An op run solves the
# comparator in every state class and writes levels.txt and currents.txt.
# Each run has its own folder and one ngspice thread.

set path_dir [file dirname [file normalize [info script]]]
source [file join $path_dir candidates.tcl]
source [file join $path_dir acrl_netlist.tcl]
source [file join $path_dir .. ngspice.tcl]

namespace eval path {
    variable root [file normalize [file join $path_dir .. ..]]

    # Delay corners: process, supply, temperature, event period in s
    # The period holds the slowest MATCH edge of either design several times
    # over; path_post.tcl fails any event whose MATCH has not settled.
    variable delayCorners {
        tt      {process tt vdd 0.40 temp 25 period 1e-6}
        ss      {process ss vdd 0.36 temp -40 period 200e-6}
        tt_0v30 {process tt vdd 0.30 temp 25 period 20e-6}
    }

    # Bits timed in every sense
    # Every bit of slice 0, one bit of each other slice, and bits 7 and 25,
    # which with 1, 2 and 0 set the kit design's five worst bits in a run
    # over all 32 bits at tt and at ss. PATH_BITS replaces the list for such
    # a run.
    variable bits {0 1 2 3 5 7 10 15 16 21 25 26 31}
    if {[info exists ::env(PATH_BITS)]} {
        set bits $::env(PATH_BITS)
    }
}

# Design netlist text and its top subcircuit
proc path::design {design} {
    variable root
    if {$design in {kit kit/extracted}} {
        set channel [open [file join $root benches path kit_eq32.spice]]
        set text [read $channel]
        close $channel
        if {$design eq "kit/extracted"} {
            set text [kitExtracted $text]
        }
        return [list $text kit_eq32]
    }
    if {[regexp {^cells/(schematic|extracted)$} $design -> view]} {
        return [list [cellsComparator [cellNetlists $view]] acrl_eq32]
    }
    if {[regexp {^margin/([a-z0-9_]+)$} $design -> name]} {
        return [list [cellsComparator [cellNetlists margin/$name]] acrl_eq32]
    }
    if {![regexp {^([a-z0-9_]+)/(gated|ungated)$} $design -> name gating]} {
        error "path: design '$design' is not kit, kit/extracted, cells/schematic,\
            cells/extracted, margin/NAME, CANDIDATE/gated or CANDIDATE/ungated"
    }
    return [list [comparator [candidate $name] [expr {$gating eq "gated"}]] acrl_eq32]
}

# Netlists of the library's cells
# The schematics, the netlists with parasitics that signoff extract writes
# into build/extracted, or a mismatch study candidate's cells, which
# benches/margin/study.tcl writes into build/margin/NAME/cells.
proc path::cellNetlists {view} {
    variable root
    set text ""
    foreach cell {acrl_eq4_1 acrl_nor8_1} {
        switch -glob -- $view {
            schematic {set file [file join $root cells $cell $cell.spice]}
            extracted {set file [file join $root build extracted $cell.spice]}
            margin/* {set file [file join $root build $view cells $cell.spice]}
        }
        if {[catch {open $file} channel]} {
            error "path: cannot read the $view netlist of $cell ($file)"
        }
        append text [read $channel] \n
        close $channel
    }
    return $text
}

# Kit cells of the kit comparator
proc path::kitCells {text} {
    return [lsort -unique [regexp -all -inline {\msg13g2_[a-z0-9_]+} $text]]
}

# Kit comparator on extracted kit cells
# The netlist of each kit cell that signoff extract writes is defined
# inside kit_eq32, so that it stands for the kit's own netlist there alone.
# The drivers and the load flip-flop keep the kit's netlists.
proc path::kitExtracted {text} {
    variable root
    set cells {}
    foreach cell [kitCells $text] {
        set file [file join $root build extracted $cell.spice]
        if {[catch {open $file} channel]} {
            error "path: cannot read the extracted netlist of $cell ($file)"
        }
        append cells [read $channel] \n
        close $channel
    }
    if {![regexp -line -indices {^\.subckt kit_eq32 .*$} $text where]} {
        error "path: the kit netlist has no kit_eq32"
    }
    set end [lindex $where 1]
    return [string range $text 0 $end]\n$cells[string range $text [expr {$end + 1}] end]
}

# Whether a design has an EN input
# The plain cells have none: their comparator is eight acrl_eq4_1 and one
# acrl_nor8_1, and EN waits for the gated cells.
proc path::enabled {design} {
    return [expr {![string match cells/* $design] && ![string match margin/* $design]}]
}

# Event period of a design, as a multiple of the corner's
proc path::periodScale {design} {
    if {[string match kit* $design] || [string match cells/* $design]
            || [string match margin/* $design]} {
        return 1
    }
    set sizes [candidate [lindex [split $design /] 0]]
    return [expr {[dict exists $sizes period_scale] ? [dict get $sizes period_scale] : 1}]
}

# Operand and enable names in port order
proc path::inputs {} {
    set names {}
    foreach operand {A B} {
        for {set bit 0} {$bit < 32} {incr bit} {lappend names $operand$bit}
    }
    lappend names EN
    return $names
}

# Event list
# Each event is a dict: name, changes (input value ...), pin, edge (rise,
# fall, settle or hold). A settle event moves many inputs at once and is
# only checked for its final level. A hold event checks that MATCH stays low.
# Without enable, EN stays high and its events are left out.
proc path::events {{enable 1}} {
    variable bits
    set events {}
    foreach base {0 1} {
        set other [expr {1 - $base}]
        # move every operand to the base value
        set changes {}
        foreach name [inputs] {
            if {$name ne "EN"} {lappend changes $name $base}
        }
        lappend events [dict create name all$base changes $changes pin "" edge settle \
            level 1]
        # single-bit mismatch in each sense, and back
        foreach bit $bits {
            foreach operand {A B} {
                lappend events [dict create name $operand${bit}_from$base \
                    changes [list $operand$bit $other] pin $operand$bit edge fall] \
                    [dict create name $operand${bit}_back$base \
                    changes [list $operand$bit $base] pin $operand$bit edge rise]
            }
        }
        if {!$enable} {
            continue
        }
        # EN off and on with equal operands
        lappend events [dict create name en_off$base changes {EN 0} pin EN edge fall] \
            [dict create name en_on$base changes {EN 1} pin EN edge rise]
        # EN on with a mismatch must keep MATCH low
        lappend events [dict create name en_off_mismatch$base changes [list EN 0 A0 $other] \
            pin "" edge settle level 0] \
            [dict create name en_on_mismatch$base changes {EN 1} pin EN edge hold] \
            [dict create name mismatch_cleared$base changes [list A0 $base] pin A0 edge rise]
    }
    return $events
}

# Transient options
# Gear integration with trtol 1 and reltol 1e-4 matched a run with a 400th
# of the period as its largest step within 1% at ss, where the defaults
# drift by 6%. Trapezoidal integration at the same tolerances, with a
# quarter period as the largest step, gave the kit comparator's worst delay
# within 0.06% of gear's at tt and ss, in four fifths of the time at tt,
# and KLU gives the same delays 5% sooner.
# Subthreshold currents are picoamps, so abstol is 1e-14 A; at the default
# 1e-12 A the slow corner stopped on "timestep too small".
proc path::options {} {
    return ".options trtol=1 reltol=1e-4 abstol=1e-14 method=trap klu"
}

# Kit models and cells, with the run's corner
proc path::header {title process temp} {
    return [list "* $title" ".lib cornerMOSlv.lib mos_$process" \
        ".include sg13g2_stdcell.spice" ".include design.spice" ".temp $temp"]
}

# Delay deck
# A kit sg13g2_inv_1 drives every input from an ideal source, and MATCH carries
# one sg13g2_dfrbpq_1 D input plus 10 fF. Drivers and the load flip-flop
# run from AUX, which is not measured.
proc path::delayDeck {top corner {scale 1} {enable 1}} {
    variable delayCorners
    dict with delayCorners $corner {}
    set period [expr {$period * $scale}]
    set lines [header "path study delay deck, $corner" $process $temp]
    lappend lines "VDD VDD 0 $vdd" "VAUX AUX 0 $vdd"

    # Lay out the event times
    set events [events $enable]
    set ramp [expr {$period / 1000.0}]
    set state [dict create]
    foreach name [inputs] {dict set state $name [expr {$name eq "EN"}]}
    set waves [dict create]
    dict for {name value} $state {
        dict set waves $name [list 0 [expr {$value ? 0 : $vdd}]]
    }
    set time 0
    set timed {}
    foreach event $events {
        set time [expr {$time + $period}]
        dict for {name value} [dict get $event changes] {
            # drive the inverse, as the kit inverter turns it round
            set old [expr {[dict get $state $name] ? 0 : $vdd}]
            set new [expr {$value ? 0 : $vdd}]
            dict lappend waves $name $time $old [expr {$time + $ramp}] $new
            dict set state $name $value
        }
        lappend timed [dict merge $event [dict create time $time]]
    }
    set stop [expr {$time + $period}]

    # Drive every input through a kit inverter
    foreach name [inputs] {
        set points [lmap value [dict get $waves $name] {format %.6g $value}]
        lappend lines "V$name src$name 0 pwl([join $points])" \
            "XI$name $name src$name AUX 0 sg13g2_inv_1"
    }
    lappend lines "XDUT [join [inputs]] MATCH VDD 0 $top" \
        "XLOAD Q 0 MATCH AUX AUX 0 sg13g2_dfrbpq_1" "CWIRE MATCH 0 10f" \
        [options] \
        ".tran [format %.6g [expr {$period / 10}]] [format %.6g $stop] 0\
            [format %.6g [expr {$period / 4}]]"

    # Measure every event
    # Crossings print from the event's start, since ngspice echoes six
    # digits and absolute times at ss reach tens of ms.
    set half [expr {$vdd / 2}]
    lappend lines .control "set num_threads=1" run "echo vdd $vdd > edges.txt"
    set index 0
    foreach event $timed {
        incr index
        dict with event {}
        set end [format %.6g [expr {$time + 0.999 * $period}]]
        set start [format %.6g $time]
        lappend lines "meas tran end$index find v(MATCH) at=$end"
        switch -- $edge {
            rise - fall {
                lappend lines "meas tran in$index when v($pin)=$half td=$start cross=1" \
                    "meas tran match$index when v(MATCH)=$half td=$start $edge=1" \
                    "let in$index = in$index - $start" "let match$index = match$index - $start" \
                    "echo event $name $edge \$&in$index \$&match$index \$&end$index >> edges.txt"
            }
            hold {
                lappend lines "meas tran peak$index max v(MATCH) from=$start to=$end" \
                    "echo hold $name \$&peak$index \$&end$index >> edges.txt"
            }
            settle {
                lappend lines "echo settle $name $level \$&end$index >> edges.txt"
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Operating points
# The 20 points of the levels rows and the nominal tt point.
proc path::points {} {
    set points [dict create tt_nominal {process tt vdd 0.40 temp 25}]
    foreach process {tt ss sf fs ff} {
        foreach vdd {0.36 0.44} {
            foreach temp {-40 85} {
                set name ${process}_[string map {- n} $temp]c_[string map {. v} $vdd]
                dict set points $name [list process $process vdd $vdd temp $temp]
            }
        }
    }
    return $points
}

# State classes of the op deck
# Each state is a dict: A and B, lists of 32 bits from bit 0 up, and EN.
# Together they put every slice in each of its 16 equal states and in a
# single mismatch at each position, in each sense, with the other pairs
# held at 0 and at 1; the reduction sees no, one and all inputs high; and
# EN low meets equal and all-different operands.
proc path::states {} {
    set zeros [lrepeat 32 0]
    set ones [lrepeat 32 1]
    set states [dict create eq0 [list A $zeros B $zeros EN 1] \
        eq1 [list A $ones B $ones EN 1]]
    # every equal pattern of a slice
    foreach {name first} {eqmix_a 0 eqmix_b 8} {
        set bits {}
        for {set slice 0} {$slice < 8} {incr slice} {
            set pattern [expr {$first + $slice}]
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend bits [expr {($pattern >> $bit) & 1}]
            }
        }
        dict set states $name [list A $bits B $bits EN 1]
    }
    # single mismatches over held pairs
    foreach held {0 1} {
        set a {}
        set b {}
        for {set slice 0} {$slice < 8} {incr slice} {
            set position [expr {$slice % 4}]
            set sense [expr {$slice / 4}]
            for {set bit 0} {$bit < 4} {incr bit} {
                set flip [expr {$bit == $position}]
                lappend a [expr {$flip && $sense == 0 ? 1 - $held : $held}]
                lappend b [expr {$flip && $sense == 1 ? 1 - $held : $held}]
            }
        }
        dict set states mismatch_held$held [list A $a B $b EN 1]
    }
    dict set states one_mismatch [list A [lreplace $zeros 13 13 1] B $zeros EN 1]
    dict set states all_different [list A $ones B $zeros EN 1]
    dict set states idle_equal [list A $zeros B $zeros EN 0]
    dict set states idle_different [list A $ones B $zeros EN 0]
    return $states
}

# Expected ACRL nodes of one state
# Returns node expected pairs, with raised for an x whose pre-drive is on.
proc path::expected {state gated} {
    dict with state {}
    set nodes {}
    set any 0
    set off [expr {$gated && !$EN}]
    for {set slice 0} {$slice < 8} {incr slice} {
        set mismatch 0
        for {set bit [expr {4 * $slice}]} {$bit < 4 * $slice + 4} {incr bit} {
            if {[lindex $A $bit] != [lindex $B $bit]} {set mismatch 1}
        }
        if {$off} {
            lappend nodes z$slice 0 xs$slice.x 0
        } else {
            lappend nodes z$slice [expr {!$mismatch}] xs$slice.x \
                [expr {$mismatch ? "raised" : 0}]
        }
        set any [expr {$any || $mismatch}]
    }
    if {$off} {
        lappend nodes match 0 xr.x 0
    } else {
        set pulled [expr {$any || !$EN}]
        lappend nodes match [expr {!$pulled}] xr.x [expr {$pulled ? "raised" : 0}]
    }
    return $nodes
}

# Op deck
# One comparator for each state class, each on its own supply, with ideal
# rails on its inputs. Writes levels.txt in the format of the levels bench
# and currents.txt, the supply current of each state.
proc path::opDeck {top design point} {
    set points [points]
    if {![dict exists $points $point]} {
        error "path: no operating point $point"
    }
    dict with points $point {}
    set gated [string match */gated $design]
    set lines [header "path study op deck, $point" $process $temp]
    lappend lines "VHI HI 0 $vdd"
    set control [list .control "set num_threads=1" op "echo vdd $vdd > levels.txt" \
        "echo vdd $vdd > currents.txt"]
    dict for {name state} [states] {
        # tie each input to its rail
        set pins {}
        foreach operand {A B} {
            foreach value [dict get $state $operand] {
                lappend pins [expr {$value ? "HI" : 0}]
            }
        }
        lappend pins [expr {[dict get $state EN] ? "HI" : 0}]
        lappend lines "V$name vdd_$name 0 $vdd" \
            "X$name [join $pins] match_$name vdd_$name 0 $top"
        lappend control "echo current $name \$&i(V$name) >> currents.txt"
        if {[string match kit* $design]} {
            set nodes [list match [expr {[dict get $state EN] && [dict get $state A] eq [dict get $state B]}]]
        } else {
            set nodes [expected $state $gated]
        }
        foreach {node value} $nodes {
            set probe [expr {$node eq "match" ? "match_$name" : "x$name.$node"}]
            lappend control "echo $top $name $node $value \$&v($probe) >> levels.txt"
        }
    }
    lappend lines {*}$control .endc .end
    return [join $lines \n]\n
}

# Run ngspice on a deck and its design netlist
proc path::simulate {folder deck netlist} {
    ngspice::run $folder [dict create deck.sp $deck design.spice $netlist]
}

# Program entry
proc path::main {arguments} {
    lassign $arguments command design corner folder
    if {[llength $arguments] != 4 || $command ni {delay op}} {
        puts stderr "usage: path.tcl delay|op DESIGN CORNER FOLDER"
        return 2
    }
    lassign [design $design] netlist top
    set started [clock milliseconds]
    puts "path: $command $design at $corner in $folder"
    if {$command eq "delay"} {
        simulate $folder [delayDeck $top $corner [periodScale $design] [enabled $design]] $netlist
    } else {
        simulate $folder [opDeck $top $design $corner] $netlist
    }
    puts "path: $command $design at $corner took\
        [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit [path::main $::argv]} message]} {
        puts stderr $message
        exit 1
    }
}
