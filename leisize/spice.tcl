# ---------------------------------------------------------------------------
# spice.tcl  ngspice runs: run folders, workers and log records
# ---------------------------------------------------------------------------

package provide leisize::spice 1.0
package require leisize::kit

namespace eval ::leisize::spice {
    variable decks [file join [file dirname [file normalize [info script]]] decks]
    variable pending {}
    variable active 0
    variable outcome
    array set outcome {}
}

# ==== decks =================================================================

proc ::leisize::spice::template {name} {
    variable decks
    set path [file join $decks $name]
    if {![file readable $path]} {
        error "deck $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every @TOKEN@ of a template must be filled, so a deck never reaches ngspice half written.
proc ::leisize::spice::fill {text values} {
    set map {}
    dict for {token value} $values {
        lappend map "@$token@" $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "deck token $token is not filled"
    }
    return $text
}

# a fresh run folder holding the deck and the kit's .spiceinit
proc ::leisize::spice::folder {kit path text} {
    file delete -force $path
    file mkdir $path
    set handle [open [file join $path run.spice] w]
    puts -nonewline $handle $text
    close $handle
    set init [::leisize::kit::spiceinit $kit]
    if {$init ne ""} {
        file copy $init [file join $path .spiceinit]
    }
    return $path
}

# ==== workers ===============================================================

# Looked up on each call, because auto_execok keeps what it found before
proc ::leisize::spice::onpath {program} {
    if {![info exists ::env(PATH)]} {
        return 0
    }
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder $program]]} {
            return 1
        }
    }
    return 0
}

proc ::leisize::spice::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs each job (a dict with folder, kit and an optional line command) with at most
# $workers ngspice processes at a time, and returns a dict of folder and error message.
proc ::leisize::spice::runall {jobs workers} {
    variable pending
    variable active
    variable outcome

    if {![onpath ngspice]} {
        error "ngspice is not on PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the worker count must be a whole number of 1 or more, not '$workers'"
    }
    array unset outcome
    set pending $jobs
    set active 0
    while {[llength $pending] > 0 || $active > 0} {
        while {$active < $workers && [llength $pending] > 0} {
            set job [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $job
        }
        vwait ::leisize::spice::active
    }
    set result {}
    foreach job $jobs {
        set folder [dict get $job folder]
        dict set result $folder $outcome($folder)
    }
    return $result
}

proc ::leisize::spice::start {job} {
    variable active
    set folder [dict get $job folder]
    set environment [list OMP_NUM_THREADS=1]
    foreach {name value} [::leisize::kit::get [dict get $job kit] environment] {
        lappend environment $name=$value
    }

    # stderr goes to its own file, because ngspice writes it unbuffered into the records
    set command {cd "$1" && exec ngspice -b run.spice 2>run.err}
    set pipe [open |[list env {*}$environment sh -c $command sh $folder] r]
    fconfigure $pipe -blocking 0 -buffering line -translation auto
    set log [open [file join $folder run.log] w]
    incr active
    fileevent $pipe readable [list ::leisize::spice::collect $pipe $log $job]
}

# A failure while reading ends the job with its message, so that runall never waits on it.
proc ::leisize::spice::collect {pipe log job} {
    variable active
    variable outcome

    set failed [catch {
        while {[gets $pipe line] >= 0} {
            puts $log $line
            if {[dict exists $job line]} {
                {*}[dict get $job line] $line
            }
        }
    } message]
    if {!$failed && ![eof $pipe]} {
        return
    }
    fileevent $pipe readable {}
    close $log
    fconfigure $pipe -blocking 1
    set folder [dict get $job folder]
    if {[catch {close $pipe} closing]} {
        set outcome($folder) "ngspice failed: [string trim $closing]"
    } else {
        set outcome($folder) ""
    }
    if {$failed} {
        set outcome($folder) "reading the run failed: $message"
    }
    incr active -1
}

# ==== logs ==================================================================

# The text of a finished run, its log and its error output. A missing log, an error line
# from ngspice or, unless finished is 0, a run that stopped before its done line fails.
proc ::leisize::spice::log {folder {finished 1}} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "ngspice log $log is missing"
    }
    set text ""
    foreach path [list $log [file join $folder run.err]] {
        if {[file readable $path]} {
            set handle [open $path r]
            append text [read $handle] \n
            close $handle
        }
    }

    # whole-text patterns, as a log can hold hundreds of thousands of lines
    if {[regexp -nocase -indices {\m(?:error|fatal)\M} $text found]} {
        set first [string last \n $text [lindex $found 0]]
        set last [string first \n $text [lindex $found 0]]
        set line [string range $text [expr {$first + 1}] [expr {$last < 0 ? "end" : $last - 1}]]
        error "ngspice error in $log: [string trim $line]"
    }
    if {$finished && ![regexp -line {^done\s*$} $text]} {
        error "ngspice stopped before the end of the deck; see $log"
    }
    return $text
}

# the record lines of a finished run whose first word is one of keys
proc ::leisize::spice::records {folder keys} {
    set text [log $folder]
    set records {}
    foreach line [split $text "\n\r"] {
        if {$line eq "" || [string is space [string index $line 0]]} {
            continue
        }
        scan $line %s key
        if {$key in $keys} {
            if {[catch {llength $line}]} {
                error "unparsed line in [file join $folder run.log]: $line"
            }
            lappend records $line
        }
    }
    return $records
}

# a field of a record that must be a finite number
proc ::leisize::spice::number {value where} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}
