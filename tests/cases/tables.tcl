#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# tables.tcl  generator of the synthetic gm/ID tables in tests/cases
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] leisize]
package require leisize::table

set source tests/cases/tables.tcl

proc header {grid} {
    dict create kit sky130 device nfet_01v8 model sky130_fd_pr__nfet_01v8 corner tt temp 27 \
        width "10 um" fingers 2 models "none" \
        {grid l} [dict get $grid l] {grid vgs} [dict get $grid vgs] \
        {grid vds} [dict get $grid vds] {grid vsb} [dict get $grid vsb]
}

# ==== small =================================================================

# Every column is a plain function of the bias, so a lookup can be checked by hand:
# id = 1e-4 (vgs - 0.3)^2 / l (1 + 0.1 vds) (1 - 0.2 vsb), and gm, gds, gmb follow.
set grid {l {0.5 1} vgs {0.4 0.5 0.6} vds {0.3 0.9} vsb {0 0.3}}
set rows {}
foreach l [dict get $grid l] {
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] {
                set square [expr {1e-4 / $l * (1 + 0.1 * $vds) * (1 - 0.2 * $vsb)}]
                set id [expr {$square * ($vgs - 0.3) ** 2}]
                set gm [expr {2 * $square * ($vgs - 0.3)}]
                set gds [expr {$id * 0.1 / (1 + 0.1 * $vds)}]
                set gmb [expr {0.2 * $gm}]
                set cgg [expr {1e-14 * $l * (1 + $vgs)}]
                lappend rows [list $l $vgs $vds $vsb $id $gm $gds $gmb $cgg [expr {$cgg / 10}] \
                    [expr {$cgg / 5}] [expr {$cgg / 4}] 1e-7 3e-8 1e-8 8e-9]
            }
        }
    }
}
::leisize::table::write [file join $here small_table.tsv] [header $grid] $rows $source

# ==== gm/ID not monotonic ===================================================

# gm/ID rises, dips at 0.2 V, peaks at 0.25 V and then falls, as a pfet_01v8 curve does
# with its weak-inversion bump. The second file holds the same rows in reverse order.
set ratios {8 14 20 26 24 27 22 16 11 8 6 5 4}
set grid {l {1 2} vgs {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6} vds {0.9 1.5} vsb {0 0.3}}
set rows {}
foreach l [dict get $grid l] {
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach vgs [dict get $grid vgs] ratio $ratios {
                set id [expr {1e-6 * (1 + $vgs)}]
                lappend rows [list $l $vgs $vds $vsb $id [expr {$ratio * $id}] 1e-7 1e-6 \
                    1e-14 1e-15 2e-15 3e-15 1e-7 3e-8 1e-8 8e-9]
            }
        }
    }
}
::leisize::table::write [file join $here nonmonotonic_table.tsv] [header $grid] $rows $source
::leisize::table::write [file join $here nonmonotonic_reversed_table.tsv] [header $grid] \
    [lreverse $rows] $source

# ==== broken copies of the small table =====================================

proc rewrite {from name command} {
    global here
    set handle [open [file join $here $from] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [{*}$command $lines]
    set handle [open [file join $here $name] w]
    puts $handle [join $lines \n]
    close $handle
}

# a gm that is not a number on the third row
proc garble {lines} {
    set index [expr {[lsearch -glob $lines "l\t*"] + 3}]
    set fields [split [lindex $lines $index] \t]
    lset fields 5 "[lindex $fields 5]x"
    lset lines $index [join $fields \t]
    return $lines
}

# the gm column left out of every row
proc dropgm {lines} {
    lmap line $lines {
        if {[string match "#*" $line]} {
            set line
        } else {
            join [lreplace [split $line \t] 5 5] \t
        }
    }
}

proc droplast {lines} {
    lrange $lines 0 end-1
}

rewrite small_table.tsv garbled_table.tsv garble
rewrite small_table.tsv missing_column_table.tsv dropgm
rewrite small_table.tsv missing_row_table.tsv droplast

# ==== shifted ================================================================

# Every column is a function of L and of x = vgs - vt, where vt = 0.3 + 0.02/l +
# 0.25 (sqrt(0.8 + vsb) - sqrt(0.8)) moves with L and VSB as a threshold does. ID reaches
# 100 nA per square at vt - 0.005 vds, so the table's own threshold is linear in 1/L, VDS
# and sqrt(0.8 + VSB). The currents go as 1/L, gds as
# 1/L^2, the capacitances as a + b L and the noise as sqrt(L), so a lookup that lines the
# curves up on the threshold reads every column exactly, between grid points too.
set grid {l {0.5 1} vds {0.3 0.9} vsb {0 0.3}}
set vgs {}
for {set i 0} {$i <= 12} {incr i} {
    lappend vgs [format %.6g [expr {0.05 * $i}]]
}
dict set grid vgs $vgs
set rows {}
foreach l [dict get $grid l] {
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach v $vgs {
                set x [expr {$v - (0.3 + 0.02 / $l + 0.25 * (sqrt(0.8 + $vsb) - sqrt(0.8)))}]
                set id [expr {1e-6 / $l * exp($x / 0.05) * exp(0.1 * $vds)}]
                set gm [expr {$id / 0.05}]
                set gds [expr {1e-8 / ($l * $l) * exp($x / 0.05)}]
                set cgg [expr {1e-15 * (2 + 10 * $l) * (1 + $x)}]
                set cdd [expr {1e-15 * (1 + 2 * $l)}]
                set vn [expr {1e-8 * sqrt($l) * exp(-$x / 0.1)}]
                lappend rows [list $l $v $vds $vsb $id $gm $gds [expr {0.2 * $gm}] $cgg \
                    [expr {$cgg / 10}] $cdd [expr {$cgg / 4}] [expr {4 * $vn}] [expr {2 * $vn}] \
                    $vn $vn]
            }
        }
    }
}
::leisize::table::write [file join $here shifted_table.tsv] [header $grid] $rows $source

# ==== broken copies of the shifted table ===================================

# the lengths of the header in falling order
proc falling {lines} {
    lmap line $lines {
        expr {[string match "# grid l *" $line] ? "# grid l    1 0.5" : $line}
    }
}

proc widthless {lines} {
    lmap line $lines {
        expr {[string match "# width *" $line] ? "# width     wide" : $line}
    }
}

# the second VGS step moved from 0.05 V to 0.06 V, in the header and in every row
proc uneven {lines} {
    lmap line $lines {
        if {[string match "# grid vgs *" $line]} {
            string map {" 0.05 " " 0.06 "} $line
        } elseif {[string match "#*" $line]} {
            set line
        } else {
            set fields [split $line \t]
            if {[lindex $fields 1] eq "0.05"} {
                lset fields 1 0.06
            }
            join $fields \t
        }
    }
}

rewrite shifted_table.tsv falling_table.tsv falling
rewrite shifted_table.tsv widthless_table.tsv widthless
rewrite shifted_table.tsv uneven_table.tsv uneven
