# Sizing bench tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches sizing sizing.tcl]
set folder [file join $root build tests sizing]

# Write a small file
proc writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Hand deck
# The same load as the script's point, with one gate node for the stack,
# measured at the bottom source instead of the top drain.
set handDeck {* Hand deck of a 4 x 0.15/0.13 um NMOS load at sf
.lib cornerMOSlv.lib mos_sf
.temp -40
Vsupply supply 0 0.36
Vx x 0 0.10
XL1 x supply a 0 sg13_lv_nmos w=0.15u l=0.13u
XL2 a supply b 0 sg13_lv_nmos w=0.15u l=0.13u
XL3 b supply c 0 sg13_lv_nmos w=0.15u l=0.13u
XL4 c supply s 0 sg13_lv_nmos w=0.15u l=0.13u
Vmeter s 0 0
.control
set num_threads=1
op
print i(vmeter)
.endc
.end
}

test sizing-1.1 {script deck agrees with a hand deck at N=4, L=0.13 um, sf} -body {
    # run the script's point alone
    set point [lsearch -inline -index 1 [sizing::points sf] load_n4_l130]
    puts "sizing.test: running the script deck of load_n4_l130 at sf"
    set log [sizing::run [file join $folder script] [sizing::deck sf [list $point]]]
    set scriptAmps [sizing::value $log load_n4_l130]
    # run the hand deck
    puts "sizing.test: running the hand deck"
    set handLog [sizing::run [file join $folder hand] $handDeck]
    set handle [open $handLog]
    set output [read $handle]
    close $handle
    if {![regexp -line {^i\(vmeter\) = (\S+)$} $output -> handAmps]} {
        error "no current in $handLog"
    }
    # compare within 1%
    puts "sizing.test: script $scriptAmps A, hand $handAmps A"
    expr {abs($scriptAmps / $handAmps - 1) < 0.01}
} -result 1

test sizing-2.1 {reader returns a good value} -body {
    puts "sizing.test: reading a good value"
    set log [writeFile [file join $folder reader good.log] \
        "RESULT load_n4_l1300 2e-10\nRESULT load_n4_l130 1.86146E-10\n"]
    sizing::value $log load_n4_l130
} -result 1.86146e-10

test sizing-2.2 {reader fails on a missing value} -body {
    puts "sizing.test: reading a missing value"
    set log [writeFile [file join $folder reader missing.log] \
        "RESULT load_n4_l1300 2e-10\n"]
    sizing::value $log load_n4_l130
} -returnCodes error -match glob -result {sizing: no value for load_n4_l130 *}

test sizing-2.3 {reader fails on an empty value} -body {
    puts "sizing.test: reading an empty value"
    # write what ngspice echoes for a vector that does not exist
    set log [writeFile [file join $folder reader empty.log] \
        "Error: &load_n4_l130: no such variable.\nRESULT load_n4_l130 \n"]
    sizing::value $log load_n4_l130
} -returnCodes error -match glob -result {sizing: garbled value "" *}

test sizing-2.4 {reader fails on a garbled value} -body {
    puts "sizing.test: reading a garbled value"
    set log [writeFile [file join $folder reader garbled.log] \
        "RESULT load_n4_l130 1.86E-1O\n"]
    sizing::value $log load_n4_l130
} -returnCodes error -match glob -result {sizing: garbled value "1.86E-1O" *}

test sizing-2.5 {reader fails on an overflowing value} -body {
    puts "sizing.test: reading an overflowing value"
    set log [writeFile [file join $folder reader overflow.log] \
        "RESULT load_n4_l130 1e999\n"]
    sizing::value $log load_n4_l130
} -returnCodes error -match glob -result {sizing: garbled value "1e999" *}

test sizing-2.6 {reader fails on a repeated value} -body {
    puts "sizing.test: reading a repeated value"
    set log [writeFile [file join $folder reader repeated.log] \
        "RESULT load_n4_l130 1e-10\nRESULT load_n4_l130 2e-10\n"]
    sizing::value $log load_n4_l130
} -returnCodes error -match glob -result {sizing: more than one value *}

cleanupTests
