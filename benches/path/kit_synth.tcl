# Kit comparator synthesis

# Runs in Yosys (yosys -c benches/path/kit_synth.tcl) from the project's
# root. Maps benches/path/kit_eq32.v to sg13g2_stdcell with ABC and writes
# the flat SPICE subcircuit that the path study simulates with the kit's
# own cell netlists. Yosys adds no port buffers, so none are there.

source benches/path/kit_netlist.tcl

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells [file join $kit spice sg13g2_stdcell.spice]
file mkdir build/path

# Map to kit cells
yosys read_verilog benches/path/kit_eq32.v
yosys synth -top kit_eq32 -flatten
yosys abc -liberty $liberty
yosys opt_clean
yosys tee -o build/path/kit_eq32.stat stat -liberty $liberty
yosys write_json build/path/kit_eq32.json

# Write the SPICE subcircuit
kit_netlist::write build/path/kit_eq32.json $cells benches/path/kit_eq32.spice \
    "benches/path/kit_synth.tcl from benches/path/kit_eq32.v"
