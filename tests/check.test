# ---------------------------------------------------------------------------
# check.test  predictions against ngspice: tolerances, logs and hand figures
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== harness ===============================================================

# Record logs of tests/cases/check copied into run folders: runs maps each run name to the
# case file that stands for its log.
proc ::leisize::test::checkfolders {name runs} {
    variable root
    set folders [dict create]
    dict for {run file} $runs {
        set folder [file join $root build tests check-$name $run]
        file delete -force $folder
        file mkdir $folder
        if {$file ne ""} {
            file copy -force [file join $root tests cases check $file.txt] [file join $folder run.log]
        }
        dict set folders $run $folder
    }
    return $folders
}

proc ::leisize::test::within {predicted measured kind} {
    set rows [::leisize::check::compare [dict create $kind $predicted] [dict create $kind $measured]]
    dict get [lindex $rows 0] within
}

# the two-pole macromodel with its parameters, as a cell file of its own
proc ::leisize::test::macrocell {name params} {
    variable root
    set path [file join $root build tests check-$name-cell.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".include \"[file join $root tests cases macromodel.spice]\"\n.param $params"
    close $handle
    return $path
}

# value within a share of tolerance of the expected one
proc ::leisize::test::nearly {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

set ::leisize::test::goodruns {
    openloop        openloop
    noise           noise
    integrator_0.9p integrator_0.9p
    integrator_6.3p integrator_6.3p
    offset          offset
}

# ==== tolerances ============================================================

test check-1.1 {every relative figure fails just past its tolerance and passes just inside} -body {
    set result {}
    foreach {kind tolerance} {gm 0.05 gds 0.20 p1_mhz 0.20 p2_mhz 0.20 ugf_mhz 0.10 noise_nv 0.15
            offset_mv 0.25} {
        lappend result $kind \
            [::leisize::test::within [expr {1.0 + $tolerance + 0.001}] 1.0 $kind] \
            [::leisize::test::within [expr {1.0 - $tolerance - 0.001}] 1.0 $kind] \
            [::leisize::test::within [expr {1.0 + $tolerance - 0.001}] 1.0 $kind] \
            [::leisize::test::within [expr {1.0 - $tolerance + 0.001}] 1.0 $kind]
    }
    set result
} -result {gm 0 0 1 1 gds 0 0 1 1 p1_mhz 0 0 1 1 p2_mhz 0 0 1 1 ugf_mhz 0 0 1 1 noise_nv 0 0 1 1 offset_mv 0 0 1 1}

test check-1.2 {the phase margin fails 5.01 deg off in both senses and passes 4.99 deg off} -body {
    list [::leisize::test::within 65.01 60.0 "pm_deg 6.3p"] [::leisize::test::within 54.99 60.0 "pm_deg 6.3p"] \
         [::leisize::test::within 64.99 60.0 "pm_deg 6.3p"] [::leisize::test::within 55.01 60.0 "pm_deg 6.3p"]
} -result {0 0 1 1}

test check-1.3 {the deviation is taken against the ngspice figure, not the prediction} -body {
    # 1.05 against 1.0 is 5% of ngspice; 1.0 against 1.05 is 4.76%, inside
    list [::leisize::test::within 1.051 1.0 gm] [::leisize::test::within 1.0 1.051 gm]
} -result {0 1}

test check-1.4 {the integrator's output noise fails just past 15% at the largest cf} -body {
    set measured [dict create "output_nv 0.9p" 100.0 "output_nv 6.3p" 40.0]
    list [dict get [lindex [::leisize::check::compare {output_nv 46.04} $measured] 0] within] \
         [dict get [lindex [::leisize::check::compare {output_nv 45.96} $measured] 0] within]
} -result {0 1}

test check-1.5 {a figure with no tolerance or no ngspice figure fails} -body {
    list [catch {::leisize::check::compare {vos_mv 1.0} {vos_mv 1.0}} message] $message \
         [catch {::leisize::check::compare {ugf_mhz 100.0} {p1_mhz 0.05}} message] $message
} -result {1 {no tolerance for the figure 'vos_mv'} 1 {no ngspice figure for the prediction 'ugf_mhz'}}

# ==== worst =================================================================

test check-2.1 {the worst row is the one that uses most of its tolerance, in both orders} -body {
    set rows [::leisize::check::compare {gm 1.04 "pm_deg 6.3p" 64.5 gds 1.1} {gm 1.0 "pm_deg 6.3p" 60.0 gds 1.0}]
    set forward [dict get [::leisize::check::worst $rows] figure]
    set backward [dict get [::leisize::check::worst [lreverse $rows]] figure]
    list $forward $backward
} -result {{pm_deg 6.3p} {pm_deg 6.3p}}

test check-2.2 {of two unequal deviations of one figure, the larger is worst, in both orders} -body {
    set rows [::leisize::check::compare {"gm xm1" 1.02 "gm xm2" 0.96} {"gm xm1" 1.0 "gm xm2" 1.0}]
    list [dict get [::leisize::check::worst $rows] figure] \
         [dict get [::leisize::check::worst [lreverse $rows]] figure]
} -result {{gm xm2} {gm xm2}}

test check-2.3 {the output noise is held at the largest cf, whichever order the runs come in} -body {
    set forward [dict create "output_nv 0.9p" 100.0 "output_nv 6.3p" 40.0]
    set backward [dict create "output_nv 6.3p" 40.0 "output_nv 0.9p" 100.0]
    list [dict get [lindex [::leisize::check::compare {output_nv 41.0} $forward] 0] figure] \
         [dict get [lindex [::leisize::check::compare {output_nv 41.0} $backward] 0] figure]
} -result {{output_nv 6.3p} {output_nv 6.3p}}

test check-2.4 {the report says FAIL on one failure among passes} -body {
    set rows [::leisize::check::compare {gm 1.06 gds 1.0} {gm 1.0 gds 1.0}]
    set text [::leisize::check::report case $rows {}]
    list [llength [::leisize::check::failures $rows]] [lindex [split $text \n] end]
} -result {1 {CHECK FAIL: 1 of 2 predictions outside their tolerance}}

# ==== logs ==================================================================

test check-3.1 {the figures of a whole set of logs} -body {
    set measured [::leisize::check::measure [::leisize::test::checkfolders good $::leisize::test::goodruns]]
    list [format %.5f [dict get $measured p1_mhz]] [format %.2f [dict get $measured ugf_mhz]] \
         [format %.4f [dict get $measured noise_nv]] [format %.2f [dict get $measured "pm_deg 6.3p"]] \
         [format %.3f [dict get $measured "output_nv 6.3p"]] [format %.6f [dict get $measured "gm xm6"]] \
         [format %.4f [dict get $measured offset_mv]]
} -result {0.05330 159.61 8.4532 75.40 39.214 0.008876 1.8257}

foreach {number file what} {
    3.2 openloop_garbled    {a garbled device record}
    3.3 openloop_unfinished {a log that stops before its end}
    3.4 openloop_no_ugf     {a log without the unity-gain frequency}
    3.5 openloop_nan        {a pole that is not a number}
    3.6 ""                  {a missing log}
} {
    test check-$number "$what fails" -body {
        set runs [dict replace $::leisize::test::goodruns openloop $file]
        catch {::leisize::check::measure [::leisize::test::checkfolders $number $runs]}
    } -result 1
}

test check-3.7 {an ngspice error in the noise run fails} -body {
    set runs [dict replace $::leisize::test::goodruns noise noise_error]
    list [catch {::leisize::check::measure [::leisize::test::checkfolders 3.7 $runs]} message] \
         [string match "*ngspice error*" $message]
} -result {1 1}

test check-3.8 {an integrator output 50.3 mV from vcm voids its margin, 49.8 mV does not} -body {
    set railed [dict replace $::leisize::test::goodruns integrator_6.3p integrator_railed]
    set inside [dict replace $::leisize::test::goodruns integrator_6.3p integrator_inside]
    list [catch {::leisize::check::measure [::leisize::test::checkfolders 3.8a $railed]}] \
         [catch {::leisize::check::measure [::leisize::test::checkfolders 3.8b $inside]}]
} -result {1 0}

test check-3.9 {one offset sample gives no sigma} -body {
    set runs [dict replace $::leisize::test::goodruns offset offset_one]
    catch {::leisize::check::measure [::leisize::test::checkfolders 3.9 $runs]}
} -result 1

test check-3.10 {a sizing file without schematic predictions fails} -body {
    list [catch {::leisize::check::predictions [file join $cases small_miller.tcl]} message] \
         [string match "*no 'schematic tt'*" $message]
} -result {1 1}

test check-3.11 {the command needs exactly one sizing file, and a missing one fails} -body {
    list [catch {::leisize::main {check}} message] [string match "usage: leisize check*" $message] \
         [catch {::leisize::main {check build/tests/none.tcl}} message] \
         [string match "*cannot be read" $message]
} -result {1 1 1 1}

test check-3.12 {the command prints its usage on --help} -body {
    ::leisize::main {check --help}
} -match glob -output {usage: leisize check DESIGN*}

# ==== hand calculations =====================================================

# With a0 of 1000, f1 of 100 kHz and f2 of 200 MHz, and the output pole of rout (10 ohm)
# and the 1 pF load at 15.9 GHz, the phase is 135 deg behind at the f where
# atan(f/f1) + atan(f/f2) + atan(f/f3) = 135 deg, 195.3 MHz.
test check-4.1 {the poles read by the check deck against the hand calculation} -body {
    set cell [::leisize::test::macrocell poles {a0=1000 f1=100k f2=200meg}]
    set values [::leisize::check::common {kit sky130 vcm 0.9} {ibias 10e-6 rload 5e3 cload 1e-12} $cell]
    dict set values DEVICES ""
    set text [::leisize::spice::fill [::leisize::spice::template check_openloop.spice] $values]
    set folder [::leisize::test::spicerun sky130 check-4.1 $text]
    set measured [::leisize::check::measure [dict create openloop $folder]]
    set pi [expr {acos(-1)}]
    set f3 [expr {1.0 / (2 * $pi * 10 * 1e-12)}]
    set low 1e6
    set high 1e10
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set lag [expr {(atan($f / 100e3) + atan($f / 200e6) + atan($f / $f3)) * 180 / $pi}]
        if {$lag < 135} {set low $f} else {set high $f}
    }
    list [::leisize::test::nearly [dict get $measured p1_mhz] 0.1 0.02] \
         [::leisize::test::nearly [dict get $measured p2_mhz] [expr {$f / 1e6}] 0.02]
} -result {1 1}

# Two gm stages with no Miller capacitor have their poles at 1/(2 pi r c) exactly: 15.92 kHz
# (1 Mohm, 10 pF) and 15.92 MHz (100 kohm, 0.1 pF). The gain is 3 dB down where
# (1 + (f/p1)^2)(1 + (f/p2)^2) = 2, and the phase 135 deg behind where
# atan(f/p1) + atan(f/p2) = 135 deg.
test check-4.2 {the model's poles against the hand calculation} -body {
    set system [::leisize::test::twostage 2e-3 1e6 10e-12 10e-3 1e5 0.1e-12 1e-30]
    lassign [::leisize::model::poles $system] p1 p2
    set pi [expr {acos(-1)}]
    set f1 [expr {1.0 / (2 * $pi * 1e6 * 10e-12)}]
    set f2 [expr {1.0 / (2 * $pi * 1e5 * 0.1e-12)}]
    set hand {}
    foreach name {three lag} {
        set low 1.0
        set high 1e10
        for {set i 0} {$i < 80} {incr i} {
            set f [expr {sqrt($low * $high)}]
            if {$name eq "three"} {
                set past [expr {(1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2) > 2.0}]
            } else {
                set past [expr {(atan($f / $f1) + atan($f / $f2)) * 180 / $pi > 135.0}]
            }
            if {$past} {set high $f} else {set low $f}
        }
        dict set hand $name $f
    }
    list [::leisize::test::nearly $p1 [dict get $hand three] 0.01] \
         [::leisize::test::nearly $p2 [dict get $hand lag] 0.01] \
         [format %.3g [dict get $hand three]] [format %.3g [dict get $hand lag]]
} -result {1 1 1.59e+04 1.59e+07}

# With a near-ideal op-amp the output noise of the integrator is the input resistor's noise
# current through cf: sqrt(4kT/R) / (2 pi 1 MHz cf), 32.5 nV/rtHz for 10 kohm and 6.3 pF.
test check-4.3 {the integrator noise of the check deck against 4kTR through its noise gain} -body {
    set folder [file join $::leisize::test::root build tests check-4.3-passives]
    set corner {name tt process tt temp 27}
    ::leisize::spice::folder sky130 $folder [::leisize::passives::deck sky130 $corner]
    ::leisize::spice::runall [list [dict create folder $folder kit sky130]] 1
    set figures [::leisize::passives::figures $folder]
    set design {kit sky130 vcm 0.9}
    set integrator {ibias 10e-6 rload 5e3 cload 1e-12}
    set cell [::leisize::test::macrocell noise {a0=1e6 rnoise=1}]
    set text [::leisize::check::integratordeck $design $integrator $cell $figures 6.3e-12]
    set run [::leisize::test::spicerun sky130 check-4.3 $text]
    set measured [::leisize::check::measure [dict create integrator_6.3p $run]]
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set expected [expr {sqrt($kt4 / [dict get $figures rin]) / (2 * acos(-1) * 1e6 * 6.3e-12) * 1e9}]
    list [::leisize::test::nearly [dict get $measured "output_nv 6.3p"] $expected 0.03] \
         [format %.1f $expected]
} -result {1 32.5}

# sigma = sqrt(AVTn^2 / (W1 L1) + (gm3/gm1)^2 AVTp^2 / (W3 L3)), with the beta terms under
# 1% of it at these overdrives
test check-4.4 {the Pelgrom offset of the SKY130 sizing against the hand calculation} -body {
    set path [file join $::leisize::test::root designs miller_sky130.tcl]
    set design [::leisize::sizing::readdict $path design "sizing file"]
    set fit [file join $::leisize::test::root build tables sky130 pelgrom.tsv]
    set avtn [lindex [::leisize::pelgrom::load $fit nfet_01v8] 0]
    set avtp [lindex [::leisize::pelgrom::load $fit pfet_01v8] 0]
    dict with design devices {}
    set ratio [expr {[dict get $design operating load gm] / [dict get $design operating pair gm]}]
    set sigma [expr {sqrt($avtn ** 2 / ([dict get $pair w] * [dict get $pair l])
        + $ratio ** 2 * $avtp ** 2 / ([dict get $load w] * [dict get $load l]))}]
    ::leisize::test::nearly [dict get $design offset_mv] $sigma 0.02
} -result 1

# ==== both kits =============================================================

# Each prediction outside its tolerance is a listed miss with its figure; a run that cannot
# finish fails the test.
foreach kit {sky130 sg13g2} {
    test check-5.[expr {$kit eq "sky130" ? 1 : 2}] "leisize check on miller_$kit" -body {
        set path [file join $::leisize::test::root designs miller_$kit.tcl]
        lassign [::leisize::check::run $path [file join $::leisize::test::root designs integrator.tcl] \
            [::leisize::spice::cores]] rows text
        puts $text
        foreach row [::leisize::check::failures $rows] {
            set ::leisize::test::misses(check-miller_$kit-[string map {" " _} [dict get $row figure]]) \
                [string trim [::leisize::check::line $row]]
        }
        file exists [file join $::leisize::test::root build check miller_$kit.txt]
    } -result 1
}

# ==== unity-gain frequency against ngspice ==================================

# The model's unity-gain frequency into 1 pF at named corners, without the wiring estimate,
# against the check's open-loop deck run at each corner's process, temperature and supply.
# The deck draws Cc and Rz with the nominal passive cards, so the model takes the passives
# of tt at every corner too. Returns the figures of each corner and a line for each one
# outside 5%.
proc ::leisize::test::ugfmisses {kit corners} {
    variable root
    set path [file join $root designs miller_$kit.tcl]
    set design [::leisize::sizing::load $path]
    set context [::leisize::size::context $kit miller [file join $root designs integrator.tcl]]
    set integrator [dict get $context integrator]
    set nominal [dict get $context passives [dict get [lindex [dict get $context corners] 0] name]]
    set cell [file join $root build tests check-ugf-$kit.spice]
    file mkdir [file dirname $cell]
    ::leisize::netlist::write $design $path $cell
    set jobs {}
    foreach name $corners {
        set corner [lsearch -inline -index 1 [dict get $context corners] $name]
        set values [::leisize::check::common $design $integrator $cell]
        dict set values MODELS [::leisize::check::models $kit [dict get $corner process] nominal]
        dict set values TEMP [dict get $corner temp]
        dict set values VDD [dict get $corner vdd]
        dict set values DEVICES ""
        set folder [file join $root build tests check-ugf-$kit-$name]
        ::leisize::spice::folder $kit $folder \
            [::leisize::spice::fill [::leisize::spice::template check_openloop.spice] $values]
        lappend jobs [dict create folder $folder kit $kit]
        dict set context passives $name $nominal
        dict set model $name [dict get [::leisize::size::corner $context $design $corner ugf 0] ugf_mhz]
    }
    ::leisize::check::outcome [::leisize::spice::runall $jobs [::leisize::spice::cores]]
    set figures {}
    set misses {}
    foreach name $corners job $jobs {
        set measured [dict get [::leisize::check::measure [dict create openloop [dict get $job folder]]] \
            ugf_mhz]
        set deviation [expr {[dict get $model $name] / $measured - 1.0}]
        set line [format "%s %s: model %.1f MHz, ngspice %.1f MHz, %+.1f%%" $kit $name \
            [dict get $model $name] $measured [expr {$deviation * 100.0}]]
        lappend figures $line
        if {abs($deviation) > 0.05} {
            lappend misses $line
        }
    }
    puts [join $figures \n]
    return $misses
}

foreach kit {sky130 sg13g2} {
    test check-7.[expr {$kit eq "sky130" ? 1 : 2}] "the $kit model's unity-gain frequency at tt,\
            slow_cold and fs_cold is within 5% of ngspice" -body {
        ::leisize::test::ugfmisses $kit {tt slow_cold fs_cold}
    } -result {}
}

test check-6.1 {a single-pole response writes no poles, and the check then fails on them} -body {
    set system [::leisize::circuit::build {{v in 0 1.0} {gm out 0 in 0 1e-3} {g out 0 1e-6}
        {c out 0 1e-12}}]
    list [catch {::leisize::model::poles $system}] \
         [catch {::leisize::check::predictions [file join $cases check_no_poles.tcl]} message] \
         [string match "*no 'p1_mhz'*" $message]
} -result {1 1 1}
