# ---------------------------------------------------------------------------
# sweep.test  gm/ID sweep: corners, decks, runs and tables against ngspice
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== harness ===============================================================

# a sweep log copied with a change, into a folder of its own
proc ::leisize::test::editedlog {name command} {
    variable root
    set source [file join $root build runs sky130_sweep_nfet_01v8_tt_27 run.log]
    set lines [split [readfile $source] \n]
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle [join [{*}$command $lines] \n]
    close $handle
    return $folder
}

# One device at one bias, measured by the model's own operating point and by a direct
# .noise with a noiseless 1 ohm sense resistor in the drain.
proc ::leisize::test::direct {kit device l vgs vds vsb} {
    set sign [::leisize::kit::sign $kit $device]
    set width [dict get [::leisize::kit::get $kit sweep] width]
    set fingers [dict get [::leisize::kit::get $kit sweep] fingers]
    set lets {}
    set columns [dict keys [::leisize::kit::get $kit op]]
    foreach column $columns {
        lappend lets "let $column = abs([::leisize::kit::opexpression $kit \
            [::leisize::kit::model $kit $device] $column])"
    }
    set echo "echo op [join [lmap column $columns {string cat {$&} $column}] { }]"
    set text "* direct.spice  one device at one bias
[::leisize::kit::models $kit tt]
.temp 27
vd     dd     0      [expr {$sign * $vds}]
rsense dd     d      1 noisy=0
vg     g      0      dc [expr {$sign * $vgs}] ac 1
vb     b      0      [expr {-$sign * $vsb}]
[::leisize::kit::card $kit $device xm d g 0 b $width $l $fingers]
.control
op
[join $lets \n]
$echo
noise v(dd,d) vg dec 1 10k 10meg
setplot previous
echo noise \$&inoise_spectrum
echo done
.endc
.end
"
    set folder [spicerun $kit direct_${kit}_$device $text]
    set found {}
    foreach record [::leisize::spice::records $folder {op noise}] {
        dict set found [lindex $record 0] [lrange $record 1 end]
    }
    set result {}
    foreach column $columns figure [dict get $found op] {
        dict set result $column $figure
    }
    foreach column {vn10k vn100k vn1meg vn10meg} figure [dict get $found noise] {
        dict set result $column $figure
    }
    return $result
}

# Every column within its tolerance: 2% for currents and conductances, 10% for
# capacitances and gds, 5% for noise.
proc ::leisize::test::compare {kit device l vgs vds vsb} {
    set table [::leisize::table::load [::leisize::table::path $kit $device tt 27]]
    set direct [direct $kit $device $l $vgs $vds $vsb]
    set errors {}
    foreach {column tolerance} {id 0.02 gm 0.02 gmb 0.02 gds 0.10 cgg 0.10 cgd 0.10 cdd 0.10 cdg 0.10
            vn10k 0.05 vn100k 0.05 vn1meg 0.05 vn10meg 0.05} {
        set value [::leisize::table::at $table $column $l $vgs $vds $vsb]
        set error [expr {$value / [dict get $direct $column] - 1}]
        if {abs($error) > $tolerance} {
            lappend errors "$column [format %.3g $value] against [format %.3g [dict get $direct $column]]"
        }
    }
    return $errors
}

# ==== command ===============================================================

test sweep-1.1 {an unknown kit stops the sweep with the known kits} -body {
    ::leisize::main {sweep nokit}
} -returnCodes error -result {unknown kit 'nokit'; known kits: sg13g2, sky130}

test sweep-1.2 {the sweep explains itself} -body {
    ::leisize::main {sweep --help}
} -match glob -output {usage: leisize sweep KIT*-j N*}

test sweep-1.3 {a worker count that is not a number fails} -body {
    ::leisize::main {sweep sky130 -j many}
} -returnCodes error -match glob -result {-j needs a whole number*}

# ==== corners ===============================================================

test sweep-2.1 {the corners of the SKY130 limits files and of its sign-off configuration} -body {
    ::leisize::sweep::corners sky130 [file join $::leisize::test::root signoff]
} -result {{tt 27} {ss 85} {ss -40} {ff -40} {sf -40} {fs -40} {sf 85} {fs 85} {ff 85}}

test sweep-2.2 {the corners of the SG13G2 limits file and those its configuration adds} -body {
    ::leisize::sweep::corners sg13g2 [file join $::leisize::test::root signoff]
} -result {{tt 27} {ss 85} {ss -40} {ff -40} {sf -40} {fs -40} {sf 85} {fs 85} {ff 85}}

test sweep-2.3 {a limits line that is not a key fails} -body {
    ::leisize::sweep::corners sky130 [file join $cases limits_garbled]
} -returnCodes error -match glob -result {*line 10: cannot read 'process tt'}

test sweep-2.4 {a corner without a temperature fails} -body {
    ::leisize::sweep::corners sky130 [file join $cases limits_no_temp]
} -returnCodes error -match glob -result {*a corner has no temp}

test sweep-2.5 {limits files of another kit give no corners} -body {
    ::leisize::sweep::corners sg13g2 [file join $cases limits_sky130]
} -returnCodes error -match glob -result {no limits file in * is for kit ihp-sg13g2}

test sweep-2.6 {a configuration adds its own corners to those of its limits file} -body {
    ::leisize::sweep::corners sky130 [file join $cases limits_configuration]
} -result {{tt 27} {ss 85} {ff -40}}

# ==== decks =================================================================

test sweep-3.1 {a SKY130 deck includes only the corner's own files} -body {
    set deck [::leisize::sweep::deck sky130 nfet_01v8 ss 85]
    list [regexp {parameters_fet_ss\.spice} $deck] [regexp {sky130\.lib\.spice} $deck] \
        [regexp {\.temp 85} $deck] [regexp {@[A-Z]+@} $deck]
} -result {1 0 1 0}

test sweep-3.2 {an SG13G2 deck loads its corner section and sizes in metres} -body {
    set deck [::leisize::sweep::deck sg13g2 sg13_lv_pmos fs -40]
    list [regexp {\.lib cornerMOSlv\.lib mos_fs\n} $deck] [regexp {w=10u l=\{length\} ng=2} $deck] \
        [regexp {foreach length 0.13u 0.25u} $deck]
} -result {1 1 1}

test sweep-3.3 {a pfet sweeps its gate below the source} -body {
    regexp {dc vg 0 -1.8 -0.025} [::leisize::sweep::deck sky130 pfet_01v8 tt 27]
} -result 1

test sweep-3.4 {a token left unfilled stops the deck} -body {
    ::leisize::spice::fill "vg g 0 @VGS@ @TEMP@" {VGS 0.8}
} -returnCodes error -result {deck token @TEMP@ is not filled}

# ==== runs ==================================================================

test sweep-4.1 {a missing ngspice log fails} -body {
    set folder [file join $::leisize::test::root build tests no_log]
    file delete -force $folder
    file mkdir $folder
    ::leisize::spice::records $folder {id}
} -returnCodes error -match glob -result {ngspice log */no_log/run.log is missing}

test sweep-4.2 {an ngspice error fails} -body {
    set folder [::leisize::test::spicerun sky130 unknown_model \
        [::leisize::test::readfile [file join $cases unknown_model.spice]]]
    ::leisize::spice::records $folder {id}
} -returnCodes error -match glob -result {ngspice error in *}

test sweep-4.3 {a run that stops before its last line fails} -body {
    set folder [::leisize::test::spicerun sky130 unfinished \
        [::leisize::test::readfile [file join $cases unfinished.spice]]]
    ::leisize::spice::records $folder {id}
} -returnCodes error -match glob -result {ngspice stopped before the end of the deck*}

test sweep-4.4 {a sweep log without one ac record fails} -body {
    set folder [::leisize::test::editedlog missing_ac {apply {lines {
        lreplace $lines [lsearch -glob $lines "ac 1 0.9 0 0.8 *"] [lsearch -glob $lines "ac 1 0.9 0 0.8 *"]
    }}}]
    ::leisize::sweep::rows sky130 $folder
} -returnCodes error -match glob -result {run */missing_ac: no ac record at l 1, vgs 0.8, vds 0.9, vsb 0}

test sweep-4.5 {a short gm record fails} -body {
    set folder [::leisize::test::editedlog short_gm {apply {lines {
        set index [lsearch -glob $lines "gm 0.5 *"]
        lreplace $lines $index $index [lrange [lindex $lines $index] 0 end-1]
    }}}]
    ::leisize::sweep::rows sky130 $folder
} -returnCodes error -match glob -result {*72 values of gm, 73 expected}

test sweep-4.6 {a garbled value in a record fails} -body {
    set folder [::leisize::test::editedlog garbled_noise {apply {lines {
        set index [lsearch -glob $lines "noise 2 *"]
        set record [lindex $lines $index]
        lreplace $lines $index $index [lreplace $record end end 1.2.3e-9]
    }}}]
    ::leisize::sweep::rows sky130 $folder
} -returnCodes error -match glob -result {*'1.2.3e-9' is not a number}

test sweep-4.7 {no ngspice on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    set failed [catch {::leisize::spice::runall {} 1} message]
    set ::env(PATH) $path
    list $failed $message
} -result {1 {ngspice is not on PATH}}

test sweep-4.8 {a failure while reading a run ends the job with its message} -body {
    set folder [file join $::leisize::test::root build tests failed_reader]
    ::leisize::spice::folder sky130 $folder \
        [::leisize::test::readfile [file join $cases unfinished.spice]]
    set job [dict create folder $folder kit sky130 line {apply {line {error "no progress"}}}]
    dict get [::leisize::spice::runall [list $job] 1] $folder
} -result {reading the run failed: no progress}

# ==== tables ================================================================

test sweep-5.1 {every table of both kits is built on the grid with every column} -body {
    set problems {}
    foreach kit [::leisize::kit::names] {
        foreach device [dict keys [::leisize::kit::get $kit devices]] {
            foreach pair [::leisize::sweep::corners $kit [file join $::leisize::test::root signoff]] {
                lassign $pair process temp
                set table [::leisize::table::load [file join $::leisize::test::root \
                    [::leisize::table::path $kit $device $process $temp]]]
                set header [dict get $table header]
                set lengths [dict get $table grid l]
                set vgs [dict get $table grid vgs]
                if {[dict get $header corner] ne $process || [dict get $header temp] ne $temp} {
                    lappend problems "$kit $device $process $temp: header"
                }
                if {[lindex $lengths 0] != [::leisize::kit::get $kit lmin] || [lindex $lengths end] != 8
                        || [llength $lengths] < 6} {
                    lappend problems "$kit $device: lengths $lengths"
                }
                if {[lindex $vgs 1] - [lindex $vgs 0] > 0.025 + 1e-9} {
                    lappend problems "$kit $device: vgs step"
                }
                if {[llength [dict get $table grid vds]] < 3 || [llength [dict get $table grid vsb]] < 3} {
                    lappend problems "$kit $device: vds or vsb"
                }
                if {[dict get $table columns] ne [lrange $::leisize::table::columns 4 end]} {
                    lappend problems "$kit $device $process $temp: columns"
                }
            }
        }
    }
    set problems
} -result {}

test sweep-5.2 {SKY130 nfet against its operating point and a direct .noise} -body {
    ::leisize::test::compare sky130 nfet_01v8 1 0.8 0.9 0
} -result {}

test sweep-5.3 {SKY130 pfet against its operating point and a direct .noise} -body {
    ::leisize::test::compare sky130 pfet_01v8 0.5 1.0 0.6 0.3
} -result {}

test sweep-5.4 {SG13G2 nmos against its operating point and a direct .noise} -body {
    ::leisize::test::compare sg13g2 sg13_lv_nmos 1 0.6 0.6 0
} -result {}

test sweep-5.5 {SG13G2 pmos against its operating point and a direct .noise} -body {
    ::leisize::test::compare sg13g2 sg13_lv_pmos 0.5 0.7 0.4 0.2
} -result {}
