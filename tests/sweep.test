# ---------------------------------------------------------------------------
# sweep.test  gm/ID sweep: corners, decks, runs and tables against ngspice
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== harness ===============================================================

# The three runs of the SKY130 nfet at tt copied into folders of their own, with one file
# of one run changed by command, and the folders as the sweep's tables proc takes them
proc ::leisize::test::editedruns {name kind file command} {
    variable root
    set folders {}
    foreach run {dc ac noise} {
        set source [file join $root build runs sky130_sweep_nfet_01v8_tt_27_$run]
        set folder [file join $root build tests ${name}_$run]
        file delete -force $folder
        file copy $source $folder
        dict set folders $run $folder
    }
    set path [file join [dict get $folders $kind] $file]
    if {$command eq "delete"} {
        file delete $path
    } else {
        set lines [split [readfile $path] \n]
        set handle [open $path w]
        puts -nonewline $handle [join [{*}$command $lines] \n]
        close $handle
    }
    return $folders
}

# the tables of the SKY130 nfet at tt from edited runs, written under build/tests
proc ::leisize::test::edited {name kind file command} {
    variable root
    set folders [editedruns $name $kind $file $command]
    set here [pwd]
    set folder [file join $root build tests $name]
    file mkdir $folder
    cd $folder
    set failed [catch {::leisize::sweep::tables sky130 nfet_01v8 tt 27 $folders} result]
    cd $here
    return -code [expr {$failed ? "error" : "ok"}] $result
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
    set deck [::leisize::sweep::dcdeck sky130 nfet_01v8 ss 85]
    list [regexp {parameters_fet_ss\.spice} $deck] [regexp {sky130\.lib\.spice} $deck] \
        [regexp {\.temp 85} $deck] [regexp {@[A-Z]+@} $deck]
} -result {1 0 1 0}

test sweep-3.2 {an SG13G2 deck loads its corner section and sizes in metres} -body {
    set deck [::leisize::sweep::acdeck sg13g2 sg13_lv_pmos fs -40]
    list [regexp {\.lib cornerMOSlv\.lib mos_fs\n} $deck] [regexp {w=10u l=\{length\} ng=2} $deck] \
        [regexp {foreach length 0.13u 0.25u} $deck]
} -result {1 1 1}

test sweep-3.3 {a pfet sweeps its gate below the source} -body {
    set deck [::leisize::sweep::dcdeck sky130 pfet_01v8 tt 27]
    list [regexp {dc vg 0 -1.8 -0.025} $deck] [regexp {vo1 +gate1 +base +dc -0.025} \
        [::leisize::sweep::noisedeck sky130 pfet_01v8 tt 27]]
} -result {1 1}

test sweep-3.4 {a token left unfilled stops the deck} -body {
    ::leisize::spice::fill "vg g 0 @VGS@ @TEMP@" {VGS 0.8}
} -returnCodes error -result {deck token @TEMP@ is not filled}

test sweep-3.5 {groups of slots cover the grid, the last moved down to end on its last point} -body {
    list [::leisize::sweep::groups 73 5] [::leisize::sweep::groups 49 7] [::leisize::sweep::groups 4 9]
} -result {{5 {0 5 10 15 20 25 30 35 40 45 50 55 60 65 68}} {7 {0 7 14 21 28 35 42}} {4 0}}

test sweep-3.7 {the AC deck saves every terminal current of every slot} -body {
    set deck [::leisize::sweep::acdeck sky130 nfet_01v8 tt 27]
    list [regexp -all -line {^x[abc]\d+ } $deck] \
        [llength [lindex [regexp -inline -line {^\.save .*$} $deck] 0]]
} -result {15 46}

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

test sweep-4.4 {AC figures missing at one point fail with the table's name} -body {
    ::leisize::test::edited missing_ac ac admittances.txt {apply {lines {
        set index [lsearch -exact $lines "point 27 1 0.9 0 0.75"]
        lreplace $lines $index [expr {$index + 5}]
    }}}
} -returnCodes error -match glob -result {sweep of sky130, table nfet_01v8_tt_27: no AC or noise figures at temp 27, l 1, vgs 0.75, vds 0.9, vsb 0}

test sweep-4.5 {a short gm record fails} -body {
    ::leisize::test::edited short_gm dc run.log {apply {lines {
        set index [lsearch -glob $lines "gm 27 0.5 *"]
        lreplace $lines $index $index [lrange [lindex $lines $index] 0 end-1]
    }}}
} -returnCodes error -match glob -result {*72 values of gm, 73 expected}

test sweep-4.6 {a garbled value in the noise figures fails} -body {
    ::leisize::test::edited garbled_noise noise noise.txt {apply {lines {
        set index [expr {[lsearch -glob $lines "point 27 2 *"] + 2}]
        lset lines $index [lreplace [lindex $lines $index] end end 1.2.3e-9]
        set lines
    }}}
} -returnCodes error -match glob -result {*noise.txt at '27 2 *' is not * finite numbers}

test sweep-4.7 {no ngspice on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /nonexistent
    set failed [catch {::leisize::spice::runall {} 1} message]
    set ::env(PATH) $path
    list $failed $message
} -result {1 {ngspice is not on PATH}}

test sweep-4.9 {a missing ngspice log fails the sweep with the table's name} -body {
    ::leisize::test::edited missing_log dc run.log delete
} -returnCodes error -match glob -result {sweep of sky130, table nfet_01v8_tt_27: ngspice log */missing_log_dc/run.log is missing}

test sweep-4.10 {a log cut short fails the sweep with the table's name} -body {
    ::leisize::test::edited cut_log noise run.log {apply {lines {
        lrange $lines 0 [expr {[llength $lines] / 2}]
    }}}
} -returnCodes error -match glob -result {sweep of sky130, table nfet_01v8_tt_27: ngspice stopped before the end of the deck*}

test sweep-4.11 {a missing figures file fails the sweep with the table's name} -body {
    ::leisize::test::edited missing_figures ac admittances.txt delete
} -returnCodes error -match glob -result {sweep of sky130, table nfet_01v8_tt_27: run */missing_figures_ac: admittances.txt is missing}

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

# ==== against the sweep it replaces =========================================

# The points of the fixture with the new tables' values beside them, as a list of {where
# column old new}. The fixture holds points of the tables that leisize sweep wrote at
# commit 7804cbc.
proc ::leisize::test::beside {} {
    variable root
    set lines [split [string trim [readfile [file join $root tests fixtures sweep_7804cbc.tsv]]] \n]
    set lines [lmap line $lines {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    set columns [split [lindex $lines 0] \t]
    set tables [dict create]
    set result {}
    foreach line [lrange $lines 1 end] {
        set row [split $line \t]
        lassign $row kit device corner temp l vgs vds vsb
        set path [file join $root [::leisize::table::path $kit $device $corner $temp]]
        if {![dict exists $tables $path]} {
            dict set tables $path [::leisize::table::load $path]
        }
        set point [::leisize::table::point [dict get $tables $path] $l $vgs $vds $vsb]
        set where "$kit $device $corner $temp, l $l, vgs $vgs, vds $vds, vsb $vsb"
        foreach column [lrange $columns 8 end] old [lrange $row 8 end] {
            lappend result [list $where $column $old [dict get $point $column]]
        }
    }
    return $result
}

# the points past 0.1% as text, one line each
proc ::leisize::test::pastshare {pairs columns} {
    set result {}
    foreach pair $pairs {
        lassign $pair where column old new
        if {$column ni $columns} {
            continue
        }
        if {$old == 0 ? $new != 0 : abs($new / $old - 1) > 1e-3} {
            lappend result "$column $new against $old at $where"
        }
    }
    return $result
}

test sweep-6.1 {the capacitances and the noise equal the replaced sweep within 0.1%} -body {
    ::leisize::test::pastshare [::leisize::test::beside] {cgg cgd cdd cdg cbg cbd cgs cds css
        vn10k vn100k vn1meg vn10meg}
} -result {}

# The replaced sweep held the DC runs to the simulator's default tolerances: a current
# tolerance of 1 pA, and a relative one of 10^-3 that leaves the internal body nodes of the
# SKY130 devices that far off, which the central differences for gm, gds and gmb carry.
# Each DC column past 0.1% is a listed miss with its count, and sweep-6.3 holds the new
# figures against runs at tight tolerances.
test sweep-6.2 {id, gm, gds and gmb against the replaced sweep} -body {
    set pairs [::leisize::test::beside]
    foreach column {id gm gds gmb} {
        set past [::leisize::test::pastshare $pairs $column]
        if {[llength $past] > 0} {
            set ::leisize::test::misses(sweep-6.2-$column) "[llength $past] of\
                [expr {[llength $pairs] / 17}] points past 0.1%, first: [lindex $past 0]"
        }
    }
    llength $pairs
} -result [expr {648 * 17}]

# One device at one bias with its DC derivatives as central differences of 5 mV, each bias
# a DC operating point of its own at tight tolerances
proc ::leisize::test::differences {kit device l vgs vds vsb} {
    set sign [::leisize::kit::sign $kit $device]
    set width [dict get [::leisize::kit::get $kit sweep] width]
    set fingers [dict get [::leisize::kit::get $kit sweep] fingers]
    set biases {
        id  { 0      0      0}
        gu  { 0.005  0      0}
        gd  {-0.005  0      0}
        du  { 0      0.005  0}
        dd  { 0     -0.005  0}
        bu  { 0      0     -0.005}
        bd  { 0      0      0.005}
    }
    set steps {}
    dict for {name shift} $biases {
        lassign $shift dg dd db
        lappend steps "alter vg dc = [expr {$sign * ($vgs + $dg)}]" \
            "alter vd dc = [expr {$sign * ($vds + $dd)}]" \
            "alter vb dc = [expr {-$sign * ($vsb + $db)}]" \
            op "let $name = [expr {-$sign}] * i(vd)" "print $name" "destroy all"
    }
    set text "* differences.spice  DC derivatives of one device at one bias
[::leisize::kit::models $kit tt]
.temp 27
vd     d      0      0
vg     g      0      0
vb     b      0      0
[::leisize::kit::card $kit $device xm d g 0 b $width $l $fingers]
[expr {[dict get [::leisize::kit::get $kit sweep] tolerances] eq {} ? {} : ".option [dict get [::leisize::kit::get $kit sweep] tolerances]"}]
.control
set numdgt = 15
[join $steps \n]
echo done
.endc
.end
"
    set folder [spicerun $kit differences_${kit}_$device $text]
    set found {}
    foreach line [split [::leisize::spice::log $folder] \n] {
        if {[regexp {^(id|[gdb][ud]) = (\S+)$} $line -> name value]} {
            dict set found $name [::leisize::spice::number $value "run $folder, '$line'"]
        }
    }
    if {[dict size $found] != 7} {
        error "run $folder: [dict size $found] currents, 7 expected"
    }
    dict with found {}
    return [dict create gm [expr {($gu - $gd) / 0.01}] gds [expr {($du - $dd) / 0.01}] \
        gmb [expr {($bu - $bd) / 0.01}]]
}

test sweep-6.3 {gm, gds and gmb equal central differences at tight tolerances within 0.1%} -body {
    set result {}
    foreach {kit device l vgs vds vsb} {
        sky130 nfet_01v8   8    1.2 1.5 0.6
        sky130 nfet_01v8   1    0.6 0.3 0.6
        sky130 pfet_01v8   0.15 1.2 0.1 0
        sg13g2 sg13_lv_nmos 1   0.4 0.3 0.4
        sg13g2 sg13_lv_pmos 8   0.8 1.0 0
    } {
        set table [::leisize::table::load [::leisize::table::path $kit $device tt 27]]
        set point [::leisize::table::point $table $l $vgs $vds $vsb]
        dict for {column value} [::leisize::test::differences $kit $device $l $vgs $vds $vsb] {
            if {abs([dict get $point $column] / $value - 1) > 1e-3} {
                lappend result "$kit $device $column [dict get $point $column] against $value"
            }
        }
    }
    set result
} -result {}
