# ---------------------------------------------------------------------------
# compensate.tcl  Cc, Rz and gm6 of the Miller loop
# ---------------------------------------------------------------------------

namespace eval ::leisize::size {
    # Corner and cf pairs whose phase margin bound the compensation of an earlier design,
    # by kit and first stage. The search of Cc runs on these alone, and a pair that a full
    # evaluation finds short is added.
    variable binding [dict create]
}

# ==== compensation ==========================================================

# Cc and Rz searched together. For each Rz on the grid (multiples of 1/gm6), the largest Cc
# that keeps the gain into 1 pF at gain100 at 100 MHz at the slow corners bounds Cc from
# above. The Rz with the best phase margin there is kept, and Cc is brought down to the
# least that holds the margin of the binding pairs, as that gives the widest loop. When
# the margin misses at the upper bound, the side with the smaller relative miss of the
# margin or of gain100 is taken. Returns the design and the figures of the choice: pm,
# slack and pairs as slack gives them, and the loop crossover at the smallest cf at the
# slow corners in Hz.
proc ::leisize::size::compensate {context design stage} {
    set grid [grid [dict get $context first]]
    set integrator [dict get $context integrator]
    set targets [dict get $integrator targets]
    set first [lindex [dict get $context corners] 0]
    set nominal [dict get $context passives [dict get $first name]]
    set gm6 [dict get [operating $context $design $first [dict get $design vcm]] ops second gm]
    set step [::leisize::kit::get [dict get $context kit] grid]
    set cfmin [tcl::mathfunc::min {*}[dict get $integrator cf]]

    set slow [lmap corner [cornerlist $context $stage] {
        if {[dict get $corner name] ni [dict get $targets slow]} continue
        set corner
    }]
    set pairs [binding $context $stage]

    # every Rz at the largest side that holds gain100, ranked by its margin there
    set entries {}
    foreach factor [dict get $grid rz] {
        set rz [expr {$factor / $gm6}]
        set length [expr {max([::leisize::kit::get [dict get $context kit] passives lmin],
            [::leisize::passives::length $nominal $rz])}]
        set trial [dict replace $design rz [list w [dict get $design rz w] l $length]]
        set high [expr {int(floor([upper $context $trial $slow] / $step + 1e-9))}]
        set trial [sides $trial [expr {$high * $step}]]
        lappend entries [list [dict get [slack $context $trial $pairs] slack] $high $trial]
    }
    lassign [lindex [lsort -real -decreasing -index 0 $entries] 0] fhigh high trial

    # the least side that holds the margin
    set tolerance [expr {$stage eq "screen" ? 0.5 : 0.2}]
    set low [lower $context $trial $pairs $high $step $tolerance $fhigh]
    if {$low ne "" && $low <= $high} {
        set trial [sides $trial [expr {$low * $step}]]
        set figures [slack $context $trial $pairs]
    } else {
        set figures [slack $context $trial $pairs]
        if {$low ne ""} {
            set wide [sides $trial [expr {$low * $step}]]
            if {-[gainslack $context $wide $slow] < -[dict get $figures slack]} {
                set trial $wide
                set figures [slack $context $trial $pairs]
            }
        }
    }
    dict set figures crossover [tcl::mathfunc::min {*}[lmap corner $slow {
        dict get [margin $context $trial $corner $cfmin] frequency
    }]]
    return [list $trial $figures]
}

# The pairs that bound the margin: the largest cf at the fastest corner of the stage, and
# those learned
proc ::leisize::size::binding {context stage} {
    variable binding
    set cfmax [tcl::mathfunc::max {*}[dict get $context integrator cf]]
    set pairs [list [list [dict get [fastest [cornerlist $context $stage]] name] $cfmax]]
    set key [list [dict get $context kit] [dict get $context first]]
    if {[dict exists $binding $key]} {
        lappend pairs {*}[dict get $binding $key]
    }
    set names [lmap corner [cornerlist $context $stage] {dict get $corner name}]
    return [lmap pair [lsort -unique $pairs] {
        if {[lindex $pair 0] ni $names} continue
        set pair
    }]
}

# The corner of the highest supply and, among those, the lowest temperature, the first of
# equals. The pairs start from it, because the margin with the largest cf has been least
# there on both kits.
proc ::leisize::size::fastest {corners} {
    set result ""
    foreach corner $corners {
        if {$result eq "" || [dict get $corner vdd] > [dict get $result vdd]
                || ([dict get $corner vdd] == [dict get $result vdd]
                    && [dict get $corner temp] < [dict get $result temp])} {
            set result $corner
        }
    }
    if {$result eq ""} {
        error "no corners to start the phase margin from"
    }
    return $result
}

# Adds the pairs whose margin a full evaluation found short of its bound. Returns 1 when
# one was new, so that the compensation runs again.
proc ::leisize::size::learn {context checks} {
    variable binding
    set key [list [dict get $context kit] [dict get $context first]]
    set known [expr {[dict exists $binding $key] ? [dict get $binding $key] : {}}]
    set held [binding $context full]
    set added 0
    foreach check $checks {
        if {[dict get $check row] ni {pm pmtarget} || [dict get $check margin] >= 0} {
            continue
        }
        lassign [dict get $check corner] name - cf
        set cf [expr {[string trimright $cf p] * 1e-12}]
        set pair [list $name [lindex [lmap value [dict get $context integrator cf] {
            if {abs($value - $cf) > 1e-3 * $cf} continue
            set value
        }] 0]]
        if {$pair ni $held && $pair ni $known} {
            lappend known $pair
            set added 1
        }
    }
    dict set binding $key $known
    return $added
}

# ==== bounds on Cc ==========================================================

proc ::leisize::size::sides {design side} {
    dict set design cc w $side
    dict set design cc l $side
    return $design
}

# the largest side that holds gain100 at every slow corner, bisected between 2 and 60 um
proc ::leisize::size::upper {context design slow} {
    set low 2.0
    set high 60.0
    for {set i 0} {$i < 12} {incr i} {
        set side [expr {($low + $high) / 2.0}]
        if {[gainslack $context [sides $design $side] $slow] >= 0} {
            set low $side
        } else {
            set high $side
        }
    }
    return $low
}

# the least relative margin of the gain at 100 MHz over gain100 at the slow corners
proc ::leisize::size::gainslack {context design slow} {
    variable loads
    set topology [::leisize::netlist::variant $design]
    set target [dict get $context integrator targets gain100]
    set result Inf
    foreach corner $slow {
        set ops [dict get [operating $context $design $corner [dict get $design vcm]] ops]
        set system [::leisize::circuit::build [::leisize::model::openloop $topology $ops \
            [compensation $context $design $corner] 0 [dict get $loads cload]]]
        set gain [::leisize::model::gain $system 100e6]
        set result [expr {min($result, ($gain - $target) / $target)}]
    }
    return $result
}

# The least side in grid steps whose margin holds at every pair, found by regula falsi on
# the least relative margin, up to twice the upper bound high, where the margin is fhigh;
# "" when none holds there. The screening takes a wider tolerance.
proc ::leisize::size::lower {context design pairs high step tolerance fhigh} {
    set b $high
    set fb $fhigh
    if {$fb < 0} {
        set top [expr {2 * $high}]
        while {$fb < 0 && $b < $top} {
            set a $b
            set fa $fb
            set b [expr {min($top, int($b * 1.25) + 1)}]
            set fb [dict get [slack $context [sides $design [expr {$b * $step}]] $pairs] slack]
        }
        if {$fb < 0} {
            return ""
        }
    } else {
        # down in steps of a fifth from the upper bound, to 2 um
        set bottom [expr {max(1, int(2.0 / $step))}]
        set a $b
        set fa $fb
        while {$fa >= 0 && $a > $bottom} {
            set b $a
            set fb $fa
            set a [expr {max($bottom, int($a * 0.8))}]
            set fa [dict get [slack $context [sides $design [expr {$a * $step}]] $pairs] slack]
        }
        if {$fa >= 0} {
            return $a
        }
    }

    # Illinois steps until the bracket is as narrow as the tolerance in um, or the margin
    # holds within 1% of its bound
    set side 0
    for {set i 0} {$i < 10 && ($b - $a) * $step > $tolerance && $fb > 0.01} {incr i} {
        set c [expr {int(round($b - $fb * ($b - $a) / ($fb - $fa)))}]
        set c [expr {min($b - 1, max($a + 1, $c))}]
        set fc [dict get [slack $context [sides $design [expr {$c * $step}]] $pairs] slack]
        if {$fc >= 0} {
            set b $c
            set fb $fc
            if {$side == 1} {
                set fa [expr {$fa / 2.0}]
            }
            set side 1
        } else {
            set a $c
            set fa $fc
            if {$side == -1} {
                set fb [expr {$fb / 2.0}]
            }
            set side -1
        }
    }
    return $b
}

# The least phase margin over the pairs, the least relative margin against the row or the
# target, whichever is higher, and each pair's margin
proc ::leisize::size::slack {context design pairs} {
    set row [dict get [lsearch -inline -index 1 [dict get $context rows] pm] min]
    set bound [expr {max($row, [dict get $context integrator targets pm])}]
    set least Inf
    set slack Inf
    set each {}
    foreach pair $pairs {
        lassign $pair name cf
        set corner [lsearch -inline -index 1 [dict get $context corners] $name]
        set pm [dict get [margin $context $design $corner $cf] pm]
        set least [expr {min($least, $pm)}]
        set slack [expr {min($slack, ($pm - $bound) / $bound)}]
        lappend each [list $name $cf $pm]
    }
    return [dict create pm $least slack $slack pairs $each]
}

# the integrator loop's margin and crossover at a corner, -180 deg when it has no crossing
proc ::leisize::size::margin {context design corner cf} {
    set ops [dict get [operating $context $design $corner [dict get $design vcm]] ops]
    if {[catch {::leisize::model::margin [::leisize::netlist::variant $design] $ops \
            [compensation $context $design $corner] [parts $context $corner $cf]} result]} {
        return {pm -180.0 frequency 0.0}
    }
    return $result
}

# ==== rounding ==============================================================

# Sizes on the layout grid as the sizing file holds them: Rz to the grid step and vcm to
# 5 mV. Cc comes from the compensation on the grid already.
proc ::leisize::size::round {kit design} {
    set grid [::leisize::kit::get $kit grid]
    foreach key {w l} {
        set value [dict get $design rz $key]
        dict set design rz $key [expr {round($value / $grid) * $grid}]
    }
    dict set design vcm [expr {round([dict get $design vcm] / 0.005) * 0.005}]
    return $design
}
