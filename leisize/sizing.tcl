# ---------------------------------------------------------------------------
# sizing.tcl  sizing-file reader shared by netlist and layout
# ---------------------------------------------------------------------------

package provide leisize::sizing 1.0

namespace eval ::leisize::sizing {
    variable roles {
        miller        {pair load tail bias second sink}
        miller_folded {pair tail sink ncas load pcas second sink2 bias pbias pdiode ncbias
                       ncstack ncdrop pcbias pcdrop pcstack}
    }
    variable devicekeys {w l nf}
    variable topkeys {name kit topology vcm ibias devices cc rz}
}

# ==== reading ===============================================================

# The dict that a Tcl file sets in one variable. The file is evaluated in a safe
# interpreter, so it can hold comments and nothing else runs.
proc ::leisize::sizing::readdict {path name what} {
    if {![file readable $path]} {
        error "$what $path: cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set sandbox [interp create -safe]
    set failed [catch {$sandbox eval $text} message]
    if {!$failed && [catch {$sandbox eval [list set $name]} value]} {
        set failed 1
        set message "it sets no variable '$name'"
    }
    interp delete $sandbox
    if {$failed} {
        error "$what $path: garbled: $message"
    }
    if {[catch {dict size $value}]} {
        error "$what $path: '$name' is not a dict"
    }
    return $value
}

proc ::leisize::sizing::load {path} {
    variable roles
    variable devicekeys
    variable topkeys

    set design [readdict $path design "sizing file"]

    # required keys
    foreach key $topkeys {
        if {![dict exists $design $key]} {
            error "sizing file $path: missing key '$key'"
        }
    }
    ::leisize::kit::get [dict get $design kit]
    set topology [dict get $design topology]
    if {[dict exists $design first]} {
        set first [dict get $design first]
        if {$first ni {plain folded}} {
            error "sizing file $path: first stage '$first' is neither plain nor folded"
        }
        if {$first eq "folded"} {
            set topology ${topology}_folded
        }
    }
    if {![dict exists $roles $topology]} {
        error "sizing file $path: unknown topology '[dict get $design topology]'"
    }
    foreach role [dict get $roles $topology] {
        foreach key $devicekeys {
            if {![dict exists $design devices $role $key]} {
                error "sizing file $path: missing key 'devices $role $key'"
            }
        }
    }
    foreach key {w l count} {
        if {![dict exists $design cc $key]} {
            error "sizing file $path: missing key 'cc $key'"
        }
    }
    foreach key {w l} {
        if {![dict exists $design rz $key]} {
            error "sizing file $path: missing key 'rz $key'"
        }
    }

    # values
    foreach key {vcm ibias} {
        if {![string is double -strict [dict get $design $key]]} {
            error "sizing file $path: '$key' is not a number"
        }
    }
    dict for {role device} [dict get $design devices] {
        foreach key {w l nf} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizing file $path: 'devices $role $key' is not a positive number"
            }
        }
        if {![string is integer -strict [dict get $device nf]]} {
            error "sizing file $path: 'devices $role nf' is not a whole number"
        }
    }
    foreach part {cc rz} {
        dict for {key value} [dict get $design $part] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sizing file $path: '$part $key' is not a positive number"
            }
        }
    }

    if {![string is integer -strict [dict get $design cc count]]} {
        error "sizing file $path: 'cc count' is not a whole number"
    }

    return [snap $design]
}

# ==== grid ==================================================================

# Device lengths and finger widths go to twice the layout grid, because the kit's generators
# centre each device and would move an odd multiple of the grid off it.
proc ::leisize::sizing::snap {design} {
    set grid [::leisize::kit::get [dict get $design kit] grid]
    set step [expr {2 * $grid}]
    dict for {role device} [dict get $design devices] {
        set nf [dict get $device nf]
        set finger [expr {round(double([dict get $device w]) / $nf / $step) * $step}]
        if {$finger <= 0} {
            error "devices $role: a finger of [dict get $device w] um over $nf is below the grid"
        }
        dict set design devices $role w [expr {round($finger * $nf / $grid) * $grid}]
        dict set design devices $role l [expr {round(double([dict get $device l]) / $step) * $step}]
    }
    foreach part {cc rz} {
        foreach key {w l} {
            dict set design $part $key [expr {round(double([dict get $design $part $key]) / $grid) * $grid}]
        }
    }
    return $design
}
