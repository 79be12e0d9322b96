# ---------------------------------------------------------------------------
# miller.tcl  Magic layout of the two-stage Miller op-amp
# ---------------------------------------------------------------------------

set root [pwd]
lappend auto_path [file join $root leisize]
package require leisize::kit
package require leisize::sizing
package require leisize::netlist

namespace eval miller {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable grid          0.005
    variable scale         1.0

    # metal2 tracks and metal3 spines, um
    variable trackwidth    {vdd 0.8 vss 0.8 tail 0.6 out 0.6}
    variable trackdefault  0.46
    variable trackgap      0.3
    variable spinewidth    {vdd 1.2 vss 1.2 tail 0.8 out 0.8}
    variable spinedefault  0.6
    variable spinegap      0.6

    # guard rings, um
    variable ringwidth     0.5
    variable ringmargin    0.5
    variable wellmargin    0.3
    variable blockgap      2.0

    # spines from the core outward
    variable leftspines    {tail x1 inn ibias vss vdd}
    variable rightspines   {tail x2 inp vss vdd out}

    # gate contact centre to diffusion edge, um
    variable gatecontact   {nfet 0.275 pfet 0.32}

    variable tracks        {}
}

# ==== geometry ==============================================================

proc miller::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc miller::um {value} {
    return "[format %.3f [snap $value]]um"
}

proc miller::setbox {x0 y0 x1 y1} {
    box values [um [min $x0 $x1]] [um [min $y0 $y1]] [um [max $x0 $x1]] [um [max $y0 $y1]]
}

proc miller::rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# contact area of at least the minimum, with both metals grown around it
proc miller::via {type x y {width 0} {height 0}} {
    set rules {
        mcon {locali metal1 0.17 0.0  0.06}
        via1 {metal1 metal2 0.26 0.05 0.05}
        via2 {metal2 metal3 0.28 0.05 0.05}
        via3 {metal3 metal4 0.32 0.05 0.05}
    }
    lassign [dict get $rules $type] lower upper minimum lowergrow uppergrow
    set hw [/ [max $width $minimum] 2.0]
    set hh [/ [max $height $minimum] 2.0]
    rect $lower [- $x $hw $lowergrow] [- $y $hh $lowergrow] [+ $x $hw $lowergrow] [+ $y $hh $lowergrow]
    rect $upper [- $x $hw $uppergrow] [- $y $hh $uppergrow] [+ $x $hw $uppergrow] [+ $y $hh $uppergrow]
    rect $type [- $x $hw] [- $y $hh] [+ $x $hw] [+ $y $hh]
}

# metal1 up to metal4 through three vias stepped by dx and dy
proc miller::chain {x y dx dy} {
    via via1 $x $y
    via via2 [+ $x $dx] [+ $y $dy]
    via via3 [+ $x [* 2 $dx]] [+ $y [* 2 $dy]]
    rect metal2 [- [min $x [+ $x $dx]] 0.18] [- [min $y [+ $y $dy]] 0.18] \
        [+ [max $x [+ $x $dx]] 0.18] [+ [max $y [+ $y $dy]] 0.18]
    rect metal3 [- [min [+ $x $dx] [+ $x [* 2 $dx]]] 0.21] [- [min [+ $y $dy] [+ $y [* 2 $dy]]] 0.21] \
        [+ [max [+ $x $dx] [+ $x [* 2 $dx]]] 0.21] [+ [max [+ $y $dy] [+ $y [* 2 $dy]]] 0.21]
}

# bounding box of one layer in a cell, um relative to its origin
proc miller::measure {cell layers} {
    variable scale
    load $cell
    if {$layers eq "cell"} {
        select top cell
        set values [box values]
    } else {
        box values -10000um -10000um 10000um 10000um
        select area $layers
        set values [select bbox]
    }
    select clear
    load miller
    if {[llength $values] != 4} {
        error "cell $cell holds no $layers"
    }
    return [lmap value $values {expr {$value * $scale}}]
}

proc miller::place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc miller::widthof {table default net} {
    if {[dict exists $table $net]} {
        return [dict get $table $net]
    }
    return $default
}

# ==== devices ===============================================================

proc miller::mosfet {model width length fingers orient} {
    set device [::leisize::kit::get sky130 [dict get {nfet nmos pfet pmos} $model]]
    set top [expr {$orient eq "up"}]

    # Short gates keep one contact row, because the stubs need every gate on one side.
    set cell [magic::gencell_makecell sky130::$device \
        w $width l $length nf $fingers m 1 guard 0 \
        topc $top botc [- 1 $top] min_effl 0.26 min_allc 0 \
        viasrc 100 viadrn 100 viagate 100]
    return $cell
}

# one row of fingers: gates holds a net for each gate, strips one for each diffusion strip
proc miller::rowshape {model width length gates strips orient} {
    variable gatecontact
    set fingers [llength $gates]
    if {[llength $strips] != $fingers + 1} {
        error "row of $fingers fingers needs [+ $fingers 1] strip nets"
    }
    set cell [mosfet $model $width $length $fingers $orient]
    lassign [measure $cell [dict get {nfet ndiff pfet pdiff} $model]] dx0 dy0 dx1 dy1
    lassign [measure $cell cell] cx0 cy0 cx1 cy1
    set pitch [/ [- $dx1 $dx0 0.29] $fingers]
    set reach [dict get $gatecontact $model]

    set stripx {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripx [+ $dx0 0.145 [* $j $pitch]]
    }
    set gatex {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gatex [/ [+ [lindex $stripx $i] [lindex $stripx [+ $i 1]]] 2.0]
    }
    if {$orient eq "up"} {
        set low   [- $dy0 0.3]
        set high  [+ $cy1 0.25]
        set sdy   $dy0
        set pad   [+ $dy1 $reach]
    } else {
        set low   [- $cy0 0.25]
        set high  [+ $dy1 0.3]
        set sdy   $dy1
        set pad   [- $dy0 $reach]
    }
    return [dict create cell $cell model $model orient $orient gates $gates strips $strips \
        stripx $stripx gatex $gatex low $low high $high sdy $sdy pady $pad \
        x0 [min $cx0 $dx0] x1 [max $cx1 $dx1]]
}

# ==== arrangements ==========================================================

# units of two fingers around a shared drain, with end dummies tied to their neighbour strip
proc miller::matchedrow {sequence left right gate drain source} {
    set strips {}
    set gates {}
    if {$left ne ""} {
        lappend strips [dict get $drain $left]
        lappend gates [dict get $gate $left]
    }
    lappend strips $source
    foreach unit $sequence {
        lappend gates [dict get $gate $unit] [dict get $gate $unit]
        lappend strips [dict get $drain $unit] $source
    }
    if {$right ne ""} {
        lappend gates [dict get $gate $right]
        lappend strips [dict get $drain $right]
    }

    # dummies
    set first [lindex $strips 0]
    set last [lindex $strips end]
    return [list [list $first {*}$gates $last] [list $first {*}$strips $last]]
}

# A and B units, ABBA order along a row
proc miller::abba {count} {
    set sequence {}
    for {set i 0} {$i < $count} {incr i} {
        lappend sequence [expr {$i % 4 == 0 || $i % 4 == 3 ? "A" : "B"}]
    }
    return $sequence
}

proc miller::complement {sequence} {
    return [lmap unit $sequence {expr {$unit eq "A" ? "B" : "A"}}]
}

# rows of a matched pair: one interdigitated row, or two rows in common centroid
proc miller::matched {model width length fingers rows gate drain source} {
    set half [expr {$fingers % 2}]
    set units [expr {$fingers / 2}]
    set shapes {}
    if {$rows == 1} {
        set sequence [abba [* 2 $units]]
        lassign [matchedrow $sequence [expr {$half ? "A" : ""}] [expr {$half ? "B" : ""}] \
            $gate $drain $source] gates strips
        lappend shapes [rowshape $model $width $length $gates $strips up]
    } else {
        # an odd finger of each device sits at opposite corners
        set sequence [abba $units]
        lassign [matchedrow $sequence [expr {$half ? "A" : ""}] "" \
            $gate $drain $source] gates strips
        lappend shapes [rowshape $model $width $length $gates $strips up]
        lassign [matchedrow [complement $sequence] "" [expr {$half ? "B" : ""}] \
            $gate $drain $source] gates strips
        lappend shapes [rowshape $model $width $length $gates $strips down]
    }
    return $shapes
}

# a plain device folded into rows no wider than span
proc miller::folded {model width length fingers span gate drain source first} {
    set pitch [+ [max $length 0.26] 0.29]
    set rows [max 1 [int [ceil [/ [* [+ $fingers 2] $pitch] $span]]]]
    set rows [min $rows $fingers]
    set shapes {}
    for {set r 0} {$r < $rows} {incr r} {
        set count [expr {round(($r + 1) * $fingers / double($rows)) - round($r * $fingers / double($rows))}]
        set gates [lrepeat $count $gate]
        set strips {}
        for {set j 0} {$j <= $count} {incr j} {
            lappend strips [expr {$j % 2 ? $drain : $source}]
        }

        # dummies beside source strips only, so that no drain carries their load
        set gates [list $source {*}$gates]
        set strips [list $source {*}$strips]
        if {[lindex $strips end] eq $source} {
            lappend gates $source
            lappend strips $source
        }
        set orient [expr {($first + $r) % 2 ? "down" : "up"}]
        lappend shapes [rowshape $model $width $length $gates $strips $orient]
    }
    return $shapes
}

# ==== blocks ================================================================

# Rows alternate in orientation and each keeps its own tracks, because the stubs of two
# facing rows sit on the same columns and would cross in a shared group.
proc miller::stack {shapes order {swap {}}} {
    variable trackwidth
    variable trackdefault
    variable trackgap
    variable ringwidth
    variable ringmargin

    set cursor 0.0
    set bars {}
    set placed {}
    set grouptracks {}
    set r 0
    foreach shape $shapes {
        set up [expr {[dict get $shape orient] eq "up"}]
        set sides [list [dict get $shape strips] [dict get $shape gates]]
        if {!$up} {
            set sides [lreverse $sides]
        }

        # track order from the row outward; odd rows mirror the nets in swap
        set groups {}
        foreach nets $sides {
            set ordered {}
            foreach net [concat $order [lsort -unique $nets]] {
                if {$net in $nets && $net ni $ordered} {
                    lappend ordered $net
                }
            }
            if {$r % 2} {
                foreach {a b} $swap {
                    set i [lsearch $ordered $a]
                    set j [lsearch $ordered $b]
                    if {$i >= 0 && $j >= 0} {
                        lset ordered $i $b
                        lset ordered $j $a
                    }
                }
            }
            lappend groups $ordered
        }
        lassign $groups lowernets uppernets

        # lower tracks, row, upper tracks
        set lower {}
        foreach net [lreverse $lowernets] {
            set height [widthof $trackwidth $trackdefault $net]
            dict set lower $net [list [snap $cursor] [snap [+ $cursor $height]]]
            set cursor [+ $cursor $height $trackgap]
        }
        set origin [snap [- $cursor [dict get $shape low]]]
        dict set shape y $origin
        lappend placed $shape
        set cursor [+ $origin [dict get $shape high] $trackgap]
        set upper {}
        foreach net $uppernets {
            set height [widthof $trackwidth $trackdefault $net]
            dict set upper $net [list [snap $cursor] [snap [+ $cursor $height]]]
            set cursor [+ $cursor $height $trackgap]
        }
        lappend grouptracks [list $lower $upper]

        # tap bar closing this row's ring
        if {$r < [llength $shapes] - 1} {
            set bar [snap [+ [- $cursor $trackgap] $ringmargin]]
            lappend bars $bar
            set cursor [+ $bar $ringwidth $ringmargin]
        }
        incr r
    }
    return [list $placed $grouptracks $bars]
}

# metal1 stubs from a row to its tracks, each with a via1 onto its track
proc miller::stubs {xs nets group start up y0 extentsname} {
    upvar 1 $extentsname extents
    foreach x $xs net $nets {
        lassign [dict get $group $net] t0 t1
        set t0 [+ $y0 $t0]
        set t1 [+ $y0 $t1]
        rect metal1 [- $x 0.115] $start [+ $x 0.115] [expr {$up ? $t0 : $t1}]
        via via1 $x [/ [+ $t0 $t1] 2.0] 0.26 [- $t1 $t0 0.1]
        dict lappend extents $net [list $t0 $t1 $x]
    }
}

# rows, stubs, vias and tracks of one block, offset by y0; returns the ring interior
proc miller::drawblock {shapes grouptracks y0} {
    variable tracks
    set count [llength $shapes]
    set xmin 1e9
    set xmax -1e9
    set extents {}

    for {set r 0} {$r < $count} {incr r} {
        set shape [lindex $shapes $r]
        set y [+ $y0 [dict get $shape y]]
        place [dict get $shape cell] 0 $y
        set xmin [min $xmin [dict get $shape x0]]
        set xmax [max $xmax [dict get $shape x1]]
        set up [expr {[dict get $shape orient] eq "up"}]
        lassign [lindex $grouptracks $r] lower upper
        set sdgroup [expr {$up ? $lower : $upper}]
        set gategroup [expr {$up ? $upper : $lower}]

        # diffusion and gate stubs
        set edge [+ $y [dict get $shape sdy]]
        set start [expr {$up ? [+ $edge 0.1] : [- $edge 0.1]}]
        stubs [dict get $shape stripx] [dict get $shape strips] $sdgroup $start $up $y0 extents
        set pad [+ $y [dict get $shape pady]]
        stubs [dict get $shape gatex] [dict get $shape gates] $gategroup $pad $up $y0 extents
    }

    # tracks, one for each net and group
    dict for {net spans} $extents {
        foreach span $spans {
            lassign $span t0 t1 x
            set key [list $net $t0 $t1]
            if {[dict exists $tracks $key]} {
                lassign [dict get $tracks $key] a b
                dict set tracks $key [list [min $a [- $x 0.3]] [max $b [+ $x 0.3]]]
            } else {
                dict set tracks $key [list [- $x 0.3] [+ $x 0.3]]
            }
        }
    }
    set ymin 1e9
    set ymax -1e9
    foreach trackset [concat {*}$grouptracks] {
        dict for {net span} $trackset {
            set ymin [min $ymin [+ $y0 [lindex $span 0]]]
            set ymax [max $ymax [+ $y0 [lindex $span 1]]]
        }
    }
    return [list $xmin $ymin $xmax $ymax]
}

# tap ring around an interior, with bars across it between rows
proc miller::ring {model x0 y0 x1 y1 bars} {
    variable ringwidth
    variable wellmargin
    set w $ringwidth
    set tap [dict get {nfet psd pfet nsd} $model]
    set cut [dict get {nfet psc pfet nsc} $model]

    if {$model eq "pfet"} {
        rect nwell [- $x0 $w $wellmargin] [- $y0 $w $wellmargin] [+ $x1 $w $wellmargin] [+ $y1 $w $wellmargin]
    }
    foreach side [list \
            [list [- $x0 $w] [- $y0 $w] [+ $x1 $w] $y0] \
            [list [- $x0 $w] $y1 [+ $x1 $w] [+ $y1 $w]] \
            [list [- $x0 $w] [- $y0 $w] $x0 [+ $y1 $w]] \
            [list $x1 [- $y0 $w] [+ $x1 $w] [+ $y1 $w]]] {
        rect $tap {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # contacts along the middle of each side
    set h [/ $w 2.0]
    set c 0.085
    rect $cut [- $x0 $h] [- $y0 $h $c] [+ $x1 $h] [+ [- $y0 $h] $c]
    rect $cut [- $x0 $h] [- [+ $y1 $h] $c] [+ $x1 $h] [+ $y1 $h $c]
    rect $cut [- $x0 $h $c] [- $y0 $h] [+ [- $x0 $h] $c] [+ $y1 $h]
    rect $cut [- [+ $x1 $h] $c] [- $y0 $h] [+ $x1 $h $c] [+ $y1 $h]
    rect mcon [- $x0 $h] [- $y0 $h $c] [+ $x1 $h] [+ [- $y0 $h] $c]
    rect mcon [- $x0 $h] [- [+ $y1 $h] $c] [+ $x1 $h] [+ $y1 $h $c]
    rect mcon [- $x0 $h $c] [- $y0 $h] [+ [- $x0 $h] $c] [+ $y1 $h]
    rect mcon [- [+ $x1 $h] $c] [- $y0 $h] [+ $x1 $h $c] [+ $y1 $h]

    foreach bar $bars {
        set side [list [- $x0 $w] $bar [+ $x1 $w] [+ $bar $w]]
        rect $tap {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
        rect $cut [- $x0 $h] [- [+ $bar $h] $c] [+ $x1 $h] [+ $bar $h $c]
        rect mcon [- $x0 $h] [- [+ $bar $h] $c] [+ $x1 $h] [+ $bar $h $c]
    }
}

# ==== build =================================================================

proc miller::build {designpath gdspath} {
    variable scale
    variable tracks
    variable ringwidth
    variable ringmargin
    variable wellmargin
    variable blockgap
    variable trackwidth
    variable trackdefault
    variable spinewidth
    variable spinedefault
    variable spinegap
    variable leftspines
    variable rightspines

    set design [::leisize::sizing::load $designpath]
    if {[::leisize::netlist::variant $design] ne "miller" || [dict get $design kit] ne "sky130"} {
        error "$designpath is not a SKY130 Miller op-amp"
    }
    foreach role {pair load tail bias second sink} {
        set size [dict get $design devices $role]
        set nf($role) [dict get $size nf]
        set wf($role) [snap [/ [dict get $size w] $nf($role)]]
        set lg($role) [dict get $size l]
    }

    drc off
    cellname create miller
    load miller
    set scale [cif scale out]

    # input pair, two rows in common centroid
    set pair [matched nfet $wf(pair) $lg(pair) $nf(pair) 2 \
        {A inn B inp} {A x1 B x2} tail]
    set span [max 20.0 [- [dict get [lindex $pair 0] x1] [dict get [lindex $pair 0] x0]]]

    # load mirror, interdigitated
    set loadpitch [+ [max $lg(load) 0.26] 0.29]
    set loadrows [expr {($nf(load) + 1) * 2 * $loadpitch > $span ? 2 : 1}]
    set load [matched pfet $wf(load) $lg(load) $nf(load) $loadrows \
        {A x1 B x1} {A x1 B x2} vdd]

    # second stage
    set second [folded pfet $wf(second) $lg(second) $nf(second) $span x2 out vdd 0]

    # tail, bias and sink mirror
    set mirror [folded nfet $wf(tail) $lg(tail) $nf(tail) $span ibias tail vss 0]
    set mirror [concat $mirror [folded nfet $wf(bias) $lg(bias) $nf(bias) $span ibias ibias vss [llength $mirror]]]
    set mirror [concat $mirror [folded nfet $wf(sink) $lg(sink) $nf(sink) $span ibias out vss [llength $mirror]]]

    # blocks from the bottom up
    set blocks [list \
        [list mirror nfet $mirror {vss tail ibias out}] \
        [list pair   nfet $pair   {tail x1 x2 inn inp} {x1 x2 inn inp}] \
        [list load   pfet $load   {vdd x1 x2}] \
        [list second pfet $second {vdd out x2}]]

    # rows, tracks and rings
    set outer [+ $ringwidth $ringmargin]
    set cursor 0.0
    set rings {}
    foreach block $blocks {
        lassign $block name model shapes order swap
        lassign [stack $shapes $order $swap] placed grouptracks bars
        set base [+ $cursor $outer [expr {$model eq "pfet" ? $wellmargin : 0}]]
        lassign [drawblock $placed $grouptracks $base] x0 y0 x1 y1
        set x0 [- $x0 $ringmargin]
        set x1 [+ $x1 $ringmargin]
        set y0 [- $y0 $ringmargin]
        set y1 [+ $y1 $ringmargin]
        ring $model $x0 $y0 $x1 $y1 [lmap bar $bars {+ $base $bar}]
        lappend rings [list $name $model $x0 $y0 $x1 $y1]
        set cursor [+ $y1 $ringwidth $blockgap [expr {$model eq "pfet" ? $wellmargin : 0}]]
    }
    set coretop [- $cursor $blockgap]
    set corebottom 0.0

    # spines on both sides of the core
    set left 1e9
    set right -1e9
    foreach ring $rings {
        lassign $ring name model x0 y0 x1 y1
        set extra [+ $ringwidth [expr {$model eq "pfet" ? $wellmargin : 0}]]
        set left [min $left [- $x0 $extra]]
        set right [max $right [+ $x1 $extra]]
    }
    set spines {}
    set pins {}
    set x [- $left 1.0]
    foreach net $leftspines {
        set width [widthof $spinewidth $spinedefault $net]
        dict set spines $net left [list [snap [- $x $width]] [snap $x]]
        set x [- $x $width $spinegap]
    }
    set x [+ $right 1.0]
    foreach net $rightspines {
        set width [widthof $spinewidth $spinedefault $net]
        dict set spines $net right [list [snap $x] [snap [+ $x $width]]]
        set x [+ $x $width $spinegap]
    }
    set rightedge [- $x $spinegap]
    set reach {}

    # tracks run out to the spines of their net
    dict for {key span} $tracks {
        lassign $key net t0 t1
        lassign $span a b
        if {[dict exists $spines $net]} {
            dict for {side column} [dict get $spines $net] {
                lassign $column s0 s1
                set a [min $a $s0]
                set b [max $b $s1]
                via via2 [/ [+ $s0 $s1] 2.0] [/ [+ $t0 $t1] 2.0] [- $s1 $s0 0.1] [- $t1 $t0 0.1]
                dict lappend reach $net/$side $t0 $t1
            }
        }
        rect metal2 $a $t0 $b $t1
    }

    # rings to their supply spines
    foreach ring $rings {
        lassign $ring name model x0 y0 x1 y1
        set net [expr {$model eq "pfet" ? "vdd" : "vss"}]
        set h [/ $ringwidth 2.0]
        foreach y [list [- $y0 $h] [+ $y1 $h]] {
            foreach {side x} [list left [- $x0 $h] right [+ $x1 $h]] {
                lassign [dict get $spines $net $side] s0 s1
                via via1 $x $y 0.3 0.3
                rect metal2 $x [- $y $h] [expr {$side eq "left" ? $s0 : $s1}] [+ $y $h]
                via via2 [/ [+ $s0 $s1] 2.0] $y [- $s1 $s0 0.1] [- $ringwidth 0.1]
                dict lappend reach $net/$side [- $y $h] [+ $y $h]
            }
        }
    }

    # compensation: Cc columns beside the core, Rz below them
    set cc [dict get $design cc]
    set ccw [dict get $cc w]
    set ccl [dict get $cc l]
    set count [int [dict get $cc count]]
    set rz [dict get $design rz]
    set rzname sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get $rz w]]]
    set rzcell [magic::gencell_makecell sky130::$rzname l [dict get $rz l] guard 1 \
        viagl 100 viagr 0 viagt 0 viagb 0]
    lassign [measure $rzcell cell] rx0 ry0 rx1 ry1
    lassign [measure $rzcell psd] gx0 gy0 gx1 gy1
    lassign [measure $rzcell ppolyres] bx0 by0 bx1 by1
    lassign [measure $rzcell xpolycontact] px0 py0 px1 py1

    # as many caps to a column as fit beside the core above Rz
    set rzheight [+ [- $ry1 $ry0] 4.0]
    set pitch [+ $ccl 1.6]
    set rows [int [floor [/ [+ [- $coretop $corebottom $rzheight] 1.2] $pitch]]]
    set rows [max 1 [min $rows $count]]
    set columns [expr {int(ceil(double($count) / $rows))}]
    set capx [+ $rightedge 2.5]
    set sheet {}
    set stubs {}
    set capbottom 1e9
    for {set c 0} {$c < $columns} {incr c} {
        set n [min $rows [- $count [* $c $rows]]]
        set cell [magic::gencell_makecell sky130::[::leisize::kit::get sky130 mim] \
            w $ccw l $ccl nx 1 ny $n bconnect 1 tconnect 1]
        lassign [measure $cell metal3] mx0 my0 mx1 my1
        lassign [measure $cell metal4] fx0 fy0 fx1 fy1
        lassign [measure $cell mimcap] kx0 ky0 kx1 ky1
        set ox [- $capx $mx0]
        set oy [- $coretop $my1]
        place $cell $ox $oy
        lappend sheet [list [+ $ox $mx0] [+ $oy $my0] [+ $ox $mx1] [+ $oy $my1]]
        set capbottom [min $capbottom [+ $oy $fy0]]

        # top plate of the lowest cap down to the xc strap
        set stubx [+ $ox [/ [+ $kx0 $kx1] 2.0]]
        lappend stubs [list $stubx [+ $oy $ky0 0.6]]
        set capx [+ $capx [- $mx1 $mx0] 2.0]
    }

    # bottom plates joined in metal3, which the out spine reaches
    set sx0 [min {*}[lmap s $sheet {lindex $s 0}]]
    set sy0 [min {*}[lmap s $sheet {lindex $s 1}]]
    set sx1 [max {*}[lmap s $sheet {lindex $s 2}]]
    set sy1 [max {*}[lmap s $sheet {lindex $s 3}]]
    rect metal3 $sx0 $sy0 $sx1 $sy1
    lassign [dict get $spines out right] s0 s1
    rect metal3 $s0 $sy0 $sx0 $sy1
    dict lappend reach out/right $sy0 $sy1

    # top plates to the xc strap in metal4
    set strap1 [- $capbottom 0.8]
    set strap0 [- $strap1 1.0]
    foreach stub $stubs {
        lassign $stub x y
        rect metal4 [- $x 0.5] $strap0 [+ $x 0.5] $y
    }
    set firstx [lindex $stubs 0 0]
    set lastx [lindex $stubs end 0]
    rect metal4 [- $firstx 0.5] $strap0 [+ $lastx 0.5] $strap1

    # Rz under the strap; its nets cross the channel in metal4, which no track uses
    set rzx $firstx
    set rzy [- $strap0 1.5 $ry1]
    place $rzcell $rzx $rzy
    set topy [+ $rzy [/ [+ $by1 $py1] 2.0]]
    set bottomy [+ $rzy [/ [+ $py0 $by0] 2.0]]
    chain $rzx [- $topy 0.45] 0 0.45
    rect metal4 [- $rzx 0.5] [+ $topy 0.3] [+ $rzx 0.5] $strap1

    # ring to vss
    set ringx [+ $rzx $gx0 0.085]
    set padx [- $ringx 1.6]
    rect metal1 $padx [- $rzy 0.3] $ringx [+ $rzy 0.3]
    chain [+ $padx 1.1] $rzy -0.45 0
    lassign [dict get $spines vss right] s0 s1
    rect metal4 [/ [+ $s0 $s1] 2.0] [- $rzy 0.3] [+ $padx 0.3] [+ $rzy 0.3]
    via via3 [/ [+ $s0 $s1] 2.0] $rzy
    dict lappend reach vss/right [- $rzy 0.3] [+ $rzy 0.3]

    # lower end to x2
    set x2y [- [+ $rzy $ry0] 1.0]
    chain $rzx $bottomy 0 -0.45
    rect metal4 [- $rzx 0.3] [- $x2y 0.3] [+ $rzx 0.3] [- $bottomy 0.9]
    lassign [dict get $spines x2 right] s0 s1
    rect metal4 [/ [+ $s0 $s1] 2.0] [- $x2y 0.3] [+ $rzx 0.3] [+ $x2y 0.3]
    via via3 [/ [+ $s0 $s1] 2.0] $x2y
    dict lappend reach x2/right [- $x2y 0.3] [+ $x2y 0.3]

    # spines span every connection of their net
    set pinlength 1.0
    dict for {net sides} $spines {
        dict for {side column} $sides {
            lassign $column s0 s1
            if {![dict exists $reach $net/$side]} {
                continue
            }
            set values [dict get $reach $net/$side]
            set lo [min {*}$values]
            set hi [max {*}$values]
            rect metal3 $s0 $lo $s1 $hi
            if {$side eq "left" || $net in {out inp}} {
                if {$net ne "vdd"} {
                    dict set pins $net [list metal3 $s0 $lo $s1 [+ $lo $pinlength]]
                } else {
                    dict set pins $net [list metal3 $s0 [- $hi $pinlength] $s1 $hi]
                }
            }
        }
    }

    # ports in the order of the schematic
    foreach net {vdd vss inp inn out ibias} {
        if {![dict exists $pins $net]} {
            error "no metal for pin $net"
        }
        lassign [dict get $pins $net] layer x0 y0 x1 y1
        setbox $x0 $y0 $x1 $y1
        label $net FreeSans 0.5um 0 0 0 c $layer
        port make
    }

    select top cell
    lassign [sky130::getbox] ax0 ay0 ax1 ay1
    puts [format "miller: %.2f x %.2f um, %.0f um2" [- $ax1 $ax0] [- $ay1 $ay0] \
        [* [- $ax1 $ax0] [- $ay1 $ay0]]]
    select clear

    file mkdir [file dirname $gdspath]
    gds write $gdspath
}

# ==== entry =================================================================

set designpath designs/miller_sky130.tcl
set gdspath build/gds/miller_sky130.gds
if {[info exists env(LEISIZE_DESIGN)] && $env(LEISIZE_DESIGN) ne ""} {
    set designpath $env(LEISIZE_DESIGN)
}
if {[info exists env(LEISIZE_GDS)] && $env(LEISIZE_GDS) ne ""} {
    set gdspath $env(LEISIZE_GDS)
}
if {[catch {miller::build $designpath $gdspath} message]} {
    puts stderr "miller.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
