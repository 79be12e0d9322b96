# ---------------------------------------------------------------------------
# search.tcl  screening, full search and refinement
# ---------------------------------------------------------------------------

# ==== grid ==================================================================

# Every combination of a first stage's knobs. The screening holds the second stage at its
# screen values.
proc ::leisize::size::choices {first {stage full}} {
    set knobs [dict get [grid $first] knobs]
    if {$stage eq "screen"} {
        set knobs [dict merge $knobs [dict get [grid $first] screen]]
    }
    set result [list {}]
    dict for {knob values} $knobs {
        set next {}
        foreach partial $result {
            foreach value $values {
                lappend next [dict merge $partial [list $knob $value]]
            }
        }
        set result $next
    }
    return $result
}

# ==== evaluation ============================================================

# the window common to the corners' windows {name {low high}}: the greatest low edge and
# the least high edge
proc ::leisize::size::common {windows} {
    if {[dict size $windows] == 0} {
        error "no windows to share"
    }
    set lows {}
    set highs {}
    dict for {name edges} $windows {
        lassign $edges low high
        lappend lows $low
        lappend highs $high
    }
    return [list [tcl::mathfunc::max {*}$lows] [tcl::mathfunc::min {*}$highs]]
}

# The window, vcm at its centre, the compensation and the figures of every corner. stage
# screen takes the corners of the limits file alone, leaves out the unity-gain frequency
# and the loop, and judges the phase margin and the loop crossover by the compensation's
# own figures. A full evaluation that finds a phase margin short at a pair that the
# compensation did not hold compensates again with that pair.
proc ::leisize::size::evaluate {context design stage} {
    # operating points of earlier designs are of no further use
    variable points
    array unset points
    set gainlimit [gainlimit $context]
    set windows {}
    foreach corner [cornerlist $context $stage] {
        dict set windows [dict get $corner name] [window $context $design $corner $gainlimit]
    }
    lassign [common $windows] low high
    dict set design vcm [expr {($low + $high) / 2.0}]

    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [compensate $context $design $stage] compensated figures
        set evaluation [assess $context [round [dict get $context kit] $compensated] $stage $windows]
        if {$stage eq "screen" || ![learn $context [dict get $evaluation checks]]} {
            break
        }
    }
    if {$stage eq "full"} {
        return $evaluation
    }

    set target [dict get $context integrator targets pm]
    set limit [dict get [lsearch -inline -index 1 [dict get $context rows] pm] min]
    set checks [dict get $evaluation checks]
    foreach pair [dict get $figures pairs] {
        lassign $pair name cf pm
        set where "$name cf [cfname $cf]"
        lappend checks [check pm $where $pm min $limit]
        lappend checks [check pmtarget $where $pm min $target]
    }
    set cf [cfname [tcl::mathfunc::min {*}[dict get $context integrator cf]]]
    set corners [dict get $evaluation corners]
    dict for {name values} $corners {
        dict set corners $name crossover_mhz $cf [expr {[dict get $figures crossover] / 1e6}]
    }
    dict set evaluation checks $checks
    dict set evaluation merit [merit $context $corners]
    dict set evaluation key [key $checks [dict get $evaluation merit mhz_per_ma]]
    return $evaluation
}

# The figures of a sized design at the corners of a stage, with its windows {name {low
# high}}, its checks, its loop crossover per mA and its ranking key
proc ::leisize::size::assess {context design stage windows} {
    set what [expr {$stage eq "screen" ? {gain noise} : {gain ugf pm noise}}]
    set corners [dict create]
    foreach corner [cornerlist $context $stage] {
        dict set corners [dict get $corner name] [corner $context $design $corner $what]
    }
    lassign [common $windows] low high
    set evaluation [dict create design $design windows $windows corners $corners \
        window [dict create low $low high $high width [expr {$high - $low}]] \
        offset_mv [offset $context $design]]
    set checks [checks $context $evaluation]
    dict set evaluation checks $checks
    dict set evaluation merit [merit $context $corners]
    dict set evaluation key [key $checks [dict get $evaluation merit mhz_per_ma]]
    return $evaluation
}

# the corners of a stage: those of the limits file for the screening, all for the full search
proc ::leisize::size::cornerlist {context stage} {
    return [lmap corner [dict get $context corners] {
        if {$stage eq "screen" && ![dict get $corner locked]} continue
        set corner
    }]
}

# ==== search ================================================================

# Screening of the first stages with one second stage, then the full search of the second
# stage and the compensation around the best first stages. Progress goes to report.
proc ::leisize::size::search {context {report ""}} {
    variable skipped
    variable binding
    set skipped {}
    set binding [dict create]
    set vcm [expr {[dict get [lindex [dict get $context corners] 0] vdd] / 2.0}]

    set first [dict get $context first]
    set screen [dict keys [dict get [grid $first] screen]]
    set screened {}
    set choices [choices $first screen]
    set done 0
    foreach choice $choices {
        set evaluation [attempt $context $choice $vcm screen]
        if {$evaluation ne ""} {
            lappend screened [list [dict get $evaluation key] $choice [dict get $evaluation design vcm]]
        }
        incr done
        if {$report ne ""} {
            {*}$report "screen $done/[llength $choices]"
        }
    }
    if {[llength $screened] == 0} {
        error "no point of the grid could be evaluated: [lindex $skipped 0 1]"
    }
    set screened [lsort -command ::leisize::size::order $screened]

    set firsts {}
    foreach entry [lrange $screened 0 [expr {[dict get [grid $first] keep] - 1}]] {
        lassign $entry key choice vcm
        lappend firsts [list [dict remove $choice {*}$screen] $vcm]
    }
    set best ""
    set candidates {}
    foreach entry $firsts {
        lassign $entry choice vcm
        foreach full [choices $first full] {
            if {[dict remove $full {*}$screen] eq $choice} {
                lappend candidates [list $full $vcm]
            }
        }
    }
    set done 0
    foreach candidate $candidates {
        lassign $candidate choice vcm
        set evaluation [attempt $context $choice $vcm full]
        if {$evaluation ne "" && ($best eq ""
                || [better [dict get $evaluation key] [dict get $best key]])} {
            set best $evaluation
        }
        incr done
        if {$report ne ""} {
            {*}$report "search $done/[llength $candidates]"
        }
    }
    if {$best eq ""} {
        error "no design of the search could be evaluated: [lindex $skipped end 1]"
    }
    return [refine $context $best $report]
}

# The evaluation of one point of the grid, or "" when a lookup falls outside the tables
# (a current beyond the grid, say); the point and the reason are kept in skipped.
proc ::leisize::size::attempt {context choice vcm stage} {
    variable skipped
    if {[catch {evaluate $context [design $context $choice $vcm] $stage} evaluation]} {
        lappend skipped [list $choice $evaluation]
        return ""
    }
    return $evaluation
}

# Steps of one knob at a time around the best design, a step either side. A neighbour that
# ranks higher becomes the centre at once, and the next knob steps from it. The rounds go on
# until one brings no better design, up to the grid's count.
proc ::leisize::size::refine {context best report} {
    set grid [grid [dict get $context first]]
    set steps [dict get $grid steps]
    set bounds [dict get $grid bounds]
    set seen [list [dict get $best design choice]]
    for {set round 1} {$round <= [dict get $grid rounds]} {incr round} {
        set improved 0
        dict for {knob step} $steps {
            lassign [dict get $bounds $knob] low high
            foreach sign {-1 1} {
                set centre [dict get $best design choice]
                set value [expr {[dict get $centre $knob] + $sign * $step}]
                if {[string is integer -strict $step]} {
                    set value [expr {int(round($value))}]
                } else {
                    set value [expr {round($value * 1000.0) / 1000.0}]
                }
                if {$value < $low || $value > $high} {
                    continue
                }
                set choice [dict replace $centre $knob $value]
                if {$choice in $seen} {
                    continue
                }
                lappend seen $choice
                set evaluation [attempt $context $choice [dict get $best design vcm] full]
                if {$report ne ""} {
                    {*}$report "refine round $round, [llength $seen] designs"
                }
                if {$evaluation ne "" && [better [dict get $evaluation key] [dict get $best key]]} {
                    set best $evaluation
                    set improved 1
                    break
                }
            }
        }
        if {!$improved} {
            break
        }
    }
    return $best
}

proc ::leisize::size::order {a b} {
    if {[better [lindex $a 0] [lindex $b 0]]} {
        return -1
    }
    if {[better [lindex $b 0] [lindex $a 0]]} {
        return 1
    }
    return 0
}

# ==== first stage ===========================================================

# plain when its ceiling holds the gain at every corner, else folded
proc ::leisize::size::first {context} {
    set ceilings {}
    foreach corner [dict get $context corners] {
        dict set ceilings [dict get $corner name] [plain::ceiling $context $corner]
    }
    return [list [choose $ceilings [gainlimit $context]] $ceilings]
}

# The DC gain that the window and the choice of first stage must hold: the gain row or the
# gain target, whichever is higher
proc ::leisize::size::gainlimit {context} {
    set row [dict get [lsearch -inline -index 1 [dict get $context rows] gain] min]
    return [expr {max($row, [dict get $context integrator targets gain])}]
}

# plain when the least ceiling of the corners {name dB} holds the gain limit
proc ::leisize::size::choose {ceilings limit} {
    if {[dict size $ceilings] == 0} {
        error "no ceilings to choose by"
    }
    return [expr {[tcl::mathfunc::min {*}[dict values $ceilings]] >= $limit ? "plain" : "folded"}]
}
