# ---------------------------------------------------------------------------
# plain.tcl  plain first stage: pair with a mirror load
# ---------------------------------------------------------------------------

namespace eval ::leisize::size::plain {
    namespace path ::leisize::size

    # Search grid. knobs are inversion levels, lengths in um and currents in units of the
    # bias reference; screen holds the second stage of the screening; steps and bounds are
    # those of the refinement. Rz is in units of 1/gm6. keep is the number of first stages
    # carried from the screening into the full search, and rounds bounds the refinement.
    variable grid {
        knobs  {pairgmid {16 18 20} pairl {0.5 1 2} loadgmid {12 14} loadl 0.5
                tailunits {18 22 26} secondl {0.4 0.5} secondunits {45 55 65}}
        screen {secondl 0.5 secondunits 55}
        steps  {pairgmid 1 pairl 0.25 tailunits 2 loadgmid 1 secondunits 5 secondl 0.05}
        bounds {pairgmid {12 24} pairl {0.5 2} tailunits {10 40} loadgmid {8 16}
                secondunits {20 90} secondl {0.3 0.5}}
        mirror {l 1}
        finger {nmos 5 pmos 10}
        rz     {1.5 2.5 3.5 4.5}
        count  4
        keep   3
        rounds 2
    }
}

# ==== operating point =======================================================

proc ::leisize::size::plain::operating {context design corner vcm} {
    lassign [basics $context $corner] n p vdd ibias
    dict for {role size} [dict get $design devices] {
        set w($role) [dict get $size w]
        set l($role) [dict get $size l]
        set nf($role) [dict get $size nf]
    }

    set vbias [diode $n $w(bias) $l(bias) $nf(bias) $ibias]
    set vt 0.25
    set vload 0.8
    for {set i 0} {$i < 5} {incr i} {
        set last $vt
        set itail [dict get [device $n $w(tail) $l(tail) $nf(tail) $vbias $vt 0] id]
        set half [expr {$itail / 2.0}]
        set vload [diode $p $w(load) $l(load) $nf(load) $half $vload]
        set vx1 [expr {$vdd - $vload}]
        set vpair [gate $n $w(pair) $l(pair) $nf(pair) $half [expr {$vx1 - $vt}] $vt]
        set vt [expr {max(0.0, $vcm - $vpair)}]
        if {abs($vt - $last) < 1e-5} {
            break
        }
    }
    set isink [dict get [device $n $w(sink) $l(sink) $nf(sink) $vbias $vcm 0] id]
    set vsecond [gate $p $w(second) $l(second) $nf(second) $isink [expr {$vdd - $vcm}] 0]
    set vx2 [expr {$vdd - $vsecond}]

    # the output side of pair and load, whose conductances set the gain
    set ops [dict create \
        pair   [device $n $w(pair) $l(pair) $nf(pair) $vpair [expr {$vx2 - $vt}] $vt] \
        load   [device $p $w(load) $l(load) $nf(load) $vload $vsecond 0] \
        tail   [device $n $w(tail) $l(tail) $nf(tail) $vbias $vt 0] \
        bias   [device $n $w(bias) $l(bias) $nf(bias) $vbias $vbias 0] \
        second [device $p $w(second) $l(second) $nf(second) $vsecond [expr {$vdd - $vcm}] 0] \
        sink   [device $n $w(sink) $l(sink) $nf(sink) $vbias $vcm 0]]
    set tail [dict get $ops tail]
    set vdsat [expr {2.0 * [dict get $tail id] / [dict get $tail gm]}]
    return [dict create ops $ops tail $vt x1 $vx1 x2 $vx2 vdsat $vdsat \
        idd [expr {$itail + $isink + $ibias}]]
}

# DC gain into rload, from the conductances at the two high-impedance nodes. It stands in
# for the nodal model inside the window's bisection; test size-8.5 holds the two together.
proc ::leisize::size::plain::dcgain {ops rload} {
    set first [expr {[dict get $ops pair gm] / ([dict get $ops pair gds] + [dict get $ops load gds])}]
    set second [expr {[dict get $ops second gm] / (1.0 / $rload + [dict get $ops second gds]
        + [dict get $ops sink gds])}]
    return [expr {20.0 * log10($first * $second)}]
}

# ==== window ================================================================

# from the tail's saturation voltage up to the gain row
proc ::leisize::size::plain::window {context design corner gainlimit} {
    variable ::leisize::size::loads
    set rload [dict get $loads rload]
    set vdd [dict get $corner vdd]

    # lower edge, from the tail's saturation voltage at its own bias
    set low 0.3
    for {set i 0} {$i < 4} {incr i} {
        set point [::leisize::size::operating $context $design $corner $low]
        set low [expr {$low + [dict get $point vdsat] - [dict get $point tail]}]
    }
    if {[dcgain [dict get [::leisize::size::operating $context $design $corner $low] ops] $rload] < $gainlimit} {
        return [list $low $low]
    }

    # upper edge, bisected on the gain
    set high [expr {$vdd - 0.2}]
    if {[dcgain [dict get [::leisize::size::operating $context $design $corner $high] ops] $rload] >= $gainlimit} {
        return [list $low $high]
    }
    set a $low
    set b $high
    for {set i 0} {$i < 7} {incr i} {
        set middle [expr {($a + $b) / 2.0}]
        if {[dcgain [dict get [::leisize::size::operating $context $design $corner $middle] ops] $rload] >= $gainlimit} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [list $low [expr {($a + $b) / 2.0}]]
}

# ==== offset ================================================================

# the pair and the load mirror
proc ::leisize::size::plain::offset {context design} {
    set corner [lindex [dict get $context corners] 0]
    set ops [dict get [::leisize::size::operating $context $design $corner [dict get $design vcm]] ops]
    lassign [dict get $context pelgrom nmos] avtn abetan
    lassign [dict get $context pelgrom pmos] avtp abetap
    set area1 [expr {[dict get $design devices pair w] * [dict get $design devices pair l]}]
    set area3 [expr {[dict get $design devices load w] * [dict get $design devices load l]}]
    set ratio [expr {[dict get $ops load gm] / [dict get $ops pair gm]}]
    set overdrive [expr {[dict get $ops pair id] / [dict get $ops pair gm] * 1e3}]
    set threshold [expr {$avtn ** 2 / $area1 + $ratio ** 2 * $avtp ** 2 / $area3}]
    set beta [expr {($overdrive * 0.01) ** 2 * ($abetan ** 2 / $area1 + $abetap ** 2 / $area3)}]
    return [expr {sqrt($threshold + $beta)}]
}

# ==== sizes =================================================================

proc ::leisize::size::plain::design {context choice vcm} {
    variable grid
    set kit [dict get $context kit]
    lassign [basics $context] n p vdd ibias
    set width [lindex [dict get $n header width] 0]
    set nfinger [dict get $grid finger nmos]
    set pfinger [dict get $grid finger pmos]
    set lmirror [dict get $grid mirror l]
    dict with choice {}

    set half [expr {$tailunits * $ibias / 2.0}]
    set vpair [::leisize::table::vgs $n $pairgmid $pairl [clamp $n vds [expr {$vdd / 4.0}]] \
        [clamp $n vsb [expr {$vdd / 8.0}]]]
    set density [expr {[::leisize::table::at $n id $pairl $vpair [clamp $n vds [expr {$vdd / 4.0}]] \
        [clamp $n vsb [expr {$vdd / 8.0}]]] / $width}]
    set pairnf [expr {max(2, 2 * round($half / $density / $nfinger / 2.0))}]

    set vload 0.8
    for {set i 0} {$i < 4} {incr i} {
        set vload [::leisize::table::vgs $p $loadgmid $loadl [clamp $p vds $vload] 0]
    }
    set density [expr {[::leisize::table::at $p id $loadl $vload [clamp $p vds $vload] 0] / $width}]
    set loadnf [expr {2 * max(1, round($half / $density / $pfinger / 2.0))}]

    set isecond [expr {$secondunits * $ibias}]
    set density [expr {[::leisize::table::at $p id $secondl $vload \
        [clamp $p vds [expr {$vdd - $vcm}]] 0] / $width}]
    set secondnf [expr {max(2, round($isecond / $density / $pfinger))}]

    set devices [dict create \
        pair   [list w [expr {$pairnf * $nfinger}] l $pairl nf $pairnf] \
        load   [list w [expr {$loadnf * $pfinger}] l $loadl nf $loadnf] \
        tail   [list w [expr {$tailunits * $nfinger}] l $lmirror nf $tailunits] \
        bias   [list w $nfinger l $lmirror nf 1] \
        second [list w [expr {$secondnf * $pfinger}] l $secondl nf $secondnf] \
        sink   [list w [expr {$secondunits * $nfinger}] l $lmirror nf $secondunits]]
    return [dict create kit $kit topology miller first plain vcm $vcm \
        ibias $ibias devices $devices choice $choice \
        cc [list w 10.0 l 10.0 count [dict get $grid count]] \
        rz [list w [::leisize::kit::get $kit passives rz] l 2.0]]
}

# ==== gain ceiling ==========================================================

# The highest DC gain into rload that a plain first stage can give at a corner: the pair at
# each inversion level of the grid and each table length up to 4 um, the load mirror and the
# second stage at 0.5 um, and the second stage given the supply budget less the tail
proc ::leisize::size::plain::ceiling {context corner} {
    variable grid
    set name [dict get $corner name]
    set n [dict get $context tables $name nmos]
    set p [dict get $context tables $name pmos]
    set vdd [dict get $corner vdd]
    variable ::leisize::size::loads
    set rload [dict get $loads rload]
    set ibias [dict get $context integrator ibias]
    set budget [dict get [lsearch -inline -index 1 [dict get $context rows] idd] max]
    set knobs [dict get $grid knobs]
    set tail [expr {[tcl::mathfunc::min {*}[dict get $knobs tailunits]] * $ibias}]
    # A budget that no design of the grid can keep leaves the supply row missed anyway, so
    # the second stage then takes the grid's least current.
    set least [expr {[tcl::mathfunc::min {*}[dict get $knobs secondunits]] * $ibias}]
    set isecond [expr {max($budget * 1e-3 - $tail - $ibias, $least)}]
    set short 0.5

    set strong [tcl::mathfunc::min {*}[dict get $knobs loadgmid]]
    set load [ratios $p $strong $short 0.0]
    set second [ratios $p $strong $short [expr {$vdd / 2.0}]]
    set sink [ratios $n $strong [dict get $grid mirror l] [expr {$vdd / 2.0}]]
    set stage2 [expr {[dict get $second gmid] * $isecond / (1.0 / $rload
        + ([dict get $second gdsid] + [dict get $sink gdsid]) * $isecond)}]

    set best 0.0
    foreach l [dict get $n grid l] {
        if {$l > 4.0} {
            continue
        }
        foreach gmid [dict get $knobs pairgmid] {
            if {[catch {ratios $n $gmid $l [expr {$vdd / 4.0}]} pair]} {
                continue
            }
            set stage1 [expr {[dict get $pair gmid] / ([dict get $pair gdsid] + [dict get $load gdsid])}]
            set best [expr {max($best, $stage1 * $stage2)}]
        }
    }
    if {$best <= 0} {
        error "no plain first stage on the grid at $name"
    }
    return [expr {20.0 * log10($best)}]
}

# gm/ID and gds/ID of a table device at a gm/ID, length and VDS (0: diode connected)
proc ::leisize::size::plain::ratios {table gmid l vds} {
    if {$vds <= 0} {
        set v 0.8
        for {set i 0} {$i < 4} {incr i} {
            set v [::leisize::table::vgs $table $gmid $l [clamp $table vds $v] 0]
        }
        set vds $v
    }
    set vds [clamp $table vds $vds]
    set vgs [::leisize::table::vgs $table $gmid $l $vds 0]
    set point [::leisize::table::point $table $l $vgs $vds 0]
    set id [dict get $point id]
    return [dict create gmid [expr {[dict get $point gm] / $id}] gdsid [expr {[dict get $point gds] / $id}]]
}
