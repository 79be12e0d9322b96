# ---------------------------------------------------------------------------
# compensate.tcl  Cc, Rz and gm6 of the Miller loop
# ---------------------------------------------------------------------------

# ==== compensation ==========================================================

# Cc, Rz and gm6 together: for each Rz on the grid, the largest Cc that keeps the gain into
# 1 pF at least gain100 at 100 MHz at the slow corners, and then the Rz with the best
# phase margin at the phase-margin corner with the largest cf, among those that keep the
# nulling zero above its floor. Returns the design and that phase margin.
proc ::leisize::size::compensate {context design} {
    variable loads
    set grid [grid [dict get $context first]]
    set integrator [dict get $context integrator]
    set topology [::leisize::netlist::variant $design]
    set targets [dict get $integrator targets]
    set first [lindex [dict get $context corners] 0]
    set nominal [dict get $context passives [dict get $first name]]
    set gm6 [dict get [operating $context $design $first [dict get $design vcm]] ops second gm]

    set slow {}
    foreach corner [dict get $context corners] {
        if {[dict get $corner name] in [dict get $targets slow]} {
            set point [operating $context $design $corner [dict get $design vcm]]
            lappend slow [list $corner [dict get $point ops]]
        }
        if {[dict get $corner name] eq [dict get $targets pmcorner]} {
            set pmcorner $corner
            set pmops [dict get [operating $context $design $corner [dict get $design vcm]] ops]
        }
    }
    set cfmax [tcl::mathfunc::max {*}[dict get $integrator cf]]
    set ugfrow [dict get [lsearch -inline -index 1 [dict get $context rows] ugf] min]

    set best ""
    foreach factor [dict get $grid rz] {
        set rz [expr {$factor / $gm6}]
        set length [expr {max([::leisize::kit::get [dict get $context kit] passives lmin],
            [::leisize::passives::length $nominal $rz])}]
        set trial [dict replace $design rz [list w [dict get $design rz w] l $length]]

        # largest side that holds the gain at 100 MHz at every slow corner
        set low 2.0
        set high 60.0
        for {set i 0} {$i < 12} {incr i} {
            set side [expr {($low + $high) / 2.0}]
            dict set trial cc w $side
            dict set trial cc l $side
            set holds 1
            foreach pair $slow {
                lassign $pair corner ops
                set comp [compensation $context $trial $corner]
                set system [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
                    0 [dict get $loads cload]]]
                if {[::leisize::model::gain $system 100e6] < [dict get $targets gain100]} {
                    set holds 0
                    break
                }
            }
            if {$holds} {
                set low $side
            } else {
                set high $side
            }
        }
        dict set trial cc w $low
        dict set trial cc l $low

        # A nulling zero below the crossover flattens the gain through 0 dB, so the zero
        # must stay above the target multiple of the unity-gain row.
        set comp [compensation $context $trial $first]
        set excess [expr {[dict get $comp rz] - 1.0 / $gm6}]
        set zero [expr {$excess > 0 ? 1.0 / (2.0 * acos(-1) * [dict get $comp cc] * $excess) : Inf}]
        set floor [expr {[dict get $targets zero] * $ugfrow * 1e6}]
        set comp [compensation $context $trial $pmcorner]
        set parts [parts $context $pmcorner $cfmax]
        if {[catch {dict get [::leisize::model::margin $topology $pmops $comp $parts] pm} pm]} {
            set pm -180.0
        }
        set score [list [expr {$zero >= $floor}] $pm]
        if {$best eq "" || [better $score [lindex $best 0]]} {
            set best [list $score $trial]
        }
    }
    return [list [lindex $best 1] [lindex $best 0 1]]
}

# ==== rounding ==============================================================

# Sizes on the layout grid as the sizing file holds them: Cc and Rz to the grid step, and
# vcm to 5 mV
proc ::leisize::size::round {kit design} {
    set grid [::leisize::kit::get $kit grid]
    # Cc rounds down, as its largest value is the one that holds the gain at 100 MHz
    foreach key {w l} {
        set value [dict get $design cc $key]
        dict set design cc $key [expr {floor($value / $grid + 1e-9) * $grid}]
        set value [dict get $design rz $key]
        dict set design rz $key [expr {round($value / $grid) * $grid}]
    }
    dict set design vcm [expr {round([dict get $design vcm] / 0.005) * 0.005}]
    return $design
}
