# ---------------------------------------------------------------------------
# fit.tcl  excess-phase corrections of the leapfrog stages
# ---------------------------------------------------------------------------

namespace eval ::leisize::filter {
    # feedback capacitors tried across each inverter's feedback resistor, in F
    variable feedbacks {0 0.05e-12 0.1e-12 0.15e-12 0.2e-12 0.3e-12 0.4e-12 0.5e-12
                        0.7e-12 1e-12 1.4e-12 2e-12}
}

# An op-amp command that keeps each admittance matrix it has read, by frequency
proc ::leisize::filter::memo {name command frequency} {
    variable memory
    set key $name,$frequency
    if {![info exists memory($key)]} {
        set memory($key) [{*}$command $frequency]
    }
    return $memory($key)
}

proc ::leisize::filter::forget {} {
    variable memory
    array unset memory
}

# The spread of a stage's error over the op-amps given, one for each corner, with the
# corrections given and the passives of figures: {largest smallest} of its phase, or of its
# gain in dB
proc ::leisize::filter::spread {kit filter figures corrections opamps k {part phase}} {
    set ideal [ideal $filter]
    set values [values $kit $figures [components $kit $figures $filter $corrections]]
    set errors [lmap opamp $opamps {excess $values $opamp $ideal $k [dict get $filter edge]}]
    if {$part eq "phase"} {
        set list [lmap error $errors {lindex $error 0}]
    } else {
        set list [lmap error $errors {expr {20.0 * log10([lindex $error 1])}}]
    }
    return [list [tcl::mathfunc::max {*}$list] [tcl::mathfunc::min {*}$list]]
}

# The value between low and high at which a stage's error (part: phase or gain) is centred
# over the corners, the largest and the smallest equal and opposite, by bisection. setter is
# a command that puts a value into corrections. A value at an end of the range that leaves
# the error on one side is kept.
proc ::leisize::filter::centre {kit filter figures corrections opamps k setter low high {part phase}} {
    set sides {}
    foreach value [list $low $high] {
        lappend sides [tcl::mathop::+ {*}[spread $kit $filter $figures \
            [{*}$setter $corrections $value] $opamps $k $part]]
    }
    lassign $sides first last
    if {$first * $last > 0} {
        return [expr {abs($first) < abs($last) ? $low : $high}]
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        set sum [tcl::mathop::+ {*}[spread $kit $filter $figures \
            [{*}$setter $corrections $middle] $opamps $k $part]]
        if {($sum < 0) == ($first < 0)} {
            set low $middle
            set first $sum
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::leisize::filter::setrc {k corrections value} {
    return [dict set corrections rc $k $value]
}

proc ::leisize::filter::setscale {k corrections value} {
    return [dict set corrections scale $k $value]
}

proc ::leisize::filter::setci {k cf corrections value} {
    return [dict set corrections inverter $k [list $cf $value]]
}

# The corrections of every stage over the op-amps of the corners given, at the passives of
# figures. Each integrator's series resistor centres its excess phase at the ripple-band
# edge, and its capacitor, scaled, centres its gain there, because an op-amp of finite GBW
# adds about the input conductances over its GBW to the capacitor. Each inverter takes the
# smallest feedback capacitor of the list whose loop holds the phase-margin target at every
# corner with the input capacitor centring its phase, or else the one with the widest least
# margin.
proc ::leisize::filter::fit {kit filter figures opamps} {
    variable feedbacks
    set r [dict get $filter r]
    set omega [expr {2.0 * acos(-1) * [dict get $filter edge]}]
    set target [dict get $filter targets pm]
    set corrections [dict create rc {} scale {} inverter {}]
    set report [dict create]

    foreach element [ideal $filter] {
        lassign $element name kind a b value
        if {$kind ne "c"} {
            continue
        }
        set k [string index $name 1]
        dict set corrections scale $k 1.0
        dict set corrections rc $k 0.0
        for {set round 0} {$round < 3} {incr round} {
            dict set corrections rc $k [centre $kit $filter $figures $corrections $opamps $k \
                [list ::leisize::filter::setrc $k] 0.0 [expr {1.0 / ($omega * $value)}]]
            dict set corrections scale $k [centre $kit $filter $figures $corrections $opamps $k \
                [list ::leisize::filter::setscale $k] 0.7 1.0 gain]
        }
        dict set report $k [dict create rc [dict get $corrections rc $k] \
            scale [dict get $corrections scale $k] \
            phase [spread $kit $filter $figures $corrections $opamps $k] \
            gain [spread $kit $filter $figures $corrections $opamps $k gain]]
    }

    foreach k {5 6} {
        set best ""
        foreach cf $feedbacks {
            set ci [centre $kit $filter $figures $corrections $opamps $k \
                [list ::leisize::filter::setci $k $cf] $cf [expr {$cf + 6.0 / ($omega * $r)}]]
            set trial [setci $k $cf $corrections $ci]
            set values [values $kit $figures [components $kit $figures $filter $trial]]
            set least Inf
            foreach opamp $opamps {
                set least [expr {min($least, [dict get [stagemargin $values $opamp $k] pm])}]
            }
            if {$best eq "" || $least > [dict get $best least] || $least >= $target} {
                set best [dict create cf $cf ci $ci least $least]
            }
            if {$least >= $target} {
                break
            }
        }
        dict set corrections inverter $k [list [dict get $best cf] [dict get $best ci]]
        dict set report $k [dict merge $best [dict create \
            phase [spread $kit $filter $figures $corrections $opamps $k] \
            gain [spread $kit $filter $figures $corrections $opamps $k gain]]]
    }
    return [list $corrections $report]
}
