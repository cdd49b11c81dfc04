# ngspice run folder tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ngspice.tcl]
set folder [file join $root build tests ngspice]
file delete -force $folder

puts "ngspice.test: good and broken decks"

test ngspice-1.1 {a plain deck runs and leaves its log} -body {
    set log [ngspice::run [file join $folder good] [dict create deck.sp \
        "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho half \$&v(b)\n.endc\n.end\n"]]
    regexp -line {^half (\S+)$} [read [set channel [open $log]]] -> half
    close $channel
    set half
} -result 0.5

test ngspice-1.2 {a deck with an unknown element fails} -body {
    catch {ngspice::run [file join $folder broken] [dict create deck.sp \
        "* broken\nV1 a 0 1\nQ1 a b c nomodel\n.control\nop\n.endc\n.end\n"]} message
    string match {ngspice: *broken*} $message
} -result 1

test ngspice-1.3 {a run without deck.sp fails} -body {
    catch {ngspice::run [file join $folder empty] [dict create other.sp ""]} message
    set message
} -match glob -result {ngspice: no deck.sp for *empty}

file delete -force $folder
cleanupTests
