# ---------------------------------------------------------------------------
# pelgrom.test  mismatch pairs and the Pelgrom fit
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== harness ===============================================================

# a .param value of a model file
proc ::leisize::test::modelparam {path name} {
    set handle [open [file join $::env(PDK_ROOT) $path] r]
    set text [read $handle]
    close $handle
    if {![regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        error "$path has no parameter $name"
    }
    return $value
}

proc ::leisize::test::fitrow {kit device index} {
    variable root
    set rows {}
    foreach row [::leisize::pelgrom::rows [file join $root build tables $kit pelgrom.tsv]] {
        if {[dict get $row device] eq $device} {
            lappend rows $row
        }
    }
    return [lindex $rows $index]
}

proc ::leisize::test::within {value hand tolerance} {
    if {abs($value / $hand - 1) <= $tolerance} {
        return ok
    }
    return "[format %.4g $value] against [format %.4g $hand]"
}

# ==== fit ===================================================================

test pelgrom-1.1 {sigmas on the law give its coefficient} -body {
    set geometries {{w 4 l 0.5 nf 1} {w 10 l 1 nf 2} {w 40 l 2 nf 8}}
    set values [lmap g $geometries {expr {5.0 / sqrt([dict get $g w] * [dict get $g l])}}]
    format %.6f [::leisize::pelgrom::coefficient $geometries $values]
} -result 5.000000

# A is 6 at the first area and 4 at the second; each counts alike in relative terms.
test pelgrom-1.2 {unequal coefficients in both orders} -body {
    set first [::leisize::pelgrom::coefficient {{w 1 l 1} {w 4 l 1}} {6 2}]
    set second [::leisize::pelgrom::coefficient {{w 4 l 1} {w 1 l 1}} {2 6}]
    list [format %.4f $first] [format %.4f $second]
} -result {4.6154 4.6154}

test pelgrom-1.3 {one area is not a fit} -body {
    ::leisize::pelgrom::coefficient {{w 1 l 1}} {6}
} -returnCodes error -match glob -result {a Pelgrom fit needs two areas or more*}

test pelgrom-1.4 {a sigma of zero fails} -body {
    ::leisize::pelgrom::coefficient {{w 1 l 1} {w 4 l 1}} {6 0}
} -returnCodes error -result {a Pelgrom fit needs sigmas above zero, not 0}

# ==== decks =================================================================

test pelgrom-2.1 {pairs are drawn with fingers and never with m} -body {
    set found {}
    foreach kit [::leisize::kit::names] {
        set device [lindex [dict keys [::leisize::kit::get $kit devices]] 0]
        set deck [::leisize::pelgrom::deck $kit $device {w 40 l 2 nf 8} 8]
        lappend found [regexp -nocase {\sm\s*=} $deck] \
            [regexp "[::leisize::kit::get $kit fingers]=8\n" $deck]
    }
    set found
} -result {0 1 0 1}

# Four devices of W 25 um as m share one draw, so their pair is as poor as one W 25 um
# pair, while W 100 um as 4 fingers is one draw over four times the area.
test pelgrom-2.2 {W 25 um drawn four times as m against W 100 um as 4 fingers} -body {
    set fingers [::leisize::test::spicerun sky130 pelgrom_fingers \
        [::leisize::pelgrom::deck sky130 nfet_01v8 {w 100 l 1 nf 4} 21]]
    set text [::leisize::pelgrom::deck sky130 nfet_01v8 {w 25 l 1 nf 1} 21]
    regsub -all -line {nf=1$} $text "nf=1 m=4" text
    regsub -all -line {vref 25$} $text "vref 100" text
    set multiplied [::leisize::test::spicerun sky130 pelgrom_m $text]
    set fingers [dict get [::leisize::pelgrom::sigma sky130 nfet_01v8 $fingers] sigma_dvt]
    set multiplied [dict get [::leisize::pelgrom::sigma sky130 nfet_01v8 $multiplied] sigma_dvt]
    set avt [lindex [::leisize::pelgrom::load \
        [file join $::leisize::test::root build tables sky130 pelgrom.tsv] nfet_01v8] 0]
    list [expr {$multiplied / $fingers > 1.6 && $multiplied / $fingers < 2.5}] \
        [::leisize::test::within $fingers [expr {$avt / 10.0}] 0.2]
} -result {1 ok}

# ==== against the models' own mismatch parameters ==========================

# sigma(dVT) of a pair is sqrt(2) times a device's. SKY130 scales its term by
# (0.064/l + 0.992) (0.245/w + 0.965) (0.056/(w l) + 0.999), which is 0.994 at W 40, L 2.
test pelgrom-3.1 {SKY130 sigma(dVT) at the largest area by hand} -body {
    set found {}
    foreach device {nfet_01v8 pfet_01v8} {
        set row [::leisize::test::fitrow sky130 $device 2]
        set a [::leisize::test::modelparam sky130A/libs.tech/combined/continuous/models_global.spice \
            sw_mm_vth0_sky130_fd_pr__$device]
        set w [dict get $row w]
        set l [dict get $row l]
        set scale [expr {(0.064 / $l + 0.992) * (0.245 / $w + 0.965) * (0.056 / ($w * $l) + 0.999)}]
        set hand [expr {sqrt(2) * 1e3 * $a / sqrt($w * $l) * $scale}]
        lappend found [::leisize::test::within [dict get $row sigma_dvt] $hand 0.1]
    }
    set found
} -result {ok ok}

test pelgrom-3.2 {SKY130 has no beta mismatch, and the fit finds none} -body {
    set found {}
    foreach device {nfet_01v8 pfet_01v8} {
        lappend found [expr {[dict get [::leisize::test::fitrow sky130 $device 0] abeta] < 0.2}]
    }
    set found
} -result {1 1}

# SG13G2 draws delvto and factuo over sqrt(W L), and W and L themselves by fixed amounts.
test pelgrom-3.3 {SG13G2 sigma(dVT) and sigma(dbeta/beta) at the largest area by hand} -body {
    set file ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib
    set found {}
    foreach {device prefix} {sg13_lv_nmos sg13g2_lv_nmos sg13_lv_pmos sg13g2_lv_pmos} {
        set row [::leisize::test::fitrow sg13g2 $device 2]
        set w [dict get $row w]
        set l [dict get $row l]
        set root [expr {sqrt($w * $l)}]
        set vt [::leisize::test::modelparam $file ${prefix}_delvto_mm]
        set mobility [::leisize::test::modelparam $file ${prefix}_factuo_mm]
        set dw [expr {[::leisize::test::modelparam $file ${prefix}_dw_mm] * 1e6}]
        set dl [expr {[::leisize::test::modelparam $file ${prefix}_dl_mm] * 1e6}]
        set hand [expr {sqrt(2) * 1e3 * $vt / $root}]
        lappend found [::leisize::test::within [dict get $row sigma_dvt] $hand 0.1]
        set hand [expr {sqrt(2) * 100 * sqrt(($mobility / $root) ** 2 + ($dw / $w) ** 2 + ($dl / $l) ** 2)}]
        lappend found [::leisize::test::within [dict get $row sigma_dbeta] $hand 0.15]
    }
    set found
} -result {ok ok ok ok}

# ==== files and runs ========================================================

test pelgrom-4.1 {a garbled sigma fails} -body {
    ::leisize::pelgrom::load [file join $cases pelgrom_garbled.tsv] nfet_01v8
} -returnCodes error -match glob -result {*column sigma_dvt: '1.5o9' is not a number}

test pelgrom-4.2 {a missing column fails} -body {
    ::leisize::pelgrom::load [file join $cases pelgrom_columns.tsv] nfet_01v8
} -returnCodes error -match glob -result {*columns 'device w l nf area pairs sigma_dvt sigma_dbeta avt', expected*}

test pelgrom-4.3 {a missing fit fails} -body {
    ::leisize::pelgrom::load [file join $cases no_such_fit.tsv] nfet_01v8
} -returnCodes error -match glob -result {*cannot be read}

test pelgrom-4.4 {a device that the fit does not hold fails} -body {
    ::leisize::pelgrom::load [file join $::leisize::test::root build tables sky130 pelgrom.tsv] nokit_fet
} -returnCodes error -match glob -result {*has no device 'nokit_fet'}

test pelgrom-4.5 {a run without one of its samples fails} -body {
    set source [file join $::leisize::test::root build runs sky130_pelgrom_nfet_01v8_1]
    set folder [file join $::leisize::test::root build tests pelgrom_missing]
    file delete -force $folder
    file mkdir $folder
    set lines [split [::leisize::test::readfile [file join $source run.log]] \n]
    set index [lsearch -glob $lines "pair * 17 *"]
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle [join [lreplace $lines $index $index] \n]
    close $handle
    ::leisize::pelgrom::sigma sky130 nfet_01v8 $folder
} -returnCodes error -match glob -result {*no sample of pair 17 at current*}
