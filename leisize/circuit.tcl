# ---------------------------------------------------------------------------
# circuit.tcl  small-signal nodal analysis with complex admittances
# ---------------------------------------------------------------------------

package provide leisize::circuit 1.0

# An element list holds
#   g A B VALUE            conductance
#   c A B VALUE            capacitance
#   gm D S CP CN VALUE     current VALUE*(v(CP)-v(CN)) from D through the element to S
#   cm D S CP CN VALUE     current j*omega*VALUE*(v(CP)-v(CN)) from D to S
#   v P N VALUE            voltage source, v(P)-v(N) = VALUE
#   i P N VALUE            current source, VALUE from P through the source to N
# Nodes named in grounds are the AC reference.
namespace eval ::leisize::circuit {
    variable grounds {0 gnd vss vdd ref}
}

# ==== assembly ==============================================================

proc ::leisize::circuit::build {elements} {
    variable grounds
    set index [dict create]
    set count 0
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c - v - i {set nodes [lrange $element 1 2]}
            gm - cm       {set nodes [lrange $element 1 4]}
            default       {error "unknown element '$element'"}
        }
        if {![string is double -strict [lindex $element end]]} {
            error "element '$element' has no numeric value"
        }
        foreach node $nodes {
            if {$node ni $grounds && ![dict exists $index $node]} {
                dict set index $node $count
                incr count
            }
        }
    }
    set sources 0
    foreach element $elements {
        if {[lindex $element 0] eq "v"} {
            incr sources
        }
    }
    set size [expr {$count + $sources}]
    set zero [lrepeat $size 0.0]
    set g [lrepeat $size $zero]
    set c [lrepeat $size $zero]
    set b [lrepeat $size 0.0]
    set row $count
    set branches {}
    foreach element $elements {
        set kind [lindex $element 0]
        set value [lindex $element end]
        set ids {}
        foreach node [lrange $element 1 end-1] {
            lappend ids [expr {[dict exists $index $node] ? [dict get $index $node] : -1}]
        }
        switch -- $kind {
            g - c {
                lassign $ids p n
                set m [expr {$kind eq "g" ? "g" : "c"}]
                foreach {r k sign} [list $p $p 1 $n $n 1 $p $n -1 $n $p -1] {
                    if {$r >= 0 && $k >= 0} {
                        lset $m $r $k [expr {[lindex [set $m] $r $k] + $sign * $value}]
                    }
                }
            }
            gm - cm {
                lassign $ids d s cp cn
                set m [expr {$kind eq "gm" ? "g" : "c"}]
                foreach {r k sign} [list $d $cp 1 $d $cn -1 $s $cp -1 $s $cn 1] {
                    if {$r >= 0 && $k >= 0} {
                        lset $m $r $k [expr {[lindex [set $m] $r $k] + $sign * $value}]
                    }
                }
            }
            v {
                lassign $ids p n
                if {$p >= 0} {
                    lset g $p $row [expr {[lindex $g $p $row] + 1.0}]
                    lset g $row $p [expr {[lindex $g $row $p] + 1.0}]
                }
                if {$n >= 0} {
                    lset g $n $row [expr {[lindex $g $n $row] - 1.0}]
                    lset g $row $n [expr {[lindex $g $row $n] - 1.0}]
                }
                lset b $row $value
                lappend branches $row
                incr row
            }
            i {
                lassign $ids p n
                if {$p >= 0} {
                    lset b $p [expr {[lindex $b $p] - $value}]
                }
                if {$n >= 0} {
                    lset b $n [expr {[lindex $b $n] + $value}]
                }
            }
        }
    }
    return [dict create index $index size $size g $g c $c b $b branches $branches]
}

# ==== solution ==============================================================

# Node voltages at a frequency in Hz as a dict of {re im}, with i(N) the current of the N-th
# voltage source, for the sources of the system or for the right-hand side given
proc ::leisize::circuit::solve {system frequency {rhs ""}} {
    if {$rhs eq ""} {
        set rhs [dict get $system b]
    }
    return [lindex [solvemany $system $frequency [list $rhs]] 0]
}

# The solutions for several right-hand sides at once, one elimination for all of them
proc ::leisize::circuit::solvemany {system frequency sides} {
    set size [dict get $system size]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set re [dict get $system g]
    set im {}
    foreach row [dict get $system c] {
        lappend im [lmap value $row {expr {$omega * $value}}]
    }
    set count [llength $sides]
    set xr {}
    set xi {}
    foreach rhs $sides {
        if {[llength $rhs] != $size} {
            error "a right-hand side of [llength $rhs] values for a system of $size"
        }
        lappend xr $rhs
        lappend xi [lrepeat $size 0.0]
    }

    # elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set best -1.0
        set pivot $k
        for {set r $k} {$r < $size} {incr r} {
            set a [lindex $re $r $k]
            set b [lindex $im $r $k]
            set magnitude [expr {$a * $a + $b * $b}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $r
            }
        }
        if {$best <= 0.0} {
            error "singular circuit: a node has no path to the reference"
        }
        if {$pivot != $k} {
            foreach name {re im} {
                set rowk [lindex [set $name] $k]
                lset $name $k [lindex [set $name] $pivot]
                lset $name $pivot $rowk
            }
            for {set n 0} {$n < $count} {incr n} {
                foreach name {xr xi} {
                    set value [lindex [set $name] $n $k]
                    lset $name $n $k [lindex [set $name] $n $pivot]
                    lset $name $n $pivot $value
                }
            }
        }
        set pr [lindex $re $k $k]
        set pi [lindex $im $k $k]
        set norm [expr {$pr * $pr + $pi * $pi}]
        set rowr [lindex $re $k]
        set rowi [lindex $im $k]

        # the pivot row's nonzero columns, as the rows below need no other
        set columns {}
        for {set j $k} {$j < $size} {incr j} {
            if {[lindex $rowr $j] != 0.0 || [lindex $rowi $j] != 0.0} {
                lappend columns $j
            }
        }
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set ar [lindex $re $r $k]
            set ai [lindex $im $r $k]
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            # factor = a / pivot
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set targetr [lindex $re $r]
            set targeti [lindex $im $r]
            foreach j $columns {
                set br [lindex $rowr $j]
                set bi [lindex $rowi $j]
                lset targetr $j [expr {[lindex $targetr $j] - ($fr * $br - $fi * $bi)}]
                lset targeti $j [expr {[lindex $targeti $j] - ($fr * $bi + $fi * $br)}]
            }
            lset re $r $targetr
            lset im $r $targeti
            for {set n 0} {$n < $count} {incr n} {
                set yr [lindex $xr $n $k]
                set yi [lindex $xi $n $k]
                lset xr $n $r [expr {[lindex $xr $n $r] - ($fr * $yr - $fi * $yi)}]
                lset xi $n $r [expr {[lindex $xi $n $r] - ($fr * $yi + $fi * $yr)}]
            }
        }
    }

    # back substitution
    set results {}
    for {set n 0} {$n < $count} {incr n} {
        set vr [lindex $xr $n]
        set vi [lindex $xi $n]
        for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
            set sr [lindex $vr $k]
            set si [lindex $vi $k]
            for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
                set ar [lindex $re $k $j]
                set ai [lindex $im $k $j]
                set ur [lindex $vr $j]
                set ui [lindex $vi $j]
                set sr [expr {$sr - ($ar * $ur - $ai * $ui)}]
                set si [expr {$si - ($ar * $ui + $ai * $ur)}]
            }
            set pr [lindex $re $k $k]
            set pi [lindex $im $k $k]
            set norm [expr {$pr * $pr + $pi * $pi}]
            lset vr $k [expr {($sr * $pr + $si * $pi) / $norm}]
            lset vi $k [expr {($si * $pr - $sr * $pi) / $norm}]
        }

        set result [dict create]
        dict for {node k} [dict get $system index] {
            dict set result $node [list [lindex $vr $k] [lindex $vi $k]]
        }
        # the current of the n-th voltage source, from P through it to N
        set m 0
        foreach k [dict get $system branches] {
            dict set result i($m) [list [lindex $vr $k] [lindex $vi $k]]
            incr m
        }
        lappend results $result
    }
    return $results
}

# the voltage of a node in a solution, 0 for a ground
proc ::leisize::circuit::node {solution name} {
    if {[dict exists $solution $name]} {
        return [dict get $solution $name]
    }
    return {0.0 0.0}
}

# A right-hand side with a unit current from node p to node n and no other source
proc ::leisize::circuit::injection {system p n} {
    set rhs [lrepeat [dict get $system size] 0.0]
    set index [dict get $system index]
    if {[dict exists $index $p]} {
        lset rhs [dict get $index $p] -1.0
    }
    if {[dict exists $index $n]} {
        lset rhs [dict get $index $n] 1.0
    }
    return $rhs
}

# ==== complex arithmetic ====================================================

proc ::leisize::circuit::magnitude {z} {
    lassign $z a b
    return [expr {hypot($a, $b)}]
}

# phase in degrees
proc ::leisize::circuit::phase {z} {
    lassign $z a b
    return [expr {atan2($b, $a) * 180.0 / acos(-1)}]
}

proc ::leisize::circuit::divide {z w} {
    lassign $z a b
    lassign $w c d
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

proc ::leisize::circuit::multiply {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc ::leisize::circuit::add {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a + $c}] [expr {$b + $d}]]
}

proc ::leisize::circuit::subtract {z w} {
    lassign $z a b
    lassign $w c d
    return [list [expr {$a - $c}] [expr {$b - $d}]]
}
