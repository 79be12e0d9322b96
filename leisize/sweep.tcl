# ---------------------------------------------------------------------------
# sweep.tcl  gm/ID tables of a kit's devices at every corner
# ---------------------------------------------------------------------------

package provide leisize::sweep 1.0
package require leisize::kit
package require leisize::spice
package require leisize::table
package require leisize::pelgrom

namespace eval ::leisize::sweep {
    variable done
    array set done {}
}

# ==== corners ===============================================================

# The process and temperature pairs of the corners in the limits files of a kit, and of the
# corners that its sign-off configurations add
proc ::leisize::sweep::corners {kit {folder signoff}} {
    set name [::leisize::kit::get $kit signoff]
    set files [lsort [glob -nocomplain -directory $folder *.limits.toml]]
    if {[llength $files] == 0} {
        error "no limits files in $folder"
    }
    set corners {}
    foreach path $files {
        set limits [limits $path]
        if {[dict get $limits kit] eq $name} {
            lappend corners {*}[dict get $limits corners]
        }
    }
    if {[llength $corners] == 0} {
        error "no limits file in $folder is for kit $name"
    }

    # the corners that a sign-off configuration of the kit adds to its limits
    foreach path [configurations $kit $folder] {
        lappend corners {*}[dict get [limits $path 0] corners]
    }

    set pairs {}
    foreach corner $corners {
        set pair [list [dict get $corner process] [dict get $corner temp]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# The sign-off configurations in a folder that include a limits file of the kit
proc ::leisize::sweep::configurations {kit folder} {
    set name [::leisize::kit::get $kit signoff]
    set result {}
    foreach path [lsort [glob -nocomplain -directory $folder *.toml]] {
        if {[string match *.limits.toml $path]} {
            continue
        }
        set include [dict get [limits $path 0] include]
        if {$include eq ""} {
            continue
        }
        set included [file join $folder [file tail $include]]
        if {[dict get [limits $included] kit] eq $name} {
            lappend result $path
        }
    }
    return $result
}

# The kit, the included file, the corners and the rows of a limits file or of a sign-off
# configuration (needkit 0). Only the keys that leisize needs are read, and a line that is
# not a table header, a key or a comment stops it.
proc ::leisize::sweep::limits {path {needkit 1}} {
    if {![file readable $path]} {
        error "limits file $path cannot be read"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set kit ""
    set include ""
    set corners {}
    set specs {}
    set section ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> section]} {
            if {$section eq "corner"} {
                lappend corners {}
            } elseif {$section eq "spec"} {
                lappend specs {}
            }
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits file $path line $number: cannot read '$line'"
        }
        regsub {\s+#.*$} $value "" value
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        if {$section eq "" && $key eq "kit"} {
            set kit $value
        } elseif {$section eq "" && $key eq "include"} {
            set include $value
        } elseif {$section eq "corner" && $key in {name process vdd temp res cap}} {
            if {$key in {vdd temp} && ![string is double -strict $value]} {
                error "limits file $path line $number: $key '$value' is not a number"
            }
            lset corners end [dict merge [lindex $corners end] [list $key $value]]
        } elseif {$section eq "spec" && $key in {name figure min max unit stretch samples}} {
            if {$key in {min max samples} && ![string is double -strict $value]} {
                error "limits file $path line $number: $key '$value' is not a number"
            }
            lset specs end [dict merge [lindex $specs end] [list $key $value]]
        }
    }
    if {$kit eq "" && $needkit} {
        error "limits file $path names no kit"
    }
    foreach corner $corners {
        foreach key {process temp} {
            if {![dict exists $corner $key]} {
                error "limits file $path: a corner has no $key"
            }
        }
    }
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "limits file $path: a spec has no name or figure"
        }
    }
    return [dict create kit $kit include $include corners $corners specs $specs]
}

# ==== decks =================================================================

proc ::leisize::sweep::grid {kit} {
    set sweep [::leisize::kit::get $kit sweep]
    set step [dict get $sweep step]
    set count [expr {int(round([::leisize::kit::get $kit vdd] / $step)) + 1}]
    set vgs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend vgs [format %.6g [expr {$i * $step}]]
    }
    return [dict create l [dict get $sweep lengths] vgs $vgs \
        vds [dict get $sweep vds] vsb [dict get $sweep vsb]]
}

proc ::leisize::sweep::deck {kit device process temp} {
    set sweep [::leisize::kit::get $kit sweep]
    set grid [grid $kit]
    set sign [::leisize::kit::sign $kit $device]
    set step [dict get $sweep step]
    set delta [dict get $sweep delta]
    set top [lindex [dict get $grid vgs] end]
    set lengths {}
    foreach l [dict get $grid l] {
        lappend lengths [::leisize::kit::length $kit $l]
    }
    set values [dict create \
        MODELS    [::leisize::kit::models $kit $process] \
        TEMP      $temp \
        LMIN      [lindex $lengths 0] \
        MODEL     [::leisize::kit::model $kit $device] \
        WIDTH     [::leisize::kit::length $kit [dict get $sweep width]] \
        FINGERS   "[::leisize::kit::get $kit fingers]=[dict get $sweep fingers]" \
        LENGTHS   $lengths \
        VSB       [dict get $grid vsb] \
        VDS       [dict get $grid vds] \
        VGS       [dict get $grid vgs] \
        SIGN      $sign \
        DELTA     $delta \
        START     0 \
        STOP      [expr {$sign * $top}] \
        STEP      [expr {$sign * $step}] \
        UPSTART   [expr {$sign * $delta}] \
        UPSTOP    [expr {$sign * ($top + $delta)}] \
        DOWNSTART [expr {-$sign * $delta}] \
        DOWNSTOP  [expr {$sign * ($top - $delta)}]]
    return [::leisize::spice::fill [::leisize::spice::template sweep.spice] $values]
}

# ==== tables ================================================================

# The table rows of a finished sweep run. Every grid point must have its record.
proc ::leisize::sweep::rows {kit folder} {
    set grid [grid $kit]
    set count [llength [dict get $grid vgs]]
    set records [::leisize::spice::records $folder {id gm gds gmb ac noise}]
    set lengths {}
    foreach l [dict get $grid l] {
        dict set lengths [::leisize::kit::length $kit $l] $l
    }

    set found [dict create]
    foreach record $records {
        set key [lindex $record 0]
        set where "run $folder, record '[lrange $record 0 4]'"
        set point [lrange $record 1 3]
        if {[llength $record] < 4 || ![dict exists $lengths [lindex $point 0]]} {
            error "$where: unknown length"
        }
        switch -- $key {
            id - gm - gds - gmb {
                set values [lrange $record 4 end]
                if {[llength $values] != $count} {
                    error "$where: [llength $values] values of $key, $count expected"
                }
            }
            ac {
                set values [lrange $record 5 end]
                if {[llength $values] != 4} {
                    error "$where: [llength $values] capacitances, 4 expected"
                }
                set key [list ac [lindex $record 4]]
            }
            noise {
                set values [lrange $record 5 end]
                if {[llength $values] != 4} {
                    error "$where: [llength $values] noise values, 4 expected"
                }
                set key [list noise [lindex $record 4]]
            }
        }
        foreach value $values {
            ::leisize::spice::number $value $where
        }
        dict set found $point $key $values
    }

    set rows {}
    dict for {written l} $lengths {
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                set point [list $written $vds $vsb]
                foreach key {id gm gds gmb} {
                    if {![dict exists $found $point $key]} {
                        error "run $folder: no $key record at l $l, vds $vds, vsb $vsb"
                    }
                }
                set index 0
                foreach vgs [dict get $grid vgs] {
                    foreach key {ac noise} {
                        if {![dict exists $found $point [list $key $vgs]]} {
                            error "run $folder: no $key record at l $l, vgs $vgs,\
                                vds $vds, vsb $vsb"
                        }
                    }
                    set row [list $l $vgs $vds $vsb]
                    foreach key {id gm gds gmb} {
                        lappend row [lindex [dict get $found $point $key] $index]
                    }
                    lappend row {*}[dict get $found $point [list ac $vgs]]
                    lappend row {*}[dict get $found $point [list noise $vgs]]
                    lappend rows $row
                    incr index
                }
            }
        }
    }
    return $rows
}

proc ::leisize::sweep::header {kit device process temp} {
    set sweep [::leisize::kit::get $kit sweep]
    set grid [grid $kit]
    set models [regsub -all {\s*\n\s*} [::leisize::kit::models $kit $process] " | "]
    return [dict create \
        kit        $kit \
        device     $device \
        model      [::leisize::kit::model $kit $device] \
        corner     $process \
        temp       $temp \
        width      "[dict get $sweep width] um" \
        fingers    [dict get $sweep fingers] \
        models     $models \
        {grid l}   [dict get $grid l] \
        {grid vgs} [dict get $grid vgs] \
        {grid vds} [dict get $grid vds] \
        {grid vsb} [dict get $grid vsb]]
}

# ==== progress ==============================================================

proc ::leisize::sweep::progress {label total line} {
    variable done
    if {![string match "ac *" $line]} {
        return
    }
    incr done($label)
    set count $done($label)
    if {$count * 10 / $total != ($count - 1) * 10 / $total} {
        puts "sweep: $label: $count/$total points"
        flush stdout
    }
}

# ==== command ===============================================================

# Sweeps every device of a kit at every corner, writes the tables and the Pelgrom fit,
# and returns the paths written.
proc ::leisize::sweep::run {kit {workers 0}} {
    variable done
    ::leisize::kit::get $kit
    if {$workers == 0} {
        set workers [::leisize::spice::cores]
    }
    set grid [grid $kit]
    set total 1
    foreach axis {l vgs vds vsb} {
        set total [expr {$total * [llength [dict get $grid $axis]]}]
    }

    set jobs {}
    set outputs {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        foreach pair [corners $kit] {
            lassign $pair process temp
            set table [::leisize::table::path $kit $device $process $temp]
            set folder [file join build runs ${kit}_sweep_[file rootname [file tail $table]]]
            set label "$kit $device $process ${temp}C"
            set done($label) 0
            ::leisize::spice::folder $kit $folder [deck $kit $device $process $temp]
            lappend jobs [dict create folder $folder kit $kit \
                line [list ::leisize::sweep::progress $label $total]]
            dict set outputs $folder [list $table $device $process $temp]
        }
    }
    lappend jobs {*}[::leisize::pelgrom::jobs $kit]

    set outcome [::leisize::spice::runall $jobs $workers]
    set failures {}
    dict for {folder message} $outcome {
        if {$message ne ""} {
            lappend failures "$folder: $message"
        }
    }
    if {[llength $failures] > 0} {
        error "sweep of $kit failed:\n[join $failures \n]"
    }

    set written {}
    dict for {folder output} $outputs {
        lassign $output table device process temp
        ::leisize::table::write $table [header $kit $device $process $temp] \
            [rows $kit $folder] "leisize sweep $kit"
        lappend written $table
    }
    lappend written {*}[::leisize::pelgrom::fit $kit]
    return $written
}
