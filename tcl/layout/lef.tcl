# LEF abstract clean-up

# Magic writes every shape of a pin's net as the pin, poly included. This
# keeps the metal of each pin, which in the row cells is Metal1 alone, and
# drops the layers that no router uses from pins and obstructions alike. A
# pin must have Metal1. Each layer's shapes are written again as maximal
# rectangles, as Magic's strips can be only a few nm tall.
#
#   tclsh tcl/layout/lef.tcl IN.lef OUT.lef

set routing {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
set cuts {Via1 Via2 Via3 Via4 TopVia1 TopVia2}

# Whether every grid cell of a block is set in the caller's array
proc full {array_name i1 i2 j1 j2} {
    upvar 1 $array_name cells
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            if {![info exists cells($i,$j)]} {
                return 0
            }
        }
    }
    return 1
}

# Cover a layer's strips with maximal rectangles
#
# Magic writes each shape as horizontal strips, some only a few nm tall.
# Readers that widen a strip to the layer's minimum width then see metal
# where there is none, so each strip grows up and down, then sideways, as
# far as the shape allows, and a rectangle that the others cover goes.
# Coordinates are whole nm.
proc maximal {strips} {
    # Grid of the strips' edges
    set xs [lsort -integer -unique [concat {*}[lmap r $strips {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $strips {list [lindex $r 1] [lindex $r 3]}]]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    array set filled {}
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        for {set i [lsearch -exact $xs $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [lsearch -exact $ys $y1]} {[lindex $ys $j] < $y2} {incr j} {
                set filled($i,$j) 1
            }
        }
    }

    # Grow each strip, both ways round
    set candidates {}
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        set i1 [lsearch -exact $xs $x1]
        set i2 [lsearch -exact $xs $x2]
        set j1 [lsearch -exact $ys $y1]
        set j2 [lsearch -exact $ys $y2]
        foreach order {vertical sideways} {
            set a1 $i1; set a2 $i2; set b1 $j1; set b2 $j2
            foreach step [expr {$order eq "vertical" ? {v h} : {h v}}] {
                if {$step eq "v"} {
                    while {$b1 > 0 && [full filled $a1 $a2 [expr {$b1 - 1}] $b1]} {incr b1 -1}
                    while {$b2 < $rows && [full filled $a1 $a2 $b2 [expr {$b2 + 1}]]} {incr b2}
                } else {
                    while {$a1 > 0 && [full filled [expr {$a1 - 1}] $a1 $b1 $b2]} {incr a1 -1}
                    while {$a2 < $columns && [full filled $a2 [expr {$a2 + 1}] $b1 $b2]} {incr a2}
                }
            }
            lappend candidates [list $a1 $b1 $a2 $b2]
        }
    }
    set candidates [lsort -unique $candidates]

    # Drop a rectangle inside another
    set kept {}
    foreach c $candidates {
        lassign $c a1 b1 a2 b2
        set inside 0
        foreach d $candidates {
            if {$d eq $c} continue
            lassign $d c1 d1 c2 d2
            if {$c1 <= $a1 && $d1 <= $b1 && $c2 >= $a2 && $d2 >= $b2} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            lappend kept $c
        }
    }

    # Drop a rectangle that the others cover, narrowest first
    set sized {}
    foreach c $kept {
        lassign $c a1 b1 a2 b2
        set narrow [expr {min([lindex $xs $a2] - [lindex $xs $a1], [lindex $ys $b2] - [lindex $ys $b1])}]
        lappend sized [list $narrow $c]
    }
    set bysize [lmap entry [lsort -integer -index 0 [lsort -index 1 $sized]] {lindex $entry 1}]
    foreach c $bysize {
        array unset count
        array set count {}
        foreach d $kept {
            if {$d eq $c} continue
            lassign $d a1 b1 a2 b2
            for {set i $a1} {$i < $a2} {incr i} {
                for {set j $b1} {$j < $b2} {incr j} {
                    set count($i,$j) 1
                }
            }
        }
        lassign $c a1 b1 a2 b2
        if {[full count $a1 $a2 $b1 $b2]} {
            set kept [lsearch -all -inline -not -exact $kept $c]
        }
    }

    # Back to nm
    return [lmap c $kept {
        lassign $c a1 b1 a2 b2
        list [lindex $xs $a1] [lindex $ys $b1] [lindex $xs $a2] [lindex $ys $b2]
    }]
}

# Rewrite one layer's RECT lines as maximal rectangles
proc merge_lines {lines} {
    set strips {}
    foreach line $lines {
        set numbers [lrange [regexp -all -inline {\S+} $line] 1 4]
        if {[llength $numbers] != 4 || ![string is double -strict [lindex $numbers 3]]} {
            puts stderr "lef: cannot read the shape \"[string trim $line]\""
            exit 1
        }
        lappend strips [lmap value $numbers {expr {round($value * 1000)}}]
    }
    return [lmap r [lsort -integer -index 1 [lsort -integer -index 0 [maximal $strips]]] {
        format "        RECT %.3f %.3f %.3f %.3f ;" {*}[lmap value $r {expr {$value / 1000.0}}]
    }]
}

# Read the text
lassign $argv input output
if {$input eq "" || $output eq ""} {
    puts stderr "usage: tclsh tcl/layout/lef.tcl IN.lef OUT.lef"
    exit 2
}
set handle [open $input r]
set lines [split [read $handle] "\n"]
close $handle

# Sort shapes by section
set head {}
set pins {}
set obstructions [dict create]
set tail {}
set state head
set layer ""
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set key [lindex $words 0]
    switch -- $state {
        head {
            if {$key eq "PIN"} {
                set state pin
                set pin [lindex $words 1]
                set pinhead [list $line]
                set shapes [dict create]
            } elseif {$key eq "OBS"} {
                set state obs
            } else {
                lappend head $line
            }
        }
        pin {
            if {$key eq "LAYER"} {
                set layer [lindex $words 1]
            } elseif {$key eq "RECT"} {
                if {$layer in $routing} {
                    dict lappend shapes $layer $line
                }
            } elseif {$key eq "END" && [lindex $words 1] eq $pin} {
                if {![dict exists $shapes Metal1]} {
                    puts stderr "lef: pin $pin has no Metal1 shape in $input"
                    exit 1
                }
                lappend pins [list $pinhead $shapes $pin]
                set state head
            } elseif {$key ni {PORT END}} {
                lappend pinhead $line
            }
        }
        obs {
            if {$key eq "LAYER"} {
                set layer [lindex $words 1]
            } elseif {$key eq "RECT"} {
                if {$layer in $routing || $layer in $cuts} {
                    dict lappend obstructions $layer $line
                }
            } elseif {$key eq "END" && [llength $words] == 1} {
                set state tail
            }
        }
        tail {
            lappend tail $line
        }
    }
}
if {$state ne "tail"} {
    puts stderr "lef: $input ends inside a section ($state)"
    exit 1
}

# Write the abstract
set out [open $output w]
puts $out "# Generated by tcl/layout/lef.tcl from Magic's lef write; do not edit."
foreach line $head {puts $out $line}
foreach entry $pins {
    lassign $entry pinhead shapes pin
    foreach line $pinhead {puts $out $line}
    puts $out "    PORT"
    foreach layer $routing {
        if {![dict exists $shapes $layer]} continue
        puts $out "      LAYER $layer ;"
        foreach line [merge_lines [dict get $shapes $layer]] {puts $out $line}
    }
    puts $out "    END"
    puts $out "  END $pin"
}
puts $out "  OBS"
foreach layer [concat $routing $cuts] {
    if {![dict exists $obstructions $layer]} continue
    puts $out "      LAYER $layer ;"
    foreach line [merge_lines [dict get $obstructions $layer]] {puts $out $line}
}
puts $out "  END"
foreach line $tail {puts $out $line}
close $out
puts "lef: wrote $output with [llength $pins] pins"
