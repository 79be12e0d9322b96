# ---------------------------------------------------------------------------
# all.tcl  runs every tcltest file of leisize
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root leisize]
package require leisize

configure -verbose e
namespace eval ::leisize::test {
    variable root
    variable misses
    array set misses {}
}
set ::leisize::test::root $root

# runs a deck in its own folder under build/tests and returns the folder
proc ::leisize::test::spicerun {kit name text} {
    variable root
    set folder [file join $root build tests $name]
    ::leisize::spice::folder $kit $folder $text
    ::leisize::spice::runall [list [dict create folder $folder kit $kit]] 1
    return $folder
}

proc ::leisize::test::readfile {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a synthetic two-stage amplifier: gm1 into r1 and c1, gm2 into r2 and c2, Cc in series with
# Rz of 1/gm2, which moves the right-half-plane zero to infinity
proc ::leisize::test::twostage {gm1 r1 c1 gm2 r2 c2 cc} {
    ::leisize::circuit::build [list \
        {v in 0 1.0} [list gm a 0 in 0 $gm1] [list g a 0 [expr {1.0 / $r1}]] [list c a 0 $c1] \
        [list gm out 0 a 0 $gm2] [list g out 0 [expr {1.0 / $r2}]] [list c out 0 $c2] \
        [list g a b $gm2] [list c b out $cc]]
}

# Every file is sourced into this interpreter so that one set of counters covers them all.
foreach path [lsort [glob -directory $here *.test]] {
    puts "== [file tail $path]"
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set misses [llength [array names ::leisize::test::misses]]
foreach name [lsort [array names ::leisize::test::misses]] {
    puts "listed miss: $name: $::leisize::test::misses($name)"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
