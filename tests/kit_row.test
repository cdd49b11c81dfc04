# Kit row template reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root tcl layout kit_row.py]
set output [file join [temporaryDirectory] kit_row.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Run the reader with a given kit root
proc reader {kitRoot} {
    set code [catch {exec env PDK_ROOT=$kitRoot $::python $::script $::output 2>@1} message]
    return [list $code $message]
}

test kit-row-1.1 {the kit gives CoreSite 0.48 by 3.78 um and the inv_1 template} -body {
    puts "kit_row.test: reading the kit's sg13g2_stdcell"
    lassign [reader $env(PDK_ROOT)] code message
    namespace eval row {}
    source $output
    list $code $row::site $row::height $row::rail_half $row::well_bottom $row::well_top \
        $row::well_overhang $row::tap_half $row::psd_bottom $row::psd_top
} -result {0 0.48 3.78 0.22 1.75 4.17 0.24 0.15 1.76 3.6}

test kit-row-1.2 {a kit root without ihp-sg13g2 fails} -body {
    puts "kit_row.test: reading the made-up kit nokit"
    set fake [file join [temporaryDirectory] nokit]
    file mkdir $fake
    lassign [reader $fake] code message
    file delete -force $fake
    list $code [string match {kit_row: no file *nokit*} $message]
} -result {1 1}

file delete $output
cleanupTests
