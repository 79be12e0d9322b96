# ---------------------------------------------------------------------------
# setup.test  package set-up behind the README's commands
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

# A folder of links to every command on PATH but those that match pattern.
proc ::leisize::test::without {folder pattern} {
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

# The Makefile and bin/setup go to a folder under /tmp that the nobody account can read,
# because a clone made with mktemp is closed to other users. Root drops to nobody, so that
# the run has no right to install.
proc ::leisize::test::unprivileged {pattern goal} {
    variable root
    set folder [exec mktemp -d /tmp/leisize-setup.XXXXXX]
    file attributes $folder -permissions 0755
    file mkdir [file join $folder bin]
    file copy [file join $root Makefile] $folder
    file copy [file join $root bin setup] [file join $folder bin]
    set path [without [file join $folder path] $pattern]
    set prefix {}
    if {[exec id -u] == 0} {
        set prefix {setpriv --reuid=nobody --regid=nogroup --clear-groups}
    }
    set failed [catch {
        exec {*}$prefix env PATH=$path HOME=/nonexistent make -C $folder $goal 2>@1
    } output]
    file delete -force $folder
    return [list $failed $output]
}

# ==== prerequisite ==========================================================

test setup-1.1 {the prerequisite passes on this machine} -body {
    set failed [catch {exec [file join $::leisize::test::root bin setup] 2>@1} output]
    list $failed $output
} -result {0 {}}

test setup-1.2 {without tclsh and without the right to install, make names the package and stops} -body {
    lassign [::leisize::test::unprivileged tclsh* setup] failed output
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
    set path [::leisize::test::without [file join $::leisize::test::root build tests without-ngspice] ngspice*]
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
