# ---------------------------------------------------------------------------
# passives.tcl  MIM and poly resistor figures at each corner
# ---------------------------------------------------------------------------

package provide leisize::passives 1.0
package require leisize::kit
package require leisize::spice

namespace eval ::leisize::passives {
    # square MIM sides and resistor lengths, in um
    variable sides   {10 30}
    variable lengths {2 10}
}

# ==== deck ==================================================================

proc ::leisize::passives::deck {kit corner} {
    variable sides
    variable lengths
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : ""}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : ""}]
    set width [::leisize::kit::get $kit passives rz]
    set cards {}
    set resistances {}
    set capacitances {}
    foreach side $sides {
        lappend cards "vc$side c$side 0 dc 0 ac 1" \
            [::leisize::kit::capacitor $kit xc$side c$side 0 $side $side]
        lappend capacitances "let cap$side = imag(-i(vc$side))" "echo cap $side \$&cap$side"
    }
    foreach length $lengths {
        lappend cards "vr$length r$length 0 dc 1" \
            [::leisize::kit::resistor $kit xr$length r$length 0 0 $width $length]
        lappend resistances "let res$length = i(vr$length)" "echo res $length \$&res$length"
    }
    set rin [::leisize::kit::get $kit passives rin]
    lappend cards "vin rin 0 dc 1 ac 1" \
        [::leisize::kit::resistor $kit xrin rin 0 0 [dict get $rin w] [dict get $rin l]]
    lappend resistances "let rin = i(vin)" "echo rin 0 \$&rin"
    lappend capacitances "let cin = imag(-i(vin))" "echo cin 0 \$&cin"
    set values [dict create \
        MODELS       [::leisize::kit::passives $kit [dict get $corner process] $res $cap] \
        TEMP         [dict get $corner temp] \
        CARDS        [join $cards \n] \
        RESISTANCES  [join $resistances \n] \
        CAPACITANCES [join $capacitances \n]]
    return [::leisize::spice::fill [::leisize::spice::template passives.spice] $values]
}

# ==== figures ===============================================================

# From a finished run: MIM area and perimeter density (F/um2, F/um), the resistor's
# R = r0 + r1 l (ohm, ohm/um) at the Rz width, and the input resistor's R and C to bulk
proc ::leisize::passives::figures {folder} {
    variable sides
    variable lengths
    set omega [expr {2.0 * acos(-1) * 1e6}]
    set found [dict create]
    foreach record [::leisize::spice::records $folder {cap res rin cin}] {
        if {[llength $record] != 3} {
            error "passives run $folder: cannot read '$record'"
        }
        lassign $record key size value
        ::leisize::spice::number $value "passives run $folder, $key $size"
        dict set found $key $size $value
    }
    foreach {key sizes} [list cap $sides res $lengths rin 0 cin 0] {
        foreach size $sizes {
            if {![dict exists $found $key $size]} {
                error "passives run $folder: no '$key $size' record"
            }
        }
    }

    lassign $sides s1 s2
    set c1 [expr {[dict get $found cap $s1] / $omega}]
    set c2 [expr {[dict get $found cap $s2] / $omega}]
    # c = area s^2 + perimeter 4 s
    set perimeter [expr {($c1 * $s2 * $s2 - $c2 * $s1 * $s1) / (4.0 * $s1 * $s2 * ($s2 - $s1))}]
    set area [expr {($c1 - 4.0 * $perimeter * $s1) / ($s1 * $s1)}]

    lassign $lengths l1 l2
    set r1 [expr {-1.0 / [dict get $found res $l1]}]
    set r2 [expr {-1.0 / [dict get $found res $l2]}]
    set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
    set offset [expr {$r1 - $slope * $l1}]

    set rin [expr {-1.0 / [dict get $found rin 0]}]
    set cin [expr {[dict get $found cin 0] / $omega}]
    foreach {name value} [list area $area perimeter $perimeter r0 $offset r1 $slope rin $rin] {
        if {$value <= 0} {
            error "passives run $folder: $name [format %.4g $value] is not positive"
        }
    }
    return [dict create area $area perimeter $perimeter r0 $offset r1 $slope rin $rin cin $cin]
}

# ==== sizes =================================================================

# capacitance of count squares of side s
proc ::leisize::passives::mim {figures side count} {
    dict with figures {}
    return [expr {$count * ($area * $side * $side + 4.0 * $perimeter * $side)}]
}

# the side of count squares that give a capacitance
proc ::leisize::passives::side {figures capacitance count} {
    dict with figures {}
    set each [expr {double($capacitance) / $count}]
    return [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $each))
        / (2.0 * $area)}]
}

proc ::leisize::passives::resistance {figures length} {
    return [expr {[dict get $figures r0] + [dict get $figures r1] * $length}]
}

proc ::leisize::passives::length {figures resistance} {
    return [expr {($resistance - [dict get $figures r0]) / [dict get $figures r1]}]
}
