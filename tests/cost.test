# ---------------------------------------------------------------------------
# cost.test  CPU time of the sweep against an operating-point sweep
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

# ==== command ===============================================================

test cost-0.1 {an unknown kit stops the command before any run} -body {
    ::leisize::main {cost nokit}
} -returnCodes error -result {unknown kit 'nokit'; known kits: sg13g2, sky130}

test cost-0.2 {the command explains itself} -body {
    ::leisize::main {cost --help}
} -match glob -output {usage: leisize cost KIT*-j N*}

# ==== CPU time ==============================================================

test cost-1.1 {CPU seconds are the own and the children's user and system ticks} -body {
    ::leisize::cost::seconds "4711 (tclsh) R 1 4711 4711 0 -1 4194560 900 0 0 0 150 50 300 100 20 0" 100
} -result 6.0

test cost-1.2 {a command name with spaces and parentheses is passed over} -body {
    ::leisize::cost::seconds "4711 (a (b) c) S 1 4711 4711 0 -1 0 0 0 0 0 7 3 0 0 20 0" 10
} -result 1.0

test cost-1.3 {a garbled stat line fails} -body {
    ::leisize::cost::seconds "4711 (tclsh) R 1 4711 4711 0 -1 0 0 0 0 0 7 x 0 0" 100
} -returnCodes error -result {'4711 (tclsh) R 1 4711 4711 0 -1 0 0 0 0 0 7 x 0 0' is not a process stat line}

test cost-1.4 {a stat line cut short fails} -body {
    ::leisize::cost::seconds "4711 (tclsh) R 1 4711" 100
} -returnCodes error -match glob -result {* is not a process stat line}

test cost-1.5 {a clock tick rate of zero fails} -body {
    ::leisize::cost::seconds "4711 (tclsh) R 1 4711 4711 0 -1 0 0 0 0 0 7 3 0 0 20 0" 0
} -returnCodes error -result {'0' is not a clock tick rate}

# A busy process takes no more CPU time than the time it took, and on a machine that runs
# little else nearly all of it, so a tick rate read wrong by a factor of 2 or more fails.
test cost-1.6 {the CPU time of a busy loop follows the time it took} -body {
    set start [::leisize::cost::cpu]
    set begin [clock milliseconds]
    while {[clock milliseconds] - $begin < 400} {}
    set took [expr {([clock milliseconds] - $begin) / 1000.0}]
    set used [expr {[::leisize::cost::cpu] - $start}]
    expr {$used > 0.5 * $took && $used < 1.05 * $took + 0.02}
} -result 1

# ==== ratio =================================================================

test cost-2.1 {a ratio just past the limit fails} -body {
    ::leisize::cost::judge sky130 [::leisize::cost::ratio 120.1 10.0]
} -returnCodes error -result {the sweep of sky130 takes 12.01 times the CPU time per point of the operating-point sweep, more than 12}

test cost-2.2 {a ratio at the limit passes} -body {
    ::leisize::cost::judge sky130 [::leisize::cost::ratio 120.0 10.0]
} -result 12.0

test cost-2.3 {the ratio divides the sweep by the operating-point sweep, not the other way} -body {
    ::leisize::cost::ratio 30.0 10.0
} -result 3.0

test cost-2.4 {no operating-point time fails} -body {
    ::leisize::cost::ratio 120.0 0
} -returnCodes error -result {'0' is not a CPU time}

# ==== operating-point sweep =================================================

# one table's operating-point sweep in a folder of its own, run once for the tests below
proc ::leisize::test::operating {} {
    variable root
    set folder [file join $root build tests opsweep_sky130]
    if {![file exists [file join $folder figures.txt]]} {
        ::leisize::spice::folder sky130 $folder [::leisize::cost::deck sky130 nfet_01v8 tt 27]
        ::leisize::spice::runall [list [dict create folder $folder kit sky130]] 1
    }
    return $folder
}

# a copy of that folder with its figures changed by command
proc ::leisize::test::editedfigures {name command} {
    variable root
    set source [operating]
    set folder [file join $root build tests $name]
    file delete -force $folder
    file copy $source $folder
    set path [file join $folder figures.txt]
    set lines [split [string trimright [readfile $path]] \n]
    set handle [open $path w]
    puts $handle [join [{*}$command $lines] \n]
    close $handle
    return $folder
}

test cost-3.1 {the operating-point sweep of a table covers its whole grid} -body {
    ::leisize::cost::points sky130 [::leisize::test::operating]
} -result 13797

test cost-3.2 {the deck keeps the model's own figures of every table column} -body {
    set deck [::leisize::cost::deck sg13g2 sg13_lv_pmos ss 85]
    list [regexp {@n\.xm\.nsg13_lv_pmos\[cgsol\]} $deck] [regexp {\.temp 85} $deck] \
        [regexp {dc vg 0 -1.2 -0.025} $deck]
} -result {1 1 1}

test cost-3.3 {a block short of one row fails} -body {
    ::leisize::cost::points sky130 [::leisize::test::editedfigures short_block {apply {lines {
        lreplace $lines 20 20
    }}}]
} -returnCodes error -match glob -result {run *short_block: 72 rows in block 1 of figures.txt, 73 expected}

test cost-3.4 {a garbled number fails} -body {
    ::leisize::cost::points sky130 [::leisize::test::editedfigures garbled_figures {apply {lines {
        lset lines 5 [lreplace [lindex $lines 5] 3 3 nan]
        set lines
    }}}]
} -returnCodes error -match glob -result {run *garbled_figures: '*' in figures.txt is not * numbers}

test cost-3.5 {a missing figures file fails} -body {
    set folder [::leisize::test::editedfigures missing_figures {apply {lines {set lines}}}]
    file delete [file join $folder figures.txt]
    ::leisize::cost::points sky130 $folder
} -returnCodes error -match glob -result {run *missing_figures: figures.txt is missing}

test cost-3.6 {a run that ends early fails} -body {
    ::leisize::cost::points sky130 [::leisize::test::editedfigures early_figures {apply {lines {
        lrange $lines 0 [expr {[llength $lines] / 2}]
    }}}]
} -returnCodes error -match glob -result {run *early_figures: *figures.txt*}
