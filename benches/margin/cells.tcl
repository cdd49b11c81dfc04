# Mismatch study cell writer

# Writes the three central cells from a dict of sizes, as SPICE subcircuits
# with the ports, device names and nets of their schematics. A metered cell
# adds zero-volt sources that measure the four currents that set a ratioed
# level, and two ports that force the ratioed node and x.
#
# Sizes of one cell, in um:
#   inverter   width of the local input inverters (NMOS and PMOS alike)
#   pulldown   {width fingers} of each pull-down device
#   predrive   width of each pre-drive PMOS
#   pullup     {width fingers} of the pull-up PMOS
#   load       {count width}, a stack of count minimum-length NMOS
#   output     width of the slice's output inverter

namespace eval margin {}

# One device line
# A shift puts a voltage source in series with the gate, for the
# deterministic threshold shifts of the second method.
proc margin::device {name drain gate source kind width shifts} {
    set bulk [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set lines {}
    if {[dict exists $shifts $name]} {
        lappend lines [format {VSH%s g_%s %s %.6f} $name $name $gate [dict get $shifts $name]]
        set gate g_$name
    }
    lappend lines [format {%s %s %s %s %s sg13_lv_%s w=%.2fu l=0.13u} \
        $name $drain $gate $source $bulk $kind $width]
    return $lines
}

# Finger names of a device
proc margin::fingers {name count} {
    if {$count == 1} {
        return [list $name ""]
    }
    set names {}
    foreach letter [lrange {a b c d e f} 0 [expr {$count - 1}]] {
        lappend names $name$letter $letter
    }
    return $names
}

# Load stack from x to VSS
proc margin::load {sizes top shifts} {
    lassign [dict get $sizes load] count width
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set bottom [expr {$index == $count ? "VSS" : "l$index"}]
        lappend lines {*}[device XL$index $top VDD $bottom nmos $width $shifts]
        set top $bottom
    }
    return $lines
}

# Meters of a ratioed node
# The pull-up drains on NODE_pu, the pull-downs on NODE_pd, the pre-drive
# on x_pre and the load on x_load; each meets its node through a zero-volt
# source. FORCE and XFORCE are the ports that force the node and x.
proc margin::meters {node} {
    return [list "VPU ${node}_pu $node 0" "VPD $node ${node}_pd 0" "VPR x_pre x 0" \
        "VLD x x_load 0" "VFN FORCE $node 0" "VFX XFORCE x 0"]
}

# Net names of a plain or metered cell
proc margin::nets {node metered} {
    if {$metered} {
        return [list ${node}_pu ${node}_pd x_pre x_load]
    }
    return [list $node $node x x]
}

# Two-input XNOR
proc margin::xnor2 {sizes metered shifts} {
    lassign [nets Y $metered] up down pre top
    set ports "A B Y VDD VSS"
    if {$metered} {append ports " FORCE XFORCE"}
    set lines [list ".subckt acrl_xnor2_1 $ports"]
    set inverter [dict get $sizes inverter]
    foreach input {A B} {
        lappend lines {*}[device XN$input ${input}_N $input VSS nmos $inverter $shifts] \
            {*}[device XP$input ${input}_N $input VDD pmos $inverter $shifts]
    }
    # pull down on either mismatch, the operand next to Y
    lassign [dict get $sizes pulldown] width count
    foreach {upper lower middle high low} {XD1 XD2 d1 A B_N XD3 XD4 d2 B A_N} {
        foreach {name suffix} [fingers $upper $count] {lower_name -} [fingers $lower $count] {
            lappend lines {*}[device $name $down $high $middle$suffix nmos $width $shifts] \
                {*}[device $lower_name $middle$suffix $low VSS nmos $width $shifts]
        }
    }
    lappend lines {*}[pullup $sizes $up $shifts]
    # raise x on the same terms
    set width [dict get $sizes predrive]
    lappend lines {*}[device XR1 q1 A_N VDD pmos $width $shifts] \
        {*}[device XR2 $pre B q1 pmos $width $shifts] \
        {*}[device XR3 q2 B_N VDD pmos $width $shifts] \
        {*}[device XR4 $pre A q2 pmos $width $shifts]
    lappend lines {*}[load $sizes $top $shifts]
    if {$metered} {lappend lines {*}[meters Y]}
    return [join [list {*}$lines .ends] \n]\n
}

# Pull-up in fingers
proc margin::pullup {sizes node shifts} {
    lassign [dict get $sizes pullup] width count
    if {$count == 1} {
        return [device XU $node x VDD pmos $width $shifts]
    }
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines {*}[device XU$index $node x VDD pmos $width $shifts]
    }
    return $lines
}

# Four-bit equality slice
proc margin::eq4 {sizes metered shifts} {
    lassign [nets Z $metered] up down pre top
    set ports "A0 A1 A2 A3 B0 B1 B2 B3 NEQ VDD VSS"
    if {$metered} {append ports " FORCE XFORCE"}
    set lines [list ".subckt acrl_eq4_1 $ports"]
    set inverter [dict get $sizes inverter]
    lassign [dict get $sizes pulldown] width count
    set predrive [dict get $sizes predrive]
    for {set bit 0} {$bit < 4} {incr bit} {
        set a A$bit
        set b B$bit
        # invert the inputs locally
        lappend lines {*}[device XNA$bit ${a}_N $a VSS nmos $inverter $shifts] \
            {*}[device XPA$bit ${a}_N $a VDD pmos $inverter $shifts] \
            {*}[device XNB$bit ${b}_N $b VSS nmos $inverter $shifts] \
            {*}[device XPB$bit ${b}_N $b VDD pmos $inverter $shifts]
        # pull down Z on either mismatch, the operand next to Z
        foreach {side high low} [list A $a ${b}_N B $b ${a}_N] {
            set middle d[string tolower $side]$bit
            foreach {name suffix} [fingers XD$side$bit $count] \
                    {lower -} [fingers XD${side}N$bit $count] {
                lappend lines {*}[device $name $down $high $middle$suffix nmos $width $shifts] \
                    {*}[device $lower $middle$suffix $low VSS nmos $width $shifts]
            }
        }
        # raise x on the same terms
        lappend lines {*}[device XRA$bit ra$bit ${a}_N VDD pmos $predrive $shifts] \
            {*}[device XRAN$bit $pre $b ra$bit pmos $predrive $shifts] \
            {*}[device XRB$bit rb$bit ${b}_N VDD pmos $predrive $shifts] \
            {*}[device XRBN$bit $pre $a rb$bit pmos $predrive $shifts]
    }
    set output [dict get $sizes output]
    lappend lines {*}[pullup $sizes $up $shifts] {*}[load $sizes $top $shifts] \
        {*}[device XNO NEQ Z VSS nmos $output $shifts] \
        {*}[device XPO NEQ Z VDD pmos $output $shifts]
    if {$metered} {lappend lines {*}[meters Z]}
    return [join [list {*}$lines .ends] \n]\n
}

# Eight-input NOR
proc margin::nor8 {sizes metered shifts} {
    lassign [nets Y $metered] up down pre top
    set ports "A0 A1 A2 A3 A4 A5 A6 A7 Y VDD VSS"
    if {$metered} {append ports " FORCE XFORCE"}
    set lines [list ".subckt acrl_nor8_1 $ports"]
    set inverter [dict get $sizes inverter]
    lassign [dict get $sizes pulldown] width count
    for {set input 0} {$input < 8} {incr input} {
        lappend lines {*}[device XN$input A${input}_N A$input VSS nmos $inverter $shifts] \
            {*}[device XP$input A${input}_N A$input VDD pmos $inverter $shifts]
        foreach {name -} [fingers XD$input $count] {
            lappend lines {*}[device $name $down A$input VSS nmos $width $shifts]
        }
        lappend lines {*}[device XR$input $pre A${input}_N VDD pmos \
            [dict get $sizes predrive] $shifts]
    }
    lappend lines {*}[pullup $sizes $up $shifts] {*}[load $sizes $top $shifts]
    if {$metered} {lappend lines {*}[meters Y]}
    return [join [list {*}$lines .ends] \n]\n
}

# Netlist of one cell
proc margin::cell {name sizes {metered 0} {shifts {}}} {
    switch -- $name {
        acrl_xnor2_1 {return [xnor2 $sizes $metered $shifts]}
        acrl_eq4_1 {return [eq4 $sizes $metered $shifts]}
        acrl_nor8_1 {return [nor8 $sizes $metered $shifts]}
    }
    error "margin: no cell $name"
}

# Gate area of one cell in um2
proc margin::gate_area {text} {
    set area 0.0
    foreach line [split $text \n] {
        if {[regexp {sg13_lv_\S+ w=([0-9.]+)u l=([0-9.]+)u} $line -> width length]} {
            set area [expr {$area + $width * $length}]
        }
    }
    return $area
}
