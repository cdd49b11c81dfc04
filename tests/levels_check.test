# Levels figure against a second simulation

# The levels bench reads settled levels from .op. This runs acrl_xnor2_1's
# schematic at sf, 0.36 V, -40 C in the low state A=1, B=0 once more as a
# transient from all nodes at 0 V, and compares the settled Y and x with the
# .op values. It then feeds the .op values to the post-processor and checks
# low_pct against the hand figure 100 * V(Y) / VDD.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sizing sizing.tcl]
source [file join $root benches levels_post.tcl]
set folder [file join $root build tests levels_check]

# Both simulations in one deck
set deck "* acrl_xnor2_1 low state at sf, 0.36 V, -40 C
.lib cornerMOSlv.lib mos_sf
.include [file join $root cells acrl_xnor2_1 acrl_xnor2_1.spice]
.temp -40
VDD vdd 0 0.36
VA a 0 0.36
VB b 0 0
XDUT a b y vdd 0 acrl_xnor2_1
.control
set num_threads=1
op
echo \"RESULT op_y \$&v(y)\"
echo \"RESULT op_x \$&v(xdut.x)\"
tran 100n 2m uic
let last = length(v(y)) - 1
let settled_y = v(y)\[last\]
let settled_x = v(xdut.x)\[last\]
echo \"RESULT tran_y \$&settled_y\"
echo \"RESULT tran_x \$&settled_x\"
.endc
.end
"

test levels-check-1.1 {.op and a settled transient agree within 0.5% of VDD} -body {
    puts "levels_check.test: running .op and transient at sf, 0.36 V, -40 C"
    set log [sizing::run $folder $deck]
    foreach name {op_y op_x tran_y tran_x} {
        set $name [sizing::value $log $name]
    }
    puts "levels_check.test: Y $op_y V (.op) $tran_y V (tran), x $op_x V (.op) $tran_x V (tran)"
    list [expr {abs($op_y - $tran_y) < 0.005 * 0.36}] [expr {abs($op_x - $tran_x) < 0.005 * 0.36}]
} -result {1 1}

test levels-check-1.2 {post-processor low_pct equals the hand figure} -body {
    set log [file join $folder ngspice.log]
    set op_y [sizing::value $log op_y]
    set op_x [sizing::value $log op_x]
    # Write a levels file as the bench would, with a high node to complete it
    set path [file join $folder levels.txt]
    set handle [open $path w]
    puts $handle "vdd 0.36\nacrl_xnor2_1 A1_B0 Y 0 $op_y\nacrl_xnor2_1 A0_B0 Y 1 0.36\nacrl_xnor2_1 A1_B0 x raised $op_x"
    close $handle
    set summary [levels::summarise [levels::read $path]]
    set hand [expr {100.0 * $op_y / 0.36}]
    puts "levels_check.test: hand low level [format %.4f $hand] %"
    expr {abs([dict get $summary low_pct value] - $hand) < 1e-6}
} -result 1

cleanupTests
