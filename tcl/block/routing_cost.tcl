# Routing cost of the blocks
#
#   tclsh tcl/block/routing_cost.tcl OUT.md BLOCK_FOLDER ...
#
# Reads the flow's metrics of each routed block (logs/5_2_route.json and
# logs/6_report.json) and writes one table row for each, then the ratio of
# the first block to the second. A missing file, key or unread value fails.

package require json

# Read one metrics file
proc metrics {path} {
    if {![file exists $path]} {
        error "routing cost: no metrics file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} values]} {
        error "routing cost: cannot read $path as JSON"
    }
    return $values
}

# Take one number from the metrics
proc number {values key path} {
    if {![dict exists $values $key]} {
        error "routing cost: $path has no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "routing cost: $key in $path is not a number: $value"
    }
    return $value
}

# Figures of one block
proc block_figures {folder} {
    set route_path [file join $folder logs 5_2_route.json]
    set report_path [file join $folder logs 6_report.json]
    set route [metrics $route_path]
    set report [metrics $report_path]

    # Order the iterations by their index, not by their place in the file
    set iterations {}
    dict for {key value} $route {
        if {[regexp {^detailedroute__route__drc_errors__iter:(\d+)$} $key - index]} {
            lappend iterations [list $index [number $route $key $route_path]]
        }
    }
    if {[llength $iterations] == 0} {
        error "routing cost: $route_path has no detailed routing iteration"
    }
    set iterations [lsort -integer -index 0 $iterations]
    set count [llength $iterations]
    set before_last [expr {$count > 1 ? [lindex $iterations end-1 1] : "none, one iteration"}]

    dict set figures name [file tail $folder]
    dict set figures wire_um [number $route detailedroute__route__wirelength $route_path]
    dict set figures vias [number $route detailedroute__route__vias $route_path]
    dict set figures first [lindex $iterations 0 1]
    dict set figures before_last $before_last
    dict set figures final [number $route detailedroute__route__drc_errors $route_path]
    dict set figures iterations $count
    dict set figures utilisation [number $report finish__design__instance__utilization $report_path]
    dict set figures area_um2 [number $report finish__design__instance__area__stdcell $report_path]
    dict set figures instances [number $report finish__design__instance__count__stdcell $report_path]
    dict set figures date [clock format [file mtime $report_path] -format %Y-%m-%d -gmt 1]
    return $figures
}

# Arguments
set folders [lassign $argv output]
if {$output eq "" || [llength $folders] < 2} {
    puts stderr "usage: tclsh tcl/block/routing_cost.tcl OUT.md BLOCK_FOLDER BLOCK_FOLDER ..."
    exit 2
}
if {[catch {
    set rows [lmap folder $folders {block_figures $folder}]
} message]} {
    puts stderr $message
    exit 1
}

# Write the table
set out [open $output w]
puts $out "# Routing cost"
puts $out ""
puts $out "Written by tcl/block/routing_cost.tcl from the flow's metrics of the run of [dict get [lindex $rows 0] date]."
puts $out ""
puts $out "| Block | Wire length (um) | Vias | DRT violations, first iteration | Before the last iteration | Final | Iterations | Utilisation | Cell area (um2) | Cells |"
puts $out "|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    puts $out [format "| %s | %.0f | %.0f | %.0f | %s | %.0f | %d | %.1f%% | %.1f | %.0f |" \
        [dict get $row name] [dict get $row wire_um] [dict get $row vias] [dict get $row first] \
        [dict get $row before_last] [dict get $row final] [dict get $row iterations] \
        [expr {100.0 * [dict get $row utilisation]}] [dict get $row area_um2] [dict get $row instances]]
}

# Ratio of the first block to the second
lassign $rows first second
set ratio {}
foreach key {wire_um vias area_um2 instances} {
    set denominator [dict get $second $key]
    if {$denominator == 0} {
        dict set ratio $key none
    } else {
        dict set ratio $key [format %.2f [expr {[dict get $first $key] / double($denominator)}]]
    }
}
puts $out "| [dict get $first name] over [dict get $second name] | [dict get $ratio wire_um] | [dict get $ratio vias] | | | | | | [dict get $ratio area_um2] | [dict get $ratio instances] |"
close $out
puts "routing cost: wrote $output for [join $folders {, }]"
