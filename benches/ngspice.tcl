# ngspice run folder

# One ngspice run in a folder of its own, with the kit's .spiceinit beside
# the deck and one thread. Used by the sizing tables, the path study, the
# XNOR2 delay bench and the characteriser.

namespace eval ngspice {}

# Run a deck
# files maps file names to their text and must hold deck.sp. Stops on a
# non-zero exit, or on a log line that names an error, a failed convergence
# or a step too small. Returns the log's path.
proc ngspice::run {folder files} {
    prepare $folder $files
    set here [pwd]
    cd $folder
    set failed [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >& ngspice.log
    }]
    cd $here
    return [check $folder $failed]
}

# Lay out a run folder
proc ngspice::prepare {folder files} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    if {![dict exists $files deck.sp]} {
        error "ngspice: no deck.sp for $folder"
    }
    file mkdir $folder
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# Command line of a run, from inside its folder
proc ngspice::command {} {
    return [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp]
}

# Check the outcome of a run
# failed is true when ngspice exited non-zero. Returns the log's path.
proc ngspice::check {folder failed} {
    set log [file join $folder ngspice.log]
    if {$failed} {
        error "ngspice: run failed in $folder, see $log"
    }
    if {[catch {open $log} channel]} {
        error "ngspice: no log in $folder"
    }
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*(error|not converge|timestep too small).*$} $text line]} {
        error "ngspice: \"[string trim $line]\" in $folder, see $log"
    }
    return $log
}
