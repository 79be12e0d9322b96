# ---------------------------------------------------------------------------
# benches.test  testbench figures against hand calculations
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::leisize::test {
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# ==== harness ===============================================================

# A bench runs with the macromodel in place of the op-amp, at tt and 27 C.
proc ::leisize::test::bench {bench tag params {kit 0}} {
    variable root
    variable kitlib
    set folder [file join $root build tests $bench-$tag]
    file mkdir $folder

    set handle [open [file join $root benches $bench.spice]]
    set body [join [lrange [split [read $handle] \n] 1 end] \n]
    close $handle

    set deck [file join $folder deck.spice]
    set handle [open $deck w]
    puts $handle "* $bench with the macromodel ($tag)"
    if {$kit} {
        puts $handle ".lib $kitlib tt"
    }
    puts $handle ".include [file join $root tests cases macromodel.spice]"
    puts $handle ".param $params"
    puts $handle $body
    close $handle

    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle

    set log [file join $folder run.log]
    catch {exec sh -c "cd '$folder' && ngspice -b deck.spice >run.log 2>&1"}
    return [figures $log]
}

# figures printed as 'name = number'; a name whose measure failed maps to 'failed'
proc ::leisize::test::figures {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        } elseif {[regexp {^\s*(\w+)\s*=\s*failed} $line -> name]} {
            dict set found $name failed
        }
    }
    return $found
}

# Unity-gain frequency and phase margin of the two-pole model, in a loop whose feedback factor
# is 1, or s*tau/(1 + s*tau) for the integrator with tau = Rin*cf.
proc ::leisize::test::twopole {a0 f1 f2 {tau 0}} {
    set pi [expr {acos(-1)}]
    set low 1.0
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {$a0 / sqrt(1 + ($f / $f1) ** 2) / sqrt(1 + ($f / $f2) ** 2)}]
        if {$tau > 0} {
            set wt [expr {2 * $pi * $f * $tau}]
            set gain [expr {$gain * $wt / sqrt(1 + $wt ** 2)}]
        }
        if {$gain > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set phase [expr {-atan($f / $f1) - atan($f / $f2)}]
    if {$tau > 0} {
        set phase [expr {$phase + $pi / 2 - atan(2 * $pi * $f * $tau)}]
    }
    return [list $f [expr {180 + $phase * 180 / $pi}]]
}

proc ::leisize::test::near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# ==== openloop ==============================================================

test bench-1.1 {open-loop gain, unity-gain frequency and supply current} -body {
    set figures [::leisize::test::bench openloop nominal {a0=1000 f1=100k f2=200meg}]
    lassign [::leisize::test::twopole 1000 100e3 200e6] ugf pm
    list [::leisize::test::near [dict get $figures gain_db] 60.0 0.05] \
         [::leisize::test::near [dict get $figures ugf_mhz] [expr {$ugf / 1e6}] 0.5] \
         [::leisize::test::near [dict get $figures idd_ma] [expr {1e3 * (1.8 / 3600 + 10e-6)}] 0.001]
} -result {1 1 1}

test bench-1.2 {a model that never reaches unity gain prints no ugf} -body {
    set figures [::leisize::test::bench openloop lowgain {a0=0.5 f1=100k f2=200meg}]
    expr {![dict exists $figures ugf_mhz] || [dict get $figures ugf_mhz] eq "failed"}
} -result 1

# ==== noise =================================================================

test bench-2.1 {input-referred noise of a lone 5 kohm resistor} -body {
    set figures [::leisize::test::bench noise rnoise {rnoise=5k}]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 5000) * 1e9}]
    ::leisize::test::near [dict get $figures vn_nv] $expected 0.05
} -result 1

test bench-2.2 {noise behind the first pole is read at 1 MHz, not at another point} -body {
    set figures [::leisize::test::bench noise rising {a0=10 rnoise=1 noisy2=1}]
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set behind [expr {sqrt($kt4 * 1000) * sqrt(1 + (1e6 / 100e3) ** 2) / 10}]
    set expected [expr {sqrt($behind ** 2 + $kt4 * 1) * 1e9}]
    ::leisize::test::near [dict get $figures vn_nv] $expected 0.05
} -result 1

# ==== offset ================================================================

test bench-3.1 {offset of a follower, in both senses} -body {
    set up [::leisize::test::bench offset positive {a0=1e6 vos=1m}]
    set down [::leisize::test::bench offset negative {a0=1e6 vos=-2m}]
    list [::leisize::test::near [dict get $up vos_mv] -1.0 0.01] [::leisize::test::near [dict get $down vos_mv] 2.0 0.01]
} -result {1 1}

# ==== integrator ============================================================

test bench-4.1 {loop-probe phase margin against the two-pole calculation} -body {
    set figures [::leisize::test::bench integrator nominal {a0=1000 f1=100k f2=200meg cf=0.9p} 1]
    lassign [::leisize::test::twopole 1000 100e3 200e6 [expr {10e3 * 0.9e-12}]] ugf pm
    ::leisize::test::near [dict get $figures pm_deg] $pm 1.0
} -result 1

test bench-4.2 {an output 48 mV off vcm keeps its margin} -body {
    set figures [::leisize::test::bench integrator inside {a0=1000 f1=100k f2=200meg vos=48m} 1]
    list [expr {[dict get $figures dc_error_mv] < 50}] [expr {[dict get $figures pm_deg] > 60}]
} -result {1 1}

test bench-4.3 {an output just past 50 mV off vcm voids the margin, in both senses} -body {
    set above [::leisize::test::bench integrator above {a0=1000 f1=100k f2=200meg vos=51m} 1]
    set below [::leisize::test::bench integrator below {a0=1000 f1=100k f2=200meg vos=-52m} 1]
    list [expr {[dict get $above dc_error_mv] > 50}] [expr {[dict get $above pm_deg] < 60}] \
         [expr {[dict get $below dc_error_mv] > 50}] [expr {[dict get $below pm_deg] < 60}]
} -result {1 1 1 1}

# ==== common mode ===========================================================

# the decks of a folder whose .param vcm is not the sizing file's vcm
proc ::leisize::test::mismatched {sizing folder} {
    variable root
    set design [::leisize::sizing::load [file join $root designs $sizing]]
    set wrong {}
    foreach path [lsort [glob [file join $root $folder *.spice]]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp -line {^\.param\s+vcm\s*=\s*(\S+)} $text -> vcm] || $vcm != [dict get $design vcm]} {
            lappend wrong [file tail $path]
        }
    }
    return $wrong
}

test bench-5.1 {every bench holds the common mode of the sizing file} -body {
    ::leisize::test::mismatched miller_sky130.tcl benches
} -result {}

test bench-5.2 {every SG13G2 bench holds the common mode of its own sizing file} -body {
    ::leisize::test::mismatched miller_sg13g2.tcl [file join benches sg13g2]
} -result {}
