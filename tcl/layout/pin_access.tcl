# Pin access of the row cells
#
# openroad -exit tcl/layout/pin_access.tcl with the environment
#   CELLS   cells to check
#   LEFS    their LEF files
#   REPORT  report to write
#
# The detailed router's pin access places each cell alone and must find a
# Via1 to every signal pin whose Metal1 pad breaks no spacing rule with the
# cell's other Metal1. A pin without an access point stops the router at
# global routing (DRT-0073), so any miss fails. The cell stands in each of
# the eight rows after which the 0.48 um Metal1 tracks repeat (3.78 um
# rows), at the row's first site, and takes each of the four orientations
# twice, the two of its row in turn. The other orientation of each row and
# the seven offsets after which the 0.42 um Metal2 tracks repeat across
# 0.48 um sites changed no result in the runs of 2026-12-23, before and
# after the landings, and are left out for time.

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set cells $::env(CELLS)
set report_path $::env(REPORT)
set run [file dirname $report_path]
file mkdir $run

# Kit technology and the cells
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(LEFS) {
    read_lef $lef
}
set db [ord::get_db]

# Signal pins of a cell
proc signal_pins {master} {
    set pins {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] eq "SIGNAL"} {
            lappend pins [$mterm getName]
        }
    }
    return $pins
}

# Write a netlist of one instance, each pin on its own net
set netlist [open $run/pin_access.v w]
puts $netlist "// Pin access netlist, written by tcl/layout/pin_access.tcl"
puts $netlist "module pin_access ();"
set index 0
foreach cell $cells {
    set master [$db findMaster $cell]
    if {$master eq "NULL"} {
        puts stderr "pin access: no LEF macro for $cell"
        exit 1
    }
    set connections {}
    foreach pin [signal_pins $master] {
        puts $netlist "    wire cell${index}_$pin;"
        lappend connections ".$pin\(cell${index}_$pin\)"
    }
    puts $netlist "    $cell cell$index ([join $connections {, }]);"
    incr index
}
puts $netlist "endmodule"
close $netlist

# Floorplan of eight rows, wide enough for the widest cell
read_verilog $run/pin_access.v
link_design pin_access
initialize_floorplan -die_area {0 0 100 40} -core_area {5 5.67 95 35.91} -site CoreSite
source $platform/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5
set block [ord::get_db_block]

# Park every instance out of the way
proc park {block} {
    foreach inst [$block getInsts] {
        $inst setPlacementStatus UNPLACED
    }
}

# Run pin access and return the pins it finds no access point for
# Each miss is read from the router's message, its pin disconnected and the
# run repeated, so that one run names every pin without access.
proc misses {block instance} {
    set missed {}
    while {1} {
        utl::redirectStringBegin
        set failed [catch {pin_access} message]
        set log [utl::redirectStringEnd]
        if {!$failed} {
            return $missed
        }
        if {![regexp {No access point for [^/]+/(\S+) } $log - pin]} {
            puts stderr "pin access: unexpected failure: $message"
            puts stderr $log
            exit 1
        }
        lappend missed $pin
        [$instance findITerm $pin] disconnect
    }
}

# Placements as row and orientation
set placements {}
foreach row {0 1 2 3 4 5 6 7} orientation {R0 MX MY R180 R0 MX MY R180} {
    lappend placements [list $row $orientation]
}

set total_misses 0
set lines {}
set index 0
foreach cell $cells {
    set instance [$block findInst cell$index]
    set pins [signal_pins [$instance getMaster]]
    foreach placement $placements {
        lassign $placement row orientation
        # Place the cell alone in its row
        park $block
        set x 6.24
        set y [expr {round((5.67 + $row * 3.78) * 1000) / 1000.0}]
        place_inst -name cell$index -location [list $x $y] -orientation $orientation \
            -status PLACED
        foreach pin $pins {
            set iterm [$instance findITerm $pin]
            if {[$iterm getNet] eq "NULL"} {
                $iterm connect [$block findNet cell${index}_$pin]
            }
        }
        # Keep only this instance's pins on nets
        foreach other [$block getInsts] {
            if {$other eq $instance} continue
            foreach iterm [$other getITerms] {
                if {[$iterm getNet] ne "NULL"} {
                    $iterm disconnect
                }
            }
        }
        set missed [misses $block $instance]
        incr total_misses [llength $missed]
        set verdict [expr {[llength $missed] == 0 ? "all pins" : "missed [join $missed { }]"}]
        lappend lines "| $cell | $row | $orientation | $verdict |"
        puts "pin access: $cell row $row $orientation: $verdict"
    }
    incr index
}

# Report
set out [open $report_path w]
puts $out "# Pin access of the row cells"
puts $out ""
puts $out "Written by tcl/layout/pin_access.tcl."
puts $out ""
puts $out "| Cell | Row | Orientation | Access |"
puts $out "|---|---|---|---|"
foreach line $lines {
    puts $out $line
}
puts $out ""
puts $out "Pins without access: $total_misses"
close $out
puts "pin access: $total_misses pins without access, report in $report_path"
exit [expr {$total_misses > 0}]
