# acrl_nor8_1 layout recipe

# Sizes come from acrl_nor8_1.spice. The pull-down fingers stand in four
# groups of two inputs, with the input inverters in pairs between them, the
# two load devices in one chain on the left and the last inverter on the
# right. Above each group stand the two pre-drives of its inputs and one
# pull-up finger. The inverter PMOS share their gate columns with the
# inverter NMOS.
#
# No input needs a wire. A poly bar under the NMOS row joins each inverter
# gate to its two pull-down fingers, and the pin is a contact on the
# inverter column. Each inverter output crosses the channel on a poly
# jumper in the break beside its drains. The pre-drive reaches the jumper
# in poly, just under the PMOS from the near end of the group, or between
# the low and middle tracks from the far end. Y runs on the low track and x
# on the high track. Each pull-up drain climbs to its PMOS on a Metal1
# riser, which cuts the x track, so x passes under the riser in poly
# through the pull-up gate. Each pin has a landing for the router's via,
# and x rises or hops on Metal2 over it.

schematic::read cells/acrl_nor8_1/acrl_nor8_1.spice acrl_nor8_1
row::start acrl_nor8_1 39

# Device rows
# The wide rows face each other across the channel as in acrl_xnor2_1. The
# inverter NMOS sits low and the inverter PMOS high, which leaves room for
# the jumper contacts beside their drains.
set nmos_top 1.435
set predrive_bottom 2.7
set pullup_bottom 2.8
set inverter_nmos_top 1.085
set inverter_pmos_bottom 3.0

# Channel tracks
set track_low 1.695
set track_middle 2.045
set track_high 2.39

# Pin landings
# The router reaches a pin through a Via1 whose Metal1 pad is 0.21 um
# tall, which a 0.16 um pin between Y and x 0.345 um away each side cannot
# hold. So each pin widens upward to a landing 0.18 um under x. Over an
# even input's landing x rises 0.035 um. Over an odd input's landing x
# hops on Metal2, as the high jumper contacts beside it leave no room for a
# raised x.
set landing_bottom [expr {$track_middle - 0.09}]
set landing_top [expr {$track_middle + 0.12}]
set x_raised [expr {$track_high + 0.035}]
set hop_height 2.48

# Poly levels
# The bars sit 0.07 um under the pull-down diffusion. The near turn runs
# just under the pre-drive, the far turn between the low and middle tracks.
set bar_height 0.55
set drain_low 1.305
set drain_high 2.78
set turn_near 2.565
set turn_far 1.9

# Breaks beside the inverter drains
# Wider than the 0.51 um minimum, for the jumper contacts.
set inverter_break 0.54
set load_break 0.51

# Place the load and the first inverter
# The load devices are wider than the inverter NMOS, so each has its own
# chain. The two load devices share their middle node l1.
lassign [row::chain {x XL1 l1 XL2 VSS} 0.255 $inverter_nmos_top top] \
    x_load_drain - - - x_load_vss
lassign [row::chain {VSS XN0 A0_N} [expr {$x_load_vss + $load_break}] $inverter_nmos_top top] \
    x_first_vss - drain(0)
row::chain {VDD XP0 A0_N} $x_first_vss $inverter_pmos_bottom bottom

# Place the groups and the inverters between them
set start [expr {$drain(0) + $inverter_break}]
for {set group 0} {$group < 4} {incr group} {
    set left [expr {2 * $group}]
    set right [expr {$left + 1}]
    set finger [expr {$group + 1}]
    set items [list VSS XD${left}a Y XD${left}b VSS XD${right}a Y XD${right}b VSS]
    lassign [row::chain $items $start $nmos_top top] c0 - c1 - c2 - c3 - c4
    set group_contacts($group) [list $c0 $c1 $c2 $c3 $c4]
    row::chain [list VDD XR$left x XR$right VDD] $c0 $predrive_bottom bottom
    row::chain [list Y XU$finger VDD] $c3 $pullup_bottom bottom

    # Place the next inverters
    set start [expr {$c4 + $inverter_break}]
    if {$group < 3} {
        set next [expr {$right + 1}]
        lassign [row::chain [list A${right}_N XN$right VSS XN$next A${next}_N] \
            $start $inverter_nmos_top top] drain($right) - - - drain($next)
        row::chain [list A${right}_N XP$right VDD XP$next A${next}_N] \
            $start $inverter_pmos_bottom bottom
        set start [expr {$drain($next) + $inverter_break}]
    } else {
        lassign [row::chain {A7_N XN7 VSS} $start $inverter_nmos_top top] drain(7)
        row::chain {A7_N XP7 VDD} $start $inverter_pmos_bottom bottom
    }
}

# Join the inverter columns
for {set input 0} {$input < 8} {incr input} {
    row::link XN$input XP$input
}
row::rails

# Wire each input
# An even input's group lies right of its inverter, an odd input's left.
for {set input 0} {$input < 8} {incr input} {
    lassign $group_contacts([expr {$input / 2}]) c0 c1 c2 c3 c4
    set side [expr {$input % 2 == 0 ? 1 : -1}]

    # Join the input gates under the row
    row::bar [list XN$input XD${input}a XD${input}b] $bar_height

    # Carry the inverter output across the channel
    set leg [row::jumper A${input}_N $drain($input) $side $drain_low $drain_high]

    # Turn the pre-drive gate to the jumper
    set turn [expr {$side > 0 ? $turn_near : $turn_far}]
    set column [row::column XR$input $turn]
    row::path poly 0.13 [list $column $turn] [list $leg $turn]

    # Pin on the inverter column, reaching over the jumper
    # An even input's pin runs into its group up to the x bridge contact
    # on the high track, an odd input's stops at the bridge contact of the
    # group on its left.
    set contact [row::gate XN$input $track_middle]
    if {$side > 0} {
        set pin_left [expr {$contact - 0.13}]
        set pin_right [expr {$c2 - 0.07}]
    } else {
        set pin_left [expr {$c4 + 0.2}]
        set pin_right [expr {$contact + 0.13}]
    }
    row::pin A$input $pin_left [expr {$track_middle - 0.08}] \
        $pin_right [expr {$track_middle + 0.08}]

    # Land an even input right of the x riser, an odd one at its left end
    if {$side > 0} {
        set landing_left [expr {$c1 + 0.1}]
    } else {
        set landing_left $pin_left
    }
    row::rect metal1 $landing_left $landing_bottom [expr {$landing_left + 0.29}] $landing_top
}

# Output Y on the low track
for {set group 0} {$group < 4} {incr group} {
    lassign $group_contacts($group) c0 c1 c2 c3 c4
    row::reach Y $c1 $track_low
    row::riser Y $c3
}
set y_left [expr {[lindex $group_contacts(0) 1] - 0.08}]
set y_right [expr {[lindex $group_contacts(3) 3] + 0.08}]
row::pin Y $y_left [expr {$track_low - 0.08}] $y_right [expr {$track_low + 0.08}] \
    signal output

# Control node x on the high track
# In each group the track stops on a contact each side of the Y riser, and
# a poly bridge under the riser joins the two through the pull-up gate. The
# left contact keeps 0.18 um of poly from the far turn, the right one 0.21
# um from the next jumper.
row::reach x $x_load_drain $track_high
set x_from $x_load_drain
for {set group 0} {$group < 4} {incr group} {
    lassign $group_contacts($group) c0 c1 c2 c3 c4
    set finger [expr {$group + 1}]
    set bridge_left [expr {$c2 + 0.14}]
    row::contact $bridge_left $track_high 0

    # Rise over the even landing from just left of the x riser
    set raise_left [expr {$c1 - 0.095}]
    row::reach x $c1 $x_raised
    row::path metal1 0.16 [list $x_from $track_high] [list $raise_left $track_high]
    row::path metal1 0.16 [list $raise_left $x_raised] [list $bridge_left $x_raised]
    set gate [row::column XU$finger $track_high]
    if {$group < 3} {
        set bridge_right [expr {$c4 - 0.12}]
        row::contact $bridge_right $track_high 0

        # Hop over the odd landing, clear of the Y riser and the jumper plate
        set hop_left [expr {$c4 - 0.1}]
        set hop_right [expr {$c4 + 0.94}]
        row::landing $hop_left $hop_height
        row::landing $hop_right $hop_height
        # Grow the left pad upward to the Metal1 minimum area
        row::rect metal1 [expr {$hop_left - 0.15}] $hop_height \
            [expr {$hop_left + 0.15}] [expr {$hop_height + 0.17}]
        row::path metal2 0.22 [list $hop_left $hop_height] [list $hop_right $hop_height]
        set x_from $hop_right
    } else {
        set bridge_right $gate
    }
    row::path poly 0.13 [list $bridge_left $track_high] [list $bridge_right $track_high]
}
row::mark x [lindex $group_contacts(0) 1] $track_high

# Load gates to VDD
# A poly bar over the load joins both gates to one contact. The plate runs
# up to the source contact, so that no slot stays under it.
set load_first [row::column XL1 $drain_high]
set load_contact [row::gate XL2 $drain_high 0 0]
row::path poly 0.13 [list $load_first $drain_high] [list $load_contact $drain_high]
row::rect metal1 [expr {$load_contact - 0.08}] [expr {$drain_high - 0.13}] \
    [expr {$x_first_vss + 0.13}] [expr {$inverter_pmos_bottom + 0.1}]

row::finish
