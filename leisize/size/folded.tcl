# ---------------------------------------------------------------------------
# folded.tcl  folded-cascode first stage
# ---------------------------------------------------------------------------

namespace eval ::leisize::size::folded {
    namespace path ::leisize::size

    # Search grid, as for the plain stage, with the cascodes' current in units of the bias
    # reference, their lengths, and the bias devices that no knob moves
    variable grid {
        knobs  {pairgmid {14 18} pairl {0.3 0.45 0.6} tailunits {16 20 24} casunits 5
                loadgmid {8 11} secondl 0.25 secondunits {35 45 55}}
        screen {secondunits 45}
        steps  {pairgmid 1.5 pairl 0.05 tailunits 2 casunits 1 loadgmid 1.5 secondunits 5}
        bounds {pairgmid {8 22} pairl {0.25 1} tailunits {10 40} casunits {2 12}
                loadgmid {6 16} secondunits {20 80}}
        mirror {l 2}
        finger {nmos 4 pmos 4 load 2}
        lengths {ncas 0.5 load 0.7 pcas 0.5}
        cascode {gmid 12}
        fixed {
            bias    {w 4   l 2   nf 1}
            pbias   {w 4   l 2   nf 1}
            pdiode  {w 8   l 0.5 nf 2}
            ncbias  {w 8   l 0.5 nf 2}
            ncstack {w 4   l 0.5 nf 1}
            ncdrop  {w 2.7 l 8   nf 1}
            pcbias  {w 4   l 2   nf 1}
            pcdrop  {w 2   l 1.6 nf 1}
            pcstack {w 4   l 0.5 nf 2}
        }
        rz     {1.5 2.5 3.5 4.5}
        count  4
        keep   2
        rounds 1
    }

    # bias networks by corner
    variable networks
    array set networks {}
}

# ==== operating point =======================================================

# The operating point of the folded first stage, its bias network and the output stage,
# with both inputs and the output at vcm
proc ::leisize::size::folded::operating {context design corner vcm} {
    lassign [basics $context $corner] n p vdd ibias
    dict for {role size} [dict get $design devices] {
        set w($role) [dict get $size w]
        set l($role) [dict get $size l]
        set nf($role) [dict get $size nf]
    }
    # the network's devices take the same view (layout or schematic) as the rest
    set key [list [dict get $n path] $vdd [dict filter [dict get $design devices] script {role size} {
        expr {$role in {bias pbias pdiode ncbias ncstack ncdrop pcbias pcdrop pcstack}}
    }] $::leisize::size::split]
    variable networks
    if {![info exists networks($key)]} {
        set networks($key) [network $n $p $vdd $ibias [array get w] [array get l] [array get nf]]
    }
    dict with networks($key) {}

    # output stage
    set isink2 [dict get [device $n $w(sink2) $l(sink2) $nf(sink2) $vb $vcm 0] id]
    set vsecond [gate $p $w(second) $l(second) $nf(second) $isink2 [expr {$vdd - $vcm}] 0]
    set vo1 [expr {$vdd - $vsecond}]

    # pair, tail, sinks and nmos cascodes
    set vtail [expr {$vcm + 0.45}]
    set vfp 0.27
    set vnc 0.4
    for {set i 0} {$i < 6} {incr i} {
        set last [list $vtail $vfp]
        set itail [dict get [device $p $w(tail) $l(tail) $nf(tail) $vpd [expr {$vdd - $vtail}] 0] id]
        set half [expr {$itail / 2.0}]
        set vpair [gate $p $w(pair) $l(pair) $nf(pair) $half [expr {$vtail - $vfp}] 0]
        set vtail [expr {$vcm + $vpair}]
        set isink [dict get [device $n $w(sink) $l(sink) $nf(sink) $vb $vfp 0] id]
        set icas [expr {max($isink - $half, 0.02 * $isink)}]
        set vnc [gate $n $w(ncas) $l(ncas) $nf(ncas) $icas [expr {$vo1 - $vfp}] $vfp]
        set vfp [expr {max(0.0, $vcn - $vnc)}]
        if {abs($vtail - [lindex $last 0]) < 1e-5 && abs($vfp - [lindex $last 1]) < 1e-5} {
            break
        }
    }

    # cascode mirror load
    set vma [expr {$vdd - 0.25}]
    set vd1 [expr {$vdd - 0.5}]
    for {set i 0} {$i < 4} {incr i} {
        set vpc [gate $p $w(pcas) $l(pcas) $nf(pcas) $icas [expr {$vma - $vd1}] [expr {$vdd - $vma}]]
        set vma [expr {min($vdd, $vcp + $vpc)}]
        set vload [gate $p $w(load) $l(load) $nf(load) $icas [expr {$vdd - $vma}] 0]
        set vd1 [expr {$vdd - $vload}]
    }

    # the o1 side of the cascodes, whose conductances set the gain
    set ops [dict create \
        pair    [device $p $w(pair) $l(pair) $nf(pair) $vpair [expr {$vtail - $vfp}] 0] \
        tail    [device $p $w(tail) $l(tail) $nf(tail) $vpd [expr {$vdd - $vtail}] 0] \
        sink    [device $n $w(sink) $l(sink) $nf(sink) $vb $vfp 0] \
        ncas    [device $n $w(ncas) $l(ncas) $nf(ncas) $vnc [expr {$vo1 - $vfp}] $vfp] \
        load    [device $p $w(load) $l(load) $nf(load) $vload [expr {$vdd - $vma}] 0] \
        pcas    [device $p $w(pcas) $l(pcas) $nf(pcas) $vpc [expr {$vma - $vo1}] [expr {$vdd - $vma}]] \
        second  [device $p $w(second) $l(second) $nf(second) $vsecond [expr {$vdd - $vcm}] 0] \
        sink2   [device $n $w(sink2) $l(sink2) $nf(sink2) $vb $vcm 0] \
        bias    [device $n $w(bias) $l(bias) $nf(bias) $vb $vb 0] \
        pbias   [device $n $w(pbias) $l(pbias) $nf(pbias) $vb [expr {$vdd - $vpd}] 0] \
        pdiode  [device $p $w(pdiode) $l(pdiode) $nf(pdiode) $vpd $vpd 0] \
        ncbias  [device $p $w(ncbias) $l(ncbias) $nf(ncbias) $vpd [expr {$vdd - $vcn}] 0] \
        ncstack [device $n $w(ncstack) $l(ncstack) $nf(ncstack) $vst $vst $vnx] \
        ncdrop  [device $n $w(ncdrop) $l(ncdrop) $nf(ncdrop) $vcn $vnx 0] \
        pcbias  [device $n $w(pcbias) $l(pcbias) $nf(pcbias) $vb $vcp 0] \
        pcdrop  [device $p $w(pcdrop) $l(pcdrop) $nf(pcdrop) [expr {$vdd - $vcp}] $vdrop 0] \
        pcstack [device $p $w(pcstack) $l(pcstack) $nf(pcstack) $vps $vps $vdrop]]

    # headroom of the current sources: tail, sinks and output sink
    set headroom {}
    foreach {role vds} [list tail [expr {$vdd - $vtail}] sink $vfp sink2 $vcm] {
        set op [dict get $ops $role]
        lappend headroom [expr {$vds - 2.0 * [dict get $op id] / [dict get $op gm]}]
    }
    return [dict create ops $ops tail $vtail o1 $vo1 fp $vfp \
        headroom [tcl::mathfunc::min {*}$headroom] \
        idd [expr {$itail + 2.0 * $icas + $isink2 + $ipb + $inc + $ipc + $ibias}]]
}

# The bias network of the folded first stage at a corner: the reference diode, the tail
# gate and both cascode gates. It depends on no knob of the grid, so it is kept per corner.
proc ::leisize::size::folded::network {n p vdd ibias widths lengths fingers} {
    array set w $widths
    array set l $lengths
    array set nf $fingers
    set vb [diode $n $w(bias) $l(bias) $nf(bias) $ibias]
    set vst0 0.45

    # tail gate
    set vpd 0.5
    for {set i 0} {$i < 4} {incr i} {
        set ipb [dict get [device $n $w(pbias) $l(pbias) $nf(pbias) $vb [expr {$vdd - $vpd}] 0] id]
        set vpd [diode $p $w(pdiode) $l(pdiode) $nf(pdiode) $ipb $vpd]
    }

    # Cascode gates: a diode over a device in triode whose gate is the diode's gate. The
    # drop falls steeply as the gate rises, so the gate is bisected rather than iterated.
    set vcn 0.65
    for {set i 0} {$i < 3} {incr i} {
        set inc [dict get [device $p $w(ncbias) $l(ncbias) $nf(ncbias) $vpd [expr {$vdd - $vcn}] 0] id]
        set low 0.0
        set high $vdd
        for {set k 0} {$k < 14} {incr k} {
            set vcn [expr {($low + $high) / 2.0}]
            set vnx [drain $n $w(ncdrop) $l(ncdrop) $nf(ncdrop) $inc $vcn 0]
            set vst [gate $n $w(ncstack) $l(ncstack) $nf(ncstack) $inc $vst0 $vnx]
            if {$vnx + $vst > $vcn} {
                set low $vcn
            } else {
                set high $vcn
            }
        }
    }
    set vcp 0.38
    for {set i 0} {$i < 3} {incr i} {
        set ipc [dict get [device $n $w(pcbias) $l(pcbias) $nf(pcbias) $vb $vcp 0] id]
        set low 0.0
        set high $vdd
        for {set k 0} {$k < 14} {incr k} {
            set vcp [expr {($low + $high) / 2.0}]
            set vdrop [drain $p $w(pcdrop) $l(pcdrop) $nf(pcdrop) $ipc [expr {$vdd - $vcp}] 0]
            set vps [gate $p $w(pcstack) $l(pcstack) $nf(pcstack) $ipc $vst0 $vdrop]
            if {$vdd - $vdrop - $vps > $vcp} {
                set low $vcp
            } else {
                set high $vcp
            }
        }
    }

    return [dict create vb $vb vpd $vpd ipb $ipb vcn $vcn vnx $vnx vst $vst inc $inc \
        vcp $vcp vdrop $vdrop vps $vps ipc $ipc]
}

# the VDS at which a device of width w carries id at a VGS, held within the grid
proc ::leisize::size::folded::drain {table w l nf id vgs vsb} {
    set grid [dict get $table grid vds]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {[dict get [device $table $w $l $nf $vgs $low $vsb] id] >= $id} {
        return $low
    }
    if {[dict get [device $table $w $l $nf $vgs $high $vsb] id] <= $id} {
        return $high
    }
    for {set i 0} {$i < 12} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [device $table $w $l $nf $vgs $middle $vsb] id] < $id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ==== window ================================================================

# The vcm range in which the gain holds the gain row
# and the tail, the sinks and the output sink keep their saturation voltage. The tail runs
# out at the top and the output sink at the bottom, so the range is scanned and its edges
# bisected.
proc ::leisize::size::folded::window {context design corner gainlimit} {
    set vdd [dict get $corner vdd]
    set step 0.1
    set best {}
    set run {}
    for {set v 0.1} {$v <= $vdd - 0.2 + 1e-9} {set v [expr {$v + $step}]} {
        if {[holds $context $design $corner $v $gainlimit]} {
            lappend run $v
            if {[llength $run] > [llength $best]} {
                set best $run
            }
        } else {
            set run {}
        }
    }
    if {[llength $best] == 0} {
        return [list 0.0 0.0]
    }
    set low [lindex $best 0]
    set high [lindex $best end]
    set edges {}
    foreach {inside outside} [list $low [expr {$low - $step}] $high [expr {$high + $step}]] {
        for {set i 0} {$i < 3} {incr i} {
            set middle [expr {($inside + $outside) / 2.0}]
            if {[holds $context $design $corner $middle $gainlimit]} {
                set inside $middle
            } else {
                set outside $middle
            }
        }
        lappend edges $inside
    }
    return $edges
}

proc ::leisize::size::folded::holds {context design corner vcm gainlimit} {
    if {[catch {::leisize::size::operating $context $design $corner $vcm} point]} {
        return 0
    }
    if {[dict get $point headroom] < 0} {
        return 0
    }
    return [expr {[modelgain $context $design [dict get $point ops]] >= $gainlimit}]
}

# ==== offset ================================================================

# the pair, the sinks and the load mirror
proc ::leisize::size::folded::offset {context design} {
    set corner [lindex [dict get $context corners] 0]
    set ops [dict get [::leisize::size::operating $context $design $corner [dict get $design vcm]] ops]
    lassign [dict get $context pelgrom nmos] avtn abetan
    lassign [dict get $context pelgrom pmos] avtp abetap
    set gm [dict get $ops pair gm]
    set sum 0.0
    foreach {role avt} [list pair $avtp sink $avtn load $avtp] {
        set area [expr {[dict get $design devices $role w] * [dict get $design devices $role l]}]
        set ratio [expr {[dict get $ops $role gm] / $gm}]
        set sum [expr {$sum + $ratio ** 2 * $avt ** 2 / $area}]
    }
    set area [expr {[dict get $design devices pair w] * [dict get $design devices pair l]}]
    set overdrive [expr {[dict get $ops pair id] / $gm * 1e3}]
    set sum [expr {$sum + ($overdrive * 0.01) ** 2 * $abetap ** 2 / $area}]
    return [expr {sqrt($sum)}]
}

# ==== sizes =================================================================

# The pair, the cascodes and the load mirror from their gm/ID at the typical corner, tail,
# sinks and output sink in fingers of the bias devices, and the second stage at the load's
# current density
proc ::leisize::size::folded::design {context choice vcm} {
    variable grid
    set kit [dict get $context kit]
    lassign [basics $context] n p vdd ibias
    set finger [dict get $grid finger]
    set lengths [dict get $grid lengths]
    set lmirror [dict get $grid mirror l]
    set cascode [dict get $grid cascode gmid]
    dict with choice {}

    set half [expr {$tailunits * $ibias / 2.0}]
    set icas [expr {$casunits * $ibias}]
    set pairnf [expr {2 * max(1, round([width $p $pairgmid $pairl $half [expr {$vdd / 3.0}] 0] \
        / [dict get $finger pmos] / 2.0))}]
    set ncasnf [expr {2 * max(1, round([width $n $cascode [dict get $lengths ncas] $icas 0.3 0.25] \
        / [dict get $finger nmos] / 2.0))}]
    set loadnf [expr {2 * max(1, round([width $p $loadgmid [dict get $lengths load] $icas 0.25 0] \
        / [dict get $finger load] / 2.0))}]
    set pcasnf [expr {2 * max(1, round([width $p $cascode [dict get $lengths pcas] $icas 0.3 0.25] \
        / [dict get $finger load] / 2.0))}]

    # second stage at the load's VSG, so that o1 sits where d1 does
    set vload [::leisize::table::vgs $p $loadgmid [dict get $lengths load] 0.25 0]
    set tablewidth [lindex [dict get $p header width] 0]
    set isecond [expr {$secondunits * $ibias}]
    set density [expr {[::leisize::table::at $p id $secondl $vload \
        [clamp $p vds [expr {$vdd - $vcm}]] 0] / $tablewidth}]
    set secondnf [expr {max(2, round($isecond / $density / [dict get $finger pmos]))}]
    set sinknf [expr {$tailunits / 2 + $casunits}]

    set devices [dict create \
        pair   [list w [expr {$pairnf * [dict get $finger pmos]}] l $pairl nf $pairnf] \
        tail   [list w [expr {2 * $tailunits * [dict get $finger pmos]}] \
                    l [dict get $grid fixed pdiode l] nf [expr {2 * $tailunits}]] \
        sink   [list w [expr {$sinknf * [dict get $finger nmos]}] l $lmirror nf $sinknf] \
        ncas   [list w [expr {$ncasnf * [dict get $finger nmos]}] l [dict get $lengths ncas] nf $ncasnf] \
        load   [list w [expr {$loadnf * [dict get $finger load]}] l [dict get $lengths load] nf $loadnf] \
        pcas   [list w [expr {$pcasnf * [dict get $finger load]}] l [dict get $lengths pcas] nf $pcasnf] \
        second [list w [expr {$secondnf * [dict get $finger pmos]}] l $secondl nf $secondnf] \
        sink2  [list w [expr {$secondunits * [dict get $finger nmos]}] l $lmirror nf $secondunits]]
    set devices [dict merge $devices [dict get $grid fixed]]
    return [dict create kit $kit topology miller first folded vcm $vcm \
        ibias $ibias devices $devices choice $choice \
        cc [list w 10.0 l 10.0 count [dict get $grid count]] \
        rz [list w [::leisize::kit::get $kit passives rz] l 2.0]]
}

# the width in um at which a table device carries id at a gm/ID
proc ::leisize::size::folded::width {table gmid l id vds vsb} {
    set vds [clamp $table vds $vds]
    set vsb [clamp $table vsb $vsb]
    set vgs [::leisize::table::vgs $table $gmid $l $vds $vsb]
    set density [::leisize::table::at $table id $l $vgs $vds $vsb]
    return [expr {$id / $density * [lindex [dict get $table header width] 0]}]
}
