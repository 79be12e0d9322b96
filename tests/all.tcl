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
