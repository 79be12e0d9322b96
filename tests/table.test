# ---------------------------------------------------------------------------
# table.test  gm/ID table loading, lookup and inversion
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== loading ===============================================================

test table-1.1 {a table loads with its header and grid} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    list [dict get $table header kit] [dict get $table header corner] [dict get $table grid vgs]
} -result {sky130 tt {0.4 0.5 0.6}}

test table-1.2 {a garbled value stops the reader with its line and column} -body {
    ::leisize::table::load [file join $cases garbled_table.tsv]
} -returnCodes error -match glob -result {*line 17: '0.0001236x' in column gm is not a number}

test table-1.3 {a missing column stops the reader} -body {
    ::leisize::table::load [file join $cases missing_column_table.tsv]
} -returnCodes error -match glob -result {*missing column 'gm'}

test table-1.4 {a missing row stops the reader} -body {
    ::leisize::table::load [file join $cases missing_row_table.tsv]
} -returnCodes error -match glob -result {*23 points of the grid's 24}

test table-1.5 {a missing table stops the reader} -body {
    ::leisize::table::load [file join $cases no_such_table.tsv]
} -returnCodes error -match glob -result {*cannot be read}

test table-1.6 {a table without the bulk and source charges loads, and a lookup of one fails} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    list [dict get $table columns] [catch {::leisize::table::at $table cgs 0.5 0.5 0.3 0} message] \
        $message
} -match glob -result {{id gm gds gmb cgg cgd cdd cdg vn10k vn100k vn1meg vn10meg} 1 {table * has no column 'cgs'*}}

# ==== lookup ================================================================

test table-2.1 {a grid point is returned as written} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    ::leisize::table::at $table id 0.5 0.6 0.9 0.3
} -result 1.84428e-5

# Midway in log L between 0.5 and 1 is l = sqrt(0.5), where id follows 1/L exactly. The
# curves of L 0.5 are past 100 nA per square at their first VGS step, so none is shifted.
test table-2.2 {currents interpolate on a log scale in log L, and VGS on that scale} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    set id [::leisize::table::at $table id [expr {sqrt(0.5)}] 0.45 0.3 0]
    set hand [expr {1e-4 / sqrt(0.5) * 1.03 * sqrt(0.1 ** 2 * 0.2 ** 2)}]
    expr {abs($id / $hand - 1) < 1e-4}
} -result 1

test table-2.3 {VDS and VSB interpolate linearly on the column's scale} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    set gm [::leisize::table::at $table gm 1 0.5 0.6 0.15]
    set cgg [::leisize::table::at $table cgg 1 0.45 0.6 0.15]
    set hand [expr {2e-4 * sqrt(1.03 * 1.09) * sqrt(1.0 * 0.94) * 0.2}]
    list [expr {abs($gm / $hand - 1) < 1e-4}] [expr {abs($cgg / 1.45e-14 - 1) < 1e-4}]
} -result {1 1}

test table-2.4 {a length just past the grid fails} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    ::leisize::table::at $table id 1.001 0.5 0.3 0
} -returnCodes error -match glob -result {l 1.001 is outside the grid*}

test table-2.5 {a VGS just below the grid fails} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    ::leisize::table::at $table id 1 0.399 0.3 0
} -returnCodes error -match glob -result {vgs 0.399 is outside the grid*}

test table-2.6 {the grid's ends are inside} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    list [::leisize::table::at $table cgg 1 0.6 0.9 0.3] [::leisize::table::at $table cgg 0.5 0.4 0.3 0]
} -result {1.6e-14 7e-15}

test table-2.7 {an unknown column fails} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    ::leisize::table::at $table gmid 1 0.5 0.3 0
} -returnCodes error -result {unknown table column 'gmid'}

# ==== interpolation between lengths =========================================

# The small table's id, gm, gds and gmb go as 1/L and its capacitances as L, so both are
# read exactly at any length between its two.
test table-4.1 {columns in 1/L and in L are read exactly midway in log L} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    set l [expr {sqrt(0.5)}]
    set point [::leisize::table::point $table $l 0.5 0.9 0.3]
    set scale [expr {1.09 * 0.94}]
    set hand [dict create id [expr {1e-4 * 0.04 / $l * $scale}] \
        gm [expr {2e-4 * 0.2 / $l * $scale}] gds [expr {1e-4 * 0.04 / $l * 0.94 * 0.1}] \
        gmb [expr {0.2 * 2e-4 * 0.2 / $l * $scale}] \
        cgg [expr {1.5e-14 * $l}] cgd [expr {1.5e-15 * $l}] cdd [expr {3e-15 * $l}] \
        cdg [expr {3.75e-15 * $l}] vn1meg 1e-8]
    set errors {}
    dict for {column value} $hand {
        if {abs([dict get $point $column] / $value - 1) > 1e-4} {
            lappend errors $column
        }
    }
    set errors
} -result {}

# The shifted table's threshold moves with 1/L and sqrt(0.8 + VSB), its currents go as
# 1/L, gds as 1/L^2, its capacitances as a + b L and its noise as sqrt(L), and a lookup
# reads each of them at the formula of tests/cases/tables.tcl off every grid axis
# at once.
proc ::leisize::test::shifted {l vgs vds vsb} {
    set x [expr {$vgs - (0.3 + 0.02 / $l + 0.25 * (sqrt(0.8 + $vsb) - sqrt(0.8)))}]
    set id [expr {1e-6 / $l * exp($x / 0.05) * exp(0.1 * $vds)}]
    set cgg [expr {1e-15 * (2 + 10 * $l) * (1 + $x)}]
    set vn [expr {1e-8 * sqrt($l) * exp(-$x / 0.1)}]
    dict create id $id gm [expr {$id / 0.05}] gds [expr {1e-8 / ($l * $l) * exp($x / 0.05)}] \
        gmb [expr {0.2 * $id / 0.05}] cgg $cgg cgd [expr {$cgg / 10}] \
        cdd [expr {1e-15 * (1 + 2 * $l)}] cdg [expr {$cgg / 4}] vn10k [expr {4 * $vn}] \
        vn100k [expr {2 * $vn}] vn1meg $vn vn10meg $vn
}

proc ::leisize::test::shiftedmisses {table l vgs vds vsb} {
    set point [::leisize::table::point $table $l $vgs $vds $vsb]
    set errors {}
    dict for {column value} [shifted $l $vgs $vds $vsb] {
        if {abs([dict get $point $column] / $value - 1) > 1e-4} {
            lappend errors $column
        }
    }
    return $errors
}

test table-4.2 {every column of the shifted table is read exactly midway in log L} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    ::leisize::test::shiftedmisses $table [expr {sqrt(0.5)}] 0.37 0.6 0.15
} -result {}

test table-4.3 {and at a length off the middle} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    ::leisize::test::shiftedmisses $table 0.8 0.41 0.45 0.05
} -result {}

# The shifted table's cdd is 1 + 2 L fF, so 2.414 fF at l = sqrt(0.5), where the geometric
# mean of its 2 fF and 3 fF would read 2.449 fF.
test table-4.4 {capacitances interpolate linearly in L} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    set l [expr {sqrt(0.5)}]
    set cdd [::leisize::table::at $table cdd $l 0.3 0.3 0]
    format %.4g [expr {$cdd / 1e-15}]
} -result 2.414

test table-4.5 {the threshold is read at 100 nA per square and interpolated in 1/L} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    lassign [::leisize::table::place $table [expr {sqrt(0.5)}] 0.3 0] curves
    set result [list [format %.4f [dict get $table thresholds {0 0 0}]]]
    foreach curve $curves {
        lappend result [format %.4f [lindex $curve 3]]
    }
    set result
} -result {0.3385 0.0117 -0.0083}

# A linear weight in VSB would give shifts of -0.0193 and +0.0193 V.
test table-4.6 {the threshold is interpolated in sqrt(0.8 V + VSB)} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    lassign [::leisize::table::place $table 1 0.3 0.15] curves
    lmap curve $curves {format %.4f [lindex $curve 3]}
} -result {-0.0201 0.0185}

# The small table passes 100 nA per square within its VGS grid on the curve of l 1 and
# VSB 0.3 only.
test table-4.7 {a curve without a threshold on the grid leaves every curve unshifted} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    lassign [::leisize::table::place $table 0.7 0.6 0.15] curves
    list [format %.4f [dict get $table thresholds {1 0 1}]] [dict get $table thresholds {0 0 0}] \
        [lsort -unique [lmap curve $curves {lindex $curve 3}]]
} -result {0.4023 {} 0.0}

test table-4.8 {at and point agree on every column off the grid} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    set point [::leisize::table::point $table 0.62 0.433 0.71 0.27]
    set differ {}
    dict for {column value} $point {
        if {[::leisize::table::at $table $column 0.62 0.433 0.71 0.27] != $value} {
            lappend differ $column
        }
    }
    set differ
} -result {}

test table-4.9 {gate inverts the current of point between lengths} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    set id [::leisize::table::at $table id 0.62 0.433 0.71 0.27]
    format %.9f [::leisize::table::gate $table $id 0.62 0.71 0.27]
} -result 0.433000000

test table-4.10 {a current past the top of the grid fails} -body {
    set table [::leisize::table::load [file join $cases shifted_table.tsv]]
    set id [::leisize::table::at $table id 0.62 0.6 0.71 0.27]
    ::leisize::table::gate $table [expr {$id * 1.001}] 0.62 0.71 0.27
} -returnCodes error -match glob -result {a current of * A is beyond the grid*}

test table-4.11 {a grid that does not rise stops the reader} -body {
    ::leisize::table::load [file join $cases falling_table.tsv]
} -returnCodes error -match glob -result {*grid l does not rise at 1, 0.5}

test table-4.12 {a width that is not a number stops the reader} -body {
    ::leisize::table::load [file join $cases widthless_table.tsv]
} -returnCodes error -match glob -result {*width 'wide' is not a width}

test table-4.13 {uneven VGS steps stop the reader} -body {
    ::leisize::table::load [file join $cases uneven_table.tsv]
} -returnCodes error -match glob -result {*grid vgs is not evenly spaced}

# ==== gm/ID inversion =======================================================

# The case's gm/ID against VGS is 8 14 20 26 24 27 22 16 11 8 6 5 4 from 0 V in 50 mV steps.
test table-3.1 {the strong-inversion root of a curve with a weak-inversion bump} -body {
    set table [::leisize::table::load [file join $cases nonmonotonic_table.tsv]]
    format %.4f [::leisize::table::vgs $table 25 1 0.9 0]
} -result 0.2700

test table-3.2 {the same root from the rows in reverse order} -body {
    set table [::leisize::table::load [file join $cases nonmonotonic_reversed_table.tsv]]
    format %.4f [::leisize::table::vgs $table 25 1 0.9 0]
} -result 0.2700

test table-3.3 {below the bump the root is on the falling side} -body {
    set table [::leisize::table::load [file join $cases nonmonotonic_table.tsv]]
    format %.4f [::leisize::table::vgs $table 21 2 1.5 0.3]
} -result 0.3083

test table-3.4 {a target above the peak fails} -body {
    set table [::leisize::table::load [file join $cases nonmonotonic_table.tsv]]
    ::leisize::table::vgs $table 28 1 0.9 0
} -returnCodes error -match glob -result {gm/ID 28 has no strong-inversion root*from 4 to 27*}

test table-3.5 {a target below the strong side's end fails} -body {
    set table [::leisize::table::load [file join $cases nonmonotonic_table.tsv]]
    ::leisize::table::vgs $table 3.9 1 0.9 0
} -returnCodes error -match glob -result {gm/ID 3.9 has no strong-inversion root*}

test table-3.6 {two falling crossings, in both orders} -body {
    list [::leisize::table::pick {{0.175 -1} {0.26 -1}}] [::leisize::table::pick {{0.26 -1} {0.175 -1}}]
} -result {0.26 0.26}

test table-3.7 {a rising and a falling crossing, in both orders} -body {
    list [::leisize::table::pick {{0.31 1} {0.26 -1}}] [::leisize::table::pick {{0.26 -1} {0.31 1}}]
} -result {0.26 0.26}

test table-3.8 {rising crossings alone give no root} -body {
    ::leisize::table::pick {{0.12 1} {0.21 1}}
} -returnCodes error -result {no falling crossing}
