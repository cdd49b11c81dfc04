# Liberty writer and reader

# Writes the characterised cells of one corner as a Liberty library, and
# reads a Liberty file back into nested groups for the Verilog writer and
# the tests. Units are ns, pF, pJ and pW.

namespace eval liberty {
    # Unit scales from SI
    variable time 1e9
    variable capacitance 1e12
    variable energy 1e12
    variable power 1e12
}

# Number in Liberty
proc liberty::number {value} {
    return [format %.6g $value]
}

# Index line of a list, scaled
proc liberty::index {values scale} {
    return "\"[join [lmap value $values {number [expr {$value * $scale}]}] ", "]\""
}

# Table group, rows by slew, columns by load
proc liberty::table {name template rows scale indent} {
    set lines [list "$indent$name ($template) \{"]
    set texts [lmap row $rows {
        string cat "\"" [join [lmap value $row {number [expr {$value * $scale}]}] ", "] "\""
    }]
    lappend lines "$indent  values ( \\" \
        "$indent    [join $texts ", \\\n$indent    "] \\" "$indent  );" "$indent\}"
    return $lines
}

# Full condition of an input state
proc liberty::minterm {inputs state} {
    return [join [lmap input $inputs {
        expr {[dict get $state $input] ? $input : "!$input"}
    }] "&"]
}

# Library text
# library holds name, corner (name, process, vdd, temp), slews and loads
# (SI), notes (comment lines) and cells. See char.tcl for a cell's dict.
proc liberty::write {library} {
    variable time
    variable capacitance
    variable energy
    variable power
    set corner [dict get $library corner]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set name [dict get $library name]
    set slews [dict get $library slews]
    set loads [dict get $library loads]
    set lines [list "/* [dict get $library title]"]
    foreach note [dict get $library notes] {
        lappend lines " * $note"
    }
    lappend lines " */" "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1,pf);" \
        "  leakage_power_unit : \"1pW\";" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_voltage : $vdd;" \
        "  nom_temperature : $temp;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    voltage : $vdd;" \
        "    temperature : $temp;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);" \
        "  default_max_transition : [number [expr {[lindex $slews end] * $time}]];" \
        "  default_max_capacitance : [number [expr {[lindex $loads end] * $capacitance}]];" \
        "  lu_table_template (delay_5x5) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index $slews $time]);" \
        "    index_2 ([index $loads $capacitance]);" \
        "  \}" \
        "  power_lut_template (energy_5x5) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index $slews $time]);" \
        "    index_2 ([index $loads $capacitance]);" \
        "  \}"
    foreach cell [dict get $library cells] {
        lappend lines {*}[cell $cell $slews $loads]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Cell group
proc liberty::cell {cell slews loads} {
    variable time
    variable capacitance
    variable energy
    variable power
    set inputs [dict get $cell inputs]
    set lines [list "  cell ([dict get $cell name]) \{" \
        "    area : [number [dict get $cell area]];"]
    set leakage [dict get $cell leakage]
    set sum 0.0
    foreach entry $leakage {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$sum / [llength $leakage] * $power}]];" \
        "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : VDD;" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    \}"
    foreach entry $leakage {
        lassign $entry state value
        lappend lines "    leakage_power () \{" \
            "      when : \"[minterm $inputs $state]\";" \
            "      value : [number [expr {$value * $power}]];" \
            "      related_pg_pin : VDD;" "    \}"
    }
    foreach input $inputs {
        lassign [dict get $cell capacitance $input] rise fall
        lappend lines "    pin ($input) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [number [expr {($rise + $fall) / 2 * $capacitance}]];" \
            "      rise_capacitance : [number [expr {$rise * $capacitance}]];" \
            "      fall_capacitance : [number [expr {$fall * $capacitance}]];" \
            "      max_transition : [number [expr {[lindex $slews end] * $time}]];" "    \}"
    }
    foreach output [dict get $cell outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"[dict get $cell functions $output]\";" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      max_capacitance : [number [expr {[lindex $loads end] * $capacitance}]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set when [dict get $arc when]
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc pin]\";" \
                "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";" "        sdf_cond : \"$when\";"
            }
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table $table delay_5x5 [dict get $arc tables $table] $time \
                    "        "]
            }
            lappend lines "      \}" "      internal_power () \{" \
                "        related_pin : \"[dict get $arc pin]\";"
            if {$when ne ""} {
                lappend lines "        when : \"$when\";"
            }
            foreach table {rise_power fall_power} {
                lappend lines {*}[table $table energy_5x5 [dict get $arc tables $table] $energy \
                    "        "]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# Read a Liberty file into groups
# A group is a dict: type, name, attributes (a list of name and value
# pairs, in order) and groups (a list of groups). Comments are dropped.
proc liberty::read {path} {
    if {[catch {open $path} channel]} {
        error "liberty: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    # Drop comments and line continuations
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    set top [group $tokens position $path]
    if {$position < [llength $tokens]} {
        error "liberty: $path has text after its library group"
    }
    return $top
}

# One group from the token list, at position
proc liberty::group {tokens positionName path} {
    upvar $positionName position
    set type [lindex $tokens $position]
    if {[lindex $tokens [incr position]] ne "("} {
        error "liberty: $path: '$type' is not followed by ("
    }
    set arguments {}
    while {[set token [lindex $tokens [incr position]]] ne ")"} {
        if {$token eq ""} {
            error "liberty: $path ends inside $type"
        }
        if {$token ne ","} {
            lappend arguments [string trim $token \"]
        }
    }
    if {[lindex $tokens [incr position]] ne "\{"} {
        error "liberty: $path: group $type has no \{"
    }
    incr position
    set result [dict create type $type name [join $arguments ", "] attributes {} groups {}]
    while {1} {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "liberty: $path ends inside group $type"
        }
        if {$token eq "\}"} {
            incr position
            return $result
        }
        set next [lindex $tokens $position+1]
        if {$next eq ":"} {
            # simple attribute
            set value [string trim [lindex $tokens $position+2] \"]
            if {[lindex $tokens $position+3] ne ";"} {
                error "liberty: $path: attribute $token has no ;"
            }
            dict lappend result attributes $token $value
            incr position 4
        } elseif {$next eq "("} {
            # complex attribute or group: look past the parentheses
            set end [lsearch -start $position -exact $tokens ")"]
            if {$end < 0} {
                error "liberty: $path: $token has no )"
            }
            set after [lindex $tokens $end+1]
            if {$after eq "\{"} {
                dict lappend result groups [group $tokens position $path]
            } else {
                set values [lmap item [lrange $tokens $position+2 $end-1] {
                    if {$item eq ","} continue
                    string trim $item \"
                }]
                dict lappend result attributes $token $values
                set position [expr {$end + 1}]
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
            }
        } else {
            error "liberty: $path: cannot read at '$token'"
        }
    }
}

# Subgroups of one type
proc liberty::children {group type} {
    set found {}
    foreach item [dict get $group groups] {
        if {[dict get $item type] eq $type} {
            lappend found $item
        }
    }
    return $found
}

# One attribute, or a default
proc liberty::attribute {group name {default ""}} {
    set value $default
    foreach {key item} [dict get $group attributes] {
        if {$key eq $name} {
            set value $item
        }
    }
    return $value
}

# Index values of a library's delay template, in its own units
# Returns the slew and the load index as two lists of numbers.
proc liberty::indices {library} {
    foreach template [children $library lu_table_template] {
        if {[dict get $template name] eq "delay_5x5"} {
            return [lmap name {index_1 index_2} {
                lmap value [split [lindex [attribute $template $name] 0] ,] {
                    set value [string trim $value]
                    if {![string is double -strict $value]} {
                        error "liberty: '$value' in $name of delay_5x5 is not a number"
                    }
                    set value
                }
            }]
        }
    }
    error "liberty: the library has no delay_5x5 template"
}

# Values of a table group as rows of numbers
proc liberty::values {group} {
    set rows [attribute $group values]
    if {$rows eq ""} {
        error "liberty: table [dict get $group type] has no values"
    }
    return [lmap row $rows {
        lmap value [split $row ,] {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "liberty: '$value' in [dict get $group type] is not a number"
            }
            set value
        }
    }]
}
