# ---------------------------------------------------------------------------
# size.tcl  op-amp sizing in the reference integrator
# ---------------------------------------------------------------------------

package provide leisize::size 1.0
package require leisize::kit
package require leisize::table
package require leisize::geometry
package require leisize::pelgrom
package require leisize::sweep
package require leisize::spice
package require leisize::passives
package require leisize::model
package require leisize::sizing

namespace eval ::leisize::size {
    # operating points already found, and table lookups
    variable points
    array set points {}
    variable lookups
    array set lookups {}
    variable kept 0
    variable settled
    array set settled {}

    # Devices are taken as the layout extracts them, unless a schematic figure is asked for.
    # On a kit whose extraction gives one device per finger, split is 1 and each finger
    # takes the geometry corrections of a one-finger device.
    variable view layout
    variable split 0

    # points of the grid that fell outside the tables, with the reason
    variable skipped {}

    # rows that a sizing checks, in the order of the limits table, and the figure of each
    variable figures {gain gain_db ugf ugf_mhz pm pm_deg noise noise_nv idd idd_ma offset offset_mv}

    # The loads of the specification's open-loop rows. The integrator's own load enters only
    # its loop, its lag and its output noise.
    variable loads {rload 5e3 cload 1e-12}
}

# ==== devices ===============================================================

proc ::leisize::size::clamp {table axis value} {
    set grid [dict get $table grid $axis]
    return [expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}]
}

# The small-signal figures of a device of width w with nf fingers at a bias, scaled from the
# table's width and corrected for its drawn shape, with its drain noise current density at
# 1 MHz. A VDS or VSB past the grid is held at its edge, where a device out of saturation
# shows up in the window check.
proc ::leisize::size::device {table w l nf vgs vds vsb} {
    variable lookups
    set scale [expr {double($w) / [lindex [dict get $table header width] 0]}]
    set vds [clamp $table vds $vds]
    set vsb [clamp $table vsb $vsb]
    set vgs [clamp $table vgs $vgs]

    # the operating points of a search repeat many biases
    set key [list [dict get $table path] $l $vgs $vds $vsb]
    if {![info exists lookups($key)]} {
        keep $key [::leisize::table::point $table $l $vgs $vds $vsb]
    }
    set point $lookups($key)
    set factors [shape $table $w $l $nf $vgs]

    set result [dict create w $w nf $nf vgs $vgs vds $vds vsb $vsb]
    foreach name [::leisize::geometry::figures] {
        if {$name ni [dict get $table columns]} {
            continue
        }
        set value [expr {[dict get $point $name] * $scale}]
        if {$name in [::leisize::geometry::ratios]} {
            dict set result $name [expr {$value * [dict get $factors $name]}]
        } else {
            dict set result $name [expr {$value + [dict get $factors $name]}]
        }
    }

    # the channel's thermal noise current goes with gm, so it takes the gm ratio
    set vn [dict get $point vn1meg]
    dict set result noise [expr {$vn * $vn * [dict get $point gm] ** 2 * $scale
        * [dict get $factors gm]}]
    return $result
}

# The geometry corrections of a drawn shape at a VGS. They are read once for each shape at
# the grid's VGS values and interpolated linearly between them, as the geometry lookup does.
proc ::leisize::size::shape {table w l nf vgs} {
    variable lookups
    variable split
    set key [list shape [dict get $table path] $w $l $nf $split]
    if {![info exists lookups($key)]} {
        set corrections [::leisize::geometry::corrections $table]
        set grid [dict get $corrections grid vgs]
        set rows [lmap value $grid {
            if {$split} {
                set row [::leisize::geometry::factors $corrections [expr {double($w) / $nf}] $l 1 $value]
                foreach name [lrange [::leisize::geometry::figures] 4 end] {
                    dict set row $name [expr {[dict get $row $name] * $nf}]
                }
            } else {
                set row [::leisize::geometry::factors $corrections $w $l $nf $value]
            }
            set row
        }]
        keep $key [list $grid $rows]
    }
    lassign $lookups($key) grid rows
    if {$vgs <= [lindex $grid 0]} {
        return [lindex $rows 0]
    }
    if {$vgs >= [lindex $grid end]} {
        return [lindex $rows end]
    }
    set i 0
    while {[lindex $grid $i+1] < $vgs} {
        incr i
    }
    set share [expr {($vgs - [lindex $grid $i]) / ([lindex $grid $i+1] - [lindex $grid $i])}]
    set result {}
    foreach {name low} [lindex $rows $i] {name high} [lindex $rows $i+1] {
        dict set result $name [expr {$low + $share * ($high - $low)}]
    }
    return $result
}

# Keeps a lookup, and drops them all at once before they fill the memory. The count is kept
# aside, as array size walks the whole array.
proc ::leisize::size::keep {key value} {
    variable lookups
    variable kept
    if {[incr kept] > 200000} {
        array unset lookups
        set kept 1
    }
    set lookups($key) $value
}

# The VGS of a device of width w with nf fingers carrying id. The current ratio of its shape
# moves with VGS, so the table is read at the current over the ratio at the last VGS found
# until the ratio settles. The search starts from the ratio that the shape last settled on.
proc ::leisize::size::gate {table w l nf id vds vsb} {
    variable lookups
    variable settled
    variable split
    set scale [expr {double($w) / [lindex [dict get $table header width] 0]}]
    set vds [clamp $table vds $vds]
    set vsb [clamp $table vsb $vsb]
    set key [list gate [dict get $table path] $w $l $nf $id $vds $vsb $split]
    if {![info exists lookups($key)]} {
        set shape [list [dict get $table path] $w $l $nf $split]
        set ratio [expr {[info exists settled($shape)] ? $settled($shape) : 1.0}]
        for {set pass 0} {$pass < 5} {incr pass} {
            set vgs [::leisize::table::gate $table [expr {$id / $scale / $ratio}] $l $vds $vsb]
            set next [dict get [shape $table $w $l $nf $vgs] id]
            if {abs($next - $ratio) < 1e-5 * $ratio} {
                break
            }
            set ratio $next
        }
        set settled($shape) $ratio
        keep $key $vgs
    }
    return $lookups($key)
}

# a diode-connected device of width w carrying id, from a first guess of its VGS
proc ::leisize::size::diode {table w l nf id {v 0.6}} {
    for {set i 0} {$i < 3} {incr i} {
        set v [gate $table $w $l $nf $id $v 0.0]
    }
    return $v
}

# ==== operating point =======================================================

# The operating point of the op-amp with both inputs and the output at vcm, as the servo of
# the benches holds them. Each first stage has its own namespace with the same four procs:
# operating, window, design and offset.
proc ::leisize::size::operating {context design corner vcm} {
    variable points
    variable view
    variable split
    set split [expr {$view eq "layout"
        && [::leisize::kit::get [dict get $context kit] extracted] eq "finger"}]
    set key [list [dict get $context kit] [dict get $design first] [dict get $design devices] \
        $corner $vcm $split]
    if {![info exists points($key)]} {
        set points($key) [[dict get $design first]::operating $context $design $corner $vcm]
    }
    return $points($key)
}

# Runs a script with the devices taken as the schematic draws them rather than as the layout
# extracts them
proc ::leisize::size::asschematic {script} {
    variable view
    set view schematic
    catch {uplevel 1 $script} result options
    set view layout
    return -options $options $result
}

# The input common-mode window at a corner: from the vcm at which the tail reaches its
# saturation voltage up to the vcm at which the gain into rload falls to the gain row
proc ::leisize::size::window {context design corner gainlimit} {
    return [[dict get $design first]::window $context $design $corner $gainlimit]
}

# DC gain into the row's 5 kohm and 1 pF from the small-signal model, for a topology
# without a closed form
proc ::leisize::size::modelgain {context design ops} {
    variable loads
    set elements [::leisize::model::openloop [::leisize::netlist::variant $design] $ops \
        {cc 1e-12 rz 1e3} {*}[dict values $loads]]

    # the capacitances play no part at 10 Hz, and the system builds faster without them
    set system [::leisize::circuit::build [lmap element $elements {
        if {[lindex $element 0] in {c cm}} continue
        set element
    }]]
    return [expr {20.0 * log10([::leisize::model::gain $system 10.0])}]
}

# ==== figures at a corner ===================================================

# Compensation values at a corner, from the drawn Cc squares and Rz length, and the
# wiring estimate of the drawn cell unless wiring is 0
proc ::leisize::size::compensation {context design corner {wiring 1}} {
    set figures [dict get $context passives [dict get $corner name]]
    set result [dict create \
        cc [::leisize::passives::mim $figures [dict get $design cc w] [dict get $design cc count]] \
        rz [::leisize::passives::resistance $figures [dict get $design rz l]]]
    if {$wiring} {
        dict set result wiring [::leisize::kit::get [dict get $context kit] wiring]
    }
    return $result
}

# the integrator's passives at a corner: the bench's MIM and poly resistors move with it
proc ::leisize::size::parts {context corner cf} {
    set figures [dict get $context passives [dict get $corner name]]
    set nominal [dict get $context passives [dict get [lindex [dict get $context corners] 0] name]]
    set integrator [dict get $context integrator]
    set rscale [expr {[dict get $figures rin] / [dict get $nominal rin]}]
    set cscale [expr {[dict get $figures area] / [dict get $nominal area]}]
    return [dict create \
        rin   [expr {[dict get $integrator rin] * $rscale}] \
        cf    [expr {$cf * $cscale}] \
        cpar  [expr {[dict get $figures cin] / 2.0}] \
        rload [expr {[dict get $integrator rload] * $rscale}] \
        cload [expr {[dict get $integrator cload] * $cscale}]]
}

# Every figure of one corner. What names the figures to compute: any of gain ugf pm noise
# poles. With wiring 0 the cell is taken as a schematic, without the wiring estimate and
# with its devices as the schematic draws them.
proc ::leisize::size::corner {context design corner {what {gain ugf pm noise}} {wiring 1}} {
    variable loads
    set topology [::leisize::netlist::variant $design]
    set integrator [dict get $context integrator]
    if {$wiring} {
        set point [operating $context $design $corner [dict get $design vcm]]
    } else {
        set point [asschematic {operating $context $design $corner [dict get $design vcm]}]
    }
    set ops [dict get $point ops]
    set comp [compensation $context $design $corner $wiring]
    set result [dict create idd_ma [expr {[dict get $point idd] * 1e3}] \
        gm1 [dict get $ops pair gm] gm6 [dict get $ops second gm]]

    if {"gain" in $what} {
        set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
            {*}[dict values $loads]]]
        dict set result gain_db [expr {20.0 * log10([::leisize::model::gain $loaded 10.0])}]
    }
    if {"noise" in $what} {
        if {![info exists loaded]} {
            set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
                {*}[dict values $loads]]]
        }
        set sources [::leisize::model::sources $topology $ops {inn ref}]
        dict set result noise_nv [expr {[::leisize::model::noise $loaded $sources 1e6] * 1e9}]
    }
    if {"poles" in $what} {
        if {![info exists loaded]} {
            set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
                {*}[dict values $loads]]]
        }
        # A response with no 135 deg of lag writes no poles, and leisize check then fails on
        # them, rather than the sizing stopping without a design.
        if {![catch {::leisize::model::poles $loaded} poles]} {
            lassign $poles p1 p2
            dict set result p1_mhz [expr {$p1 / 1e6}]
            dict set result p2_mhz [expr {$p2 / 1e6}]
        }
    }
    if {"ugf" in $what} {
        set bare [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
            0 [dict get $loads cload]]]
        set falls [::leisize::model::falls $bare]
        if {[catch {::leisize::model::first $bare $falls 1e3 1e11} ugf]} {
            set ugf 0.0
        }
        dict set result ugf_mhz [expr {$ugf / 1e6}]
        dict set result gain100 [::leisize::model::gain $bare 100e6]
        dict set result crossings [llength $falls]
    }
    if {"pm" in $what} {
        set cin [dict get $ops pair cgg]
        foreach cf [dict get $integrator cf] cutoff [dict get $integrator cutoff] {
            set parts [parts $context $corner $cf]
            set key [cfname $cf]
            set response [::leisize::model::response $topology $ops $comp $parts $cutoff]
            dict set result lag_deg $key [dict get $response lag]
            dict set result error_db $key [dict get $response error]

            # a loop that never falls through 0 dB has no margin to offer
            if {[catch {::leisize::model::margin $topology $ops $comp $parts} margin]} {
                dict set result pm_deg $key 0.0
                continue
            }
            dict set result pm_deg $key [dict get $margin pm]
            dict set result crossover_mhz $key [expr {[dict get $margin frequency] / 1e6}]
            dict set result beta $key [::leisize::model::beta $parts $cin [dict get $margin frequency]]
        }

        # the integrator's output noise at 1 MHz with the largest cf
        set parts [parts $context $corner [tcl::mathfunc::max {*}[dict get $integrator cf]]]
        set noise [::leisize::model::integratornoise $topology $ops $comp $parts \
            [::leisize::model::sources $topology $ops {}] [dict get $corner temp] 1e6]
        dict for {part value} $noise {
            dict set result output_nv $part [expr {$value * 1e9}]
        }
    }
    return $result
}

proc ::leisize::size::cfname {cf} {
    return [format %.3gp [expr {$cf * 1e12}]]
}

# offset sigma (mV) at tt from the Pelgrom fits
proc ::leisize::size::offset {context design} {
    return [[dict get $design first]::offset $context $design]
}

# ==== sizes from inversion levels ===========================================

# A design from one point of the grid, sized at the first (typical) corner: W from the
# current density at the gm/ID of pair and load, the second stage at the load's current
# density so that x2 sits where x1 does, and mirror devices in bias-sized fingers. Each side
# of the pair and of the load gets an even finger count, so that its rows in the layout are
# whole units of two fingers.
proc ::leisize::size::design {context choice vcm} {
    return [[dict get $context first]::design $context $choice $vcm]
}

# the nmos and pmos tables, the supply and the bias current of a corner, by default the
# first (typical) one
proc ::leisize::size::basics {context {corner ""}} {
    if {$corner eq ""} {
        set corner [lindex [dict get $context corners] 0]
    }
    set tables [dict get $context tables [dict get $corner name]]
    return [list [dict get $tables nmos] [dict get $tables pmos] [dict get $corner vdd] \
        [dict get $context integrator ibias]]
}

# ==== command ===============================================================

proc ::leisize::size::run {kit topology out integratorpath {report ""}} {
    set context [context $kit $topology $integratorpath]
    lassign [first $context] choice ceilings
    dict set context first $choice
    set evaluation [search $context $report]
    dict set evaluation ceiling $ceilings
    set evaluation [schematic $context $evaluation]
    set command "leisize size $kit $topology from $integratorpath"
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle [text $context $evaluation $command]
    close $handle
    file rename -force $out.part $out
    return [list $context $evaluation]
}

# the search grid of a first stage
proc ::leisize::size::grid {first} {
    return [set ${first}::grid]
}

foreach part {inputs plain folded compensate rank search report} {
    source [file join [file dirname [info script]] size $part.tcl]
}
unset part
