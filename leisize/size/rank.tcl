# ---------------------------------------------------------------------------
# rank.tcl  checks of a design and their ranking
# ---------------------------------------------------------------------------

# ==== checks ================================================================

# A check of one figure against a bound, with its margin relative to the bound
proc ::leisize::size::check {row corner value bound limit} {
    if {$bound eq "min"} {
        set margin [expr {($value - $limit) / abs($limit)}]
    } else {
        set margin [expr {($limit - $value) / abs($limit)}]
    }
    return [dict create row $row corner $corner value $value bound $bound limit $limit margin $margin]
}

# the check with the least margin, the first of equals
proc ::leisize::size::worst {checks} {
    set result ""
    foreach check $checks {
        if {$result eq "" || [dict get $check margin] < [dict get $result margin]} {
            set result $check
        }
    }
    if {$result eq ""} {
        error "no checks to pick the worst of"
    }
    return $result
}

# Every check of a design: the window, each row at each corner, and the sizing targets
proc ::leisize::size::checks {context evaluation} {
    set integrator [dict get $context integrator]
    set targets [dict get $integrator targets]
    set checks [list [check window common [dict get $evaluation window width] min \
        [dict get $targets window]]]
    foreach row [dict get $context rows] {
        set name [dict get $row name]
        set bound [expr {[dict exists $row min] ? "min" : "max"}]
        set limit [dict get $row $bound]
        if {$name eq "offset"} {
            if {[dict exists $evaluation offset_mv]} {
                lappend checks [check offset tt [dict get $evaluation offset_mv] $bound $limit]
            }
            continue
        }
        variable figures
        set figure [dict get $figures $name]
        dict for {corner values} [dict get $evaluation corners] {
            if {![dict exists $values $figure]} {
                continue
            }
            if {$name eq "pm"} {
                dict for {cf value} [dict get $values pm_deg] {
                    lappend checks [check pm "$corner cf $cf" $value $bound $limit]
                }
            } else {
                lappend checks [check $name $corner [dict get $values $figure] $bound $limit]
            }
        }
    }
    dict for {corner values} [dict get $evaluation corners] {
        if {[dict exists $values lag_deg]} {
            dict for {cf value} [dict get $values lag_deg] {
                lappend checks [check lag "$corner cf $cf" $value max [dict get $targets lag]]
            }
        }
        if {$corner in [dict get $targets slow] && [dict exists $values gain100]} {
            lappend checks [check gain100 $corner [dict get $values gain100] min [dict get $targets gain100]]
        }
        if {[dict exists $values pm_deg]} {
            dict for {cf value} [dict get $values pm_deg] {
                lappend checks [check pmtarget "$corner cf $cf" $value min [dict get $targets pm]]
            }
        }
        if {[dict exists $values gain_db]} {
            lappend checks [check gaintarget $corner [dict get $values gain_db] min [dict get $targets gain]]
        }
        if {[dict exists $values crossings]} {
            lappend checks [check crossings $corner [dict get $values crossings] max 1]
        }
    }
    return $checks
}

# ==== ranking ===============================================================

# The loop crossover at the smallest cf at its worst corner, per mA of the largest supply
# current over the corners {name figures}. A corner whose loop has no crossover gives 0.
proc ::leisize::size::merit {context corners} {
    set cf [cfname [tcl::mathfunc::min {*}[dict get $context integrator cf]]]
    set crossover Inf
    set where ""
    set idd 0.0
    dict for {corner values} $corners {
        set value [expr {[dict exists $values crossover_mhz $cf] ? [dict get $values crossover_mhz $cf] : 0.0}]
        if {$value < $crossover} {
            set crossover $value
            set where $corner
        }
        set idd [expr {max($idd, [dict get $values idd_ma])}]
    }
    if {$where eq "" || $idd <= 0} {
        error "no corner figures to take the loop crossover per mA from"
    }
    return [dict create crossover_mhz $crossover corner $where idd_ma $idd \
        mhz_per_ma [expr {$crossover / $idd}]]
}

# The ranking key {met misses merit}: met is 1 when every check holds, misses is the sum
# over the check names of the worst relative miss of each, negated so that the larger key
# ranks higher, and merit is the loop crossover per mA
proc ::leisize::size::key {checks merit} {
    set sum 0.0
    foreach name [lsort -unique [lmap check $checks {dict get $check row}]] {
        set mine [lmap check $checks {
            if {[dict get $check row] ne $name} continue
            set check
        }]
        set sum [expr {$sum + max(0.0, -[dict get [worst $mine] margin])}]
    }
    return [list [expr {$sum == 0.0}] [expr {-$sum}] $merit]
}

# 1 when key a ranks above key b
proc ::leisize::size::better {a b} {
    foreach x $a y $b {
        if {$x > $y} {
            return 1
        }
        if {$x < $y} {
            return 0
        }
    }
    return 0
}

proc ::leisize::size::misses {checks} {
    return [lmap check $checks {
        if {[dict get $check margin] >= 0} continue
        set check
    }]
}
