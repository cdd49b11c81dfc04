# Worker pool of ngspice runs

# Runs a list of decks through a fixed number of workers, each deck in its
# own folder with one ngspice thread. The first failed run stops the pool:
# runs already started finish, none is started after it, and the error
# names the failed run's label.

set charDir [file dirname [file normalize [info script]]]
source [file join $charDir .. .. benches ngspice.tcl]

namespace eval pool {
    variable running [dict create]
    variable failure ""
    variable done 0

    # Kind, seconds and label of every finished run, in the order they
    # finished
    variable elapsed {}
}

# Run jobs
# Each job is a dict: label, folder and files (as for ngspice::run), and
# optionally kind, under which its time is kept in elapsed. Returns the
# list of log paths in job order.
proc pool::run {jobs workers} {
    variable running
    variable failure
    variable done
    if {![string is integer -strict $workers] || $workers < 1} {
        error "pool: workers must be a whole number of at least 1, not '$workers'"
    }
    set running [dict create]
    set failure ""
    set waiting $jobs
    set logs {}
    set index 0
    while {1} {
        # Start jobs while a worker is free
        while {$failure eq "" && [dict size $running] < $workers && $waiting ne ""} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            start $index $job
            lappend logs [file join [dict get $job folder] ngspice.log]
            incr index
        }
        if {[dict size $running] == 0} {
            break
        }
        vwait pool::done
    }
    if {$failure ne ""} {
        error $failure
    }
    return $logs
}

# Start one run in its folder
proc pool::start {index job} {
    variable running
    set folder [dict get $job folder]
    ngspice::prepare $folder [dict get $job files]
    # The shell stays until ngspice ends, so that the pipe's end of file
    # marks the run's end. With exec, the redirection closes the pipe at
    # once, and close then waits on the run inside the event handler.
    set script "cd [list $folder] && [join [ngspice::command]] > ngspice.log 2>&1"
    set channel [open |[list sh -c $script] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict merge $job [dict create started [clock milliseconds]]]
    fileevent $channel readable [list pool::finish $channel]
}

# Collect a finished run
proc pool::finish {channel} {
    variable running
    variable failure
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set job [dict get $running $channel]
    dict unset running $channel
    variable elapsed
    set kind [expr {[dict exists $job kind] ? [dict get $job kind] : "other"}]
    lappend elapsed [list $kind [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}] \
        [dict get $job label]]
    if {[catch {ngspice::check [dict get $job folder] $failed} message] && $failure eq ""} {
        set failure "[dict get $job label]: $message"
    }
    incr done
}
