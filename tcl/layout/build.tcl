# Cell layout build

# Runs inside Magic with the kit's magicrc. The cell name comes from the
# environment (CELL); the recipe is cells/CELL/CELL.tcl.

set cell $env(CELL)
set here [file dirname [file normalize [info script]]]
source [file join $here schematic.tcl]
source [file join $here row.tcl]
source build/kit_row.tcl
file mkdir build/mag build/gds build/lef
addpath build/mag

# Draw the cell
puts "layout: drawing $cell"
drc off
source cells/$cell/$cell.tcl

# Check the rules that Magic knows
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "layout: $cell has $errors Magic DRC errors"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"
    }
    puts "layout: $cell fails Magic DRC"
    exit 1
}

# Write GDS and LEF
puts "layout: writing GDS and LEF"
gds write build/gds/$cell.gds
file mkdir build/magic
lef write build/magic/$cell.lef
quit -noprompt
