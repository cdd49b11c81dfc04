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
    variable contacts {}
    variable placed
    array set placed {}

    # Generated device cells, by kind and size
    variable generated
    array set generated {}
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
    variable contacts {}
    variable placed
    array unset placed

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

# Read the shapes of a generated device
#
# Magic writes the device cell in internal units (0.005 um with magscale 1 2).
# Returns a dict: gate -> {x1 y1 x2 y2} of the channel, D and S -> the boxes
# of the diffusion contacts, all in microns.
proc row::device_shapes {devcell} {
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
            set box [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
            if {$section in {nmos pmos}} {
                dict set result gate $box
            } elseif {$section in {ndiffc pdiffc}} {
                lappend contacts $box
            }
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ ([DS])$} $line -> lx ly name]} {
            set lx [expr {$lx * 0.005}]
            set ly [expr {$ly * 0.005}]
            foreach box $contacts {
                lassign $box x1 y1 x2 y2
                if {$lx >= $x1 && $lx <= $x2 && $ly >= $y1 && $ly <= $y2} {
                    dict set result $name $box
                }
            }
        }
    }
    foreach name {gate D S} {
        if {![dict exists $result $name]} {
            error "device cell $devcell has no $name"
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

# Generate a device cell once for each kind and size
#
# The generator draws no gate contact; row::gate adds one where the wiring
# wants it. Returns the cell name and its shapes.
proc row::generate {kind w l} {
    variable cell
    variable generated
    set key [list $kind $w $l]
    if {![info exists generated($key)]} {
        set devcell [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
        load $devcell -silent
        row::save $devcell
        load $cell -silent
        set generated($key) [list $devcell [row::device_shapes $devcell]]
    }
    return $generated($key)
}

# Place a device of the schematic
#
# kind is sg13_lv_nmos or sg13_lv_pmos, x the gate centre, and y the edge of
# the channel on side (top or bottom), the side its gate is reached from.
# D sits left of the gate and S right; the schematic's terminal order does
# not matter to LVS.
proc row::device {name kind w l x y side} {
    variable devices
    variable placed
    if {$side ni {top bottom}} {
        error "device $name: side is $side, not top or bottom"
    }
    lassign [row::generate $kind $w $l] devcell shapes
    lassign [dict get $shapes gate] gx1 gy1 gx2 gy2
    set edge [expr {$side eq "top" ? $gy2 : $gy1}]
    set dx [row::grid [expr {$x - ($gx1 + $gx2) / 2.0}]]
    set dy [row::grid [expr {$y - $edge}]]
    box ${dx}um ${dy}um ${dx}um ${dy}um
    getcell $devcell child 0 0 parent ${dx}um ${dy}um
    identify $name
    select clear
    lappend devices $name

    # Keep the channel and contact rows for the wiring
    lassign [dict get $shapes D] cx1 cy1 cx2 cy2
    set placed($name) [dict create kind $kind x [row::grid $x] l $l \
        bottom [row::grid [expr {$gy1 + $dy}]] top [row::grid [expr {$gy2 + $dy}]] \
        contact_bottom [row::grid [expr {$cy1 + $dy}]] \
        contact_top [row::grid [expr {$cy2 + $dy}]]]
}

# Place a device by its schematic name
proc row::place {name x y side} {
    row::device $name [schematic::get $name kind] [schematic::get $name w] \
        [schematic::get $name l] $x $y $side
}

# Lay a chain of devices that share diffusion
#
# items alternates the nets of the diffusion contacts with the devices between
# them, left to right, such as {VSS XD4 d2 XD3 Y}. x0 is the centre of the
# first contact, y and side as in row::device. Each device must join its two
# neighbouring nets in the schematic. The devices of a chain share contacts,
# so they need one kind and size: beside a wider device's contact, a narrow
# gate comes 0.04 um from its diffusion, and the contacts overlap in part.
# Returns the x of every item, contacts and gates alike.
proc row::chain {items x0 y side} {
    variable contacts
    variable placed
    set count [llength $items]
    if {$count < 3 || $count % 2 == 0} {
        error "chain {$items} does not alternate nets and devices"
    }
    set first [lindex $items 1]
    set x [row::grid $x0]
    set positions [list $x]
    for {set i 1} {$i < $count} {incr i 2} {
        set name [lindex $items $i]
        set nets [lsort [list [lindex $items [expr {$i - 1}]] [lindex $items [expr {$i + 1}]]]]

        # Check the device against the schematic
        set ends [lsort [list [schematic::get $name drain] [schematic::get $name source]]]
        if {$ends ne $nets} {
            error "chain: $name joins [join $ends { and }], not [join $nets { and }]"
        }
        foreach field {kind w l} {
            if {[schematic::get $name $field] != [schematic::get $first $field]} {
                error "chain: $name differs from $first in $field"
            }
        }

        # Place the device with its left contact on the last one
        lassign [row::generate [schematic::get $name kind] [schematic::get $name w] \
            [schematic::get $name l]] devcell shapes
        lassign [dict get $shapes gate] gx1 gy1 gx2 gy2
        lassign [dict get $shapes D] cx1 cy1 cx2 cy2
        set offset [expr {($gx1 + $gx2 - $cx1 - $cx2) / 2.0}]
        set gate [row::grid [expr {$x + $offset}]]
        row::place $name $gate $y $side
        set x [row::grid [expr {$gate + $offset}]]
        lappend positions $gate $x
    }

    # Record the contacts for the wiring
    for {set i 0} {$i < $count} {incr i 2} {
        set info $placed([lindex $items [expr {max($i - 1, 1)}]])
        lappend contacts [list [lindex $items $i] [lindex $positions $i] \
            [dict get $info contact_bottom] [dict get $info contact_top] [dict get $info kind]]
    }
    return $positions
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

# Poly contact with its Metal1 pad
#
# The pad is 0.26 um along x and 0.16 um tall, which keeps it clear of a
# diffusion contact below, or turned when horizontal is 0, which keeps it
# clear of a riser beside it.
proc row::contact {x y {horizontal 1}} {
    if {$horizontal} {
        set dx 0.13
        set dy 0.08
    } else {
        set dx 0.08
        set dy 0.13
    }
    row::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    row::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    row::rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Run a gate column to a height, with no contact
#
# The gate of device name runs from its channel to height y, where a poly
# contact, bar, turn or jumper meets it. Returns the x of the column.
proc row::column {name y} {
    variable placed
    set info $placed($name)
    set x [dict get $info x]
    set half [expr {[dict get $info l] / 2.0}]
    if {$y > [dict get $info top]} {
        row::rect poly [expr {$x - $half}] [dict get $info top] [expr {$x + $half}] [expr {$y + $half}]
    } else {
        row::rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [dict get $info bottom]
    }
    return $x
}

# Run a gate to a poly contact
#
# The gate of device name runs from its channel to height y, then along x by
# dx, and ends in a contact there. Returns the x of the contact.
proc row::gate {name y {dx 0} {horizontal 1}} {
    variable placed
    set x [row::column $name $y]
    set half [expr {[dict get $placed($name) l] / 2.0}]
    if {$dx != 0} {
        row::rect poly $x [expr {$y - $half}] [expr {$x + $dx}] [expr {$y + $half}]
    }
    row::contact [expr {$x + $dx}] $y $horizontal
    return [row::grid [expr {$x + $dx}]]
}

# Join the gates of two devices in one column
proc row::link {lower upper} {
    variable placed
    set x [dict get $placed($lower) x]
    if {abs($x - [dict get $placed($upper) x]) > 0.001} {
        error "link: $lower and $upper are not in one column"
    }
    set half [expr {[dict get $placed($lower) l] / 2.0}]
    row::rect poly [expr {$x - $half}] [dict get $placed($lower) top] \
        [expr {$x + $half}] [dict get $placed($upper) bottom]
}

# Diffusion contact of net at x nearest to height y
#
# Returns its bottom and top. The caller names itself in the error.
proc row::nearest {caller net x y} {
    variable contacts
    set best ""
    foreach contact $contacts {
        lassign $contact name cx bottom top
        if {$name ne $net || abs($cx - $x) > 0.001} continue
        set distance [expr {max($bottom - $y, $y - $top, 0)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $bottom $top]
        }
    }
    if {$best eq ""} {
        error "$caller: no contact of $net at x = $x"
    }
    return [lrange $best 1 2]
}

# Run Metal1 from a diffusion contact to height y
#
# Takes the contact of net at x nearest to y, so the recipe names what it
# expects there. The strip is 0.16 um wide and ends with its centre at y.
proc row::reach {net x y} {
    lassign [row::nearest reach $net $x $y] bottom top
    row::rect metal1 [expr {$x - 0.08}] [expr {min($bottom, $y - 0.08)}] \
        [expr {$x + 0.08}] [expr {max($top, $y + 0.08)}]
}

# Join the NMOS and PMOS contacts of a net in one column
proc row::riser {net x} {
    variable contacts
    set bottom ""
    set top ""
    foreach contact $contacts {
        lassign $contact name cx low high
        if {$name ne $net || abs($cx - $x) > 0.001} continue
        set bottom [expr {$bottom eq "" ? $low : min($bottom, $low)}]
        set top [expr {$top eq "" ? $high : max($top, $high)}]
    }
    if {$bottom eq ""} {
        error "riser: no contact of $net at x = $x"
    }
    row::rect metal1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
}

# Tie every supply contact to its rail
proc row::rails {} {
    variable contacts
    variable height
    foreach contact $contacts {
        lassign $contact net x bottom top kind
        if {$net eq "VSS" && $kind eq "sg13_lv_nmos"} {
            row::rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $top
        } elseif {$net eq "VDD" && $kind eq "sg13_lv_pmos"} {
            row::rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $height
        }
    }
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

# Additions for acrl_eq4_1

# Turn a gate column to the drain of the inverter beside it
#
# The gate column of device name turns at height turn toward the drain
# contact at x out and ends in a poly contact at height y, 0.15 um from the
# drain on the column's side. A Metal1 plate joins the pad to the drain. The
# inverter's output then crosses the channel in the column's poly, under
# the tracks. Returns the x of the contact.
proc row::turn {name out turn y} {
    variable placed
    set column [dict get $placed($name) x]
    set net [schematic::get $name gate]
    set side [expr {$column > $out ? 1 : -1}]
    set pad [row::grid [expr {$out + 0.15 * $side}]]
    set leg [row::grid [expr {$pad + 0.085 * $side}]]

    # Find the drain of the gate's net nearest the contact
    lassign [row::nearest turn $net $out $y] bottom top

    # Draw the poly, the contact and the plate
    row::path poly [dict get $placed($name) l] [list $column $turn] [list $leg $turn] \
        [list $leg $y]
    row::contact $pad $y 0
    row::rect metal1 [expr {$out - 0.08 * $side}] [expr {min($bottom, $y - 0.13)}] \
        [expr {$pad + 0.08 * $side}] [expr {max($top, $y + 0.13)}]
    return $pad
}

# Via from Metal1 to Metal2 on a wire
#
# Pads are 0.30 by 0.22 um, long along x, just enough for the Via1
# enclosure rules. They are short of the minimum areas, so the via must
# land on a Metal1 wire and carry a Metal2 wire.
proc row::landing {x y} {
    foreach layer {metal1 metal2} {
        row::rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    }
    row::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Additions for acrl_nor8_1

# Join gate columns below the NMOS row
#
# A poly bar at height y, under the diffusion, joins the gates of the named
# devices. No other gate may stand between the first and the last.
proc row::bar {names y} {
    set columns [lmap name $names {row::column $name $y}]
    row::path poly 0.13 [list [tcl::mathfunc::min {*}$columns] $y] \
        [list [tcl::mathfunc::max {*}$columns] $y]
}

# Carry an inverter output across the channel in poly
#
# The inverter's NMOS and PMOS drains of net share the x out. A poly contact
# sits beside each drain at heights low and high, in the break on side (1
# right, -1 left), with a Metal1 plate to its drain, and a poly leg joins
# the two contacts under the tracks. Returns the x of the leg.
proc row::jumper {net out side low high} {
    set pad [row::grid [expr {$out + 0.15 * $side}]]
    set leg [row::grid [expr {$pad + 0.085 * $side}]]
    row::path poly 0.13 [list $leg $low] [list $leg $high]
    foreach y [list $low $high] {
        # Find the drain nearest the contact
        lassign [row::nearest jumper $net $out $y] bottom top

        # Draw the contact and its plate
        row::contact $pad $y 0
        row::rect metal1 [expr {$out - 0.08 * $side}] [expr {min($bottom, $y - 0.13)}] \
            [expr {$pad + 0.08 * $side}] [expr {max($top, $y + 0.13)}]
    }
    return $leg
}
