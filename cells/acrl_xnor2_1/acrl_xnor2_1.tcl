# acrl_xnor2_1 layout recipe

# Sizes come from acrl_xnor2_1.spice. Three pairs of chains share their gate
# columns: the input inverters, the pull-down under the pre-drive, and the
# two-device load under the pull-up. The pull-up stands over the first load
# device, with its VDD contact over the load's middle node, where it comes
# down to the joined load gates. Three Metal1 tracks cross the channel
# between the rows, so B_N climbs from its NMOS to its PMOS on a Metal2
# strap, and x leaves the pre-drive on Metal2 over the tracks.
#
# B_N is the short inverter output and A_N the long one, because the
# falling B edges are the slowest arcs of the cell even in the schematic.

schematic::read cells/acrl_xnor2_1/acrl_xnor2_1.spice acrl_xnor2_1
row::start acrl_xnor2_1 12

# Device rows
# The wide rows face each other across the channel: the NMOS as high as the
# 0.31 um NWell space allows, the PMOS as high as the 0.33 um pFET to tap
# space allows. The inverter NMOS sits low, which leaves room above it for
# the B_N contact.
set nmos_top 1.435
set pmos_bottom 2.7
set inverter_nmos_top 1.085
set pullup_bottom 2.6

# Channel tracks
# The low track sits just clear of the B_N via and the high track just
# clear of the pre-drive, which keeps B and A_N apart.
set track_low 1.695
set track_middle 2.085
set track_high 2.48

# Breaks between chains
# Both are wider than the 0.51 um minimum, for the B_N contact in the first
# and the x drop in the second. The first is as narrow as the B_N contact
# allows, which keeps the load diffusion half an Activ space from the edge.
set inverter_break 0.57
set load_break 0.6

# Place the chains
lassign [row::chain {A_N XNA VSS XNB B_N} 0.255 $inverter_nmos_top top] \
    x_an x_a x_vss x_b x_bn
row::chain {A_N XPA VDD XPB B_N} $x_an $pmos_bottom bottom
lassign [row::chain {VSS XD2 d1 XD1 Y XD3 d2 XD4 VSS} [expr {$x_bn + $inverter_break}] \
    $nmos_top top] x_left x_bn_gate x_d1 x_a_gate x_mid x_b_gate x_d2 x_an_gate x_right
row::chain {VDD XR3 q2 XR4 x XR2 q1 XR1 VDD} $x_left $pmos_bottom bottom
lassign [row::chain {x XL1 l1 XL2 VSS} [expr {$x_right + $load_break}] $nmos_top top] \
    x_load x_load_gate x_load_middle
row::chain {Y XU VDD} $x_load $pullup_bottom bottom

# Join the shared gate columns
foreach {lower upper} {XNA XPA XNB XPB XD2 XR3 XD1 XR4 XD3 XR2 XD4 XR1} {
    row::link $lower $upper
}
row::rails

# Input A on the low track
# Both contacts step aside, one from the A_N riser, one from the Y riser.
set a_left [row::gate XNA $track_low 0.11 0]
set a_right [row::gate XD1 $track_low -0.11 0]
row::pin A [expr {$a_left - 0.08}] [expr {$track_low - 0.08}] \
    [expr {$a_right + 0.08}] [expr {$track_low + 0.08}]

# Input B on the middle track
# The left contact steps right, clear of the A contact.
set b_left [row::gate XNB $track_middle 0.085]
set b_right [row::gate XD3 $track_middle]
row::pin B [expr {$b_left - 0.13}] [expr {$track_middle - 0.08}] \
    [expr {$b_right + 0.13}] [expr {$track_middle + 0.08}]

# A_N on the high track
row::riser A_N $x_an
row::path metal1 0.16 [list $x_an $track_high] [list $x_an_gate $track_high]
row::gate XD4 $track_high

# B_N under the tracks
# The B_N gate column turns left just clear of the pull-down diffusion to a
# contact above the inverter NMOS, its leg flush with the pad edge so that
# the poly leaves no notch. A Metal2 strap over the tracks brings the
# inverter PMOS down to the same corner.
set bn_turn 1.57
set bn_low 1.305
set bn_contact [expr {$x_bn + 0.175}]
set bn_leg [expr {$bn_contact + 0.085}]
row::path poly 0.13 [list $x_bn_gate $bn_turn] [list $bn_leg $bn_turn] [list $bn_leg $bn_low]
row::contact $bn_contact $bn_low 0
row::reach B_N $x_bn $bn_low
set bn_via_low 1.225
set bn_via_high 2.95
row::via1 $x_bn $bn_via_low 0
# Fill the corner between the via pad and the contact pad, so that no slot
# stays above the drain contact
row::rect metal1 [expr {$x_bn - 0.11}] [expr {$bn_via_low - 0.21}] \
    [expr {$bn_contact + 0.08}] [expr {$bn_low + 0.13}]
row::via1 $x_bn $bn_via_high 0
row::path metal2 0.22 [list $x_bn $bn_via_low] [list $x_bn $bn_via_high]

# Output Y from the pull-down to the pull-up
row::reach Y $x_mid $track_low
row::reach Y $x_load $track_low
row::pin Y [expr {$x_mid - 0.08}] [expr {$track_low - 0.08}] \
    [expr {$x_load + 0.08}] [expr {$track_low + 0.08}] signal output

# Control node x
# A Metal2 strap leaves the pre-drive over the tracks, drops past the Y
# riser to the pull-up gate, whose poly steps left under the riser, and
# ends on the load drain below the low track.
set x_strap 3.0
set x_gate 2.2
set x_load_via 1.285
set x_drop [expr {$x_right + 0.23}]
set x_via [expr {$x_load - 0.075}]
row::via1 $x_mid $x_strap 0
row::gate XU $x_gate [expr {$x_drop - $x_load_gate}] 0
row::via1 $x_drop $x_gate 0
row::via1 $x_via $x_load_via
row::path metal2 0.22 [list $x_mid $x_strap] [list $x_drop $x_strap] \
    [list $x_drop $x_load_via] [list $x_via $x_load_via]
row::mark x $x_drop $x_gate

# Load gates to VDD
# A poly plate as tall as the contact's poly joins both load gates over
# the load, since a thin bar would leave a notch beside the contact. The
# pull-up's VDD contact comes down to the plate's middle.
set load_height 1.68
set load_left [row::column XL1 $load_height]
set load_right [row::column XL2 $load_height]
row::rect poly [expr {$load_left - 0.065}] [expr {$load_height - 0.15}] \
    [expr {$load_right + 0.065}] [expr {$load_height + 0.15}]
row::contact $x_load_middle $load_height
row::reach VDD $x_load_middle $load_height

# Middle node of the load
# Extend its contact pad down toward the rail to the Metal1 minimum area.
set middle_bottom 0.55
row::reach l1 $x_load_middle $middle_bottom

row::finish
