# acrl_eq4_1 layout recipe

# Sizes come from acrl_eq4_1.spice. Each bit is the pull-down and pre-drive
# of acrl_xnor2_1, with the B inverter on its left and the A inverter on its
# right, so that each inverter drain sits beside the end column it drives.
# Between bits the two inverters share one VSS and one VDD contact. The
# output inverter closes the row on the left, the load and pull-up on the
# right.
#
# Z runs the whole row on the low track, each bit's A on the middle track
# and its B on the high track. An end column reaches its inverter drains in
# poly, by turns below and above the tracks, so no inverter needs a riser.
# Four wires cross the middle of each bit (Z, x, A and B) and the channel
# holds three Metal1 tracks, so x crosses each bit on one short Metal2
# piece over the pre-drive. Between bits x runs on Metal1, on the high
# track after one bit and on the middle track before the next.

schematic::read cells/acrl_eq4_1/acrl_eq4_1.spice acrl_eq4_1
row::start acrl_eq4_1 40

# Device rows
# The wide rows face each other across the channel as in acrl_xnor2_1. The
# inverter NMOS sits low and the inverter PMOS high, which leaves room for
# the turns to their drains.
set nmos_top 1.435
set pmos_bottom 2.7
set inverter_nmos_top 1.085
set inverter_pmos_bottom 3.0
set pullup_bottom 2.8

# Channel tracks
set track_low 1.695
set track_middle 2.045
set track_high 2.39

# Turns to the inverter drains
# Each contact keeps 0.14 um from the inverter diffusion and 0.18 um of
# Metal1 from the nearest track.
set turn_low 1.57
set drain_low 1.305
set turn_high 2.565
set drain_high 2.78

# Breaks between chains
# The inverter break leaves room for a turn's contact beside the drain. The
# load break leaves room for the x drop.
set inverter_break 0.54
set supply_break 0.51
set load_break 0.6

# Place the output inverter
lassign [row::chain {NEQ XNO VSS} 0.255 $nmos_top top] x_neq x_output x_output_vss
row::chain {NEQ XPO VDD} $x_neq $pmos_bottom bottom
row::link XNO XPO

# Place the bits and their inverters
set start [expr {$x_output_vss + $supply_break}]
lassign [row::chain {VSS XNB0 B0_N} $start $inverter_nmos_top top] - - drain_b(0)
row::chain {VDD XPB0 B0_N} $start $inverter_pmos_bottom bottom
for {set bit 0} {$bit < 4} {incr bit} {
    set next [expr {$bit + 1}]
    set start [expr {$drain_b($bit) + $inverter_break}]
    lassign [row::chain [list VSS XDAN$bit da$bit XDA$bit Z XDB$bit db$bit XDBN$bit VSS] \
        $start $nmos_top top] - - - - middle($bit) - - - end
    row::chain [list VDD XRB$bit rb$bit XRBN$bit x XRAN$bit ra$bit XRA$bit VDD] \
        $start $pmos_bottom bottom
    set start [expr {$end + $inverter_break}]
    if {$bit < 3} {
        lassign [row::chain [list A${bit}_N XNA$bit VSS XNB$next B${next}_N] \
            $start $inverter_nmos_top top] drain_a($bit) - - - drain_b($next)
        row::chain [list A${bit}_N XPA$bit VDD XPB$next B${next}_N] \
            $start $inverter_pmos_bottom bottom
    } else {
        lassign [row::chain [list A${bit}_N XNA$bit VSS] $start $inverter_nmos_top top] \
            drain_a($bit) - x_last_vss
        row::chain [list A${bit}_N XPA$bit VDD] $start $inverter_pmos_bottom bottom
    }
}

# Place the load under the pull-up
lassign [row::chain {x XL VSS} [expr {$x_last_vss + $load_break}] $nmos_top top] \
    x_load x_load_gate x_load_vss
row::chain {Z XU VDD} $x_load $pullup_bottom bottom

# Join the shared gate columns
for {set bit 0} {$bit < 4} {incr bit} {
    foreach {lower upper} {XDAN XRB XDA XRBN XDB XRAN XDBN XRA XNA XPA XNB XPB} {
        row::link $lower$bit $upper$bit
    }
}
row::rails

# Wire each bit
# The B contact of the inverter steps left, clear of the high turn beside
# it. The A contact of the inverter steps 0.4 um left, which leaves room
# for the x jog between it and the next B contact.
#
# The router reaches a pin through a Via1 whose Metal1 pad is 0.21 um
# tall, which a 0.16 um wire between two others 0.345 um apart cannot
# hold. So each A pin widens to a landing over its column, 0.18 um above Z,
# and the lower edge of B rises 0.035 um over it. The raised part of B runs
# on past the A landing and is B's own landing, whose via clears the A via
# on Metal2. Its upper edge rises 0.17 um before its lower one, as Magic
# reads a step of both edges at one x as a Metal1 width error.
set a_landing_bottom [expr {$track_middle - 0.09}]
set a_landing_top [expr {$track_middle + 0.12}]
set b_raised_bottom [expr {$track_high - 0.045}]
set b_raised_top [expr {$track_high + 0.165}]
for {set bit 0} {$bit < 4} {incr bit} {
    # Turn the end columns to the inverter drains
    row::turn XDAN$bit $drain_b($bit) $turn_low $drain_low
    row::turn XRB$bit $drain_b($bit) $turn_high $drain_high
    row::turn XDBN$bit $drain_a($bit) $turn_low $drain_low
    row::turn XRA$bit $drain_a($bit) $turn_high $drain_high

    # Input A on the middle track
    set a_column($bit) [row::gate XDA$bit $track_middle]
    set a_gate($bit) [row::gate XNA$bit $track_middle -0.4]
    row::pin A$bit [expr {$a_column($bit) - 0.13}] [expr {$track_middle - 0.08}] \
        [expr {$a_gate($bit) + 0.13}] [expr {$track_middle + 0.08}]

    # Input B on the high track, raised over the A landing
    set b_gate($bit) [row::gate XNB$bit $track_high -0.08]
    set b_column($bit) [row::gate XDB$bit $track_high]
    set raise_left [expr {$a_column($bit) - 0.245}]
    set raise_right [expr {$a_column($bit) + 0.55}]
    row::pin B$bit [expr {$b_gate($bit) - 0.13}] [expr {$track_high - 0.08}] \
        $raise_left [expr {$track_high + 0.08}]
    row::rect metal1 [expr {$raise_left - 0.17}] [expr {$track_high + 0.08}] \
        $raise_right $b_raised_top
    row::rect metal1 $raise_left $b_raised_bottom $raise_right $b_raised_top
    row::rect metal1 $raise_right [expr {$track_high - 0.08}] \
        [expr {$b_column($bit) + 0.13}] [expr {$track_high + 0.08}]

    # Land A over the A column
    row::rect metal1 [expr {$a_column($bit) - 0.13}] $a_landing_bottom \
        [expr {$a_column($bit) + 0.16}] $a_landing_top

    # Drop Z to the low track
    row::reach Z $middle($bit) $track_low
}

# Output NEQ on the output inverter riser
row::riser NEQ $x_neq
set neq_bottom [expr {$nmos_top - [schematic::get XNO w] + 0.07}]
set neq_top [expr {$pmos_bottom + [schematic::get XPO w] - 0.07}]
row::pin NEQ [expr {$x_neq - 0.08}] $neq_bottom [expr {$x_neq + 0.08}] $neq_top signal output

# Ratioed node Z on the low track
# The output gate contact steps right, clear of the NEQ riser. Z ends on
# the pull-up drain. Before each bit but the first, Z dips 0.055 um from
# just past the low turn to the bit's riser, which makes room for the x
# landing on the middle track above it.
set z_dip 1.64
set z_start [row::gate XNO $track_low 0.11 0]
set z_points [list [list $z_start $track_low]]
# Dip under the x landings
for {set bit 1} {$bit < 4} {incr bit} {
    set dip [expr {$drain_b($bit) + 0.45}]
    lappend z_points [list $dip $track_low] [list $dip $z_dip] \
        [list $middle($bit) $z_dip] [list $middle($bit) $track_low]
}
lappend z_points [list $x_load $track_low]
row::reach Z $x_load $track_low
row::path metal1 0.16 {*}$z_points
row::mark Z $x_load $track_low

# Control node x
# A Metal2 piece crosses each bit, from a via on the middle track left of
# the A column, over the pre-drive, to a via on the high track right of the
# B column. Between bits x runs on the high track, jogs midway between the
# A and next B contacts, and goes on along the middle track. After the last
# bit it stays on the high track to the pull-up gate, whose poly steps left
# under the Z riser, and drops on Metal2 past the riser to the load drain
# below the low track.
#
# A via pad is 0.22 um tall and the tracks are 0.345 um apart, so each
# landing sits 0.03 um off its track, away from the wire beside it, and
# the one on the middle track needs the Z dip below it. The landings use
# the short pads of row::landing, which keep the middle one clear of both
# the Z dip and the A contact.
set x_bridge 3.0
set x_high [expr {$track_high + 0.03}]
set x_middle [expr {$track_middle - 0.03}]
set x_gate 2.2
set x_load_via 1.285
set x_drop [expr {$x_last_vss + 0.23}]
set x_via [expr {$x_load - 0.075}]

# Land 0.2 um clear of the A and B contacts
for {set bit 0} {$bit < 4} {incr bit} {
    set x_left($bit) [expr {$a_column($bit) - 0.48}]
    set x_right($bit) [expr {$b_column($bit) + 0.48}]
}

for {set bit 0} {$bit < 4} {incr bit} {
    # Cross the bit on Metal2
    row::via1 $middle($bit) $x_bridge 0
    row::landing $x_right($bit) $x_high
    set bridge [list [list $middle($bit) $x_bridge] [list $x_right($bit) $x_bridge] \
        [list $x_right($bit) $x_high]]
    if {$bit > 0} {
        row::landing $x_left($bit) $x_middle
        set bridge [linsert $bridge 0 [list $x_left($bit) $x_middle] \
            [list $x_left($bit) $x_bridge]]
    }
    row::path metal2 0.22 {*}$bridge

    # Run on Metal1 to the next bit or the pull-up gate
    if {$bit < 3} {
        set next [expr {$bit + 1}]
        set jog [expr {($a_gate($bit) + $b_gate($next)) / 2.0}]
        row::path metal1 0.16 [list $x_right($bit) $track_high] [list $jog $track_high] \
            [list $jog $track_middle] [list $x_left($next) $track_middle]
    } else {
        row::path metal1 0.16 [list $x_right($bit) $track_high] [list $x_drop $track_high]
    }
}

# Drop past the Z riser to the load
row::gate XU $x_gate [expr {$x_drop - $x_load_gate}] 0
row::via1 $x_drop $x_gate 0
row::via1 $x_via $x_load_via
row::path metal2 0.22 [list $x_drop $x_gate] [list $x_drop $x_load_via] \
    [list $x_via $x_load_via]
row::mark x $x_drop $x_gate

# Load gate to VDD
set load_height 1.68
set load_contact [row::gate XL $load_height 0.1 0]
row::reach VDD $x_load_vss $load_height
row::path metal1 0.16 [list $load_contact $load_height] [list $x_load_vss $load_height]

row::finish
