# acrl_eq4_1 layout recipe

# Sizes come from acrl_eq4_1.spice. Each pull-down branch is one chain of
# its two fingers, with the operand gates at the ends beside Z and the
# inverted gates in the middle around a shared VSS contact. A bit's two
# input inverters stand between its A branch and its B branch, each beside
# the branch that its output drives. The B branch of one bit and the A
# branch of the next share a Z contact, so between the inverters the NMOS
# row runs in chains of eight gates.
#
# Over each shared Z contact stand four pre-drive PMOS, two of each bit,
# with x in the middle, on the gate columns of the fingers next to the
# contact. Over the first and the last Z contact of the row stand two. The
# other finger's operand gate reaches its input on Metal1. Its inverted
# gate joins its twin in a poly bar under the VSS contact, and turns over
# the operand contact to a poly jumper that carries the inverter output
# across the channel.
#
# Z runs the whole row on the low track, the inputs on the middle track
# and x on the high track. Over the inverters B climbs to the high track to
# pass the A contact, and x hops on Metal2 from one bit to the next. The
# output inverter and the load share a chain at the left end, under the
# output PMOS and the pull-up, and x drops to the load on Metal2.

schematic::read cells/acrl_eq4_1/acrl_eq4_1.spice acrl_eq4_1
row::start acrl_eq4_1 57

# Device rows
# The wide rows face each other across the channel as in acrl_xnor2_1. The
# inverter NMOS sits low and the inverter PMOS high, which leaves room for
# the jumper contacts beside their drains.
set nmos_top 1.435
set pmos_bottom 2.7
set inverter_nmos_top 1.085
set inverter_pmos_bottom 3.0
set pullup_bottom 2.8

# Channel tracks
set track_low 1.695
set track_middle 2.045
set track_high 2.39

# Poly levels
# The bars sit 0.07 um under the pull-down diffusion, the load's bar 0.07
# um under the load. The turns clear the operand contacts on the middle
# track by 0.18 um.
set bar_height 0.35
set load_bar_height 0.7
set turn_height 2.44
set drain_low 1.305
set drain_high 2.78

# Breaks between chains
# Wider than the 0.51 um minimum, for the jumper contacts beside the
# inverter drains and the x drop beside the load.
set break 0.54

# Place the output inverter, and the load under the pull-up
# The output NMOS and the load have one size, so they share a chain.
lassign [row::chain {NEQ XNO VSS XL2 l1 XL1 x} 0.255 $nmos_top top] x_neq - x_output_vss \
    - - - x_load
row::chain {NEQ XPO VDD} $x_neq $pmos_bottom bottom
row::link XNO XPO
row::chain {VDD XU Z} [expr {$x_load - 0.51}] $pullup_bottom bottom

# Place the A branch of bit 0
set start [expr {$x_load + $break}]
set items {Z XDA0a da0a XDAN0a VSS XDAN0b da0b XDA0b Z}
lassign [row::chain $items $start $nmos_top top] z_first - - - - - - - end
row::chain {x XRBN0 rb0 XRB0 VDD} $z_first $pmos_bottom bottom
row::link XDA0a XRBN0
row::link XDAN0a XRB0
set z_contacts [list $z_first [row::grid $end]]
set x_contacts [list $z_first]

# Place each bit's inverters and the chain after them
for {set bit 0} {$bit < 4} {incr bit} {
    set left_end($bit) $end
    set start [expr {$end + $break}]
    lassign [row::chain [list B${bit}_N XNB$bit VSS XNA$bit A${bit}_N] \
        $start $inverter_nmos_top top] drain_b($bit) - - - drain_a($bit)
    row::chain [list B${bit}_N XPB$bit VDD XPA$bit A${bit}_N] \
        $start $inverter_pmos_bottom bottom
    row::link XNB$bit XPB$bit
    row::link XNA$bit XPA$bit

    # Chain the B branch of this bit with the A branch of the next
    set start [expr {$drain_a($bit) + $break}]
    set right_start($bit) [row::grid $start]
    set items [list Z XDB${bit}a db${bit}a XDBN${bit}a VSS XDBN${bit}b db${bit}b XDB${bit}b Z]
    if {$bit < 3} {
        set next [expr {$bit + 1}]
        lappend items XDA${next}a da${next}a XDAN${next}a VSS XDAN${next}b da${next}b \
            XDA${next}b Z
        set positions [row::chain $items $start $nmos_top top]
        set middle [lindex $positions 8]
        set end [lindex $positions 16]
        set predrive [list VDD XRA$bit ra$bit XRAN$bit x XRBN$next rb$next XRB$next VDD]
        row::chain $predrive [lindex $positions 4] $pmos_bottom bottom
        row::link XDAN${next}a XRB$next
        row::link XDA${next}a XRBN$next
        lappend z_contacts [lindex $positions 0] $middle $end
        lappend x_contacts $middle
    } else {
        set positions [row::chain $items $start $nmos_top top]
        set end [lindex $positions 8]
        row::chain [list VDD XRA$bit ra$bit XRAN$bit x] [lindex $positions 4] \
            $pmos_bottom bottom
        lappend z_contacts [lindex $positions 0] $end
        lappend x_contacts $end
    }
    row::link XDBN${bit}b XRA$bit
    row::link XDB${bit}b XRAN$bit
}
set z_last $end
row::rails

# Join the inverted gates under their VSS contacts
for {set bit 0} {$bit < 4} {incr bit} {
    row::bar [list XDAN${bit}a XDAN${bit}b] $bar_height
    row::bar [list XDBN${bit}a XDBN${bit}b] $bar_height
}

# Wire each bit
# The router reaches a pin through a Via1 whose Metal1 pad is 0.29 by
# 0.21 um, which a 0.16 um wire between two others 0.345 um apart cannot
# hold. A lands between the x landing and the B contact, where nothing
# runs on the high track, 0.18 um above Z. B lands on the high track
# between the two jumper plates.
set a_landing_bottom [expr {$track_low + 0.26}]
set a_landing_top [expr {$a_landing_bottom + 0.21}]
set b_landing_bottom [expr {$track_high - 0.08}]
set b_landing_top [expr {$b_landing_bottom + 0.21}]
for {set bit 0} {$bit < 4} {incr bit} {
    # Carry the inverter outputs across the channel
    set leg_b [row::jumper B${bit}_N $drain_b($bit) -1 $drain_low $drain_high]
    set leg_a [row::jumper A${bit}_N $drain_a($bit) 1 $drain_low $drain_high]

    # Turn the free inverted columns over the operand contacts
    set column [row::column XDAN${bit}b $turn_height]
    row::path poly 0.13 [list $column $turn_height] [list $leg_b $turn_height]
    set column [row::column XDBN${bit}a $turn_height]
    row::path poly 0.13 [list $column $turn_height] [list $leg_a $turn_height]

    # Input A on the middle track
    # The first A contact of bit 0 steps right, clear of the pull-up gate.
    set step [expr {$bit == 0 ? 0.1 : 0}]
    set a_first [row::gate XDA${bit}a $track_middle $step]
    row::gate XDA${bit}b $track_middle
    set a_gate [row::gate XNA$bit $track_middle 0.05]
    row::pin A$bit [expr {$a_first - 0.13}] [expr {$track_middle - 0.08}] \
        [expr {$a_gate + 0.13}] [expr {$track_middle + 0.08}]
    set a_landing [expr {$left_end($bit) + 0.18}]
    row::rect metal1 $a_landing $a_landing_bottom [expr {$a_landing + 0.3}] $a_landing_top

    # Input B on the high track over the inverters, then the middle track
    # Both inverter contacts step right, the B contact clear of the jumper
    # contact and the A contact clear of the B contact.
    set b_gate [row::gate XNB$bit $track_high 0.08]
    set jog [expr {$drain_a($bit) + 0.19}]
    row::gate XDB${bit}a $track_middle
    set b_last [row::gate XDB${bit}b $track_middle]
    row::pin B$bit [expr {$b_gate - 0.13}] [expr {$track_high - 0.08}] \
        [expr {$jog + 0.08}] [expr {$track_high + 0.08}]
    row::path metal1 0.16 [list $jog $track_high] [list $jog $track_middle] \
        [list $b_last $track_middle]
    set b_landing [expr {($drain_b($bit) + $drain_a($bit)) / 2.0}]
    row::rect metal1 [expr {$b_landing - 0.145}] $b_landing_bottom \
        [expr {$b_landing + 0.145}] $b_landing_top
}

# Ratioed node Z on the low track
# Z starts on the output gate, whose contact steps right, clear of the NEQ
# riser, and climbs to the pull-up drain over the load.
foreach contact $z_contacts {
    row::reach Z $contact $track_low
}
row::reach Z $x_load $track_low
set z_start [row::gate XNO $track_low 0.11 0]
row::path metal1 0.16 [list $z_start $track_low] [list $z_last $track_low]
row::mark Z $x_load $track_low

# Output NEQ on the output inverter riser
row::riser NEQ $x_neq
set neq_bottom [expr {$nmos_top - [schematic::get XNO w] + 0.07}]
set neq_top [expr {$pmos_bottom + [schematic::get XPO w] - 0.07}]
row::pin NEQ [expr {$x_neq - 0.08}] $neq_bottom [expr {$x_neq + 0.08}] $neq_top signal output

# Control node x on the high track
# Each landing sits 0.03 um over the track, clear of the operand contacts
# on the middle track. Over the inverters x hops on Metal2 at the height
# of the pre-drive.
set x_landing [expr {$track_high + 0.03}]
set x_bridge 3.0
foreach contact $x_contacts {
    row::reach x $contact $track_high
}
for {set bit 0} {$bit < 4} {incr bit} {
    set hop_left($bit) [expr {$left_end($bit) - 0.15}]
    set hop_right($bit) [expr {$right_start($bit) + 0.06}]
    row::landing $hop_left($bit) $x_landing
    row::landing $hop_right($bit) $x_landing
    row::path metal2 0.22 [list $hop_left($bit) $x_landing] [list $hop_left($bit) $x_bridge] \
        [list $hop_right($bit) $x_bridge] [list $hop_right($bit) $x_landing]
}

# Drop x past the Z riser to the load
# The pull-up gate steps right under the riser to a via between the riser
# and the first pre-drive. A Metal2 strap carries x down across Z to the
# load drain, its via 0.02 um right of the drain, clear of the load's
# middle contact.
set x_gate 2.2
set x_drop [expr {$x_load + 0.37}]
set load_via_height 1.135
set load_via [expr {$x_load + 0.02}]
row::gate XU $x_gate [expr {$x_drop - ($x_load - 0.255)}] 0
row::via1 $x_drop $x_gate 0
row::via1 $load_via $load_via_height
row::path metal2 0.22 [list $x_drop $x_gate] [list $x_drop $load_via_height] \
    [list $load_via $load_via_height]

# Run x along the high track
row::path metal1 0.16 [list $x_drop $track_high] [list $hop_left(0) $track_high]
for {set bit 0} {$bit < 3} {incr bit} {
    row::path metal1 0.16 [list $hop_right($bit) $track_high] \
        [list $hop_left([expr {$bit + 1}]) $track_high]
}
row::path metal1 0.16 [list $hop_right(3) $track_high] [list $z_last $track_high]
row::mark x [lindex $x_contacts 0] $track_high

# Load gates to VDD
# The far column rises to a contact, and a plate joins it to the VDD
# contacts of the output PMOS and the pull-up, and to the rail.
set load_tie 2.4
row::bar {XL1 XL2} $load_bar_height
row::gate XL2 $load_tie 0 0
row::rect metal1 [expr {$x_output_vss - 0.13}] [expr {$load_tie - 0.13}] \
    [expr {$x_load - 0.38}] [expr {$row::height - $row::rail_half}]

row::finish
