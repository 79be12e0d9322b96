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

# ==== lookup ================================================================

test table-2.1 {a grid point is returned as written} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    ::leisize::table::at $table id 0.5 0.6 0.9 0.3
} -result 1.84428e-5

# Halfway in 1/L between 0.5 and 1 is l = 2/3, where id follows 1/l exactly.
test table-2.2 {lengths interpolate in 1/L, VGS linearly} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    set id [::leisize::table::at $table id [expr {2.0 / 3}] 0.45 0.3 0]
    set hand [expr {1e-4 * 1.5 * 1.03 * (0.1 ** 2 + 0.2 ** 2) / 2}]
    expr {abs($id / $hand - 1) < 1e-4}
} -result 1

test table-2.3 {VDS and VSB interpolate linearly} -body {
    set table [::leisize::table::load [file join $cases small_table.tsv]]
    set gm [::leisize::table::at $table gm 1 0.5 0.6 0.15]
    set hand [expr {2e-4 * 1.06 * 0.97 * 0.2}]
    expr {abs($gm / $hand - 1) < 1e-4}
} -result 1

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
