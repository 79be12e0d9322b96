# ---------------------------------------------------------------------------
# layout.test  layout script on sizing files it must refuse
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

proc ::leisize::test::layout {design} {
    variable root
    set folder [file join $root build tests layout]
    file mkdir $folder
    set gds [file join $folder [file rootname [file tail $design]].gds]
    file delete $gds
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {
        exec env LEISIZE_DESIGN=$design LEISIZE_GDS=$gds \
            magic -dnull -noconsole -rcfile $rc [file join $root layout miller.tcl] </dev/null 2>@1
    } output]
    return [list $failed [file exists $gds] $output]
}

# ==== refused files =========================================================

test layout-1.1 {a missing key stops the layout with the reader's message} -body {
    lassign [::leisize::test::layout [file join $::leisize::test::root tests cases missing_key.tcl]] failed written output
    list $failed $written [string match "*missing key 'devices load l'*" $output]
} -result {1 0 1}

test layout-1.2 {an unknown kit stops the layout} -body {
    lassign [::leisize::test::layout [file join $::leisize::test::root tests cases nokit_miller.tcl]] failed written output
    list $failed $written [string match "*unknown kit 'nokit'*" $output]
} -result {1 0 1}

test layout-1.3 {a garbled file stops the layout} -body {
    lassign [::leisize::test::layout [file join $::leisize::test::root tests cases garbled.tcl]] failed written output
    list $failed $written [string match "*garbled*" $output]
} -result {1 0 1}
