# ---------------------------------------------------------------------------
# filter.tcl  leapfrog filter synthesis, components and netlist
# ---------------------------------------------------------------------------

package provide leisize::filter 1.0
package require leisize::kit
package require leisize::sizing
package require leisize::passives
package require leisize::size
package require leisize::check

namespace eval ::leisize::filter {
    # The single-ended leapfrog of order 4. Stages 1 to 4 are the integrators of the ladder's
    # C1, L2, C3 and L4, stages 5 and 6 the inverters that feed -y2 to stage 1 and -y3 to
    # stages 2 and 4. Each input is {from weight}, a resistor of R/weight from the output y
    # of another stage (or from in) to the stage's inverting input n, and damping is the
    # weight of the resistor across the capacitor. The prototype's last element is a series
    # inductor, so its load termination g(n+1) is a conductance, and the damping of stage 4
    # is its inverse (unload). y4 is the ladder's output voltage times -g(n+1). The first
    # input of a stage is the one its excess phase is fitted on.
    variable stages {
        1 {kind integrator inputs {{in 1} {y5 1}} damping 1}
        2 {kind integrator inputs {{y1 1} {y6 1}} damping 0}
        3 {kind integrator inputs {{y2 1} {y4 1}} damping 0}
        4 {kind integrator inputs {{y6 1}} damping unload}
        5 {kind inverter inputs {{y2 1}}}
        6 {kind inverter inputs {{y3 1}}}
    }

    # the largest MIM square, in um
    variable square 30.0
}

# ==== prototype =============================================================

# The element values g1 to g(n+1) of the doubly terminated Chebyshev I low-pass ladder with
# a ripple in dB, normalised to a 1 ohm source and a ripple-band edge of 1 rad/s
proc ::leisize::filter::prototype {order ripple} {
    if {![string is integer -strict $order] || $order < 1} {
        error "filter order '$order' is not a positive whole number"
    }
    if {![string is double -strict $ripple] || $ripple <= 0} {
        error "ripple '$ripple' is not a positive number of dB"
    }
    set pi [expr {acos(-1)}]
    set beta [expr {log(1.0 / tanh($ripple / (40.0 / log(10.0))))}]
    set gamma [expr {sinh($beta / (2.0 * $order))}]
    for {set k 1} {$k <= $order} {incr k} {
        set a($k) [expr {sin((2 * $k - 1) * $pi / (2.0 * $order))}]
        set b($k) [expr {$gamma ** 2 + sin($k * $pi / $order) ** 2}]
    }
    set g(1) [expr {2.0 * $a(1) / $gamma}]
    for {set k 2} {$k <= $order} {incr k} {
        set previous [expr {$k - 1}]
        set g($k) [expr {4.0 * $a($previous) * $a($k) / ($b($previous) * $g($previous))}]
    }
    if {$order % 2} {
        set g([expr {$order + 1}]) 1.0
    } else {
        set g([expr {$order + 1}]) [expr {1.0 / tanh($beta / 4.0) ** 2}]
    }
    return [lmap k [lsort -integer [array names g]] {set g($k)}]
}

# the normalised poles of the same response as {re im}, those of positive imaginary part
proc ::leisize::filter::poles {order ripple} {
    set pi [expr {acos(-1)}]
    set epsilon [expr {sqrt(10.0 ** ($ripple / 10.0) - 1.0)}]
    # asinh(1 / epsilon) / order
    set x [expr {1.0 / $epsilon}]
    set a [expr {log($x + sqrt($x * $x + 1.0)) / $order}]
    set result {}
    for {set k 1} {$k <= ($order + 1) / 2} {incr k} {
        set theta [expr {(2 * $k - 1) * $pi / (2.0 * $order)}]
        lappend result [list [expr {-sinh($a) * sin($theta)}] [expr {cosh($a) * cos($theta)}]]
    }
    return $result
}

# ==== filter file ===========================================================

proc ::leisize::filter::load {path} {
    set filter [::leisize::sizing::readdict $path filter "filter file"]
    foreach key {order ripple edge r opamp integrator targets} {
        if {![dict exists $filter $key]} {
            error "filter file $path: missing key '$key'"
        }
    }
    if {[dict get $filter order] != 4} {
        error "filter file $path: order [dict get $filter order]; the single-ended leapfrog is\
            drawn for order 4 only"
    }
    foreach {key low high} {ripple 0.01 3 edge 1e5 1e9 r 100 1e7} {
        set value [dict get $filter $key]
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            error "filter file $path: $key '$value' is outside $low to $high"
        }
    }
    foreach key {pm} {
        if {![dict exists $filter targets $key]} {
            error "filter file $path: missing key 'targets $key'"
        }
        set value [dict get $filter targets $key]
        if {![string is double -strict $value] || $value < 30 || $value > 90} {
            error "filter file $path: targets $key '$value' is outside 30 to 90"
        }
    }
    return $filter
}

# ==== ideal network =========================================================

# The ideal elements of the leapfrog as {name kind a b value}: resistors (r, in ohm) and
# capacitors (c, in F) between the nets in, nK and yK, before any correction
proc ::leisize::filter::ideal {filter} {
    variable stages
    set g [prototype [dict get $filter order] [dict get $filter ripple]]
    set r [dict get $filter r]
    set omega [expr {2.0 * acos(-1) * [dict get $filter edge]}]
    set load [lindex $g end]
    set elements {}
    dict for {k stage} $stages {
        set weights [dict create unload [expr {1.0 / $load}]]
        set letter a
        foreach input [dict get $stage inputs] {
            lassign $input from weight
            if {[dict exists $weights $weight]} {
                set weight [dict get $weights $weight]
            }
            lappend elements [list r$k$letter r $from n$k [expr {$r / $weight}]]
            set letter [string map {a b b c} $letter]
        }
        if {[dict get $stage kind] eq "inverter"} {
            lappend elements [list r${k}f r n$k y$k $r]
            continue
        }
        lappend elements [list c$k c n$k y$k [expr {[lindex $g $k-1] / ($r * $omega)}]]
        set damping [dict get $stage damping]
        if {[dict exists $weights $damping]} {
            set damping [dict get $weights $damping]
        }
        if {$damping > 0} {
            lappend elements [list r${k}d r n$k y$k [expr {$r / $damping}]]
        }
    }
    return $elements
}

# ==== drawn components ======================================================

# A resistor as drawn: the kit's input resistor for the unit value, otherwise count strips
# of the Rz width in parallel, no shorter than the kit's shortest
proc ::leisize::filter::resistor {kit figures value unit} {
    set rin [::leisize::kit::get $kit passives rin]
    if {abs($value / $unit - 1.0) < 1e-9} {
        return [dict create w [dict get $rin w] l [dict get $rin l] count 1]
    }
    set shortest [::leisize::kit::get $kit passives lmin]
    set grid [::leisize::kit::get $kit grid]
    set count 1
    while {[::leisize::passives::length $figures [expr {$value * $count}]] < $shortest} {
        incr count
    }
    set length [::leisize::passives::length $figures [expr {$value * $count}]]
    return [dict create w [::leisize::kit::get $kit passives rz] \
        l [ongrid $length $grid] count $count]
}

# a MIM capacitor as drawn: count squares, none larger than the largest square
proc ::leisize::filter::capacitor {kit figures value} {
    variable square
    set grid [::leisize::kit::get $kit grid]
    set count [expr {max(1, int(ceil($value / [::leisize::passives::mim $figures $square 1])))}]
    set side [::leisize::passives::side $figures $value $count]
    return [dict create side [ongrid $side $grid] count $count]
}

# a size on the layout grid, written without the rounding residue of binary fractions
proc ::leisize::filter::ongrid {size grid} {
    set digits [expr {max(0, -int(floor(log10($grid))))}]
    return [format %.${digits}f [expr {round($size / $grid) * $grid}]]
}

# The values of drawn components at a corner's passives figures, and the body capacitance of
# each resistor to the substrate, half at either end, scaled from the input resistor's
proc ::leisize::filter::values {kit figures components} {
    set rin [::leisize::kit::get $kit passives rin]
    set body [expr {[dict get $figures cin] / ([dict get $rin w] * [dict get $rin l])}]
    set result {}
    foreach component $components {
        lassign $component name kind a b drawn
        if {$kind eq "r"} {
            dict with drawn {}
            if {$w == [dict get $rin w] && $l == [dict get $rin l]} {
                set value [dict get $figures rin]
            } else {
                set value [expr {[::leisize::passives::resistance $figures $l] / $count}]
            }
            lappend result [list $name r $a $b $value]
            set half [expr {$body * $w * $l * $count / 2.0}]
            lappend result [list $name.a c $a vss $half] [list $name.b c $b vss $half]
        } else {
            lappend result [list $name c $a $b [::leisize::passives::mim $figures \
                [dict get $drawn side] [dict get $drawn count]]]
        }
    }
    return $result
}

# The components as drawn from the ideal network and the corrections: rc maps each
# integrator to its series resistor in ohm and scale to the factor on its capacitor,
# inverter maps each inverter to {cf ci}, the capacitors across its feedback and input
# resistors in F
proc ::leisize::filter::components {kit figures filter corrections} {
    set unit [dict get $filter r]
    set result {}
    foreach element [ideal $filter] {
        lassign $element name kind a b value
        set k [string index $name 1]
        if {$kind eq "c" && [dict exists $corrections scale $k]} {
            set value [expr {$value * [dict get $corrections scale $k]}]
        }
        if {$kind eq "c" && [dict exists $corrections rc $k] && [dict get $corrections rc $k] > 0} {
            lappend result [list $name c $a m$k [capacitor $kit $figures $value]]
            lappend result [list r${k}s r m$k $b [resistor $kit $figures [dict get $corrections rc $k] $unit]]
            continue
        }
        if {$kind eq "c"} {
            lappend result [list $name c $a $b [capacitor $kit $figures $value]]
            continue
        }
        lappend result [list $name r $a $b [resistor $kit $figures $value $unit]]
        if {[dict exists $corrections inverter $k]} {
            lassign [dict get $corrections inverter $k] cf ci
            set across [expr {[string index $name end] eq "f" ? $cf : $ci}]
            if {$across > 0} {
                set tag [expr {[string index $name end] eq "f" ? "f" : "i"}]
                lappend result [list c$k$tag c $a $b [capacitor $kit $figures $across]]
            }
        }
    }
    return $result
}

# ==== netlist ===============================================================

proc ::leisize::filter::ports {} {
    set ports {vdd vss ref in}
    foreach prefix {ibias x y} {
        for {set k 1} {$k <= 6} {incr k} {
            lappend ports $prefix$k
        }
    }
    return $ports
}

# The filter's subcircuit: the six op-amps as instances and the drawn components. Each
# op-amp drives xK and its loads hang on yK, which the bench joins through its loop probe.
proc ::leisize::filter::netlist {kit components source} {
    set lines [list "* filter.spice  fourth-order leapfrog filter, $kit" \
        "* generated by leisize filter from $source; do not edit" "" \
        ".subckt filter [join [ports] { }]" "" "* op-amps"]
    for {set k 1} {$k <= 6} {incr k} {
        lappend lines [format "xa%d vdd vss ref n%d x%d ibias%d miller" $k $k $k $k]
    }
    lappend lines "" "* resistors and capacitors"
    foreach component $components {
        lassign $component name kind a b drawn
        for {set i 1} {$i <= [dict get $drawn count]} {incr i} {
            set instance x$name[expr {[dict get $drawn count] > 1 ? "_$i" : ""}]
            if {$kind eq "r"} {
                lappend lines [::leisize::kit::resistor $kit $instance $a $b vss \
                    [dict get $drawn w] [dict get $drawn l]]
            } else {
                lappend lines [::leisize::kit::capacitor $kit $instance $a $b \
                    [dict get $drawn side] [dict get $drawn side]]
            }
        }
    }
    lappend lines "" ".ends filter"
    return [join $lines \n]\n
}

# ==== command ===============================================================

# The op-amp of a sizing file at every corner of its configuration: for each corner name a
# dict of its op-amp command (the admittance matrices, kept by frequency), its
# input-referred noise at 1 MHz in V/rtHz, its unity-gain frequency in Hz and the corner.
# With wiring 0 the op-amp is taken as its schematic draws it.
proc ::leisize::filter::opamps {context design corners {wiring 1}} {
    set topology [::leisize::netlist::variant $design]
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {$wiring} {
            set point [::leisize::size::operating $context $design $corner [dict get $design vcm]]
        } else {
            set point [::leisize::size::asschematic {::leisize::size::operating $context $design \
                $corner [dict get $design vcm]}]
        }
        set compensation [::leisize::size::compensation $context $design $corner $wiring]
        set inner [transistors $topology [dict get $point ops] $compensation]
        set figures [::leisize::size::corner $context $design $corner {noise ugf} $wiring]
        dict set result $name [dict create \
            opamp  [list ::leisize::filter::memo $name/$wiring $inner] \
            vn     [expr {[dict get $figures noise_nv] * 1e-9}] \
            ugf    [expr {[dict get $figures ugf_mhz] * 1e6}] \
            corner $corner]
    }
    return $result
}

# Every predicted figure of the filter at one corner
proc ::leisize::filter::predict {kit context components entry} {
    set corner [dict get $entry corner]
    set figures [dict get $context passives [dict get $corner name]]
    set values [values $kit $figures $components]
    set opamp [dict get $entry opamp]
    set result [response $values $opamp]
    dict for {k margin} [margins $values $opamp] {
        dict set result pm_deg $k [dict get $margin pm]
        dict set result loop_mhz $k [expr {[dict get $margin frequency] / 1e6}]
    }
    set noise [noise $values $opamp [dict get $entry vn] [dict get $corner temp] 1e6]
    foreach part {resistors opamps total} {
        dict set result noise_out_nv $part [expr {[dict get $noise $part] * 1e9}]
    }
    dict set result resistors_nv [dict map {name value} [dict get $noise each] {
        expr {$value * 1e9}
    }]
    dict set result ugf_mhz [expr {[dict get $entry ugf] / 1e6}]
    return $result
}

# Runs the filter step on a filter file: the corrections fitted over the op-amp at the
# corners of its locked limits, with the passives of the typical corner, and the figures at
# every corner. Writes FOLDER/cells/KIT/filter.spice and FOLDER/designs/filter_KIT.tcl.
proc ::leisize::filter::run {path folder} {
    set filter [load $path]
    set source [dict get $filter opamp]
    set design [::leisize::sizing::load $source]
    set kit [dict get $design kit]
    set context [::leisize::size::context $kit [dict get $design topology] [dict get $filter integrator]]
    dict set context first [dict get $design first]
    set corners [dict get $context corners]
    set typical [dict get $context passives [dict get [lindex $corners 0] name]]

    forget
    set layout [opamps $context $design $corners]
    set locked [lmap corner $corners {
        if {![dict get $corner locked]} continue
        dict get $layout [dict get $corner name] opamp
    }]
    lassign [fit $kit $filter $typical $locked] corrections report
    set components [components $kit $typical $filter $corrections]

    set predicted [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set predicted $name [predict $kit $context $components [dict get $layout $name]]
    }
    set schematic [opamps $context $design [lrange $corners 0 0] 0]
    set name [dict get [lindex $corners 0] name]
    set typicalfigures [predict $kit $context $components [dict get $schematic $name]]

    set netlist [file join $folder cells $kit filter.spice]
    set record [file join $folder designs filter_$kit.tcl]
    foreach {file text} [list $netlist [netlist $kit $components $path] \
            $record [record $filter $path $kit $corrections $report $components $predicted \
                [dict create $name $typicalfigures]]] {
        file mkdir [file dirname $file]
        set handle [open $file.part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $file.part $file
    }
    return [list $netlist $record $predicted $report]
}

# a number to four significant figures
proc ::leisize::filter::number {value} {
    return [format %.4g $value]
}

# every number of a nested list to four significant figures
proc ::leisize::filter::numbers {value} {
    if {[llength $value] > 1} {
        return [lmap item $value {numbers $item}]
    }
    if {[string is double -strict $value]} {
        return [number $value]
    }
    return $value
}

# The predicted figures of every corner as a table: cutoff, ripple, the margin of each loop
# and the output noise at 1 MHz with the resistors' and the op-amps' shares, then each
# resistor's own density at the first corner
proc ::leisize::filter::summary {predicted} {
    set format "%-18s %7s %6s %5s %5s %5s %5s %5s %5s %8s %8s %8s"
    set lines [list [format $format corner cutoff ripple pm1 pm2 pm3 pm4 pm5 pm6 noise \
        resist opamps] [format $format "" MHz dB deg deg deg deg deg deg nV/rtHz nV/rtHz nV/rtHz]]
    dict for {corner figures} $predicted {
        set words [list $corner [format %.3f [dict get $figures cutoff_mhz]] \
            [format %.3f [dict get $figures ripple_db]]]
        dict for {k pm} [dict get $figures pm_deg] {
            lappend words [format %.1f $pm]
        }
        foreach part {total resistors opamps} {
            lappend words [format %.2f [dict get $figures noise_out_nv $part]]
        }
        lappend lines [format $format {*}$words]
    }
    set first [lindex [dict keys $predicted] 0]
    lappend lines "" "resistor noise at the output at 1 MHz, $first (nV/rtHz):"
    dict for {name value} [dict get $predicted $first resistors_nv] {
        lappend lines [format "  %-5s %6.2f" $name $value]
    }
    return [join $lines \n]
}

# the key and value of the least of a dict of margins, the first key on a tie
proc ::leisize::filter::least {margins} {
    if {[dict size $margins] == 0} {
        error "no loop margins"
    }
    set best ""
    dict for {key value} $margins {
        if {![string is double -strict $value]} {
            error "loop $key: margin '$value' is not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc ::leisize::filter::record {filter path kit corrections report components predicted schematic} {
    set g [prototype [dict get $filter order] [dict get $filter ripple]]
    set lines [list \
        "# ---------------------------------------------------------------------------" \
        "# filter_$kit.tcl  leapfrog filter components and predictions, [string toupper $kit 0 end]" \
        "# ---------------------------------------------------------------------------" \
        "# Generated by leisize filter from $path; do not edit." "" \
        "set filter \{" \
        "    name        filter_$kit" \
        "    kit         $kit" \
        "    opamp       [dict get $filter opamp]" \
        "    prototype   {[lmap value $g {number $value}]}" \
        "    rc          {[dict map {k v} [dict get $corrections rc] {number $v}]}" \
        "    inverter    {[dict map {k v} [dict get $corrections inverter] {lmap x $v {number $x}}]}" \
        "    fit \{"]
    dict for {k entry} $report {
        lappend lines [format "        %-4s {%s}" $k [numbers $entry]]
    }
    lappend lines "    \}" "    components \{"
    foreach component $components {
        lassign $component name kind a b drawn
        lappend lines [format "        %-5s {%s %-3s %-3s %s}" $name $kind $a $b $drawn]
    }
    lappend lines "    \}" "    predicted \{"
    dict for {corner figures} $predicted {
        lappend lines [format "        %-17s {%s}" $corner [numbers [dict remove $figures resistors_nv]]]
    }
    lappend lines "    \}" "    schematic \{"
    dict for {corner figures} $schematic {
        lappend lines [format "        %-17s {%s}" $corner [numbers $figures]]
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

foreach part {model fit bench} {
    source [file join [file dirname [info script]] filter $part.tcl]
}
unset part
