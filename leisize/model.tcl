# ---------------------------------------------------------------------------
# model.tcl  op-amp and integrator small-signal models
# ---------------------------------------------------------------------------

package provide leisize::model 1.0
package require leisize::circuit
package require leisize::netlist

namespace eval ::leisize::model {
    variable boltzmann 1.380649e-23
}

# ==== op-amp ================================================================

# The elements of a sized op-amp at one operating point. ops holds, for each role, its width
# w in um and the scaled small-signal figures gm gds gmb cgg cgd cdd cdg, with the bulk and
# source charges cbg cbd cgs cds css where its table has them; compensation holds cc and rz
# in F and ohm, and the kit's wiring estimate (F per um of device width on a node,
# and the share of Cc that the plates' wiring adds across Cc). Node names are those of the
# netlist writer, renamed through map.
proc ::leisize::model::opamp {topology ops compensation {map {}}} {
    set elements {}
    set attached [dict create]
    foreach {instance role device drain gate source bulk} [::leisize::netlist::instances $topology] {
        if {![dict exists $ops $role]} {
            error "no operating point for role $role"
        }
        set d [rename $drain $map]
        set g [rename $gate $map]
        set s [rename $source $map]
        set b [rename $bulk $map]
        dict with ops $role {}
        lappend elements [list gm $d $s $g $s $gm] [list g $d $s $gds] [list gm $d $s $b $s $gmb]

        # Every terminal's charging current is stamped against the reference. Each column of
        # the matrix sums to zero, so the reference takes none of it in total.
        set matrix [charges [dict get $ops $role]]
        foreach {terminal node} [list d $d g $g s $s b $b] {
            foreach {column from} [list g $g d $d b $b] {
                lappend elements [list cm $node ref $from $s [dict get $matrix $terminal $column]]
            }
        }
        foreach node [lsort -unique [list $d $g $s]] {
            set sum [expr {[dict exists $attached $node] ? [dict get $attached $node] : 0.0}]
            dict set attached $node [expr {$sum + [dict get $ops $role w]}]
        }
    }
    lassign [dict get $::leisize::netlist::compensation $topology] first middle out
    set first [rename $first $map]
    set middle [rename $middle $map]
    set out [rename $out $map]
    lappend elements [list g $first $middle [expr {1.0 / [dict get $compensation rz]}]] \
        [list c $middle $out [dict get $compensation cc]]

    # wiring of the drawn cell
    if {[dict exists $compensation wiring]} {
        set width [dict get $compensation wiring width]
        set plate [expr {[dict get $compensation wiring plate] * [dict get $compensation cc]}]
        dict for {node total} $attached {
            lappend elements [list c $node vss [expr {$width * $total}]]
        }
        lappend elements [list c $middle $out $plate]
    }
    return $elements
}

# The capacitance matrix of a device at its operating point: for each terminal d g s b, the
# change of its charge with the voltage of g, d and b, each taken against the source. The
# source column follows from the rows, which sum to nothing. An operating point without the
# bulk and source charges puts cgg - cgd between gate and source and cdd - cgd between drain
# and bulk, with the drain's transcapacitance to the gate.
proc ::leisize::model::charges {op} {
    dict with op {}
    foreach {name value} [list cbg 0.0 cbd [expr {$cdd - $cgd}] cgs [expr {$cgg - $cgd}] \
            cds [expr {$cgd - $cdg}] css [expr {$cgg - $cdg}]] {
        if {![dict exists $op $name]} {
            set $name $value
        }
    }
    set sg [expr {$cdg + $cbg - $cgg}]
    set sd [expr {$cgd + $cbd - $cdd}]
    return [dict create \
        d [list g [expr {-$cdg}]  d $cdd              b [expr {$cdg + $cds - $cdd}]] \
        g [list g $cgg            d [expr {-$cgd}]    b [expr {$cgs + $cgd - $cgg}]] \
        s [list g $sg             d $sd               b [expr {-$sg - $sd - $css}]] \
        b [list g [expr {-$cbg}]  d [expr {-$cbd}]    b [expr {$cbg + $cbd + $css - $cgs - $cds}]]]
}

proc ::leisize::model::rename {node map} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return $node
}

# drain current noise densities (A^2/Hz) of every instance as {drain source density}
proc ::leisize::model::sources {topology ops map} {
    set result {}
    foreach {instance role device drain gate source bulk} [::leisize::netlist::instances $topology] {
        lappend result [list [rename $drain $map] [rename $source $map] [dict get $ops $role noise]]
    }
    return $result
}

# ==== open loop =============================================================

# Open-loop elements: inp driven by 1 V, inn held by the servo, out loaded by rload and cload
proc ::leisize::model::openloop {topology ops compensation rload cload} {
    set elements [opamp $topology $ops $compensation {inn ref}]
    lappend elements {v inp ref 1.0}
    if {$rload > 0} {
        lappend elements [list g out ref [expr {1.0 / $rload}]]
    }
    lappend elements [list c out ref $cload]
    return $elements
}

proc ::leisize::model::gain {system frequency {node out}} {
    return [::leisize::circuit::magnitude [::leisize::circuit::node \
        [::leisize::circuit::solve $system $frequency] $node]]
}

# The first frequency at which the gain falls through 1, searched upwards in fifths of a decade
proc ::leisize::model::ugf {system {low 1e3} {high 1e11}} {
    return [first $system [falls $system $low $high] $low $high]
}

# The brackets {low high} of a fifth of a decade in which the gain falls through 1, from low
# to high. A nulling zero far below the crossover lifts the gain back over 1 after its first
# fall, so more than one bracket marks a compensation that no phase margin describes.
proc ::leisize::model::falls {system {low 1e3} {high 1e11}} {
    set result {}
    set above [expr {[gain $system $low] >= 1.0}]
    for {set f $low} {$f < $high} {set f $next} {
        set next [expr {$f * 10 ** 0.2}]
        set now [expr {[gain $system $next] >= 1.0}]
        if {$above && !$now} {
            lappend result [list $f $next]
        }
        set above $now
    }
    return $result
}

# the unity-gain frequency in the first of the brackets that falls gives
proc ::leisize::model::first {system brackets low high} {
    if {[gain $system $low] < 1.0} {
        error "the gain is below 1 at [format %.3g $low] Hz"
    }
    if {[llength $brackets] == 0} {
        error "the gain stays above 1 up to [format %.3g $high] Hz"
    }
    lassign [lindex $brackets 0] f next
    return [crossing [list ::leisize::model::gain $system] $f $next 1.0]
}

# The point where a falling magnitude reaches level between low and high: regula falsi on
# log magnitude over log frequency, with the Illinois step, to 0.01% of the level or a
# bracket of 0.1%
proc ::leisize::model::crossing {command low high level} {
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set fa [expr {log([{*}$command $low] / $level)}]
    set fb [expr {log([{*}$command $high] / $level)}]
    set side 0
    for {set i 0} {$i < 40 && $b - $a > log(1.001)} {incr i} {
        set c [expr {$fa == $fb ? ($a + $b) / 2.0 : $b - $fb * ($b - $a) / ($fb - $fa)}]
        if {$c <= $a || $c >= $b} {
            set c [expr {($a + $b) / 2.0}]
        }
        set fc [expr {log([{*}$command [expr {exp($c)}]] / $level)}]
        if {abs($fc) < 1e-4} {
            return [expr {exp($c)}]
        }
        if {$fc >= 0} {
            set a $c
            set fa $fc
            if {$side == 1} {
                set fb [expr {$fb / 2.0}]
            }
            set side 1
        } else {
            set b $c
            set fb $fc
            if {$side == -1} {
                set fa [expr {$fa / 2.0}]
            }
            set side -1
        }
    }
    return [expr {exp(($a + $b) / 2.0)}]
}

# The first and second pole as read off an AC sweep, as leisize check reads them from
# ngspice: p1 where the gain is 3 dB below its DC value, p2 where the phase has fallen
# 135 deg behind its DC value. Tenths of a decade from 1 Hz, then bisection.
proc ::leisize::model::poles {system {high 1e11}} {
    set f 1.0
    set dc [gain $system $f]
    set p1 ""
    set p2 ""
    set lag 0.0
    while {$f < $high && $p2 eq ""} {
        set next [expr {$f * 10 ** 0.1}]
        if {$p1 eq "" && [gain $system $next] < $dc / sqrt(2.0)} {
            set p1 [crossing [list ::leisize::model::gain $system] $f $next [expr {$dc / sqrt(2.0)}]]
        }
        set step [lagstep $system $f $next]
        if {$lag + $step >= 135.0} {
            set low $f
            set top $next
            set base $lag
            for {set i 0} {$i < 30 && $top / $low > 1.0001} {incr i} {
                set middle [expr {sqrt($low * $top)}]
                set part [lagstep $system $low $middle]
                if {$base + $part >= 135.0} {
                    set top $middle
                } else {
                    set low $middle
                    set base [expr {$base + $part}]
                }
            }
            set p2 [expr {sqrt($low * $top)}]
        }
        set lag [expr {$lag + $step}]
        set f $next
    }
    if {$p1 eq "" || $p2 eq ""} {
        error "the open-loop response has no 3 dB point or no 135 deg of lag below [format %.3g $high] Hz"
    }
    return [list $p1 $p2]
}

# phase lost at out from one frequency to the next, a step of less than 180 deg
proc ::leisize::model::lagstep {system low high} {
    set a [::leisize::circuit::phase [::leisize::circuit::node [::leisize::circuit::solve $system $low] out]]
    set b [::leisize::circuit::phase [::leisize::circuit::node [::leisize::circuit::solve $system $high] out]]
    set step [expr {$a - $b}]
    while {$step > 180.0} {
        set step [expr {$step - 360.0}]
    }
    while {$step <= -180.0} {
        set step [expr {$step + 360.0}]
    }
    return $step
}

# Input-referred noise density (V/rtHz) at a frequency: every drain noise current's output
# voltage, summed in power, over the gain from inp
proc ::leisize::model::noise {system sources frequency} {
    set sides [lmap source $sources {
        ::leisize::circuit::injection $system [lindex $source 0] [lindex $source 1]
    }]
    set total 0.0
    foreach source $sources solution [::leisize::circuit::solvemany $system $frequency $sides] {
        set v [::leisize::circuit::node $solution out]
        set total [expr {$total + [::leisize::circuit::magnitude $v] ** 2 * [lindex $source 2]}]
    }
    return [expr {sqrt($total) / [gain $system $frequency]}]
}

# ==== integrator ============================================================

# The reference integrator around the op-amp with the loop probe of the integrator bench:
# vz from y to the op-amp output x, iz into y. parts holds rin, cf, cpar (at inn), rload and
# cload. Run 1 drives vz, run 2 drives iz.
proc ::leisize::model::integrator {topology ops compensation parts run} {
    set elements [closed $topology $ops $compensation $parts y]
    if {$run == 1} {
        lappend elements {v y x 1.0} {i ref y 0.0}
    } else {
        lappend elements {v y x 0.0} {i ref y 1.0}
    }
    return $elements
}

# The op-amp in the integrator with its output named x, cf from inn to the node far, rin
# from inn to the node source, and cpar, rload and cload from parts
proc ::leisize::model::closed {topology ops compensation parts far {source ref}} {
    dict with parts {}
    set elements [opamp $topology $ops $compensation {inp ref out x}]
    lappend elements [list g inn $source [expr {1.0 / $rin}]] [list c inn ref $cpar] \
        [list c inn $far $cf] [list g x ref [expr {1.0 / $rload}]] [list c x ref $cload]
    return $elements
}

# Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) at a frequency, from the two runs, which share one
# matrix and so one elimination
proc ::leisize::model::loop {voltage current frequency} {
    lassign [::leisize::circuit::solvemany $voltage $frequency \
        [list [dict get $voltage b] [dict get $current b]]] a b
    return [probe $a $b x y 0]
}

# The loop gain from the solutions of the voltage run a and the current run b of a probe
# whose source (the index-th voltage source) runs from y to the amplifier's output x
proc ::leisize::model::probe {a b x y index} {
    set tv [::leisize::circuit::divide [::leisize::circuit::node $a $x] [::leisize::circuit::node $a $y]]
    set tv [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]]
    lassign [dict get $b i($index)] ir ii
    set ix [list [expr {-$ir}] [expr {-$ii}]]
    set ti [::leisize::circuit::divide [list [expr {-[lindex $ix 0]}] [expr {-[lindex $ix 1]}]] \
        [list [expr {[lindex $ix 0] + 1.0}] [lindex $ix 1]]]
    set top [::leisize::circuit::subtract [::leisize::circuit::multiply $tv $ti] {1.0 0.0}]
    set bottom [::leisize::circuit::add [::leisize::circuit::add $tv $ti] {2.0 0.0}]
    return [::leisize::circuit::divide $top $bottom]
}

# Phase margin and loop crossover of the reference integrator
proc ::leisize::model::margin {topology ops compensation parts} {
    set voltage [::leisize::circuit::build [integrator $topology $ops $compensation $parts 1]]
    set current [::leisize::circuit::build [integrator $topology $ops $compensation $parts 2]]
    return [marginof [list ::leisize::model::loop $voltage $current]]
}

# Phase margin and loop crossover at the last falling 0 dB crossing of the loop gain that a
# command gives at a frequency, with the phase unwrapped from 10 Hz up as the bench's cph does
proc ::leisize::model::marginof {command} {
    # decades up to 100 kHz and quarter decades above, as the unwrap needs less than 180 deg
    # between points
    set frequencies {}
    for {set e 1} {$e <= 5} {incr e} {
        lappend frequencies [expr {10.0 ** $e}]
    }
    for {set e 21} {$e <= 40} {incr e} {
        lappend frequencies [expr {10 ** ($e / 4.0)}]
    }
    set phases {}
    set magnitudes {}
    set last ""
    set offset 0.0
    foreach f $frequencies {
        set t [{*}$command $f]
        set phase [::leisize::circuit::phase $t]
        if {$last ne ""} {
            while {$phase + $offset - $last > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $last < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set last [expr {$phase + $offset}]
        lappend phases $last
        lappend magnitudes [::leisize::circuit::magnitude $t]
    }
    set found -1
    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        if {[lindex $magnitudes $k] >= 1.0 && [lindex $magnitudes $k+1] < 1.0} {
            set found $k
        }
    }
    if {$found < 0} {
        error "the loop gain has no falling 0 dB crossing between 10 Hz and 10 GHz"
    }
    set low [lindex $frequencies $found]
    set high [lindex $frequencies $found+1]
    set f [crossing [list ::leisize::model::magnitudeof $command] $low $high 1.0]

    # phase at the crossing, moved onto the unwrapped branch of the scan
    set phase [::leisize::circuit::phase [{*}$command $f]]
    set reference [lindex $phases $found]
    while {$phase - $reference > 180.0} {
        set phase [expr {$phase - 360.0}]
    }
    while {$phase - $reference < -180.0} {
        set phase [expr {$phase + 360.0}]
    }
    return [dict create pm [expr {180.0 + $phase}] frequency $f]
}

proc ::leisize::model::magnitudeof {command frequency} {
    return [::leisize::circuit::magnitude [{*}$command $frequency]]
}

# The closed integrator driven through rin against the ideal -1/(s rin cf) at a frequency:
# the phase lag in degrees (a lead is negative) and the gain error in dB
proc ::leisize::model::response {topology ops compensation parts frequency} {
    set elements [closed $topology $ops $compensation $parts x in]
    lappend elements {v in ref 1.0}
    set h [::leisize::circuit::node [::leisize::circuit::solve [::leisize::circuit::build $elements] \
        $frequency] x]
    set scale [expr {2.0 * acos(-1) * $frequency * [dict get $parts rin] * [dict get $parts cf]}]
    lassign $h re im
    set ratio [list [expr {$im * $scale}] [expr {-$re * $scale}]]
    return [dict create lag [expr {-[::leisize::circuit::phase $ratio]}] \
        error [expr {20.0 * log10([::leisize::circuit::magnitude $ratio])}]]
}

# |beta| at a frequency: the share of the output that reaches inn through cf, against rin,
# the op-amp's input capacitance cin and the parasitics cpar
proc ::leisize::model::beta {parts cin frequency} {
    dict with parts {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set feedback [list 0.0 [expr {$omega * $cf}]]
    set total [list [expr {1.0 / $rin}] [expr {$omega * ($cf + $cin + $cpar)}]]
    return [::leisize::circuit::magnitude [::leisize::circuit::divide $feedback $total]]
}

# Output noise of the closed integrator at a frequency (V/rtHz): the resistors' 4kT/R
# currents and the op-amp's own drain noise, each through its own gain to the output.
# sources are those of the op-amp with its own node names.
proc ::leisize::model::integratornoise {topology ops compensation parts sources temp frequency} {
    variable boltzmann
    dict with parts {}
    set system [::leisize::circuit::build [closed $topology $ops $compensation $parts x]]
    set kt4 [expr {4.0 * $boltzmann * ($temp + 273.15)}]

    # every source in one elimination: the two resistors first, then the devices
    set sides [list [::leisize::circuit::injection $system inn ref] \
        [::leisize::circuit::injection $system x ref]]
    foreach source $sources {
        lassign $source p n
        lappend sides [::leisize::circuit::injection $system [rename $p {inp ref out x}] \
            [rename $n {inp ref out x}]]
    }
    set solutions [::leisize::circuit::solvemany $system $frequency $sides]

    set resistors 0.0
    foreach r [list $rin $rload] solution [lrange $solutions 0 1] {
        set v [::leisize::circuit::node $solution x]
        set resistors [expr {$resistors + [::leisize::circuit::magnitude $v] ** 2 * $kt4 / $r}]
    }
    set devices 0.0
    foreach source $sources solution [lrange $solutions 2 end] {
        set v [::leisize::circuit::node $solution x]
        set devices [expr {$devices + [::leisize::circuit::magnitude $v] ** 2 * [lindex $source 2]}]
    }
    return [dict create resistors [expr {sqrt($resistors)}] opamp [expr {sqrt($devices)}] \
        total [expr {sqrt($resistors + $devices)}]]
}
