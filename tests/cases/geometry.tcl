#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# geometry.tcl  generator of the synthetic geometry files in tests/cases
# ---------------------------------------------------------------------------

# The files are written only when this is the script run; tests/geometry.test sources it
# for its functions.
namespace eval ::geometrycase {
    variable here [file dirname [file normalize [info script]]]
    variable source tests/cases/geometry.tcl
    variable grid {wf {2 4} nf {1 2 3 8 9} l {0.5 1} vgs {0.4 0.6}}
}

# ==== small =================================================================

# Every figure is a sum of terms in 1/wf, 1/nf, 1/l and vgs, with a term in 1/wf times vgs,
# and the finger count's term has its own slope and offset for odd counts. The lookup's
# interpolation is linear in each of those, so it reads the functions exactly anywhere
# inside the grid.
proc ::geometrycase::figures {wf nf l vgs} {
    set u [expr {1.0 / $wf}]
    set v [expr {1.0 / $nf}]
    set q [expr {1.0 / $l}]
    set edge [expr {$nf % 2 ? 0.02 + 0.3 * $v : 0.1 * $v}]
    set id [expr {1 + 0.2 * $u - 0.05 * $q + 0.1 * $vgs + 0.3 * $u * $vgs + $edge}]
    set result [list id $id gm [expr {$id - 0.01}] gds [expr {1 + 0.5 * $u + 0.02 * $q}] \
        gmb [expr {1 - 0.1 * $v + 0.05 * $vgs}]]
    set index 0
    foreach name {cgg cgd cdd cdg cbg cbd cgs cds css} {
        incr index
        lappend result $name [expr {1e-17 * ($index * $edge * 10 - $index + 2 * $u + $q * $vgs)}]
    }
    return $result
}

proc ::geometrycase::small {} {
    variable here
    variable source
    variable grid
    set rows {}
    foreach {corner temp} {tt 27 ss -40} {
        foreach wf [dict get $grid wf] {
            foreach nf [dict get $grid nf] {
                foreach l [dict get $grid l] {
                    foreach vgs [dict get $grid vgs] {
                        lappend rows [list nfet_01v8 $corner $temp $wf $nf $l $vgs \
                            {*}[dict values [figures $wf $nf $l $vgs]]]
                    }
                }
            }
        }
    }
    set header [dict create kit sky130 width "10 um" fingers 2 vds 0.6 vsb 0 \
        {grid wf} [dict get $grid wf] {grid nf} [dict get $grid nf] \
        {grid l} [dict get $grid l] {grid vgs} [dict get $grid vgs]]
    ::leisize::geometry::write [file join $here geometry_small.tsv] $header $rows $source
}

# ==== broken copies of the small file =======================================

proc ::geometrycase::rewrite {from name command} {
    variable here
    set handle [open [file join $here $from] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [{*}$command $lines]
    set handle [open [file join $here $name] w]
    puts $handle [join $lines \n]
    close $handle
}

# a gds that is not a number on the fourth row
proc ::geometrycase::garble {lines} {
    set index [expr {[lsearch -glob $lines "device\t*"] + 4}]
    set fields [split [lindex $lines $index] \t]
    lset fields 9 "[lindex $fields 9]x"
    lset lines $index [join $fields \t]
    return $lines
}

# the cdd column left out of every row
proc ::geometrycase::dropcdd {lines} {
    lmap line $lines {
        if {[string match "#*" $line]} {
            set line
        } else {
            join [lreplace [split $line \t] 13 13] \t
        }
    }
}

# the last row of the tt corner
proc ::geometrycase::droprow {lines} {
    set index [lsearch -glob $lines "nfet_01v8\tss\t*"]
    lreplace $lines $index-1 $index-1
}

# ==== files =================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lappend auto_path [file join [file dirname [file dirname $::geometrycase::here]] leisize]
    package require leisize::geometry
    ::geometrycase::small
    ::geometrycase::rewrite geometry_small.tsv geometry_garbled.tsv ::geometrycase::garble
    ::geometrycase::rewrite geometry_small.tsv geometry_missing_column.tsv ::geometrycase::dropcdd
    ::geometrycase::rewrite geometry_small.tsv geometry_missing_row.tsv ::geometrycase::droprow
}
