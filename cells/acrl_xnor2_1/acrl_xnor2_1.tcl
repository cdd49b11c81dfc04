# acrl_xnor2_1 layout recipe

# Sizes come from acrl_xnor2_1.spice. Devices sit in four chains that
# share diffusion: input inverters, pre-drive, pull-down and load, with the
# inverter PMOS and the pull-up in the NWell row. Gate nets run on Metal3
# tracks, reached by Metal2 risers from the gate contacts.

schematic::read cells/acrl_xnor2_1/acrl_xnor2_1.spice acrl_xnor2_1
row::start acrl_xnor2_1 21

# Contact rows
# The NMOS gate row sits as high as the 0.31 um NWell space allows, so that
# 0.95 um devices clear the substrate tap's pSD by 0.3 um.
set nmos_gate 1.655
set pmos_gate 2.155
set pullup_gate 2.25
set gate_via 1.76

# Metal3 tracks
set track_y 0.65
set track_x 1.10
set track_a 1.88
set track_b 2.30
set track_an 2.72
set track_bn 3.14

# Input inverters
row::place XNA 0.72 $nmos_gate top
row::place XNB 1.23 $nmos_gate top
row::place XPA 0.72 $pmos_gate bottom
row::place XPB 1.23 $pmos_gate bottom

# Join each inverter's gates into its input pin
foreach {name x} {A 0.72 B 1.23} {
    row::pin $name [expr {$x - 0.13}] 1.575 [expr {$x + 0.13}] 2.235
}
row::stack 0.72 $track_a vertical
row::via1 1.23 1.875 0
row::riser 1.23 1.875 $track_b
row::via2 1.23 $track_b

# Tie inverter sources to the rails
row::rect metal1 0.845 0 1.105 1.365
row::rect metal1 0.845 2.445 1.105 3.78

# Carry the inverter outputs up to their tracks
row::rect metal1 0.25 1.205 0.41 [expr {$track_an + 0.15}]
row::stack 0.33 $track_an vertical
row::rect metal1 1.54 1.205 1.70 [expr {$track_bn + 0.15}]
row::stack 1.58 $track_bn

# Pre-drive chain: VDD | A | q1 | B_N | x | A_N | q2 | B | VDD
row::place XR1 2.355 $nmos_gate top
row::place XR2 2.865 $nmos_gate top
row::place XR4 3.375 $nmos_gate top
row::place XR3 3.885 $nmos_gate top
row::rect metal1 1.885 0.555 2.045 3.78
row::rect metal1 4.195 0.555 4.355 3.78
row::stack 3.12 $track_x

# Pull-down chain: Y | A | d1 | B_N | VSS | A_N | d2 | B | Y
row::place XD1 5.055 $nmos_gate top
row::place XD2 5.565 $nmos_gate top
row::place XD4 6.075 $nmos_gate top
row::place XD3 6.585 $nmos_gate top
row::rect metal1 5.69 0 5.95 0.9
row::stack 4.80 $track_y
row::stack 6.84 $track_y vertical
row::track $track_y 4.80 6.84

# Gate risers of both chains
foreach {x track} [list 2.355 $track_a 2.865 $track_bn 3.375 $track_an 3.885 $track_b \
                       5.055 $track_a 5.565 $track_bn 6.075 $track_an 6.585 $track_b] {
    row::via1 $x $gate_via 0
    row::riser $x $gate_via $track
    row::via2 $x $track
}

# Widen the short risers of A to the Metal2 minimum area
foreach x {2.355 5.055} {
    row::rect metal2 [expr {$x - 0.11}] 1.55 [expr {$x + 0.11}] 2.21
}
row::track $track_a 0.72 5.055
row::track $track_b 1.23 6.585
row::track $track_an 0.33 6.075
row::track $track_bn 1.58 5.565

# Ratioed pull-up above the pull-down chain; its drain is the Y pin
row::place XU 6.885 $pullup_gate bottom
row::pin Y 4.565 0.555 4.725 2.635 signal output

# Load chain: x | VDD | l1 | VDD | l2 | VDD | l3 | VDD | VSS
row::place XL1 7.635 $nmos_gate top
row::place XL2 8.205 $nmos_gate top
row::place XL3 8.775 $nmos_gate top
row::place XL4 9.345 $nmos_gate top
row::rect metal1 7.505 1.575 9.91 1.735
row::rect metal1 9.75 1.575 9.91 3.78
row::rect metal1 9.50 0 9.76 1.365

# Pad the inner stack contacts to the Metal1 minimum area
foreach x {7.92 8.49 9.06} {
    row::rect metal1 [expr {$x - 0.13}] 1.015 [expr {$x + 0.13}] 1.365
}

# Control node x: pre-drive, load and pull-up gate
row::stack 7.35 $track_x vertical
row::track $track_x 3.12 7.35
row::riser 7.35 $track_x $pullup_gate
row::via1 7.35 $pullup_gate 0
row::mark x 7.35 1.285

# Pull-up source to VDD
row::rect metal1 8.975 2.475 9.235 3.78

row::finish
