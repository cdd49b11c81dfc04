# XNOR2 delay against the kit cell

# Times the eight arcs of acrl_xnor2_1 and of sg13g2_xnor2_1 in one deck
# and prints both worst arcs and their ratio through the path study's
# post-processor.
#
#   tclsh benches/xnor2_delay.tcl CORNER NETLIST FOLDER ?KIT_NETLIST?
#
# NETLIST is the cell schematic or the netlist that signoff extract writes.
# KIT_NETLIST, the kit cell as signoff extract writes it, takes the place
# of the kit's schematic, so that both cells carry their wiring.
# A kit sg13g2_inv_1 drives each input from an ideal source, and each output
# carries one kit sg13g2_inv_1 input plus 5 fF. The run writes kit/edges.txt
# and acrl/edges.txt under FOLDER.

set here [file dirname [file normalize [info script]]]
source [file join $here path path.tcl]
source [file join $here path path_post.tcl]

namespace eval xnor2_delay {
    # Corners: process, supply, temperature, event period in s
    variable corners {
        tt {process tt vdd 0.40 temp 25 period 2e-6}
        ss {process ss vdd 0.36 temp -40 period 200e-6}
    }

    # Arcs in order: name, input, new value, output edge
    # Untimed steps carry the edge settle.
    variable steps {
        a_rise_b0 A 1 fall
        a_fall_b0 A 0 rise
        b_rise_a0 B 1 fall
        a_rise_b1 A 1 rise
        a_fall_b1 A 0 fall
        b_fall_a0 B 0 rise
        a_back_high A 1 settle
        b_rise_a1 B 1 rise
        b_fall_a1 B 0 fall
    }
}

# Deck of one corner
proc xnor2_delay::deck {corner kitCell} {
    variable corners
    variable steps
    dict with corners $corner {}
    set lines [path::header "xnor2 delay deck, $corner" $process $temp]
    lappend lines "VDD VDD 0 $vdd" "VAUX AUX 0 $vdd"

    # Lay out the input waves, each driven inverted
    set state {A 0 B 0}
    set waves [dict create A [list 0 $vdd] B [list 0 $vdd]]
    set ramp [expr {$period / 1000.0}]
    set time 0
    set control [list .control "set num_threads=1" run \
        "echo vdd $vdd > kit/edges.txt" "echo vdd $vdd > acrl/edges.txt"]
    set half [expr {$vdd / 2}]
    set index 0
    foreach {name input value edge} $steps {
        set time [expr {$time + $period}]
        set old [expr {[dict get $state $input] ? 0 : $vdd}]
        set new [expr {$value ? 0 : $vdd}]
        dict lappend waves $input $time $old [expr {$time + $ramp}] $new
        dict set state $input $value
        set start [format %.6g $time]
        set end [format %.6g [expr {$time + 0.999 * $period}]]
        set level [expr {[dict get $state A] == [dict get $state B]}]
        foreach design {kit acrl} {
            incr index
            lappend control "meas tran end$index find v(Y_$design) at=$end"
            if {$edge eq "settle"} {
                lappend control "echo settle $name $level \$&end$index >> $design/edges.txt"
                continue
            }
            lappend control "meas tran in$index when v($input)=$half td=$start cross=1" \
                "meas tran out$index when v(Y_$design)=$half td=$start $edge=1" \
                "let in$index = in$index - $start" "let out$index = out$index - $start" \
                "echo event $name $edge \$&in$index \$&out$index \$&end$index >> $design/edges.txt"
        }
    }
    foreach input {A B} {
        set points [lmap value [dict get $waves $input] {format %.6g $value}]
        lappend lines "V$input src$input 0 pwl([join $points])" \
            "XI$input $input src$input AUX 0 sg13g2_inv_1"
    }
    lappend lines "XKIT Y_kit A B VDD 0 $kitCell" "XACRL A B Y_acrl VDD 0 acrl_xnor2_1"
    foreach design {kit acrl} {
        lappend lines "XLOAD_$design load_$design Y_$design AUX 0 sg13g2_inv_1" \
            "C_$design Y_$design 0 5f"
    }
    lappend lines [path::options] \
        ".tran [format %.6g [expr {$period / 10}]] [format %.6g [expr {$time + $period}]]" \
        {*}$control .endc .end
    return [join $lines \n]\n
}

# Program entry
proc xnor2_delay::main {arguments} {
    variable corners
    lassign $arguments corner netlist folder kitNetlist
    if {[llength $arguments] ni {3 4} || ![dict exists $corners $corner]} {
        puts stderr "usage: xnor2_delay.tcl tt|ss NETLIST FOLDER ?KIT_NETLIST?"
        return 2
    }
    set text ""
    foreach path [list $netlist $kitNetlist] {
        if {$path eq ""} continue
        if {[catch {open $path r} channel]} {
            puts stderr "xnor2_delay: cannot read $path"
            return 1
        }
        append text [read $channel] \n
        close $channel
    }
    # Rename the extracted kit cell, which the kit library also defines
    set kitCell sg13g2_xnor2_1
    if {$kitNetlist ne ""} {
        set kitCell sg13g2_xnor2_1_extracted
        if {![regsub -line {^(\.subckt) sg13g2_xnor2_1 } $text "\\1 $kitCell " text]} {
            puts stderr "xnor2_delay: $kitNetlist holds no sg13g2_xnor2_1"
            return 1
        }
    }
    file mkdir [file join $folder kit] [file join $folder acrl]
    puts "xnor2_delay: $netlist at $corner against $kitCell"
    path::simulate $folder [deck $corner $kitCell] $text
    try {
        set lines [path_post::report [path_post::read [file join $folder kit edges.txt]] \
            [path_post::read [file join $folder acrl edges.txt]]]
    } trap {PATH INPUT} {message} {
        puts stderr "xnor2_delay: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {exit [xnor2_delay::main $::argv]} message]} {
        puts stderr $message
        exit 1
    }
}
