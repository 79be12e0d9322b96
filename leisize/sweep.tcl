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

# The first VGS index of each group of slots. A group holds count points one step apart,
# and the last group is moved down to end on the last point of the grid.
proc ::leisize::sweep::groups {points count} {
    set count [expr {min($count, $points)}]
    set starts {}
    for {set index 0} {$index + $count <= $points} {incr index $count} {
        lappend starts $index
    }
    if {[lindex $starts end] + $count < $points} {
        lappend starts [expr {$points - $count}]
    }
    return [list $count $starts]
}

# the tokens that the three decks of a device share
proc ::leisize::sweep::tokens {kit device process temp} {
    set sweep [::leisize::kit::get $kit sweep]
    set grid [grid $kit]
    set lengths {}
    foreach l [dict get $grid l] {
        lappend lengths [::leisize::kit::length $kit $l]
    }
    return [dict create \
        MODELS  [::leisize::kit::models $kit $process] \
        LMIN    [lindex $lengths 0] \
        MODEL   [::leisize::kit::model $kit $device] \
        WIDTH   [::leisize::kit::length $kit [dict get $sweep width]] \
        FINGERS "[::leisize::kit::get $kit fingers]=[dict get $sweep fingers]" \
        LENGTHS $lengths \
        TEMP    $temp \
        VSB     [dict get $grid vsb] \
        VDS     [dict get $grid vds] \
        SIGN    [::leisize::kit::sign $kit $device]]
}

# The DC deck: drain current, and gm, gds and gmb as central differences, of one device
# for each length in one circuit
proc ::leisize::sweep::dcdeck {kit device process temp} {
    set sweep [::leisize::kit::get $kit sweep]
    set sign [::leisize::kit::sign $kit $device]
    set step [dict get $sweep step]
    set delta [dict get $sweep delta]
    set top [lindex [dict get [grid $kit] vgs] end]
    set lines {}
    set saves {}
    set records {ID {} UP {} GM {} GDS {} GMB {}}
    set index 0
    foreach l [dict get [grid $kit] l] {
        set written [::leisize::kit::length $kit $l]
        lappend lines [format "%-6s %-6s %-6s 0" vs$index d$index d] \
            [::leisize::kit::card $kit $device xm$index d$index g 0 b [dict get $sweep width] \
                $l [dict get $sweep fingers]]
        lappend saves vs$index#branch
        set current "i(vs$index)"
        dict lappend records ID "    let id$index = [expr {-$sign}] * $current" \
            "    echo id $temp $written \$vds \$vsb \$&id$index"
        dict lappend records UP "    let iup$index = [expr {-$sign}] * $current"
        foreach name {gm gds gmb} {
            dict lappend records [string toupper $name] \
                "    let $name$index = (\{\$up\}.iup$index + $sign * $current) / (2 * $delta)" \
                "    echo $name $temp $written \$vds \$vsb \$&$name$index"
        }
        incr index
    }
    set values [dict merge [tokens $kit $device $process $temp] [dict create \
        TOLERANCES [expr {[dict get $sweep tolerances] eq "" ? "* none but the defaults"
                        : ".option [dict get $sweep tolerances]"}] \
        DEVICES   [join $lines \n] \
        SAVES     [join $saves] \
        DELTA     $delta \
        START     0 \
        STOP      [expr {$sign * $top}] \
        STEP      [expr {$sign * $step}] \
        UPSTART   [expr {$sign * $delta}] \
        UPSTOP    [expr {$sign * ($top + $delta)}] \
        DOWNSTART [expr {-$sign * $delta}] \
        DOWNSTOP  [expr {$sign * ($top - $delta)}]]]
    dict for {token text} $records {
        dict set values $token [join $text \n]
    }
    return [::leisize::spice::fill [::leisize::spice::template sweep_dc.spice] $values]
}

# the number of slots in a group of the AC or the noise deck
proc ::leisize::sweep::slots {kit kind} {
    set points [llength [dict get [grid $kit] vgs]]
    return [lindex [groups $points [dict get [::leisize::kit::get $kit sweep] slots $kind]] 0]
}

# the source that sets a slot's gate one VGS step per slot above the group's base
proc ::leisize::sweep::gatesource {kit device slot} {
    set offset [expr {[::leisize::kit::sign $kit $device] * $slot \
        * [dict get [::leisize::kit::get $kit sweep] step]}]
    return [format "%-6s %-6s %-6s dc %s" vo$slot gate$slot base [format %.6g $offset]]
}

# the gate voltage of each group's first slot, signed as the device's
proc ::leisize::sweep::bases {kit device count} {
    set sign [::leisize::kit::sign $kit $device]
    set step [dict get [::leisize::kit::get $kit sweep] step]
    lassign [groups [llength [dict get [grid $kit] vgs]] $count] count starts
    return [lmap start $starts {format %.6g [expr {$sign * $start * $step}]}]
}

# The AC deck: each slot holds the device driven at the gate (letters a b c for the
# currents of gate, drain and bulk), at the drain (d e f) and at the source (h k n for
# gate, drain and source)
proc ::leisize::sweep::acdeck {kit device process temp} {
    set count [slots $kit ac]
    set lines {}
    set saves {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend lines [gatesource $kit $device $slot] \
            [format "%-6s %-6s %-6s dc 0 ac 1" va$slot ga$slot gate$slot] \
            [format "%-6s %-6s %-6s 0" vb$slot da$slot drain] \
            [format "%-6s %-6s %-6s 0" vc$slot ba$slot bulk] \
            [slotcard $kit $device xa$slot da$slot ga$slot 0 ba$slot] \
            [format "%-6s %-6s %-6s 0" vd$slot gb$slot gate$slot] \
            [format "%-6s %-6s %-6s 0" ve$slot db$slot drive] \
            [format "%-6s %-6s %-6s 0" vf$slot bb$slot bulk] \
            [slotcard $kit $device xb$slot db$slot gb$slot 0 bb$slot] \
            [format "%-6s %-6s %-6s 0" vh$slot gc$slot gate$slot] \
            [format "%-6s %-6s %-6s 0" vk$slot dc$slot drain] \
            [format "%-6s %-6s %-6s 0" vn$slot sc$slot source] \
            [slotcard $kit $device xc$slot dc$slot gc$slot sc$slot bulk]
        foreach letter {a b c d e f h k n} {
            lappend saves v$letter$slot#branch
        }
    }
    set values [dict merge [tokens $kit $device $process $temp] [dict create \
        SLOTS [join $lines \n] \
        SAVES [join $saves] \
        BASES [bases $kit $device $count]]]
    return [::leisize::spice::fill [::leisize::spice::template sweep_ac.spice] $values]
}

# a device card of a slot, its length the deck's parameter
proc ::leisize::sweep::slotcard {kit device name drain gate source bulk} {
    set sweep [::leisize::kit::get $kit sweep]
    return [format "%-6s %-6s %-6s %-6s %-6s %s w=%s l={length} %s=%d" $name $drain $gate \
        $source $bulk [::leisize::kit::model $kit $device] \
        [::leisize::kit::length $kit [dict get $sweep width]] [::leisize::kit::get $kit fingers] \
        [dict get $sweep fingers]]
}

# the output noise vector of a slot's device in a noise analysis
proc ::leisize::sweep::noisevector {kit device slot} {
    return [string map [list SLOT xm$slot MODEL [::leisize::kit::model $kit $device]] \
        [::leisize::kit::get $kit noisevector]]
}

# The noise deck: one device a slot, every drain into the one sense
proc ::leisize::sweep::noisedeck {kit device process temp} {
    set count [slots $kit noise]
    set lines {}
    set saves {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend lines [gatesource $kit $device $slot] \
            [slotcard $kit $device xm$slot drain gate$slot 0 bulk]
        lappend saves [noisevector $kit $device $slot]
    }
    set values [dict merge [tokens $kit $device $process $temp] [dict create \
        SLOTS [join $lines \n] \
        SAVES [join $saves] \
        BASES [bases $kit $device $count]]]
    return [::leisize::spice::fill [::leisize::spice::template sweep_noise.spice] $values]
}

# ==== tables ================================================================

# The figures of a DC run, into the array named found, by temperature, length, VDS and VSB
# (joined by commas): the lists of id, gm, gds and gmb over the VGS grid
proc ::leisize::sweep::currents {kit folder found} {
    upvar $found result
    set count [llength [dict get [grid $kit] vgs]]
    foreach record [::leisize::spice::records $folder {id gm gds gmb}] {
        set where "run $folder, record '[lrange $record 0 4]'"
        if {[llength $record] != $count + 5} {
            error "$where: [expr {[llength $record] - 5}] values of [lindex $record 0],\
                $count expected"
        }
        lassign $record key temp length vds vsb
        set values [lrange $record 5 end]
        if {[catch {::tcl::mathop::+ {*}$values} sum] || abs($sum) == Inf} {
            error "$where: the values are not $count finite numbers"
        }
        set result($key,$temp,$length,$vds,$vsb) $values
    }
}

# The blocks of the data file that an AC or noise deck writes beside its log, as a list of
# {temp length vds vsb first-index columns rows}: columns maps each vector name to its
# column (a complex vector to that of its real part), and rows holds the numbers of each
# frequency. The log must have finished without an error.
proc ::leisize::sweep::blocks {kit device folder name} {
    ::leisize::spice::log $folder
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "run $folder: $name is missing"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set sign [::leisize::kit::sign $kit $device]
    set step [dict get [::leisize::kit::get $kit sweep] step]

    set result {}
    set block ""
    set header ""
    foreach line $lines {
        if {[string match "point *" $line]} {
            if {$block ne ""} {
                lappend result $block
            }
            if {[catch {llength $line} count] || $count != 6} {
                error "run $folder: '$line' in $name is not a point"
            }
            lassign $line - temp length vds vsb base
            ::leisize::spice::number $base "run $folder, '$line'"
            set block [list $temp $length $vds $vsb [expr {int(round($sign * $base / $step))}] \
                {} {}]
        } elseif {$block eq ""} {
            error "run $folder: $name holds '$line' before its first point"
        } elseif {[lindex $block 5] eq ""} {
            # every block repeats the header, so only a changed one is read again
            if {$line ne $header} {
                if {[catch {llength $line} width]} {
                    error "run $folder: '$line' in $name is not a header"
                }
                set columns {}
                set index 0
                foreach vector $line {
                    if {![dict exists $columns $vector]} {
                        dict set columns $vector $index
                    }
                    incr index
                }
                set header $line
            }
            lset block 5 $columns
        } else {
            # a sum fails on a word that is not a number and on NaN, and is Inf on Inf
            if {[catch {llength $line} count] || $count != $width
                    || [catch {::tcl::mathop::+ {*}$line} sum] || abs($sum) == Inf} {
                error "run $folder, $name at '[lrange $block 0 4]': '$line' is not $width\
                    finite numbers"
            }
            lset block 6 end+1 $line
        }
    }
    if {$block ne ""} {
        lappend result $block
    }
    return $result
}
# The columns of the given vectors in a block, each of which must be there
proc ::leisize::sweep::columns {block vectors folder} {
    set columns [lindex $block 5]
    return [lmap vector $vectors {
        if {![dict exists $columns $vector]} {
            error "run $folder: no $vector at temp [lindex $block 0], l [lindex $block 1],\
                vds [lindex $block 2], vsb [lindex $block 3]"
        }
        dict get $columns $vector
    }]
}

# The AC figures of a run, into the array named found, by temperature, length, VDS, VSB and
# VGS index (joined by commas): the nine capacitances at 1 MHz in table order, then the
# gate-to-drain admittance at 10 kHz, 100 kHz, 1 MHz and 10 MHz as pairs of real and
# imaginary parts
proc ::leisize::sweep::admittances {kit device folder found} {
    upvar $found result
    set count [slots $kit ac]
    set vectors {}
    for {set slot 0} {$slot < $count} {incr slot} {
        foreach letter {a b c d e f h k n} {
            lappend vectors v$letter$slot#branch
        }
    }
    set header ""
    foreach block [blocks $kit $device $folder admittances.txt] {
        lassign $block temp length vds vsb first columns rows
        set where "run $folder at temp $temp, l $length, vds $vds, vsb $vsb"
        if {[llength $rows] != 4} {
            error "$where: [llength $rows] frequencies, 4 expected"
        }
        foreach row $rows expected {1e4 1e5 1e6 1e7} {
            if {abs([lindex $row 0] / $expected - 1) > 1e-9} {
                error "$where: frequency [lindex $row 0], $expected expected"
            }
        }
        if {$columns ne $header} {
            set indices [columns $block $vectors $folder]
            set header $columns
        }
        lassign $rows low mid row top
        set omega [expr {2 * acos(-1) * 1e6}]
        set slot $first
        # the scale takes the first column, so a vector's imaginary part sits one after
        foreach {a b c d e f h k n} $indices {
            set result($temp,$length,$vds,$vsb,$slot) [list \
                [expr {-[lindex $row $a+1] / $omega}] [expr {[lindex $row $d+1] / $omega}] \
                [expr {-[lindex $row $e+1] / $omega}] [expr {[lindex $row $b+1] / $omega}] \
                [expr {[lindex $row $c+1] / $omega}] [expr {[lindex $row $f+1] / $omega}] \
                [expr {[lindex $row $h+1] / $omega}] [expr {[lindex $row $k+1] / $omega}] \
                [expr {-[lindex $row $n+1] / $omega}] \
                [lindex $low $b] [lindex $low $b+1] [lindex $mid $b] [lindex $mid $b+1] \
                [lindex $row $b] [lindex $row $b+1] [lindex $top $b] [lindex $top $b+1]]
            incr slot
        }
    }
}

# The output noise of each device of a run, into the array named found, by temperature,
# length, VDS, VSB and VGS index (joined by commas), at 10 kHz, 100 kHz, 1 MHz and 10 MHz
proc ::leisize::sweep::noises {kit device folder found} {
    upvar $found result
    set count [slots $kit noise]
    set vectors {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend vectors [noisevector $kit $device $slot]
    }
    set header ""
    foreach block [blocks $kit $device $folder noise.txt] {
        lassign $block temp length vds vsb first columns rows
        if {[llength $rows] != 4} {
            error "run $folder: [llength $rows] noise frequencies at temp $temp, l $length,\
                vds $vds, vsb $vsb, 4 expected"
        }
        if {$columns ne $header} {
            set indices [columns $block $vectors $folder]
            set header $columns
        }
        lassign $rows low mid high top
        set slot $first
        foreach index $indices {
            set result($temp,$length,$vds,$vsb,$slot) [list [lindex $low $index] \
                [lindex $mid $index] [lindex $high $index] [lindex $top $index]]
            incr slot
        }
    }
}

# The table rows of one temperature from the arrays that currents, admittances and noises
# filled. Every grid point must have its figures. The output noise is referred to the gate
# through the gate-to-drain admittance at its own frequency. As ngspice's .noise does, an
# admittance under 1e-10 S counts as 1e-10 S, so that the noise columns hold what .noise
# reports as input noise even where a device is off.
proc ::leisize::sweep::rows {kit temp dcname acname noisename} {
    upvar $dcname dc $acname ac $noisename noise
    set grid [grid $kit]
    set rows {}
    foreach l [dict get $grid l] {
        set written [::leisize::kit::length $kit $l]
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                set point $temp,$written,$vds,$vsb
                foreach key {id gm gds gmb} {
                    if {![info exists dc($key,$point)]} {
                        error "no $key record at temp $temp, l $l, vds $vds, vsb $vsb"
                    }
                }
                set index 0
                foreach vgs [dict get $grid vgs] id $dc(id,$point) gm $dc(gm,$point) \
                        gds $dc(gds,$point) gmb $dc(gmb,$point) {
                    if {![info exists ac($point,$index)] || ![info exists noise($point,$index)]} {
                        error "no AC or noise figures at temp $temp, l $l, vgs $vgs, vds $vds,\
                            vsb $vsb"
                    }
                    set figures $ac($point,$index)
                    set row [list $l $vgs $vds $vsb $id $gm $gds $gmb {*}[lrange $figures 0 8]]
                    foreach {real imaginary} [lrange $figures 9 end] density $noise($point,$index) {
                        lappend row [expr {$density / max(hypot($real, $imaginary), 1e-10)}]
                    }
                    lappend rows $row
                    incr index
                }
            }
        }
    }
    return $rows
}

# Writes the table of one device and corner from its three runs, folders mapping dc, ac and
# noise to each run's folder, and returns its path. A failure names the table.
proc ::leisize::sweep::tables {kit device process temp folders} {
    set table [::leisize::table::path $kit $device $process $temp]
    if {[catch {
        foreach kind {dc ac noise} {
            if {![dict exists $folders $kind]} {
                error "no $kind run"
            }
        }
        currents $kit [dict get $folders dc] dc
        admittances $kit $device [dict get $folders ac] ac
        noises $kit $device [dict get $folders noise] noise
        ::leisize::table::write $table [header $kit $device $process $temp] \
            [rows $kit $temp dc ac noise] "leisize sweep $kit"
    } message]} {
        error "sweep of $kit, table [file rootname [file tail $table]]: $message"
    }
    return $table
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
    if {![string match "point *" $line]} {
        return
    }
    incr done($label)
    set count $done($label)
    if {$count * 10 / $total != ($count - 1) * 10 / $total} {
        puts "sweep: $label: [expr {$count * 100 / $total}]%"
        flush stdout
    }
}

# ==== command ===============================================================

# Sweeps every device of a kit at every corner, writes the tables and the Pelgrom fit,
# and returns the paths written. Each device and corner runs three decks: DC, AC and noise.
proc ::leisize::sweep::run {kit {workers 0}} {
    variable done
    ::leisize::kit::get $kit
    if {$workers == 0} {
        set workers [::leisize::spice::cores]
    }
    set grid [grid $kit]
    set sweep [::leisize::kit::get $kit sweep]
    lassign [groups [llength [dict get $grid vgs]] [dict get $sweep slots ac]] - starts
    set total [expr {[llength [dict get $grid l]] * [llength [dict get $grid vds]] \
        * [llength [dict get $grid vsb]] * [llength $starts]}]

    set jobs {}
    set sets {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        foreach pair [corners $kit] {
            lassign $pair process temp
            set name [file rootname [file tail [::leisize::table::path $kit $device $process $temp]]]
            set label "$kit $device $process ${temp}C"
            set done($label) 0
            set folders {}
            foreach kind {dc ac noise} {
                set folder [file join build runs ${kit}_sweep_${name}_$kind]
                ::leisize::spice::folder $kit $folder [${kind}deck $kit $device $process $temp]
                set job [dict create folder $folder kit $kit]
                if {$kind eq "ac"} {
                    dict set job line [list ::leisize::sweep::progress $label $total]
                }
                lappend jobs $job
                dict set folders $kind $folder
            }
            lappend sets [list $device $process $temp $folders]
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
            lappend shapes [list $device $process $temp $folder]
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
    foreach entry $sets {
        lappend written [tables $kit {*}$entry]
    }
    set rows {}
    foreach shape $shapes {
        lappend rows {*}[corrections $kit {*}$shape]
    }
    set path [::leisize::geometry::path $kit]
    ::leisize::geometry::write $path [geometryheader $kit] $rows "leisize sweep $kit"
    lappend written $path
    lappend written {*}[::leisize::pelgrom::fit $kit]
    return $written
}
