# ---------------------------------------------------------------------------
# sweep.tcl  gm/ID tables of a kit's devices at every corner
# ---------------------------------------------------------------------------

package provide leisize::sweep 1.0
package require leisize::kit
package require leisize::spice
package require leisize::table
package require leisize::pelgrom
package require leisize::geometry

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
                if {[llength $values] != 9} {
                    error "$where: [llength $values] capacitances, 9 expected"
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

# ==== drawn geometry ========================================================

# A table holds one device of the sweep's width and fingers, and a lookup scales it by
# width. Finger width, finger count and the kits' width bins move a drawn device away from
# that scaling, so each corner also runs a grid of drawn shapes beside the table's own.

# The devices of a geometry deck, in deck order: for each table length, the table's own
# shape and then every finger width and count of the kit's grid. Widths in um.
proc ::leisize::sweep::shapes {kit} {
    set sweep [::leisize::kit::get $kit sweep]
    set grid [::leisize::kit::get $kit geometry]
    set shapes {}
    foreach l [dict get $sweep lengths] {
        lappend shapes [dict create copy table l $l w [dict get $sweep width] \
            nf [dict get $sweep fingers]]
        foreach finger [dict get $grid widths] {
            foreach count [dict get $grid counts] {
                lappend shapes [dict create copy drawn l $l w [expr {$finger * $count}] \
                    nf $count finger $finger]
            }
        }
    }
    return $shapes
}

# the geometry deck of one device at one corner
proc ::leisize::sweep::geometry {kit device process temp} {
    set grid [::leisize::kit::get $kit geometry]
    set sign [::leisize::kit::sign $kit $device]
    set devices {}
    set index 0
    foreach shape [shapes $kit] {
        incr index
        foreach terminal {d g s b} {
            lappend devices [format "%-8s %-8s %-8s 0" v${terminal}_$index $terminal \
                ${terminal}_$index]
        }
        lappend devices [::leisize::kit::card $kit $device x$index d_$index g_$index s_$index \
            b_$index [dict get $shape w] [dict get $shape l] [dict get $shape nf]]
        set branches [lmap terminal {d g s b} {string cat v ${terminal}_$index #branch}]
        lappend devices ".save [join $branches]"
    }
    set values [dict create \
        MODELS  [::leisize::kit::models $kit $process] \
        TEMP    $temp \
        VDS     [expr {$sign * [dict get $grid vds]}] \
        DEVICES [join $devices \n] \
        SIGN    $sign \
        VGS     [dict get $grid vgs]]
    return [::leisize::spice::fill [::leisize::spice::template geometry.spice] $values]
}

# The sensing currents of a finished geometry run, as an array in found keyed by point (op,
# or the terminal g d s driven in the ac run), gate voltage, device index and terminal, each
# value the current into the device: the drain's alone at op, a list of real and imaginary
# parts in ac.
proc ::leisize::sweep::branches {folder found} {
    upvar $found currents
    ::leisize::spice::records $folder {}
    set handle [open [file join $folder run.log] r]
    set text [read $handle]
    close $handle
    set point ""
    set size 0
    foreach line [split $text \n] {
        if {[string match "point *" $line]} {
            set point [join [lrange $line 1 2] ,]
            set size [expr {[lindex $line 1] eq "op" ? 1 : 2}]
            continue
        }

        # scan reads the many current lines far faster than a pattern would
        if {[scan $line {v%1[dgsb]_%d#branch = %s%n} terminal index value end] != 4
                || $end != [string length $line]} {
            continue
        }
        if {$point eq ""} {
            error "geometry run $folder: a current before the first point"
        }
        if {$size == 1 && $terminal ne "d"} {
            continue
        }
        set parts [split $value ,]
        if {[llength $parts] != $size} {
            error "geometry run $folder, $terminal of device $index at [split $point ,]:\
                '$value' is not a current"
        }
        foreach part $parts {
            if {![string is double -strict $part] || [string match -nocase *n* $part]} {
                error "geometry run $folder, $terminal of device $index at [split $point ,]:\
                    '$part' is not a number"
            }
        }
        set currents($point,$index,$terminal) $parts
    }
}

# The small-signal figures of every device of a geometry run at every gate voltage, by
# device index and gate voltage. Each capacitance comes from the imaginary part of one
# terminal's current with one terminal driven, signed as in the table sweep.
proc ::leisize::sweep::measured {kit device folder} {
    set sign [::leisize::kit::sign $kit $device]
    set omega [expr {2 * acos(-1) * 1e6}]
    branches $folder found
    set charges {
        cgg g g  1
        cgd g d -1
        cdd d d  1
        cdg d g -1
        cbg b g -1
        cbd b d -1
        cgs g s -1
        cds d s -1
        css s s  1
    }
    set result [dict create]
    set count [llength [shapes $kit]]
    foreach vgs [dict get [::leisize::kit::get $kit geometry] vgs] {
        for {set index 1} {$index <= $count} {incr index} {
            set id [expr {$sign * [current found $folder op $vgs $index d]}]
            lassign [current found $folder g $vgs $index d] gm
            lassign [current found $folder d $vgs $index d] gds
            lassign [current found $folder s $vgs $index d] source
            set gmb [expr {-($gm + $gds + $source)}]
            set figures [dict create id $id gm $gm gds $gds gmb $gmb]
            foreach {name terminal column polarity} $charges {
                set imaginary [lindex [current found $folder $column $vgs $index $terminal] 1]
                dict set figures $name [expr {$polarity * $imaginary / $omega}]
            }
            dict set result $index $vgs $figures
        }
    }
    return $result
}

proc ::leisize::sweep::current {found folder point vgs index terminal} {
    upvar $found currents
    if {![info exists currents($point,$vgs,$index,$terminal)]} {
        error "geometry run $folder: no current of $terminal of device $index at $point $vgs"
    }
    return $currents($point,$vgs,$index,$terminal)
}

# The geometry rows of one device and corner: for each drawn shape and gate voltage, the
# ratios of its current and conductances to the table's shape scaled to its width, and the
# differences of its capacitances per um of its width
proc ::leisize::sweep::corrections {kit device process temp folder} {
    set measured [measured $kit $device $folder]
    set width [dict get [::leisize::kit::get $kit sweep] width]
    set rows {}
    set index 0
    foreach shape [shapes $kit] {
        incr index
        if {[dict get $shape copy] eq "table"} {
            set reference $index
            continue
        }
        dict with shape {}
        set scale [expr {double($w) / $width}]
        foreach vgs [dict get [::leisize::kit::get $kit geometry] vgs] {
            set drawn [dict get $measured $index $vgs]
            set table [dict get $measured $reference $vgs]
            set row [list $device $process $temp $finger $nf $l $vgs]
            foreach name [::leisize::geometry::figures] {
                set value [dict get $drawn $name]
                set scaled [expr {[dict get $table $name] * $scale}]
                if {$name in [::leisize::geometry::ratios]} {
                    if {$scaled == 0} {
                        error "geometry run $folder: no $name in the table's shape at l $l,\
                            vgs $vgs"
                    }
                    lappend row [expr {$value / $scaled}]
                } else {
                    lappend row [expr {($value - $scaled) / $w}]
                }
            }
            lappend rows $row
        }
    }
    return $rows
}

proc ::leisize::sweep::geometryheader {kit} {
    set sweep [::leisize::kit::get $kit sweep]
    set grid [::leisize::kit::get $kit geometry]
    return [dict create \
        kit        $kit \
        width      "[dict get $sweep width] um" \
        fingers    [dict get $sweep fingers] \
        vds        [dict get $grid vds] \
        vsb        0 \
        {grid wf}  [dict get $grid widths] \
        {grid nf}  [dict get $grid counts] \
        {grid l}   [dict get $sweep lengths] \
        {grid vgs} [dict get $grid vgs]]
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

    # the drawn shapes at the same corners, after the tables
    set shapes {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        foreach pair [corners $kit] {
            lassign $pair process temp
            set name [file rootname [file tail [::leisize::table::path $kit $device $process $temp]]]
            set folder [file join build runs ${kit}_geometry_$name]
            ::leisize::spice::folder $kit $folder [geometry $kit $device $process $temp]
            lappend jobs [dict create folder $folder kit $kit]
            dict set shapes $folder [list $device $process $temp]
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
    set rows {}
    dict for {folder shape} $shapes {
        lappend rows {*}[corrections $kit {*}$shape $folder]
    }
    set path [::leisize::geometry::path $kit]
    ::leisize::geometry::write $path [geometryheader $kit] $rows "leisize sweep $kit"
    lappend written $path
    lappend written {*}[::leisize::pelgrom::fit $kit]
    return $written
}
