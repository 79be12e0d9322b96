# ---------------------------------------------------------------------------
# cost.tcl  sweep CPU time against an operating-point sweep
# ---------------------------------------------------------------------------

package provide leisize::cost 1.0
package require leisize::kit
package require leisize::spice
package require leisize::sweep
package require leisize::table

namespace eval ::leisize::cost {
    # the most CPU time per grid point that the sweep may take, in operating-point sweeps
    variable limit 12
}

# ==== CPU time ==============================================================

# CPU seconds of this process and of the children it has waited for, from a stat line
# of /proc
proc ::leisize::cost::seconds {stat ticks} {
    set close [string last ")" $stat]
    if {$close < 0} {
        error "'$stat' is not a process stat line"
    }
    set fields [string range $stat [expr {$close + 2}] end]
    if {[catch {lrange $fields 11 14} times] || [llength $times] != 4} {
        error "'$stat' is not a process stat line"
    }
    foreach value $times {
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "'$stat' is not a process stat line"
        }
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "'$ticks' is not a clock tick rate"
    }
    return [expr {double([::tcl::mathop::+ {*}$times]) / $ticks}]
}

proc ::leisize::cost::cpu {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    return [seconds $stat [exec getconf CLK_TCK]]
}

# ==== operating-point sweep =================================================

# One device at one corner: a DC sweep of VGS at each length, VDS and VSB of the table's
# grid, keeping the model's own operating-point figures, as a techsweep-style tool does
proc ::leisize::cost::deck {kit device process temp} {
    set sweep [::leisize::kit::get $kit sweep]
    set sign [::leisize::kit::sign $kit $device]
    set path [string map [list MODEL [::leisize::kit::model $kit $device]] \
        [::leisize::kit::get $kit opvalue]]
    set saves [lmap quantity [::leisize::kit::get $kit opsweep] {
        string map [list QUANTITY $quantity] $path
    }]
    set values [dict merge [::leisize::sweep::tokens $kit $device $process $temp] [dict create \
        SAVES   [join $saves] \
        START   0 \
        STOP    [expr {$sign * [lindex [dict get [::leisize::sweep::grid $kit] vgs] end]}] \
        STEP    [expr {$sign * [dict get $sweep step]}]]]
    return [::leisize::spice::fill [::leisize::spice::template opsweep.spice] $values]
}

# The grid points that a finished run wrote, each block of its figures file holding a row
# for every VGS with every figure. A short or garbled file fails, so that a run cut short
# never passes for a cheap one.
proc ::leisize::cost::points {kit folder} {
    ::leisize::spice::log $folder
    set path [file join $folder figures.txt]
    if {![file readable $path]} {
        error "run $folder: figures.txt is missing"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set grid [::leisize::sweep::grid $kit]
    set rows [llength [dict get $grid vgs]]
    set blocks 0
    set count 0
    set width ""
    foreach line $lines {
        if {[string match "point *" $line]} {
            if {$blocks > 0 && $count != $rows} {
                error "run $folder: $count rows in block $blocks of figures.txt, $rows expected"
            }
            incr blocks
            set count -1
            continue
        }
        if {$blocks == 0} {
            error "run $folder: figures.txt holds '$line' before its first point"
        }
        if {$count < 0} {
            set width [llength $line]
            incr count
            continue
        }
        if {[catch {llength $line} fields] || $fields != $width
                || [catch {::tcl::mathop::+ {*}$line} sum] || abs($sum) == Inf} {
            error "run $folder: '[string range $line 0 60]' in figures.txt is not $width numbers"
        }
        incr count
    }
    if {$blocks == 0 || $count != $rows} {
        error "run $folder: figures.txt ends in an unfinished block"
    }
    set expected [expr {[llength [dict get $grid l]] * [llength [dict get $grid vds]] \
        * [llength [dict get $grid vsb]]}]
    if {$blocks != $expected} {
        error "run $folder: $blocks blocks in figures.txt, $expected expected"
    }
    return [expr {$blocks * $rows}]
}

# ==== comparison ============================================================

# the sweep's CPU time per point in operating-point sweeps, with both on one grid
proc ::leisize::cost::ratio {sweep operating} {
    foreach value [list $sweep $operating] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a CPU time"
        }
    }
    return [expr {double($sweep) / $operating}]
}

# fails when the ratio is above the limit
proc ::leisize::cost::judge {kit ratio} {
    variable limit
    if {$ratio > $limit} {
        error "the sweep of $kit takes [format %.2f $ratio] times the CPU time per point of\
            the operating-point sweep, more than $limit"
    }
    return $ratio
}

# Runs the operating-point sweep of every table of a kit one process at a time, then the
# whole leisize sweep, and writes the report to build/cost/KIT.txt. Fails when the ratio
# is above the limit.
proc ::leisize::cost::run {kit {workers 0}} {
    variable limit
    ::leisize::kit::get $kit
    set tables {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        foreach pair [::leisize::sweep::corners $kit] {
            lappend tables [list $device {*}$pair]
        }
    }

    # Only the runs are timed, so the reading of their figures adds nothing to the
    # operating-point sweep, which keeps the ratio on the safe side.
    set operating 0.0
    set points 0
    foreach table $tables {
        lassign $table device process temp
        set name [file rootname [file tail [::leisize::table::path $kit $device $process $temp]]]
        set folder [file join build runs ${kit}_opsweep_$name]
        ::leisize::spice::folder $kit $folder [deck $kit $device $process $temp]
        set start [cpu]
        set outcome [::leisize::spice::runall [list [dict create folder $folder kit $kit]] 1]
        set operating [expr {$operating + [cpu] - $start}]
        if {[dict get $outcome $folder] ne ""} {
            error "operating-point sweep of $name failed: [dict get $outcome $folder]"
        }
        incr points [points $kit $folder]
    }

    set start [cpu]
    ::leisize::sweep::run $kit $workers
    set sweep [expr {[cpu] - $start}]

    set ratio [ratio $sweep $operating]
    set lines [list \
        "# sweep cost of $kit, written by leisize cost $kit" \
        [format "%-20s %d" tables [llength $tables]] \
        [format "%-20s %d" points $points] \
        [format "%-20s %.1f s" operating $operating] \
        [format "%-20s %.1f s" sweep $sweep] \
        [format "%-20s %.1f us" "operating per point" [expr {1e6 * $operating / $points}]] \
        [format "%-20s %.1f us" "sweep per point" [expr {1e6 * $sweep / $points}]] \
        [format "%-20s %.2f (limit %s)" ratio $ratio $limit]]
    file mkdir [file join build cost]
    set handle [open [file join build cost $kit.txt] w]
    puts $handle [join $lines \n]
    close $handle
    puts [join [lrange $lines 1 end] \n]
    return [judge $kit $ratio]
}
