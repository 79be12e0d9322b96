# ---------------------------------------------------------------------------
# model.tcl  small-signal model of the assembled leapfrog filter
# ---------------------------------------------------------------------------

namespace eval ::leisize::filter {
    variable boltzmann 1.380649e-23
    variable terminals {inp inn out}
}

# ==== op-amp ports ==========================================================

# The op-amp model of a sized op-amp at one operating point with inp, inn and out each held
# by a source, from which its admittance matrix is read
proc ::leisize::filter::transistors {topology ops compensation} {
    set elements [::leisize::model::opamp $topology $ops $compensation]
    lappend elements {v inp ref 0.0} {v inn ref 0.0} {v out ref 0.0}
    return [list ::leisize::filter::admittance [::leisize::circuit::build $elements]]
}

# The admittance matrix of the op-amp at a frequency as a dict keyed {TO FROM}: the current
# into terminal TO for 1 V on terminal FROM, the others held at the reference
proc ::leisize::filter::admittance {system frequency} {
    variable terminals
    set size [dict get $system size]
    set sides {}
    foreach row [dict get $system branches] {
        set rhs [lrepeat $size 0.0]
        lset rhs $row 1.0
        lappend sides $rhs
    }
    set result [dict create]
    foreach from $terminals solution [::leisize::circuit::solvemany $system $frequency $sides] {
        set index 0
        foreach to $terminals {
            lassign [dict get $solution i($index)] re im
            dict set result [list $to $from] [list [expr {-$re}] [expr {-$im}]]
            incr index
        }
    }
    return $result
}

# An op-amp of gain a0 with poles at f1 and f2, an output resistance rout and cin from inn
# to the reference, for tests of the model
proc ::leisize::filter::macromodel {a0 f1 f2 rout cin frequency} {
    variable terminals
    set gain [::leisize::circuit::divide [list $a0 0.0] [::leisize::circuit::multiply \
        [list 1.0 [expr {$frequency / $f1}]] [list 1.0 [expr {$frequency / $f2}]]]]
    lassign $gain re im
    set result [dict create]
    foreach to $terminals {
        foreach from $terminals {
            dict set result [list $to $from] {0.0 0.0}
        }
    }
    dict set result {inn inn} [list 0.0 [expr {2.0 * acos(-1) * $frequency * $cin}]]
    dict set result {out out} [list [expr {1.0 / $rout}] 0.0]
    dict set result {out inp} [list [expr {-$re / $rout}] [expr {-$im / $rout}]]
    dict set result {out inn} [list [expr {$re / $rout}] [expr {$im / $rout}]]
    return $result
}

# ==== systems ===============================================================

# The stamps of one op-amp's admittance matrix at a frequency, its terminals on the nodes
# given in the order inp inn out
proc ::leisize::filter::stamps {matrix nodes frequency} {
    variable terminals
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set elements {}
    foreach to $terminals tonode $nodes {
        foreach from $terminals fromnode $nodes {
            lassign [dict get $matrix [list $to $from]] re im
            if {$re != 0.0} {
                lappend elements [list gm $tonode ref $fromnode ref $re]
            }
            if {$im != 0.0} {
                lappend elements [list cm $tonode ref $fromnode ref [expr {$im / $omega}]]
            }
        }
    }
    return $elements
}

proc ::leisize::filter::passive {value} {
    lassign $value name kind a b amount
    if {$kind eq "r"} {
        return [list g $a $b [expr {1.0 / $amount}]]
    }
    return [list c $a $b $amount]
}

# The whole filter at a frequency, from the component values and the op-amp command: the
# built system and the order of its sources. With probe K the output of op-amp K is xK,
# joined to yK through the probe's source, which comes first.
proc ::leisize::filter::system {values opamp frequency {probe 0}} {
    set elements {}
    set sources {}
    if {$probe} {
        lappend elements [list v y$probe x$probe 0.0]
        lappend sources probe
    }
    lappend elements {v in ref 0.0}
    lappend sources in
    for {set k 1} {$k <= 6} {incr k} {
        lappend elements [list v p$k ref 0.0]
        lappend sources p$k
    }
    foreach value $values {
        lappend elements [passive $value]
    }
    set matrix [{*}$opamp $frequency]
    for {set k 1} {$k <= 6} {incr k} {
        set out [expr {$k == $probe ? "x$k" : "y$k"}]
        lappend elements {*}[stamps $matrix [list p$k n$k $out] $frequency]
    }
    return [dict create system [::leisize::circuit::build $elements] sources $sources]
}

# a right-hand side with 1 V on one source of a system from system or stage
proc ::leisize::filter::drive {built source} {
    set system [dict get $built system]
    set rhs [lrepeat [dict get $system size] 0.0]
    set index [lsearch -exact [dict get $built sources] $source]
    lset rhs [lindex [dict get $system branches] $index] 1.0
    return $rhs
}

# The loop gain of op-amp K in a built system that probes it, from its two runs
proc ::leisize::filter::loopgain {built frequency k} {
    set system [dict get $built system]
    set current [::leisize::circuit::injection $system ref y$k]
    lassign [::leisize::circuit::solvemany $system $frequency [list [drive $built probe] $current]] a b
    return [::leisize::model::probe $a $b x$k y$k 0]
}

# ==== response ==============================================================

# the gain from in to y4 at a frequency, in dB
proc ::leisize::filter::gain {values opamp frequency} {
    set built [system $values $opamp $frequency]
    set solution [::leisize::circuit::solve [dict get $built system] $frequency [drive $built in]]
    return [expr {20.0 * log10([::leisize::circuit::magnitude [::leisize::circuit::node $solution y4]])}]
}

# DC gain (read at 1 kHz), cutoff and ripple as the bench measures them: the cutoff is the
# highest frequency at which the gain falls through its DC value, the ripple the peak gain
# below the cutoff less the DC gain
proc ::leisize::filter::response {values opamp} {
    set dc [gain $values $opamp 1e3]

    # the last fall through the DC gain, in fortieths of a decade from 1 MHz to 1 GHz
    set found ""
    set last ""
    for {set e 240} {$e <= 360} {incr e} {
        set f [expr {10.0 ** ($e / 40.0)}]
        set above [expr {[gain $values $opamp $f] >= $dc}]
        if {$last eq "1" && !$above} {
            set found [list [expr {10.0 ** (($e - 1) / 40.0)}] $f]
        }
        set last $above
    }
    if {$found eq ""} {
        error "the gain never falls through its DC value between 1 MHz and 1 GHz"
    }
    lassign $found low high
    while {$high / $low - 1.0 > 1e-7} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain $values $opamp $middle] >= $dc} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set cutoff [expr {sqrt($low * $high)}]

    # the highest of 200 points below the cutoff, then a golden-section search around it
    set best -Inf
    set at 0
    for {set i 1} {$i <= 200} {incr i} {
        set f [expr {$cutoff * $i / 200.0}]
        set value [gain $values $opamp $f]
        if {$value > $best} {
            set best $value
            set at $i
        }
    }
    set low [expr {$cutoff * max($at - 1, 0.5) / 200.0}]
    set high [expr {$cutoff * min($at + 1, 200) / 200.0}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 30} {incr i} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[gain $values $opamp $left] > [gain $values $opamp $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set best [expr {max($best, [gain $values $opamp [expr {($low + $high) / 2.0}]])}]
    return [dict create dc_gain_db $dc cutoff_mhz [expr {$cutoff / 1e6}] \
        ripple_db [expr {$best - $dc}]]
}

# The phase margin and loop crossover of each op-amp in the filter. The leapfrog's outer
# loops can turn the phase by whole turns below the crossover, so a margin is taken into
# -180 to 180 deg.
proc ::leisize::filter::margins {values opamp} {
    set result [dict create]
    for {set k 1} {$k <= 6} {incr k} {
        set margin [::leisize::model::marginof [list ::leisize::filter::probed $values $opamp $k]]
        dict set margin pm [turn [dict get $margin pm]]
        dict set result $k $margin
    }
    return $result
}

proc ::leisize::filter::turn {angle} {
    return [expr {$angle - 360.0 * round($angle / 360.0)}]
}

proc ::leisize::filter::probed {values opamp k frequency} {
    return [loopgain [system $values $opamp $frequency $k] $frequency $k]
}

# ==== noise =================================================================

# The output noise density at y4 (V/rtHz) at a frequency: every resistor's 4kT/R current
# through its own gain to the output, and each op-amp's input-referred density vn (V/rtHz)
# from its inp. Returns the resistors' and the op-amps' shares, the total and each
# resistor's own density.
proc ::leisize::filter::noise {values opamp vn temp frequency} {
    variable boltzmann
    set built [system $values $opamp $frequency]
    set system [dict get $built system]
    set kt4 [expr {4.0 * $boltzmann * ($temp + 273.15)}]
    set resistors {}
    set sides {}
    foreach value $values {
        lassign $value name kind a b amount
        if {$kind eq "r"} {
            lappend resistors $name $amount
            lappend sides [::leisize::circuit::injection $system $a $b]
        }
    }
    for {set k 1} {$k <= 6} {incr k} {
        lappend sides [drive $built p$k]
    }
    set solutions [::leisize::circuit::solvemany $system $frequency $sides]
    set each [dict create]
    set sum 0.0
    foreach {name amount} $resistors solution [lrange $solutions 0 [expr {[dict size $resistors] - 1}]] {
        set power [expr {[::leisize::circuit::magnitude [::leisize::circuit::node $solution y4]] ** 2 \
            * $kt4 / $amount}]
        dict set each $name [expr {sqrt($power)}]
        set sum [expr {$sum + $power}]
    }
    set opamps 0.0
    foreach solution [lrange $solutions [dict size $resistors] end] {
        set opamps [expr {$opamps + ([::leisize::circuit::magnitude \
            [::leisize::circuit::node $solution y4]] * $vn) ** 2}]
    }
    return [dict create resistors [expr {sqrt($sum)}] opamps [expr {sqrt($opamps)}] \
        total [expr {sqrt($sum + $opamps)}] each $each]
}

# ==== one stage =============================================================

# One stage of the filter with the other op-amps taken as ideal: its own nodes nK, yK and mK
# keep their elements, the node of its first input is driven by 1 V, and every other node
# is the reference. Returns the built system and its sources.
proc ::leisize::filter::stage {values opamp k frequency {probe 0}} {
    variable stages
    set driven [lindex [dict get $stages $k inputs] 0 0]
    set own [list n$k y$k m$k]
    set elements {}
    set sources {}
    if {$probe} {
        lappend elements [list v y$k x$k 0.0]
        lappend sources probe
    }
    lappend elements {v src ref 0.0} {v p ref 0.0}
    lappend sources src p
    foreach value $values {
        lassign $value name kind a b amount
        if {$a ni $own && $b ni $own} {
            continue
        }
        set nodes {}
        foreach node [list $a $b] {
            if {$node in $own || $node eq "vss"} {
                lappend nodes $node
            } elseif {$node eq $driven} {
                lappend nodes src
            } else {
                lappend nodes ref
            }
        }
        lappend elements [passive [lreplace $value 2 3 {*}$nodes]]
    }
    set out [expr {$probe ? "x$k" : "y$k"}]
    lappend elements {*}[stamps [{*}$opamp $frequency] [list p n$k $out] $frequency]
    return [dict create system [::leisize::circuit::build $elements] sources $sources]
}

# The error of one stage at a frequency as {phase gain}, the phase in degrees (a lead
# positive) and the gain as a ratio: its core (the capacitor of an integrator, the feedback
# resistor of an inverter) against the admittance that the stage's transfer from its first
# input asks of that core, once the ideal damping resistor is taken off. A damped
# integrator is so judged as the lossless integrator that its damping resistor feeds back
# into. ideal holds the ideal network.
proc ::leisize::filter::excess {values opamp ideal k frequency} {
    variable stages
    set built [stage $values $opamp $k $frequency]
    set solution [::leisize::circuit::solve [dict get $built system] $frequency [drive $built src]]
    set h [::leisize::circuit::node $solution y$k]

    set omega [expr {2.0 * acos(-1) * $frequency}]
    set driven [lindex [dict get $stages $k inputs] 0 0]
    set core ""
    set damping {0.0 0.0}
    foreach element $ideal {
        lassign $element name kind a b amount
        if {$a eq $driven && $b eq "n$k"} {
            set input [list [expr {1.0 / $amount}] 0.0]
        } elseif {$a eq "n$k" && $b eq "y$k" && $kind eq "c"} {
            set core [list 0.0 [expr {$omega * $amount}]]
        } elseif {$a eq "n$k" && $b eq "y$k"} {
            set damping [list [expr {1.0 / $amount}] 0.0]
        }
    }
    if {$core eq ""} {
        set core $damping
        set damping {0.0 0.0}
    }
    set asked [::leisize::circuit::subtract [::leisize::circuit::divide \
        [list [expr {-[lindex $input 0]}] [expr {-[lindex $input 1]}]] $h] $damping]
    set ratio [::leisize::circuit::divide $core $asked]
    return [list [::leisize::circuit::phase $ratio] [::leisize::circuit::magnitude $ratio]]
}

# the phase margin of one stage's own loop
proc ::leisize::filter::stagemargin {values opamp k} {
    return [::leisize::model::marginof [list ::leisize::filter::stageloop $values $opamp $k]]
}

proc ::leisize::filter::stageloop {values opamp k frequency} {
    return [loopgain [stage $values $opamp $k $frequency 1] $frequency $k]
}
