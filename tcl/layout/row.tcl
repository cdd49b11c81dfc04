# Row cell template

# Procedures that a cell recipe calls inside Magic (batch, kit magicrc).
# The template's numbers come from build/kit_row.tcl, which
# tcl/layout/kit_row.py reads from the kit's sg13g2_stdcell LEF and GDS.
# All coordinates are in microns, on the 0.005 um grid.

namespace eval row {
    # Template read from the kit
    variable site
    variable height
    variable rail_half
    variable well_bottom
    variable well_top
    variable well_overhang
    variable tap_half
    variable psd_bottom
    variable psd_top

    # Cell in progress
    variable cell ""
    variable width 0
    variable devices {}
}

# Round to the manufacturing grid
proc row::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint one rectangle
proc row::rect {layer x1 y1 x2 y2} {
    set xa [row::grid [expr {min($x1, $x2)}]]
    set xb [row::grid [expr {max($x1, $x2)}]]
    set ya [row::grid [expr {min($y1, $y2)}]]
    set yb [row::grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Start a cell of a number of sites
proc row::start {name sites} {
    foreach value {site height rail_half well_bottom well_top well_overhang tap_half} {
        variable $value
    }
    variable cell $name
    variable width [row::grid [expr {$sites * $site}]]
    variable devices {}

    # Start from an empty cell, never from an older build
    file delete -force [file join [row::build_mag] $name.mag]
    load $name -silent
    box 0 0 0 0

    # Draw wells and rails
    row::rect nwell [expr {-$well_overhang}] $well_bottom \
        [expr {$width + $well_overhang}] $well_top
    row::rect metal1 0 [expr {-$rail_half}] $width $rail_half
    row::rect metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]

    # Draw tap strips under the rails
    row::rect psd 0 [expr {-$tap_half}] $width $tap_half
    row::rect nsd 0 [expr {$height - $tap_half}] $width [expr {$height + $tap_half}]
    for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
        row::rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        row::rect nsc [expr {$x - 0.08}] [expr {$height - 0.08}] \
            [expr {$x + 0.08}] [expr {$height + 0.08}]
    }
}

# Read terminal boxes of a generated device
#
# Magic writes the device cell in internal units (0.005 um with magscale 1 2).
# Returns a dict: D, S, G -> {x1 y1 x2 y2} of the contact, in microns. The
# placement uses G to put the gate contact where the recipe asks.
proc row::device_terminals {devcell} {
    set path [file join [row::build_mag] $devcell.mag]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set section ""
    set result [dict create]
    set contacts {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$section in {ndiffc pdiffc polycont}} {
                lappend contacts [list $section [expr {$a * 0.005}] [expr {$b * 0.005}] \
                    [expr {$c * 0.005}] [expr {$d * 0.005}]]
            }
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ ([DSG])$} $line -> layer lx ly name]} {
            set lx [expr {$lx * 0.005}]
            set ly [expr {$ly * 0.005}]
            foreach contact $contacts {
                lassign $contact type x1 y1 x2 y2
                if {$type eq $layer && $lx >= $x1 && $lx <= $x2 && $ly >= $y1 && $ly <= $y2} {
                    dict set result $name [list $x1 $y1 $x2 $y2]
                }
            }
        }
    }
    foreach name {D S G} {
        if {![dict exists $result $name]} {
            error "device cell $devcell has no terminal $name"
        }
    }
    return $result
}

# Folder of generated Magic cells
proc row::build_mag {} {
    variable build_mag
    return $build_mag
}
set row::build_mag [file normalize build/mag]

# Place a device of the schematic
#
# kind is sg13_lv_nmos or sg13_lv_pmos, x the gate centre, ygate the centre
# of the gate contact, gate top or bottom. D sits left of the gate and S
# right; the schematic's terminal order does not matter to LVS.
proc row::device {name kind w l x ygate gate} {
    variable devices
    variable cell
    set top [expr {$gate eq "top" ? 1 : 0}]
    set bottom [expr {$gate eq "bottom" ? 1 : 0}]
    set devcell [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 \
        topc $top botc $bottom viasrc 0 viadrn 0 viagate 0 full_metal 0]
    load $devcell -silent
    row::save $devcell
    load $cell -silent
    set boxes [row::device_terminals $devcell]
    lassign [dict get $boxes G] gx1 gy1 gx2 gy2
    set dx [row::grid [expr {$x - ($gx1 + $gx2) / 2.0}]]
    set dy [row::grid [expr {$ygate - ($gy1 + $gy2) / 2.0}]]
    box ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $devcell child 0 0 parent ${dx}um ${dy}um
    identify $name
    select clear
    lappend devices $name
    return $devcell
}

# Metal wire along one axis
#
# A path of points; each segment runs along x or y with the given width.
proc row::path {layer width args} {
    set half [expr {$width / 2.0}]
    set points $args
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] x1 y1
        lassign [lindex $points [expr {$i + 1}]] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "path segment ($x1 $y1) to ($x2 $y2) is not along an axis"
        }
        row::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via from Metal1 to Metal2
#
# Pads are 0.22 by 0.42 um, long along the wire, which meets the Metal1
# minimum area on its own.
proc row::via1 {x y {horizontal 1}} {
    if {$horizontal} {
        set dx 0.21
        set dy 0.11
    } else {
        set dx 0.11
        set dy 0.21
    }
    row::rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    row::rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    row::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a device by its schematic name
proc row::place {name x ygate gate} {
    return [row::device $name [schematic::get $name kind] [schematic::get $name w] \
        [schematic::get $name l] $x $ygate $gate]
}

# Via from Metal2 to Metal3
proc row::via2 {x y} {
    row::rect metal2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    row::rect metal3 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    row::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked vias from Metal1 to a Metal3 track
#
# A lone stack needs the Metal2 minimum area (0.144 um2): its pad is
# 0.50 by 0.42 um across the track, or 0.22 by 0.66 um along x = const.
proc row::stack {x y {orient horizontal}} {
    row::via1 $x $y 0
    row::via2 $x $y
    if {$orient eq "horizontal"} {
        row::rect metal2 [expr {$x - 0.25}] [expr {$y - 0.21}] [expr {$x + 0.25}] [expr {$y + 0.21}]
    } else {
        row::rect metal2 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
    }
}

# Vertical Metal2 riser between two heights
proc row::riser {x y1 y2} {
    row::path metal2 0.22 [list $x $y1] [list $x $y2]
}

# Horizontal Metal3 track between stacks
proc row::track {y x1 x2} {
    row::path metal3 0.2 [list $x1 $y] [list $x2 $y]
}

# Check that every schematic device is placed once
proc row::check_placed {} {
    variable devices
    set placed [lsort $devices]
    set wanted [schematic::names]
    if {$placed ne $wanted} {
        error "placed devices {$placed} differ from the schematic {$wanted}"
    }
}

# Label a port on Metal1 in the top cell
proc row::pin {name x1 y1 x2 y2 {use signal} {direction input}} {
    row::rect metal1 $x1 $y1 $x2 $y2
    box [row::grid $x1]um [row::grid $y1]um [row::grid $x2]um [row::grid $y2]um
    label $name FreeSans 0.1 0 0 0 c metal1
    select area label
    port make
    port use $use
    port class $direction
    select clear
}

# Label an inner net, so that probes reach it after extraction
proc row::mark {name x y} {
    box [row::grid $x]um [row::grid $y]um [row::grid $x]um [row::grid $y]um
    label $name FreeSans 0.1 0 0 0 c metal1
}

# Finish the cell: rail pins, boundary, views
proc row::finish {} {
    variable cell
    variable width
    variable height
    variable rail_half

    row::check_placed

    # Label the rails as abutting supply pins
    row::pin VSS 0 [expr {-$rail_half}] $width $rail_half ground inout
    row::pin VDD 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}] power inout

    # Cover the PMOS band with pSD edge to edge, as the kit's cells do, so
    # that the implant of neighbouring cells merges instead of leaving a gap
    variable psd_bottom
    variable psd_top
    set band [list 0 $psd_bottom $width $psd_top]
    property MASKHINTS_PSD [join [lmap value $band {format %.3fum $value}]]

    # Set the boundary; tcl/layout/boundary.py adds prBoundary to the GDS
    property FIXED_BBOX "0 0 ${width}um ${height}um"

    # Name the LEF class and site
    property LEFclass "CORE"
    property LEFsite "CoreSite"
    property LEFsymmetry "X Y"

    select top cell
    row::save $cell
}

# Save the edit cell into the build folder under its own name
#
# Magic renames a cell that is saved to a path, so set its folder first.
proc row::save {name} {
    cellname filepath $name [row::build_mag]
    magic::save
}
