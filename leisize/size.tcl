# ---------------------------------------------------------------------------
# size.tcl  op-amp sizing in the reference integrator
# ---------------------------------------------------------------------------

package provide leisize::size 1.0
package require leisize::kit
package require leisize::table
package require leisize::pelgrom
package require leisize::sweep
package require leisize::spice
package require leisize::passives
package require leisize::model
package require leisize::sizing

namespace eval ::leisize::size {
    # Search grids of the two first stages. knobs are the grid's inversion levels, lengths in
    # um and currents in units of the bias reference; screen holds the second stage of the
    # screening; steps and bounds are those of the refinement. Rz is in units of 1/gm6.
    variable grids {
        plain {
            knobs  {pairgmid {16 18 20} pairl {1 2} loadgmid {12 14} loadl 0.5
                    tailunits {18 22 26} secondl {0.4 0.5} secondunits {45 55 65}}
            screen {secondl 0.5 secondunits 55}
            steps  {pairgmid 1 tailunits 2 loadgmid 1 secondunits 5 secondl 0.05}
            bounds {pairgmid {12 24} tailunits {10 40} loadgmid {8 16} secondunits {20 90}
                    secondl {0.3 0.5}}
            mirror {l 1}
            finger {nmos 5 pmos 10}
            rz     {1.5 2.5 3.5 4.5}
            count  4
        }
        folded {
            knobs  {pairgmid {12 15 18} pairl 0.6 tailunits {16 20 24} casunits 5
                    loadgmid {8 11} secondl 0.25 secondunits {35 45 55}}
            screen {secondunits 45}
            steps  {pairgmid 1.5 tailunits 2 casunits 1 loadgmid 1.5 secondunits 5}
            bounds {pairgmid {8 22} tailunits {10 40} casunits {2 12} loadgmid {6 16}
                    secondunits {20 80}}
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
        }
    }

    # first stages carried from the screening into the full search, and refinement rounds
    variable keep 4
    variable rounds 3

    # bias networks of the folded first stage by corner, and operating points already found
    variable networks
    array set networks {}
    variable points
    array set points {}

    # points of the grid that fell outside the tables, with the reason
    variable skipped {}

    # rows that a sizing checks, in the order of the limits table, and the figure of each
    variable figures {gain gain_db ugf ugf_mhz pm pm_deg noise noise_nv idd idd_ma offset offset_mv}

    # The loads of the specification's open-loop rows. The integrator's own load enters only
    # its loop, its lag and its output noise.
    variable loads {rload 5e3 cload 1e-12}

    # plausible range of every value of the integrator file, so that a value in the wrong
    # unit stops the sizing
    variable ranges {
        rin      {100     10e6    ohm}
        rload    {100     10e6    ohm}
        cf       {10e-15  100e-12 F}
        cload    {10e-15  100e-12 F}
        ibias    {100e-9  1e-3    A}
        cutoff   {1e6     100e6   Hz}
        gain100  {1       10      {}}
        pm       {30      90      deg}
        lag      {0.1     45      deg}
        window   {0.001   1       V}
        zero     {0.5     10      {}}
    }
}

# ==== inputs ================================================================

proc ::leisize::size::integrator {path} {
    variable ranges
    set integrator [::leisize::sizing::readdict $path integrator "integrator file"]
    foreach key {rin cf cutoff rload cload ibias} {
        if {![dict exists $integrator $key]} {
            error "integrator file $path: missing key '$key'"
        }
    }
    foreach key {gain100 slow pm pmcorner window zero lag} {
        if {![dict exists $integrator targets $key]} {
            error "integrator file $path: missing key 'targets $key'"
        }
    }
    dict for {name range} $ranges {
        lassign $range low high unit
        set key [expr {[dict exists $integrator $name] ? $name : "targets $name"}]
        foreach value [dict get $integrator {*}$key] {
            if {![string is double -strict $value]} {
                error "integrator file $path: '$key' holds '$value', not a number"
            }
            if {$value < $low || $value > $high} {
                error "integrator file $path: '$key' holds $value, outside\
                    $low to $high[expr {$unit eq {} ? {} : " $unit"}]"
            }
        }
    }
    if {[llength [dict get $integrator cutoff]] != [llength [dict get $integrator cf]]} {
        error "integrator file $path: 'cutoff' needs one frequency for each value of 'cf'"
    }
    return $integrator
}

# The binding rows of the limits file, with any row of the integrator's own limits
# replacing the bound it names
proc ::leisize::size::rows {limits integrator} {
    variable figures
    set rows {}
    foreach spec [dict get $limits specs] {
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            continue
        }
        set name [dict get $spec name]
        if {![dict exists $figures $name]} {
            continue
        }
        set row [dict create name $name]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                dict set row $bound [dict get $spec $bound]
            }
        }
        if {[dict exists $integrator limits $name]} {
            set row [dict merge $row [dict get $integrator limits $name]]
        }
        lappend rows $row
    }
    foreach name [dict keys $figures] {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            error "the limits have no row '$name'"
        }
    }
    return $rows
}

# Everything a sizing reads: kit, integrator, rows, the corners of the limits file (locked)
# and of the sign-off configurations that include it, tables, Pelgrom fits and the
# passives of every corner
proc ::leisize::size::context {kit topology integratorpath {folder signoff}} {
    ::leisize::kit::get $kit
    if {$topology ne "miller"} {
        error "unknown topology '$topology'; known topologies: miller"
    }
    set integrator [integrator $integratorpath]
    set path [file join $folder ${topology}_$kit.limits.toml]
    set limits [::leisize::sweep::limits $path]
    if {[dict get $limits kit] ne [::leisize::kit::get $kit signoff]} {
        error "$path is for kit [dict get $limits kit], not $kit"
    }
    set corners [lmap corner [dict get $limits corners] {dict replace $corner locked 1}]
    foreach configuration [::leisize::sweep::configurations $kit $folder] {
        set own [::leisize::sweep::limits $configuration 0]
        if {[file tail [dict get $own include]] ne [file tail $path]} {
            continue
        }
        foreach corner [dict get $own corners] {
            lappend corners [dict replace $corner locked 0]
        }
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    foreach name [concat [dict get $integrator targets slow] [dict get $integrator targets pmcorner]] {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "target corner '$name' is not a corner of $path"
        }
    }

    set context [dict create kit $kit topology $topology integrator $integrator \
        rows [rows $limits $integrator] corners $corners limitsfile $path]
    foreach {device polarity} [::leisize::kit::get $kit devices] {
        dict set context device $polarity $device
        foreach corner $corners {
            set table [::leisize::table::path $kit $device [dict get $corner process] [dict get $corner temp]]
            dict set context tables [dict get $corner name] $polarity [::leisize::table::load $table]
        }
        set fit [file join build tables $kit pelgrom.tsv]
        dict set context pelgrom $polarity [::leisize::pelgrom::load $fit $device]
    }
    dict set context passives [passives $kit $corners [file rootname [file tail $integratorpath]]]
    return $context
}

# One ngspice run of the passives deck for each corner. The folders are named after the
# integrator file too, so that two sizings of one kit can run side by side.
proc ::leisize::size::passives {kit corners name} {
    set jobs {}
    foreach corner $corners {
        set folder [file join build runs size $kit $name passives_[dict get $corner name]]
        ::leisize::spice::folder $kit $folder [::leisize::passives::deck $kit $corner]
        lappend jobs [dict create folder $folder kit $kit]
    }
    ::leisize::spice::runall $jobs [::leisize::spice::cores]
    set result {}
    foreach corner $corners job $jobs {
        dict set result [dict get $corner name] [::leisize::passives::figures [dict get $job folder]]
    }
    return $result
}

# ==== devices ===============================================================

proc ::leisize::size::clamp {table axis value} {
    set grid [dict get $table grid $axis]
    return [expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}]
}

# The small-signal figures of a device of width w at a bias, scaled from the table's width,
# with its drain noise current density at 1 MHz. A VDS or VSB past the grid is held at its
# edge, where a device out of saturation shows up in the window check.
proc ::leisize::size::device {table w l vgs vds vsb} {
    set scale [expr {double($w) / [lindex [dict get $table header width] 0]}]
    set vds [clamp $table vds $vds]
    set vsb [clamp $table vsb $vsb]
    set vgs [clamp $table vgs $vgs]
    set point [::leisize::table::point $table $l $vgs $vds $vsb]
    set result [dict create w $w vgs $vgs vds $vds vsb $vsb]
    foreach name {id gm gds gmb cgg cgd cdd cdg} {
        dict set result $name [expr {[dict get $point $name] * $scale}]
    }
    set vn [dict get $point vn1meg]
    dict set result noise [expr {$vn * $vn * [dict get $point gm] ** 2 * $scale}]
    return $result
}

# the VGS of a device of width w carrying id
proc ::leisize::size::gate {table w l id vds vsb} {
    set scale [expr {double($w) / [lindex [dict get $table header width] 0]}]
    return [::leisize::table::gate $table [expr {$id / $scale}] $l \
        [clamp $table vds $vds] [clamp $table vsb $vsb]]
}

# a diode-connected device of width w carrying id, from a first guess of its VGS
proc ::leisize::size::diode {table w l id {v 0.6}} {
    for {set i 0} {$i < 3} {incr i} {
        set v [gate $table $w $l $id $v 0.0]
    }
    return $v
}

# ==== operating point =======================================================

# The operating point of the plain Miller op-amp with both inputs and the output at vcm, as
# the servo of the benches holds them
proc ::leisize::size::operating {context design corner vcm} {
    variable points
    set key [list [dict get $context kit] [dict get $design first] [dict get $design devices] \
        $corner $vcm]
    if {![info exists points($key)]} {
        set points($key) [operating[dict get $design first] $context $design $corner $vcm]
    }
    return $points($key)
}

proc ::leisize::size::operatingplain {context design corner vcm} {
    lassign [basics $context $corner] n p vdd ibias
    dict for {role size} [dict get $design devices] {
        set w($role) [dict get $size w]
        set l($role) [dict get $size l]
    }

    set vbias [diode $n $w(bias) $l(bias) $ibias]
    set vt 0.25
    set vload 0.8
    for {set i 0} {$i < 5} {incr i} {
        set itail [dict get [device $n $w(tail) $l(tail) $vbias $vt 0] id]
        set half [expr {$itail / 2.0}]
        set vload [diode $p $w(load) $l(load) $half $vload]
        set vx1 [expr {$vdd - $vload}]
        set vpair [gate $n $w(pair) $l(pair) $half [expr {$vx1 - $vt}] $vt]
        set vt [expr {max(0.0, $vcm - $vpair)}]
    }
    set isink [dict get [device $n $w(sink) $l(sink) $vbias $vcm 0] id]
    set vsecond [gate $p $w(second) $l(second) $isink [expr {$vdd - $vcm}] 0]
    set vx2 [expr {$vdd - $vsecond}]

    # the output side of pair and load, whose conductances set the gain
    set ops [dict create \
        pair   [device $n $w(pair) $l(pair) $vpair [expr {$vx2 - $vt}] $vt] \
        load   [device $p $w(load) $l(load) $vload $vsecond 0] \
        tail   [device $n $w(tail) $l(tail) $vbias $vt 0] \
        bias   [device $n $w(bias) $l(bias) $vbias $vbias 0] \
        second [device $p $w(second) $l(second) $vsecond [expr {$vdd - $vcm}] 0] \
        sink   [device $n $w(sink) $l(sink) $vbias $vcm 0]]
    set tail [dict get $ops tail]
    set vdsat [expr {2.0 * [dict get $tail id] / [dict get $tail gm]}]
    return [dict create ops $ops tail $vt x1 $vx1 x2 $vx2 vdsat $vdsat \
        idd [expr {$itail + $isink + $ibias}]]
}

# DC gain into rload, from the conductances at the two high-impedance nodes. It stands in
# for the nodal model inside the window's bisection; test size-8.5 holds the two together.
proc ::leisize::size::dcgain {ops rload} {
    set first [expr {[dict get $ops pair gm] / ([dict get $ops pair gds] + [dict get $ops load gds])}]
    set second [expr {[dict get $ops second gm] / (1.0 / $rload + [dict get $ops second gds]
        + [dict get $ops sink gds])}]
    return [expr {20.0 * log10($first * $second)}]
}

# The input common-mode window at a corner: from the vcm at which the tail reaches its
# saturation voltage up to the vcm at which the gain into rload falls to the gain row
proc ::leisize::size::window {context design corner gainlimit} {
    return [window[dict get $design first] $context $design $corner $gainlimit]
}

proc ::leisize::size::windowplain {context design corner gainlimit} {
    variable loads
    set rload [dict get $loads rload]
    set vdd [dict get $corner vdd]

    # lower edge, from the tail's saturation voltage at its own bias
    set low 0.3
    for {set i 0} {$i < 4} {incr i} {
        set point [operating $context $design $corner $low]
        set low [expr {$low + [dict get $point vdsat] - [dict get $point tail]}]
    }
    if {[dcgain [dict get [operating $context $design $corner $low] ops] $rload] < $gainlimit} {
        return [list $low $low]
    }

    # upper edge, bisected on the gain
    set high [expr {$vdd - 0.2}]
    if {[dcgain [dict get [operating $context $design $corner $high] ops] $rload] >= $gainlimit} {
        return [list $low $high]
    }
    set a $low
    set b $high
    for {set i 0} {$i < 9} {incr i} {
        set middle [expr {($a + $b) / 2.0}]
        if {[dcgain [dict get [operating $context $design $corner $middle] ops] $rload] >= $gainlimit} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [list $low [expr {($a + $b) / 2.0}]]
}

# The operating point of the folded first stage, its bias network and the output stage,
# with both inputs and the output at vcm
proc ::leisize::size::operatingfolded {context design corner vcm} {
    lassign [basics $context $corner] n p vdd ibias
    dict for {role size} [dict get $design devices] {
        set w($role) [dict get $size w]
        set l($role) [dict get $size l]
    }
    set key [list [dict get $n path] $vdd [dict filter [dict get $design devices] script {role size} {
        expr {$role in {bias pbias pdiode ncbias ncstack ncdrop pcbias pcdrop pcstack}}
    }]]
    variable networks
    if {![info exists networks($key)]} {
        set networks($key) [network $n $p $vdd $ibias [array get w] [array get l]]
    }
    dict with networks($key) {}

    # output stage
    set isink2 [dict get [device $n $w(sink2) $l(sink2) $vb $vcm 0] id]
    set vsecond [gate $p $w(second) $l(second) $isink2 [expr {$vdd - $vcm}] 0]
    set vo1 [expr {$vdd - $vsecond}]

    # pair, tail, sinks and nmos cascodes
    set vtail [expr {$vcm + 0.45}]
    set vfp 0.27
    set vnc 0.4
    for {set i 0} {$i < 6} {incr i} {
        set itail [dict get [device $p $w(tail) $l(tail) $vpd [expr {$vdd - $vtail}] 0] id]
        set half [expr {$itail / 2.0}]
        set vpair [gate $p $w(pair) $l(pair) $half [expr {$vtail - $vfp}] 0]
        set vtail [expr {$vcm + $vpair}]
        set isink [dict get [device $n $w(sink) $l(sink) $vb $vfp 0] id]
        set icas [expr {max($isink - $half, 0.02 * $isink)}]
        set vnc [gate $n $w(ncas) $l(ncas) $icas [expr {$vo1 - $vfp}] $vfp]
        set vfp [expr {max(0.0, $vcn - $vnc)}]
    }

    # cascode mirror load
    set vma [expr {$vdd - 0.25}]
    set vd1 [expr {$vdd - 0.5}]
    for {set i 0} {$i < 4} {incr i} {
        set vpc [gate $p $w(pcas) $l(pcas) $icas [expr {$vma - $vd1}] [expr {$vdd - $vma}]]
        set vma [expr {min($vdd, $vcp + $vpc)}]
        set vload [gate $p $w(load) $l(load) $icas [expr {$vdd - $vma}] 0]
        set vd1 [expr {$vdd - $vload}]
    }

    # the o1 side of the cascodes, whose conductances set the gain
    set ops [dict create \
        pair    [device $p $w(pair) $l(pair) $vpair [expr {$vtail - $vfp}] 0] \
        tail    [device $p $w(tail) $l(tail) $vpd [expr {$vdd - $vtail}] 0] \
        sink    [device $n $w(sink) $l(sink) $vb $vfp 0] \
        ncas    [device $n $w(ncas) $l(ncas) $vnc [expr {$vo1 - $vfp}] $vfp] \
        load    [device $p $w(load) $l(load) $vload [expr {$vdd - $vma}] 0] \
        pcas    [device $p $w(pcas) $l(pcas) $vpc [expr {$vma - $vo1}] [expr {$vdd - $vma}]] \
        second  [device $p $w(second) $l(second) $vsecond [expr {$vdd - $vcm}] 0] \
        sink2   [device $n $w(sink2) $l(sink2) $vb $vcm 0] \
        bias    [device $n $w(bias) $l(bias) $vb $vb 0] \
        pbias   [device $n $w(pbias) $l(pbias) $vb [expr {$vdd - $vpd}] 0] \
        pdiode  [device $p $w(pdiode) $l(pdiode) $vpd $vpd 0] \
        ncbias  [device $p $w(ncbias) $l(ncbias) $vpd [expr {$vdd - $vcn}] 0] \
        ncstack [device $n $w(ncstack) $l(ncstack) $vst $vst $vnx] \
        ncdrop  [device $n $w(ncdrop) $l(ncdrop) $vcn $vnx 0] \
        pcbias  [device $n $w(pcbias) $l(pcbias) $vb $vcp 0] \
        pcdrop  [device $p $w(pcdrop) $l(pcdrop) [expr {$vdd - $vcp}] $vdrop 0] \
        pcstack [device $p $w(pcstack) $l(pcstack) $vps $vps $vdrop]]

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
proc ::leisize::size::network {n p vdd ibias widths lengths} {
    array set w $widths
    array set l $lengths
    set vb [diode $n $w(bias) $l(bias) $ibias]
    set vst0 0.45

    # tail gate
    set vpd 0.5
    for {set i 0} {$i < 4} {incr i} {
        set ipb [dict get [device $n $w(pbias) $l(pbias) $vb [expr {$vdd - $vpd}] 0] id]
        set vpd [diode $p $w(pdiode) $l(pdiode) $ipb $vpd]
    }

    # Cascode gates: a diode over a device in triode whose gate is the diode's gate. The
    # drop falls steeply as the gate rises, so the gate is bisected rather than iterated.
    set vcn 0.65
    for {set i 0} {$i < 3} {incr i} {
        set inc [dict get [device $p $w(ncbias) $l(ncbias) $vpd [expr {$vdd - $vcn}] 0] id]
        set low 0.0
        set high $vdd
        for {set k 0} {$k < 14} {incr k} {
            set vcn [expr {($low + $high) / 2.0}]
            set vnx [drain $n $w(ncdrop) $l(ncdrop) $inc $vcn 0]
            set vst [gate $n $w(ncstack) $l(ncstack) $inc $vst0 $vnx]
            if {$vnx + $vst > $vcn} {
                set low $vcn
            } else {
                set high $vcn
            }
        }
    }
    set vcp 0.38
    for {set i 0} {$i < 3} {incr i} {
        set ipc [dict get [device $n $w(pcbias) $l(pcbias) $vb $vcp 0] id]
        set low 0.0
        set high $vdd
        for {set k 0} {$k < 14} {incr k} {
            set vcp [expr {($low + $high) / 2.0}]
            set vdrop [drain $p $w(pcdrop) $l(pcdrop) $ipc [expr {$vdd - $vcp}] 0]
            set vps [gate $p $w(pcstack) $l(pcstack) $ipc $vst0 $vdrop]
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
proc ::leisize::size::drain {table w l id vgs vsb} {
    set grid [dict get $table grid vds]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {[dict get [device $table $w $l $vgs $low $vsb] id] >= $id} {
        return $low
    }
    if {[dict get [device $table $w $l $vgs $high $vsb] id] <= $id} {
        return $high
    }
    for {set i 0} {$i < 12} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [device $table $w $l $vgs $middle $vsb] id] < $id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# DC gain into the row's 5 kohm and 1 pF from the small-signal model, for a topology
# without a closed form
proc ::leisize::size::modelgain {context design ops} {
    variable loads
    set system [::leisize::circuit::build [::leisize::model::openloop \
        [::leisize::netlist::variant $design] $ops {cc 1e-12 rz 1e3} {*}[dict values $loads]]]
    return [expr {20.0 * log10([::leisize::model::gain $system 10.0])}]
}

# The window of the folded first stage: the vcm range in which the gain holds the gain row
# and the tail, the sinks and the output sink keep their saturation voltage. The tail runs
# out at the top and the output sink at the bottom, so the range is scanned and its edges
# bisected.
proc ::leisize::size::windowfolded {context design corner gainlimit} {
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
        for {set i 0} {$i < 5} {incr i} {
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

proc ::leisize::size::holds {context design corner vcm gainlimit} {
    if {[catch {operating $context $design $corner $vcm} point]} {
        return 0
    }
    if {[dict get $point headroom] < 0} {
        return 0
    }
    return [expr {[modelgain $context $design [dict get $point ops]] >= $gainlimit}]
}

# Offset sigma (mV) of the pair, the sinks and the load mirror from the Pelgrom fits, at tt
proc ::leisize::size::offsetfolded {context design} {
    set corner [lindex [dict get $context corners] 0]
    set ops [dict get [operating $context $design $corner [dict get $design vcm]] ops]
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

# ==== figures at a corner ===================================================

# Compensation values at a corner, from the drawn Cc squares and Rz length, and the
# wiring estimate of the drawn cell unless wiring is 0
proc ::leisize::size::compensation {context design corner {wiring 1}} {
    set figures [dict get $context passives [dict get $corner name]]
    set result [dict create \
        cc [::leisize::passives::mim $figures [dict get $design cc w] [dict get $design cc count]] \
        rz [::leisize::passives::resistance $figures [dict get $design rz l]]]
    if {$wiring} {
        dict set result wiring [::leisize::kit::get [dict get $context kit] wiring]
    }
    return $result
}

# the integrator's passives at a corner: the bench's MIM and poly resistors move with it
proc ::leisize::size::parts {context corner cf} {
    set figures [dict get $context passives [dict get $corner name]]
    set nominal [dict get $context passives [dict get [lindex [dict get $context corners] 0] name]]
    set integrator [dict get $context integrator]
    set rscale [expr {[dict get $figures rin] / [dict get $nominal rin]}]
    set cscale [expr {[dict get $figures area] / [dict get $nominal area]}]
    return [dict create \
        rin   [expr {[dict get $integrator rin] * $rscale}] \
        cf    [expr {$cf * $cscale}] \
        cpar  [expr {[dict get $figures cin] / 2.0}] \
        rload [expr {[dict get $integrator rload] * $rscale}] \
        cload [expr {[dict get $integrator cload] * $cscale}]]
}

# Every figure of one corner. What names the figures to compute: any of gain ugf pm noise
# poles. With wiring 0 the cell is taken as a schematic, without the wiring estimate.
proc ::leisize::size::corner {context design corner {what {gain ugf pm noise}} {wiring 1}} {
    variable loads
    set topology [::leisize::netlist::variant $design]
    set integrator [dict get $context integrator]
    set point [operating $context $design $corner [dict get $design vcm]]
    set ops [dict get $point ops]
    set comp [compensation $context $design $corner $wiring]
    set result [dict create idd_ma [expr {[dict get $point idd] * 1e3}] \
        gm1 [dict get $ops pair gm] gm6 [dict get $ops second gm]]

    if {"gain" in $what} {
        set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
            {*}[dict values $loads]]]
        dict set result gain_db [expr {20.0 * log10([::leisize::model::gain $loaded 10.0])}]
    }
    if {"noise" in $what} {
        if {![info exists loaded]} {
            set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
                {*}[dict values $loads]]]
        }
        set sources [::leisize::model::sources $topology $ops {inn ref}]
        dict set result noise_nv [expr {[::leisize::model::noise $loaded $sources 1e6] * 1e9}]
    }
    if {"poles" in $what} {
        if {![info exists loaded]} {
            set loaded [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
                {*}[dict values $loads]]]
        }
        # A response with no 135 deg of lag writes no poles, and leisize check then fails on
        # them, rather than the sizing stopping without a design.
        if {![catch {::leisize::model::poles $loaded} poles]} {
            lassign $poles p1 p2
            dict set result p1_mhz [expr {$p1 / 1e6}]
            dict set result p2_mhz [expr {$p2 / 1e6}]
        }
    }
    if {"ugf" in $what} {
        set bare [::leisize::circuit::build [::leisize::model::openloop $topology $ops $comp \
            0 [dict get $loads cload]]]
        if {[catch {::leisize::model::ugf $bare} ugf]} {
            set ugf 0.0
        }
        dict set result ugf_mhz [expr {$ugf / 1e6}]
        dict set result gain100 [::leisize::model::gain $bare 100e6]
    }
    if {"pm" in $what} {
        set cin [dict get $ops pair cgg]
        foreach cf [dict get $integrator cf] cutoff [dict get $integrator cutoff] {
            set parts [parts $context $corner $cf]
            set key [cfname $cf]
            set response [::leisize::model::response $topology $ops $comp $parts $cutoff]
            dict set result lag_deg $key [dict get $response lag]
            dict set result error_db $key [dict get $response error]

            # a loop that never falls through 0 dB has no margin to offer
            if {[catch {::leisize::model::margin $topology $ops $comp $parts} margin]} {
                dict set result pm_deg $key 0.0
                continue
            }
            dict set result pm_deg $key [dict get $margin pm]
            dict set result crossover_mhz $key [expr {[dict get $margin frequency] / 1e6}]
            dict set result beta $key [::leisize::model::beta $parts $cin [dict get $margin frequency]]
        }

        # the integrator's output noise at 1 MHz with the largest cf
        set parts [parts $context $corner [tcl::mathfunc::max {*}[dict get $integrator cf]]]
        set noise [::leisize::model::integratornoise $topology $ops $comp $parts \
            [::leisize::model::sources $topology $ops {}] [dict get $corner temp] 1e6]
        dict for {part value} $noise {
            dict set result output_nv $part [expr {$value * 1e9}]
        }
    }
    return $result
}

proc ::leisize::size::cfname {cf} {
    return [format %.3gp [expr {$cf * 1e12}]]
}

proc ::leisize::size::offset {context design} {
    return [offset[dict get $design first] $context $design]
}

# Offset sigma (mV) of the pair and the load mirror from the Pelgrom fits, at tt
proc ::leisize::size::offsetplain {context design} {
    set corner [lindex [dict get $context corners] 0]
    set ops [dict get [operating $context $design $corner [dict get $design vcm]] ops]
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

# ==== sizes from inversion levels ===========================================

# A design from one point of the grid, sized at the first (typical) corner: W from the
# current density at the gm/ID of pair and load, the second stage at the load's current
# density so that x2 sits where x1 does, and mirror devices in bias-sized fingers. Each side
# of the pair and of the load gets an even finger count, so that its rows in the layout are
# whole units of two fingers.
proc ::leisize::size::design {context choice vcm} {
    return [design[dict get $context first] $context $choice $vcm]
}

# the nmos and pmos tables, the supply and the bias current of a corner, by default the
# first (typical) one
proc ::leisize::size::basics {context {corner ""}} {
    if {$corner eq ""} {
        set corner [lindex [dict get $context corners] 0]
    }
    set tables [dict get $context tables [dict get $corner name]]
    return [list [dict get $tables nmos] [dict get $tables pmos] [dict get $corner vdd] \
        [dict get $context integrator ibias]]
}

proc ::leisize::size::designplain {context choice vcm} {
    variable grids
    set kit [dict get $context kit]
    set grid [dict get $grids plain]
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

# A folded first stage from one point of the grid: the pair, the cascodes and the load
# mirror from their gm/ID at the typical corner, tail, sinks and output sink in fingers of
# the bias devices, and the second stage at the load's current density
proc ::leisize::size::designfolded {context choice vcm} {
    variable grids
    set kit [dict get $context kit]
    set grid [dict get $grids folded]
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
proc ::leisize::size::width {table gmid l id vds vsb} {
    set vds [clamp $table vds $vds]
    set vsb [clamp $table vsb $vsb]
    set vgs [::leisize::table::vgs $table $gmid $l $vds $vsb]
    set density [::leisize::table::at $table id $l $vgs $vds $vsb]
    return [expr {$id / $density * [lindex [dict get $table header width] 0]}]
}

# Every combination of a first stage's knobs; the screening holds the second stage at its
# screen values
proc ::leisize::size::choices {first {stage full}} {
    variable grids
    set knobs [dict get $grids $first knobs]
    if {$stage eq "screen"} {
        set knobs [dict merge $knobs [dict get $grids $first screen]]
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

# ==== compensation ==========================================================

# Cc, Rz and gm6 together: for each Rz on the grid, the largest Cc that keeps the gain into
# 1 pF at least gain100 at 100 MHz at the slow corners, and then the Rz with the best
# phase margin at the phase-margin corner with the largest cf, among those that keep the
# nulling zero above its floor. Returns the design and that phase margin.
proc ::leisize::size::compensate {context design} {
    variable grids
    variable loads
    set grid [dict get $grids [dict get $context first]]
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
    set cfmax [cfname [tcl::mathfunc::max {*}[dict get $integrator cf]]]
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
        if {$corner eq [dict get $targets pmcorner] && [dict exists $values pm_deg $cfmax]} {
            lappend checks [check pmtarget "$corner cf $cfmax" [dict get $values pm_deg $cfmax] min \
                [dict get $targets pm]]
        }
    }
    return $checks
}

# The ranking key: for each check name in order, the worst margin held at 0 once met, and
# last the least margin of the window and the rows. The compensation holds the gain at
# 100 MHz on its target, so the targets would tie every design on a margin near 0.
proc ::leisize::size::key {checks} {
    set key {}
    foreach name {window gain ugf pm noise idd offset lag gain100 pmtarget} {
        set mine [lmap check $checks {
            if {[dict get $check row] ne $name} continue
            set check
        }]
        if {[llength $mine] == 0} {
            lappend key 0.0
        } else {
            lappend key [expr {min(0.0, [dict get [worst $mine] margin])}]
        }
    }
    set rows [lmap check $checks {
        if {[dict get $check row] in {gain100 pmtarget}} continue
        set check
    }]
    lappend key [dict get [worst $rows] margin]
    return $key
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
# screen takes the corners of the limits file alone and leaves out the unity-gain frequency
# and the phase margin but that of the compensation's own corner.
proc ::leisize::size::evaluate {context design stage} {
    set rows [dict get $context rows]
    set gainlimit [dict get [lsearch -inline -index 1 $rows gain] min]
    set cornerlist [dict get $context corners]
    if {$stage eq "screen"} {
        set cornerlist [lmap corner $cornerlist {
            if {![dict get $corner locked]} continue
            set corner
        }]
    }
    set windows {}
    foreach corner $cornerlist {
        dict set windows [dict get $corner name] [window $context $design $corner $gainlimit]
    }
    lassign [common $windows] low high
    dict set design vcm [expr {($low + $high) / 2.0}]

    lassign [compensate $context $design] design pmtarget
    set design [round [dict get $context kit] $design]
    set what [expr {$stage eq "screen" ? {gain noise} : {gain ugf pm noise}}]

    set corners [dict create]
    foreach corner $cornerlist {
        dict set corners [dict get $corner name] [corner $context $design $corner $what]
    }
    set evaluation [dict create design $design windows $windows corners $corners \
        window [dict create low $low high $high width [expr {$high - $low}]] \
        offset_mv [offset $context $design]]
    set checks [checks $context $evaluation]

    # the screening judges the phase margin by the compensation's figure alone
    if {$stage eq "screen"} {
        set targets [dict get $context integrator targets]
        set cfmax [cfname [tcl::mathfunc::max {*}[dict get $context integrator cf]]]
        set limit [dict get [lsearch -inline -index 1 [dict get $context rows] pm] min]
        set where "[dict get $targets pmcorner] cf $cfmax"
        lappend checks [check pm $where $pmtarget min $limit] \
            [check pmtarget $where $pmtarget min [dict get $targets pm]]
    }
    dict set evaluation checks $checks
    dict set evaluation key [key $checks]
    return $evaluation
}

# ==== search ================================================================

# Screening of the first stages with one second stage, then the full search of the second
# stage and the compensation around the best first stages. Progress goes to report.
proc ::leisize::size::search {context {report ""}} {
    variable keep
    variable skipped
    set skipped {}
    set vcm [expr {[dict get [lindex [dict get $context corners] 0] vdd] / 2.0}]

    variable grids
    set first [dict get $context first]
    set screen [dict keys [dict get $grids $first screen]]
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
    foreach entry [lrange $screened 0 [expr {$keep - 1}]] {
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

# Steps of one knob at a time around the best design, taking the best neighbour each round
# until none ranks higher
proc ::leisize::size::refine {context best report} {
    variable grids
    variable rounds
    set steps [dict get $grids [dict get $context first] steps]
    set bounds [dict get $grids [dict get $context first] bounds]
    set seen [list [dict get $best design choice]]
    for {set round 1} {$round <= $rounds} {incr round} {
        set centre [dict get $best design choice]
        set vcm [dict get $best design vcm]
        set improved 0
        dict for {knob step} $steps {
            lassign [dict get $bounds $knob] low high
            foreach sign {-1 1} {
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
                set evaluation [attempt $context $choice $vcm full]
                if {$evaluation ne "" && [better [dict get $evaluation key] [dict get $best key]]} {
                    set best $evaluation
                    set improved 1
                }
                if {$report ne ""} {
                    {*}$report "refine round $round, [llength $seen] designs"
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

# ==== gain ceiling ==========================================================

# The highest DC gain into rload that a plain first stage can give at a corner: the pair at
# each inversion level of the grid and each table length up to 4 um, the load mirror and the
# second stage at 0.5 um, and the second stage given the supply budget less the tail
proc ::leisize::size::ceiling {context corner} {
    variable grids
    set grid [dict get $grids plain]
    set name [dict get $corner name]
    set n [dict get $context tables $name nmos]
    set p [dict get $context tables $name pmos]
    set vdd [dict get $corner vdd]
    variable loads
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
proc ::leisize::size::ratios {table gmid l vds} {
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

# plain when its ceiling holds the gain row at every corner, else folded
proc ::leisize::size::first {context} {
    set limit [dict get [lsearch -inline -index 1 [dict get $context rows] gain] min]
    set ceilings {}
    foreach corner [dict get $context corners] {
        dict set ceilings [dict get $corner name] [ceiling $context $corner]
    }
    return [list [choose $ceilings $limit] $ceilings]
}

# plain when the least ceiling of the corners {name dB} holds the gain limit
proc ::leisize::size::choose {ceilings limit} {
    if {[dict size $ceilings] == 0} {
        error "no ceilings to choose by"
    }
    return [expr {[tcl::mathfunc::min {*}[dict values $ceilings]] >= $limit ? "plain" : "folded"}]
}

# ==== sizing file ===========================================================

proc ::leisize::size::number {value} {
    return [format %.4g $value]
}

proc ::leisize::size::figures {values} {
    set words {}
    foreach key {gain_db ugf_mhz gain100 p1_mhz p2_mhz pm_deg crossover_mhz beta lag_deg error_db
            noise_nv output_nv idd_ma} {
        if {![dict exists $values $key]} {
            continue
        }
        set value [dict get $values $key]
        if {$key in {pm_deg crossover_mhz beta lag_deg error_db output_nv}} {
            set value [list {*}[concat {*}[lmap {cf v} $value {list $cf [number $v]}]]]
        } else {
            set value [number $value]
        }
        lappend words $key $value
    }
    return $words
}

# the text of the sizing file, with the evaluation's predictions and misses
proc ::leisize::size::text {context evaluation command} {
    set design [dict get $evaluation design]
    set kit [dict get $context kit]
    set topology [dict get $context topology]
    set name ${topology}_$kit
    set title [dict get {miller "two-stage Miller op-amp sizes"} $topology]

    set rule "# [string repeat - 75]"
    lappend lines $rule "# $name.tcl  $title, [string toupper $kit]" $rule
    lappend lines "# Generated by $command; do not edit." ""
    lappend lines "set design \{"
    foreach key {name kit topology first vcm ibias} {
        set value [expr {$key eq "name" ? $name : [dict get $design $key]}]
        if {$key eq "vcm"} {
            set value [format %.3f $value]
        } elseif {$key eq "ibias"} {
            set value [format %.3g $value]
        }
        lappend lines [format "    %-9s %s" $key $value]
    }
    lappend lines "    devices \{"
    dict for {role size} [dict get $design devices] {
        lappend lines [format "        %-6s \{w %-6s l %-5s nf %s\}" $role [number [dict get $size w]] \
            [number [dict get $size l]] [dict get $size nf]]
    }
    lappend lines "    \}"
    lappend lines [format "    cc  \{w %s l %s count %d\}" [format %.3f [dict get $design cc w]] \
        [format %.3f [dict get $design cc l]] [dict get $design cc count]]
    lappend lines [format "    rz  \{w %s l %s\}" [dict get $design rz w] [format %.3f [dict get $design rz l]]]
    lappend lines ""

    # predictions
    lappend lines "    choice \{[dict get $design choice]\}"
    if {[dict exists $evaluation ceiling]} {
        lappend lines "    ceiling_db \{[lmap {c v} [dict get $evaluation ceiling] {format "%s %.4g" $c $v}]\}"
    }
    lappend lines "    window \{"
    dict for {corner edges} [dict get $evaluation windows] {
        lappend lines [format "        %-10s \{%.3f %.3f\}" $corner {*}$edges]
    }
    lappend lines "    \}"
    lappend lines "    predicted \{"
    dict for {corner values} [dict get $evaluation corners] {
        lappend lines [format "        %-10s \{%s\}" $corner [figures $values]]
    }
    lappend lines "    \}"
    if {[dict exists $evaluation schematic]} {
        lappend lines "    schematic \{"
        dict for {corner values} [dict get $evaluation schematic] {
            lappend lines [format "        %-10s \{%s\}" $corner [figures $values]]
        }
        lappend lines "    \}"
    }
    if {[dict exists $evaluation operating]} {
        lappend lines "    operating \{"
        dict for {role values} [dict get $evaluation operating] {
            lappend lines [format "        %-7s \{%s\}" $role [concat {*}[lmap {key value} $values {
                list $key [number $value]
            }]]]
        }
        lappend lines "    \}"
    }
    lappend lines [format "    offset_mv %.4g" [dict get $evaluation offset_mv]]
    variable skipped
    lappend lines "    skipped   [llength $skipped]"
    lappend lines "    misses \{"
    foreach miss [misses [dict get $evaluation checks]] {
        lappend lines "        \{[missline $miss]\}"
    }
    lappend lines "    \}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc ::leisize::size::missline {check} {
    dict with check {}
    return [format "%s {%s} value %.4g %s %.4g margin %.1f%%" $row $corner $value $bound $limit \
        [expr {$margin * 100.0}]]
}

# ==== report ================================================================

proc ::leisize::size::report {context evaluation} {
    set design [dict get $evaluation design]
    lappend lines "design [dict get $context topology]_[dict get $context kit],\
        first stage [dict get $design first], vcm [format %.3f [dict get $design vcm]] V"
    if {[dict exists $evaluation ceiling]} {
        lappend lines "gain ceiling of the plain first stage (dB):\
            [lmap {c v} [dict get $evaluation ceiling] {format "%s %.1f" $c $v}]"
    }
    dict for {role size} [dict get $design devices] {
        lappend lines [format "  %-7s w %-7s l %-5s nf %s" $role [number [dict get $size w]] \
            [number [dict get $size l]] [dict get $size nf]]
    }
    lappend lines [format "  cc      %d squares of %.3f um" [dict get $design cc count] [dict get $design cc w]]
    lappend lines [format "  rz      w %s l %.3f um" [dict get $design rz w] [dict get $design rz l]]
    set window [dict get $evaluation window]
    lappend lines [format "window %.3f V to %.3f V, %.0f mV wide" [dict get $window low] \
        [dict get $window high] [expr {[dict get $window width] * 1e3}]]
    set cfs [lmap cf [dict get $context integrator cf] {cfname $cf}]
    lassign [list [lindex $cfs 0] [lindex $cfs end]] small large
    lappend lines [format "%-17s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" corner \
        gain_dB ugf_MHz "pm $small" "pm $large" "beta $small" "xo $small" "lag $small" "lag $large" \
        "err $small" noise_nV out_nV idd_mA window_V]
    dict for {corner values} [dict get $evaluation corners] {
        set row [format %-17s $corner]
        foreach key [list gain_db ugf_mhz "pm_deg $small" "pm_deg $large" "beta $small" \
                "crossover_mhz $small" "lag_deg $small" "lag_deg $large" "error_db $small" noise_nv \
                "output_nv total" idd_ma] {
            if {[dict exists $values {*}$key]} {
                append row [format " %8.4g" [dict get $values {*}$key]]
            } else {
                append row [format " %8s" -]
            }
        }
        append row [format " %.3f-%.3f" {*}[dict get $evaluation windows $corner]]
        lappend lines $row
    }
    set cutoffs [lmap f [dict get $context integrator cutoff] {format %.3g [expr {$f / 1e6}]}]
    lappend lines "beta and xo (MHz) are taken at the loop crossover, lag (deg) and err (dB)\
        against an ideal integrator at [join $cutoffs { and }] MHz, and out_nV is the\
        integrator's output noise at 1 MHz with cf $large"
    set first [dict get [lindex [dict get $context corners] 0] name]
    if {[dict exists $evaluation corners $first output_nv]} {
        set noise [dict get $evaluation corners $first output_nv]
        lappend lines [format "output noise at %s: resistors %.1f nV/rtHz, op-amp %.1f nV/rtHz" \
            $first [dict get $noise resistors] [dict get $noise opamp]]
    }
    lappend lines [format "offset sigma %.3f mV at tt" [dict get $evaluation offset_mv]]
    variable skipped
    if {[llength $skipped] > 0} {
        lappend lines "[llength $skipped] points of the search fell outside the tables and\
            were left out; the first: [lindex $skipped 0 1]"
    }
    set misses [misses [dict get $evaluation checks]]
    if {[llength $misses] == 0} {
        lappend lines "misses: none"
    } else {
        lappend lines "misses:"
        foreach miss $misses {
            lappend lines "  [missline $miss]"
        }
    }
    return [join $lines \n]
}

# ==== schematic predictions =================================================

# The chosen design's figures at every corner without the wiring estimate, with its poles,
# and the operating point of one device of each role at the first (typical) corner, which
# leisize check holds against ngspice on the written netlist
proc ::leisize::size::schematic {context evaluation} {
    set design [dict get $evaluation design]
    foreach corner [dict get $context corners] {
        dict set evaluation schematic [dict get $corner name] \
            [corner $context $design $corner {gain ugf pm noise poles} 0]
    }
    set typical [lindex [dict get $context corners] 0]
    set ops [dict get [operating $context $design $typical [dict get $design vcm]] ops]
    dict for {role values} $ops {
        dict set evaluation operating $role [dict create id [dict get $values id] \
            gm [dict get $values gm] gds [dict get $values gds]]
    }
    return $evaluation
}

# ==== command ===============================================================

proc ::leisize::size::run {kit topology out integratorpath {report ""}} {
    set context [context $kit $topology $integratorpath]
    lassign [first $context] choice ceilings
    dict set context first $choice
    set evaluation [search $context $report]
    dict set evaluation ceiling $ceilings
    set evaluation [schematic $context $evaluation]
    set command "leisize size $kit $topology from $integratorpath"
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle [text $context $evaluation $command]
    close $handle
    file rename -force $out.part $out
    return [list $context $evaluation]
}
