# Hold the compare cells

# The resizer may neither size, swap nor buffer the compare cells of the tag
# match block, nor the nets they drive. The ACRL cells share functions with
# kit cells (acrl_xnor2_1 with sg13g2_xnor2_1), so without this the resizer
# weighs swapping them, and it chains buffers without end on an ACRL output
# into a kit flip-flop, whose 1.20 V slew limit no buffer can meet from a
# 0.40 V cell (OpenROAD 26Q2 stopped on signal 11 there). The kit block holds
# its kit equivalents the same way, so that both blocks route the same logic.

# Join the supply pins first
# global_connect leaves the pins of a held instance alone, so the rules
# of the platform's pdn.tcl run here once before the hold.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Hold each compare cell and the nets it drives
set held_cells 0
set held_nets 0
foreach pattern {handle_compare* parity* match_reduce* length_reduce*} {
    foreach cell [get_cells $pattern] {
        set_dont_touch $cell
        incr held_cells
        foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
            set_dont_touch [get_nets -of_objects $pin]
            incr held_nets
        }
    }
}
puts "keep cells: held $held_cells compare cells and $held_nets nets they drive"
if {$held_cells == 0} {
    error "keep cells: no compare cell found"
}
