# Test runner

# Each test file runs in its own tclsh, and any arguments given here, such
# as -match or -verbose, are passed on to tcltest in every file.

set testsDir [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach testFile [lsort [glob -nocomplain -directory $testsDir *.test]] {
    set name [file tail $testFile]
    puts "== $name"
    flush stdout

    # Run one test file
    set pipe [open |[list [info nameofexecutable] $testFile {*}$argv 2>@1] r]
    set counted 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        # Add up the tcltest summary line
        if {[regexp {\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total filePassed skipped fileFailed]} {
            incr passed $filePassed
            incr failed $fileFailed
            set counted 1
        }
    }

    # Count a file that stopped early as one failure
    set crashed [catch {close $pipe}]
    if {!$counted || $crashed} {
        puts "== $name did not finish"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
