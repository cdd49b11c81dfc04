# Study netlist of the ACRL comparator

# Writes the planned cells of a path study candidate as SPICE subcircuits:
# the 4-bit slice with ACRL node Z and its output inverter, the 8-input
# reduction, the pull-up control, and a top acrl_eq32 with the ports of
# kit_eq32. Sizes come from benches/path/candidates.tcl. Gated cells put
# PMOS headers on PC_N in series with every pull-up and pre-drive and clamp
# the ACRL node low; the ungated reduction takes EN as a ninth input.

namespace eval path {}

# One device line
proc path::device {name drain gate source kind width {length 0.13}} {
    set bulk [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    return [format {X%s %s %s %s %s sg13_lv_%s w=%.2fu l=%.2fu} \
        $name $drain $gate $source $bulk $kind $width $length]
}

# Static inverter
proc path::inverter {name input output sizes} {
    return [list [device ${name}n $output $input VSS nmos [dict get $sizes n]] \
        [device ${name}p $output $input VDD pmos [dict get $sizes p]]]
}

# Load stack, pull-up, headers and clamp of one ACRL node
proc path::ratioed {node cell gated} {
    set lines {}
    # supply the pull-up and the pre-drive
    if {$gated} {
        lappend lines [device HU vpu PC_N VDD pmos [dict get $cell header_pullup]] \
            [device HR vpre PC_N VDD pmos [dict get $cell header_predrive]] \
            [device C $node PC_N VSS nmos [dict get $cell clamp]]
        set pullupSupply vpu
    } else {
        set pullupSupply VDD
    }
    lassign [dict get $cell pullup] width length
    lappend lines [device U $node x $pullupSupply pmos $width $length]
    # stack the load from x down to VSS
    lassign [dict get $cell load] count width
    set top x
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {$index == $count ? "VSS" : "l$index"}]
        lappend lines [device L$index $top VDD $bottom nmos $width]
        set top $bottom
    }
    return $lines
}

# Pre-drive supply node
proc path::predriveSupply {gated} {
    return [expr {$gated ? "vpre" : "VDD"}]
}

# Four-bit equality slice
proc path::slice {sizes gated} {
    set cell [dict get $sizes slice]
    set style [dict get $cell style]
    set width [dict get $cell predrive]
    set supply [predriveSupply $gated]
    set ports "A0 A1 A2 A3 B0 B1 B2 B3 NEQ Z[expr {$gated ? { PC_N} : {}}] VDD VSS"
    set lines [list ".subckt acrl_study_slice $ports"]
    for {set bit 0} {$bit < 4} {incr bit} {
        set a A$bit
        set b B$bit
        # invert the inputs locally
        lappend lines {*}[inverter IA$bit $a ${a}_N [dict get $sizes inverter]] \
            {*}[inverter IB$bit $b ${b}_N [dict get $sizes inverter]]
        # pull down Z on either mismatch, the operand next to Z
        set pulldown [dict get $cell pulldown]
        lappend lines [device DA$bit Z $a da$bit nmos $pulldown] \
            [device DAN$bit da$bit ${b}_N VSS nmos $pulldown] \
            [device DB$bit Z $b db$bit nmos $pulldown] \
            [device DBN$bit db$bit ${a}_N VSS nmos $pulldown]
        # raise x on the same terms
        if {$style eq "pmos"} {
            lappend lines [device RA$bit ra$bit ${a}_N $supply pmos $width] \
                [device RAN$bit x $b ra$bit pmos $width] \
                [device RB$bit rb$bit ${b}_N $supply pmos $width] \
                [device RBN$bit x $a rb$bit pmos $width]
        } else {
            lappend lines [device RA$bit $supply $a ra$bit nmos $width] \
                [device RAN$bit ra$bit ${b}_N x nmos $width] \
                [device RB$bit $supply $b rb$bit nmos $width] \
                [device RBN$bit rb$bit ${a}_N x nmos $width]
        }
    }
    lappend lines {*}[ratioed Z $cell $gated] \
        {*}[inverter O Z NEQ [dict get $sizes output]] .ends
    return $lines
}

# Eight-input reduction
proc path::reduction {sizes gated} {
    set cell [dict get $sizes nor]
    set style [dict get $cell style]
    set width [dict get $cell predrive]
    set supply [predriveSupply $gated]
    set feed [dict get $sizes feed]
    set inputs {}
    for {set index 0} {$index < 8} {incr index} {lappend inputs NEQ$index}
    if {$feed eq "z"} {
        for {set index 0} {$index < 8} {incr index} {lappend inputs Z$index}
    }
    set enable [expr {$gated ? "PC_N" : "EN"}]
    set lines [list ".subckt acrl_study_nor [join $inputs] $enable Y VDD VSS"]
    set terms {}
    for {set index 0} {$index < 8} {incr index} {
        lappend terms NEQ$index [expr {$feed eq "z" ? "Z$index" : "NEQ${index}_N"}]
        if {$feed ne "z"} {
            lappend lines {*}[inverter IN$index NEQ$index NEQ${index}_N [dict get $sizes inverter]]
        }
    }
    # take EN as a ninth term when ungated
    if {!$gated} {
        lappend lines {*}[inverter IEN EN EN_N [dict get $sizes inverter]]
        lappend terms EN_N EN
    }
    foreach {high low} $terms {
        lappend lines [device D$high Y $high VSS nmos [dict get $cell pulldown]]
        if {$style eq "pmos"} {
            lappend lines [device R$high x $low $supply pmos $width]
        } else {
            lappend lines [device R$high $supply $high x nmos $width]
        }
    }
    lappend lines {*}[ratioed Y $cell $gated] .ends
    return $lines
}

# Pull-up control
# PC_N drives every header and clamp of the macro, so its inverter is the
# large one. PC is a plain output for other gated cells.
proc path::control {sizes} {
    return [list ".subckt acrl_study_pctl EN PC PC_N VDD VSS" \
        {*}[inverter N EN PC_N [dict get $sizes control]] \
        {*}[inverter P PC_N PC [dict get $sizes inverter]] .ends]
}

# Operand ports of the comparator, A0 to A31 then B0 to B31
proc path::operandPorts {} {
    set ports {}
    foreach operand {A B} {
        for {set bit 0} {$bit < 32} {incr bit} {lappend ports $operand$bit}
    }
    return $ports
}

# Operand pins of one slice, A then B, lowest bit first
proc path::slicePins {slice} {
    set pins {}
    foreach operand {A B} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend pins $operand[expr {4 * $slice + $bit}]
        }
    }
    return $pins
}

# Whole comparator
proc path::comparator {sizes gated} {
    set ports [operandPorts]
    set lines [list "* ACRL comparator of the path study" \
        "* Generated by benches/path/acrl_netlist.tcl; do not edit." \
        {*}[slice $sizes $gated] {*}[reduction $sizes $gated]]
    if {$gated} {
        lappend lines {*}[control $sizes]
    }
    lappend lines ".subckt acrl_eq32 [join $ports] EN MATCH VDD VSS"
    set outputs {}
    set nodes {}
    for {set slice 0} {$slice < 8} {incr slice} {
        set pins [slicePins $slice]
        lappend pins NEQ$slice Z$slice
        if {$gated} {lappend pins PC_N}
        lappend lines "XS$slice [join $pins] VDD VSS acrl_study_slice"
        lappend outputs NEQ$slice
        lappend nodes Z$slice
    }
    if {[dict get $sizes feed] eq "z"} {
        lappend outputs {*}$nodes
    }
    if {$gated} {
        lappend lines "XC EN PC PC_N VDD VSS acrl_study_pctl" \
            "XR [join $outputs] PC_N MATCH VDD VSS acrl_study_nor"
    } else {
        lappend lines "XR [join $outputs] EN MATCH VDD VSS acrl_study_nor"
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# Comparator of the library's cells
# Eight acrl_eq4_1 feed one acrl_nor8_1, whose Y is MATCH. The cells have no
# EN, so the top's EN port is left open inside.
proc path::cellsComparator {netlists} {
    set ports [operandPorts]
    set lines [list "* ACRL comparator of the library's cells" \
        "* Generated by benches/path/acrl_netlist.tcl; do not edit." $netlists \
        ".subckt acrl_eq32 [join $ports] EN MATCH VDD VSS"]
    set outputs {}
    for {set slice 0} {$slice < 8} {incr slice} {
        lappend lines "XS$slice [join [slicePins $slice]] NEQ$slice VDD VSS acrl_eq4_1"
        lappend outputs NEQ$slice
    }
    lappend lines "XR [join $outputs] MATCH VDD VSS acrl_nor8_1" .ends
    return [join $lines \n]\n
}

# Device count of a netlist text
proc path::devices {text} {
    set count 0
    set subcircuit ""
    array set own {}
    array set uses {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set subcircuit [lindex $words 1]
            set own($subcircuit) 0
            set uses($subcircuit) {}
        } elseif {[string match X* [lindex $words 0]] && $subcircuit ne ""} {
            set kind [lindex $words 5]
            if {[string match sg13_lv_* $kind]} {
                incr own($subcircuit)
            } else {
                lappend uses($subcircuit) [lindex $words end]
            }
        }
    }
    return [total acrl_eq32 [array get own] [array get uses]]
}

# Devices under one subcircuit
proc path::total {name own uses} {
    set sum [dict get $own $name]
    foreach child [dict get $uses $name] {
        incr sum [total $child $own $uses]
    }
    return $sum
}
