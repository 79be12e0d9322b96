# ---------------------------------------------------------------------------
# setup.test  package set-up behind the README's commands
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

# A folder of links to every command on PATH but those that match pattern.
proc ::leisize::test::without {pattern} {
    variable root
    set folder [file join $root build tests without-[string map {* ""} $pattern]]
    file delete -force $folder
    file mkdir $folder
    foreach directory [split $::env(PATH) :] {
        foreach path [glob -nocomplain -directory $directory -types {f l} *] {
            set name [file tail $path]
            if {[string match $pattern $name] || [file exists [file join $folder $name]]} {
                continue
            }
            file link -symbolic [file join $folder $name] $path
        }
    }
    return $folder
}

# Root drops to the nobody account, so that the run has no right to install.
proc ::leisize::test::unprivileged {path command} {
    variable root
    set prefix {}
    if {[exec id -u] == 0} {
        set prefix {setpriv --reuid=nobody --regid=nogroup --clear-groups}
    }
    set failed [catch {
        exec {*}$prefix env PATH=$path HOME=/nonexistent {*}$command 2>@1
    } output]
    return [list $failed $output]
}

# ==== prerequisite ==========================================================

test setup-1.1 {the prerequisite passes on this machine} -body {
    set failed [catch {exec [file join $::leisize::test::root bin setup] 2>@1} output]
    list $failed $output
} -result {0 {}}

test setup-1.2 {without tclsh and without the right to install, make names the package and stops} -body {
    set path [::leisize::test::without tclsh*]
    lassign [::leisize::test::unprivileged $path [list make -C $::leisize::test::root setup]] failed output
    list $failed [string match "*missing Debian packages: tcl *" $output] \
        [string match "*install them with: sudo apt-get install tcl*" $output]
} -result {1 1 1}

test setup-1.3 {both README commands run the prerequisite before anything else} -body {
    set first {}
    foreach goal {all test} {
        set lines [split [exec make -C $::leisize::test::root --dry-run --no-print-directory $goal] \n]
        lappend first [lindex $lines 0]
    }
    set first
} -result {bin/setup bin/setup}

test setup-1.4 {CI installs the list that the prerequisite checks} -body {
    set handle [open [file join $::leisize::test::root .ci run]]
    set text [read $handle]
    close $handle
    list [exec [file join $::leisize::test::root bin setup] --packages] \
        [regexp {apt-get install[^\n]*\$\(bin/setup --packages\)} $text]
} -result [list "tcl\ntcllib\nmake\npatch" 1]

test setup-1.5 {a flow tool missing from PATH stops the prerequisite} -body {
    set path [::leisize::test::without ngspice*]
    set failed [catch {exec env PATH=$path [file join $::leisize::test::root bin setup] 2>@1} output]
    list $failed [string match "*not on PATH: ngspice*" $output]
} -result {1 1}

test setup-1.6 {a PDK_ROOT without the kit stops the prerequisite} -body {
    set failed [catch {
        exec env PDK_ROOT=[file join $::leisize::test::root tests cases] \
            [file join $::leisize::test::root bin setup] 2>@1
    } output]
    list $failed [string match "*no sky130A under PDK_ROOT*" $output]
} -result {1 1}
