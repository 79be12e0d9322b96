# ---------------------------------------------------------------------------
# filter.test  leapfrog synthesis, model and bench reader
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*
package require leisize::filter

namespace eval ::leisize::test {
    # the op-amps of the model tests: near ideal, and the design review's 100 MHz op-amp
    # (60 dB, first pole 100 kHz, second pole 135 MHz)
    variable ideal  {::leisize::filter::macromodel 1e9 1e5 1e15 1e-3 0.0}
    variable review {::leisize::filter::macromodel 1e3 1e5 135e6 10 0.0}
    variable prototype {order 4 ripple 0.5 edge 10e6 r 10e3 targets {pm 63}}
}

# |H| of the normalised 0.5 dB prototype at w rad/s from its poles, with the DC gain g5/(1+g5)
proc ::leisize::test::prototypegain {w} {
    set poles {{-0.1753 1.0163} {-0.4233 0.4209}}
    set gain [expr {1.9841 / 2.9841}]
    foreach pole $poles {
        lassign $pole re im
        set dc [expr {$re ** 2 + $im ** 2}]
        set gain [expr {$gain * $dc / (hypot(-$re, $w - $im) * hypot(-$re, $w + $im))}]
    }
    return $gain
}

# the ideal network as model values, with no body capacitance
proc ::leisize::test::idealvalues {} {
    variable prototype
    return [::leisize::filter::ideal $prototype]
}

# ==== prototype =============================================================

test filter-1.1 {element values of the 0.5 dB fourth-order prototype from the formulas} -body {
    lmap value [::leisize::filter::prototype 4 0.5] expected {1.6703 1.1926 2.3661 0.8419 1.9841} {
        expr {abs($value - $expected) < 5e-4}
    }
} -result {1 1 1 1 1}

test filter-1.2 {poles of the prototype} -body {
    lmap pole [::leisize::filter::poles 4 0.5] expected {{-0.1753 1.0163} {-0.4233 0.4209}} {
        expr {abs([lindex $pole 0] - [lindex $expected 0]) < 5e-4
            && abs([lindex $pole 1] - [lindex $expected 1]) < 5e-4}
    }
} -result {1 1}

test filter-1.3 {an odd order ends in a unit load} -body {
    lindex [::leisize::filter::prototype 3 0.5] end
} -result 1.0

test filter-1.4 {the leapfrog with an ideal op-amp gives 0.50 dB and 10.0 MHz} -body {
    set ideal $::leisize::test::ideal
    set figures [::leisize::filter::response [::leisize::test::idealvalues] $ideal]
    list [expr {abs([dict get $figures ripple_db] - 0.5) < 0.005}] \
        [expr {abs([dict get $figures cutoff_mhz] - 10.0) < 0.005}] \
        [expr {abs([dict get $figures dc_gain_db] - 20 * log10(1.9841 / 2.9841)) < 0.005}]
} -result {1 1 1}

test filter-1.5 {the model's gain in the passband against the poles} -body {
    set ideal $::leisize::test::ideal
    lmap f {1e6 3e6 7e6 9.5e6} {
        set expected [expr {20 * log10([::leisize::test::prototypegain [expr {$f / 10e6}]])}]
        expr {abs([::leisize::filter::gain [::leisize::test::idealvalues] $ideal $f] - $expected) < 0.01}
    }
} -result {1 1 1 1}

test filter-1.6 {a filter file with another order, a ripple out of range or no target fails} -setup {
    set folder [file join $::leisize::test::root build tests filterfile]
    file mkdir $folder
    set cases {
        order {set filter {order 5 ripple 0.5 edge 10e6 r 10e3 opamp x integrator y targets {pm 63}}}
        ripple {set filter {order 4 ripple 5 edge 10e6 r 10e3 opamp x integrator y targets {pm 63}}}
        target {set filter {order 4 ripple 0.5 edge 10e6 r 10e3 opamp x integrator y targets {}}}
        opamp {set filter {order 4 ripple 0.5 edge 10e6 r 10e3 integrator y targets {pm 63}}}
    }
} -body {
    set messages {}
    dict for {name text} $cases {
        set path [file join $folder $name.tcl]
        set handle [open $path w]
        puts $handle $text
        close $handle
        catch {::leisize::filter::load $path} message
        lappend messages [regexp {order 5|ripple '5'|targets pm|'opamp'} $message]
    }
    set messages
} -result {1 1 1 1}

# ==== noise =================================================================

test filter-2.1 {the input resistor's 4kTR through its own gain against the poles} -body {
    set ideal $::leisize::test::ideal
    set noise [::leisize::filter::noise [::leisize::test::idealvalues] $ideal 0.0 27 1e6]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 10e3) * [::leisize::test::prototypegain 0.1]}]
    set measured [dict get $noise each r1a]
    list [expr {abs($measured / $expected - 1) < 0.01}] [expr {[dict get $noise opamps] == 0.0}]
} -result {1 1}

test filter-2.2 {an op-amp's input noise adds in power to the resistors'} -body {
    set ideal $::leisize::test::ideal
    set quiet [::leisize::filter::noise [::leisize::test::idealvalues] $ideal 0.0 27 1e6]
    set noisy [::leisize::filter::noise [::leisize::test::idealvalues] $ideal 10e-9 27 1e6]
    set sum [expr {hypot([dict get $noisy resistors], [dict get $noisy opamps])}]
    list [expr {abs([dict get $noisy total] / $sum - 1) < 1e-9}] \
        [expr {abs([dict get $quiet resistors] / [dict get $noisy resistors] - 1) < 1e-9}] \
        [expr {[dict get $noisy opamps] > 10e-9}]
} -result {1 1 1}

# ==== corrections ===========================================================

test filter-3.1 {the uncorrected filter on the review's 100 MHz op-amp peaks} -body {
    set review $::leisize::test::review
    set peak -Inf
    foreach f {7e6 8e6 8.5e6 9e6 9.5e6 10e6} {
        set peak [expr {max($peak, [::leisize::filter::gain [::leisize::test::idealvalues] $review $f])}]
    }
    expr {$peak - 20 * log10(1.9841 / 2.9841) > 3.0}
} -result 1

test filter-3.2 {the corrections fitted on that op-amp bring ripple and cutoff back} -body {
    set review $::leisize::test::review
    set prototype $::leisize::test::prototype
    set figures {area 2e-15 perimeter 0 r0 0 r1 100 rin 10e3 cin 0}
    set filter [dict merge $prototype {r 10e3}]
    lassign [::leisize::filter::fit sky130 $filter $figures [list $review]] corrections
    set values [::leisize::filter::values sky130 $figures \
        [::leisize::filter::components sky130 $figures $filter $corrections]]
    set response [::leisize::filter::response $values $review]
    list [expr {abs([dict get $response ripple_db] - 0.5) < 0.15}] \
        [expr {abs([dict get $response cutoff_mhz] / 10.0 - 1) < 0.03}]
} -result {1 1}

# ==== margins and the bench's log ===========================================

test filter-4.1 {the least of unequal margins, in both orders} -body {
    list [::leisize::filter::least {1 70.0 2 61.5 3 80.0}] [::leisize::filter::least {3 80.0 2 61.5 1 70.0}] \
        [::leisize::filter::least {1 61.5 2 70.0}] [::leisize::filter::least {2 70.0 1 61.5}]
} -result {{2 61.5} {2 61.5} {1 61.5} {1 61.5}}

test filter-4.2 {a margin turned by whole turns is taken into -180 to 180 deg} -body {
    list [::leisize::filter::turn 428.8] [::leisize::filter::turn 69.0] [::leisize::filter::turn -300.0]
} -match regexp -result {^68\.8\d* 69\.0 60\.0$}

proc ::leisize::test::benchlog {name figures} {
    set path [file join $::leisize::test::root build tests filterlog $name.log]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "Circuit: * filter bench"
    dict for {key value} $figures {
        puts $handle "$key = $value"
    }
    close $handle
    return $path
}

namespace eval ::leisize::test {
    variable goodlog {dc_gain_db -3.55 ripple_db 0.42 cutoff_mhz 10.1 pm1_deg 80 pm2_deg 82
        pm3_deg 79 pm4_deg 78 pm5_deg 69.9 pm6_deg 70.2 filter_pm_deg 69.9 startup_mv 0.4
        noise_out_nv 44}
    variable rows {
        {name filter_pm figure filter.filter_pm_deg min 60}
        {name filter_startup figure filter.startup_mv max 50}
        {name ripple figure filter.ripple_db min 0.4 max 0.6 stretch true}
        {name gain figure openloop.gain_db min 60}
    }
}

test filter-4.3 {a margin just under 60 deg and a distance just over 50 mV are misses} -body {
    set goodlog $::leisize::test::goodlog
    set rows $::leisize::test::rows
    set log [::leisize::test::benchlog near [dict merge $goodlog {pm3_deg 59.9 filter_pm_deg 59.9 startup_mv 50.1}]]
    set inside [::leisize::test::benchlog inside [dict merge $goodlog {pm3_deg 60.0 filter_pm_deg 60.0 startup_mv 50.0}]]
    list [::leisize::filter::judge [::leisize::filter::readbench $log] $rows] \
        [::leisize::filter::judge [::leisize::filter::readbench $inside] $rows]
} -result {{{filter_pm 59.9 {min 60}} {filter_startup 50.1 {max 50}}} {}}

test filter-4.4 {a missing log, a missing figure, a garbled figure and a wrong least margin fail} -body {
    set goodlog $::leisize::test::goodlog
    set messages {}
    lappend messages [catch {::leisize::filter::readbench /nonexistent/run.log}]
    lappend messages [catch {::leisize::filter::readbench [::leisize::test::benchlog short [dict remove $goodlog startup_mv]]}]
    lappend messages [catch {::leisize::filter::readbench [::leisize::test::benchlog garbled [dict merge $goodlog {pm2_deg 8o}]]}]
    lappend messages [catch {::leisize::filter::readbench [::leisize::test::benchlog nan [dict merge $goodlog {ripple_db nan}]]}]
    lappend messages [catch {::leisize::filter::readbench [::leisize::test::benchlog wrong [dict merge $goodlog {filter_pm_deg 70.2}]]}]
    lappend messages [catch {::leisize::filter::readbench [::leisize::test::benchlog good $goodlog]}]
} -result {1 1 1 1 1 0}

# ==== check =================================================================

test filter-5.1 {leisize check holds the committed filter's predictions against the bench at tt} -body {
    set here [pwd]
    cd $::leisize::test::root
    set failed [catch {::leisize::filter::check designs/filter_sky130.tcl} result]
    cd $here
    if {$failed} {
        error $result
    }
    lmap row [lindex $result 0] {dict get $row within}
} -result {1 1 1}

test filter-5.2 {a prediction just past each tolerance fails, in both senses} -body {
    set measured {ripple_db 0.40 cutoff_mhz 10.0 noise_out_nv 40.0}
    set outside {ripple_db 0.501 cutoff_mhz 10.31 noise_out_nv 46.1}
    set below {ripple_db 0.299 cutoff_mhz 9.69 noise_out_nv 33.9}
    set inside {ripple_db 0.499 cutoff_mhz 10.29 noise_out_nv 45.9}
    lmap predicted [list $outside $below $inside] {
        lmap row [::leisize::check::compare $predicted $measured] {dict get $row within}
    }
} -result {{0 0 0} {0 0 0} {1 1 1}}

test filter-3.3 {an inverter with its input capacitor alone falls under 60 deg, the fitted pair holds it} -body {
    # the review's op-amp with 1.1 pF at its inverting input
    set opamp {::leisize::filter::macromodel 1e3 1e5 135e6 10 1.1e-12}
    set prototype $::leisize::test::prototype
    set figures {area 2e-15 perimeter 0 r0 0 r1 100 rin 10e3 cin 0}
    set alone [::leisize::filter::centre sky130 $prototype $figures {rc {} inverter {}} [list $opamp] 5 \
        [list ::leisize::filter::setci 5 0.0] 0.0 3e-12]
    set values [::leisize::filter::values sky130 $figures [::leisize::filter::components sky130 \
        $figures $prototype [dict create inverter [dict create 5 [list 0.0 $alone]]]]]
    set before [dict get [::leisize::filter::stagemargin $values $opamp 5] pm]
    lassign [::leisize::filter::fit sky130 $prototype $figures [list $opamp]] corrections report
    list [expr {$before < 60}] [expr {[dict get $report 5 least] >= 63}] \
        [expr {[lindex [dict get $corrections inverter 5] 0] > 0}]
} -result {1 1 1}
