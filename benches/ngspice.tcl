# ngspice run folder

# One ngspice run in a folder of its own, with the kit's .spiceinit beside
# the deck and one thread. Used by the sizing tables, the path study and the
# XNOR2 delay bench.

namespace eval ngspice {}

# Run a deck
# files maps file names to their text and must hold deck.sp. Stops on a
# non-zero exit, or on a log line that names an error, a failed convergence
# or a step too small. Returns the log's path.
proc ngspice::run {folder files} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    if {![dict exists $files deck.sp]} {
        error "ngspice: no deck.sp for $folder"
    }

    # Lay out the run folder
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    # Run in the folder
    set here [pwd]
    cd $folder
    set failed [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >& ngspice.log
    }]
    cd $here

    # Check the outcome
    set log [file join $folder ngspice.log]
    if {$failed} {
        error "ngspice: run failed in $folder, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|not converge|timestep too small).*$} $text line]} {
        error "ngspice: \"[string trim $line]\" in $folder, see $log"
    }
    return $log
}
