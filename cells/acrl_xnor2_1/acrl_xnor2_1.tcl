# acrl_xnor2_1 layout recipe

# Sizes come from acrl_xnor2_1.spice. Three pairs of chains share their gate
# columns: the input inverters, the pull-down under the pre-drive, and the
# load under the pull-up. The narrow devices sit at the rails, which leaves
# room beside them for the poly that carries A_N and x.

schematic::read cells/acrl_xnor2_1/acrl_xnor2_1.spice acrl_xnor2_1
row::start acrl_xnor2_1 11

# Device rows
# The wide rows face each other across the channel: the NMOS as high as the
# 0.31 um NWell space allows, the PMOS as high as the 0.33 um pFET to tap
# space allows.
set nmos_top 1.435
set pmos_bottom 2.7
set narrow_nmos_top 0.785
set narrow_pmos_bottom 3.0
set pullup_bottom 2.8

# Channel tracks
set track_low 1.685
set track_middle 2.08
set track_high 2.44

# Breaks between chains
# Both are wider than the 0.51 um minimum, for the poly that passes beside
# the diffusion there.
set inverter_break 0.58
set load_break 0.6

# Place the chains
lassign [row::chain {B_N XNB VSS XNA A_N} 0.255 $narrow_nmos_top top] \
    x_bn x_b x_vss x_a x_an
row::chain {B_N XPB VDD XPA A_N} $x_bn $narrow_pmos_bottom bottom
lassign [row::chain {VSS XD4 d2 XD3 Y XD1 d1 XD2 VSS} [expr {$x_an + $inverter_break}] \
    $nmos_top top] x_left x_an_gate x_d2 x_b_gate x_mid x_a_gate x_d1 x_bn_gate x_right
row::chain {VDD XR1 q1 XR2 x XR4 q2 XR3 VDD} $x_left $pmos_bottom bottom
lassign [row::chain {x XL1 VSS} [expr {$x_right + $load_break}] $narrow_nmos_top top] \
    x_load x_load_gate x_load_vss
row::chain {Y XU VDD} $x_load $pullup_bottom bottom

# Join the shared gate columns
foreach {lower upper} {XNB XPB XNA XPA XD4 XR1 XD3 XR2 XD1 XR4 XD2 XR3} {
    row::link $lower $upper
}
row::rails

# Input B on the low track
# Both contacts step aside, one from the B_N riser, one from the Y riser.
set b_left [row::gate XNB $track_low 0.11 0]
set b_right [row::gate XD3 $track_low -0.11 0]
row::pin B [expr {$b_left - 0.08}] [expr {$track_low - 0.08}] \
    [expr {$b_right + 0.08}] [expr {$track_low + 0.08}]

# Input A on the middle track
set a_left [row::gate XNA $track_middle 0.085]
set a_right [row::gate XD1 $track_middle]
row::pin A [expr {$a_left - 0.13}] [expr {$track_middle - 0.08}] \
    [expr {$a_right + 0.13}] [expr {$track_middle + 0.08}]

# B_N on the high track
row::riser B_N $x_bn
row::path metal1 0.16 [list $x_bn $track_high] [list $x_bn_gate $track_high]
row::gate XD2 $track_high

# A_N through poly under the tracks
# The A_N gate runs out under the channel to a contact below it and one
# above it, beside the inverter outputs, so that the tracks pass between.
set branch 1.57
set an_low 1.15
set an_high 2.78
set branch_down [expr {$x_an + 0.14}]
set branch_up [expr {$x_an + 0.225}]
row::path poly 0.13 [list $x_an_gate $branch] [list $branch_down $branch] \
    [list $branch_down $an_low]
row::path poly 0.13 [list $branch_up $branch] [list $branch_up $an_high]
row::contact $branch_down $an_low 0
row::reach A_N $x_an $an_low
row::path metal1 0.16 [list $x_an $an_low] [list $branch_down $an_low]
row::contact $branch_down $an_high
row::reach A_N $x_an $an_high

# Output Y from the pull-down to the pull-up
row::reach Y $x_mid $track_low
row::reach Y $x_load $track_low
row::pin Y [expr {$x_mid - 0.08}] [expr {$track_low - 0.08}] \
    [expr {$x_load + 0.08}] [expr {$track_low + 0.08}] signal output

# Control node x
# The pull-up gate steps left past the Y riser to a via, where a Metal2
# strap from the pre-drive lands, and a poly branch takes x down to the load.
set x_gate 2.2
set x_low 1.2
set x_strap 3.0
set x_via [expr {$x_right + 0.23}]
set x_branch [expr {$x_right + 0.39}]
row::gate XU $x_gate [expr {$x_via - $x_load_gate}] 0
row::via1 $x_via $x_gate 0
row::via1 $x_mid $x_strap 0
row::path metal2 0.22 [list $x_mid $x_strap] [list $x_via $x_strap] [list $x_via $x_gate]
row::path poly 0.13 [list $x_branch $x_gate] [list $x_branch $x_low]
row::contact $x_branch $x_low 0
row::reach x $x_load $x_low
row::rect metal1 [expr {$x_branch - 0.08}] [expr {$x_low - 0.13}] \
    [expr {$x_load + 0.08}] [expr {$x_low + 0.13}]
row::mark x $x_load $x_low

# Load gate to VDD
set load_height 1.1
set load_contact [row::gate XL1 $load_height 0.1 0]
row::reach VDD $x_load_vss $load_height
row::path metal1 0.16 [list $load_contact $load_height] [list $x_load_vss $load_height]

row::finish
