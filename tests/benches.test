# ---------------------------------------------------------------------------
# benches.test  testbench figures against hand calculations
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::leisize::test {
    variable kitlib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# ==== harness ===============================================================

# the library lines of a kit at tt: 0 for none, 1 for SKY130, or sg13g2
proc ::leisize::test::kitlines {kit} {
    variable kitlib
    switch -- $kit {
        0 {
            return {}
        }
        1 {
            return [list ".lib $kitlib tt"]
        }
        sg13g2 {
            return [split [::leisize::kit::passives sg13g2 tt "" ""] \n]
        }
    }
    error "no kit '$kit'"
}

# Runs deck.spice in its folder and returns its figures. SG13G2 needs the kit's own
# .spiceinit, which loads the OSDI resistor model and reads PDK.
proc ::leisize::test::simulate {folder kit} {
    set handle [open [file join $folder .spiceinit] w]
    if {$kit eq "sg13g2"} {
        set source [open [::leisize::kit::spiceinit sg13g2]]
        puts $handle [read $source]
        close $source
        puts $handle "set num_threads=1"
        set environment [join [lmap {name value} [::leisize::kit::get sg13g2 environment] {
            string cat $name = $value " "
        }] {}]
    } else {
        puts $handle "set ngbehavior=hsa\nset num_threads=1"
        set environment ""
    }
    close $handle

    catch {exec sh -c "cd '$folder' && ${environment}ngspice -b deck.spice >run.log 2>&1"}
    return [figures [file join $folder run.log]]
}

# A bench runs with the macromodel in place of the op-amp, at tt and 27 C. The parameters
# follow the bench's own as well, because the last .param of a name is the one that holds.
# Map is applied to the bench's text, for example to point an include at a test netlist.
proc ::leisize::test::bench {bench tag params {kit 0} {map {}}} {
    variable root
    set folder [file join $root build tests $bench-$tag]
    file mkdir $folder

    set handle [open [file join $root benches $bench.spice]]
    set body [string map $map [join [lrange [split [read $handle] \n] 1 end] \n]]
    close $handle

    set handle [open [file join $folder deck.spice] w]
    puts $handle "* $bench with the macromodel ($tag)"
    foreach line [kitlines $kit] {
        puts $handle $line
    }
    puts $handle ".include [file join $root tests cases macromodel.spice]"
    puts $handle ".param $params"
    puts $handle [regsub {\n\.end\s*$} $body "\n.param $params\n.end\n"]
    close $handle

    return [simulate $folder $kit]
}

# A deck of tests/cases with the kit's library at tt. Its figures are kept for the session,
# because loading the SKY130 library takes seconds.
proc ::leisize::test::kitdeck {name kit} {
    variable root
    variable kitdecks
    if {[info exists kitdecks($name)]} {
        return $kitdecks($name)
    }
    set folder [file join $root build tests $name]
    file mkdir $folder

    set handle [open [file join $root tests cases $name.spice]]
    set lines [split [read $handle] \n]
    close $handle

    set handle [open [file join $folder deck.spice] w]
    puts $handle [join [linsert $lines 1 {*}[kitlines $kit]] \n]
    close $handle

    set kitdecks($name) [simulate $folder $kit]
    return $kitdecks($name)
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

# Phase lag in degrees and gain error in dB of an integrator behind -1/(s r c) at f, for an
# op-amp of gain a0/(1 + jf/f1) with cin from its inverting input to ground.
proc ::leisize::test::integrator {a0 f1 r c cin f} {
    set pi [expr {acos(-1)}]
    set inverse_real [expr {1.0 / $a0}]
    set inverse_imag [expr {$f / $f1 / $a0}]
    set load_real [expr {1.0 + $cin / $c}]
    set load_imag [expr {-1.0 / (2 * $pi * $f * $r * $c)}]
    set real [expr {1.0 + $inverse_real * $load_real - $inverse_imag * $load_imag}]
    set imag [expr {$inverse_real * $load_imag + $inverse_imag * $load_real}]
    list [expr {atan2($imag, $real) * 180 / $pi}] [expr {-10 * log10($real ** 2 + $imag ** 2)}]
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

# ==== integrator lag ========================================================

# Lag and gain error of the formula with rin and the capacitance that its end adds at inn
# from the kit's parts deck, and cf as drawn, which the MIM plate matches at tt.
proc ::leisize::test::formula {parts kit a0 f1 cin cf cutoff} {
    set part [kitdeck $parts $kit]
    set total [expr {$cin + [dict get $part cend_ff] * 1e-15}]
    integrator $a0 $f1 [dict get $part rin_ohm] $cf $total $cutoff
}

# lag and gain error of an integrator bench on a one-pole macromodel, then of the formula
proc ::leisize::test::lag {bench parts tag a0 f1 cin cf cutoff kit} {
    set figures [bench $bench $tag "a0=$a0 f1=$f1 f2=100g cin=$cin cf=$cf" $kit]
    list [dict get $figures lag_deg] {*}[formula $parts $kit $a0 $f1 $cin $cf $cutoff] \
        [dict get $figures gain_error_db]
}

# A lag within 0.1 deg and a gain error within 0.02 dB of the formula. The model's rout of
# 10 ohm into the load adds about 0.05 deg that the formula leaves out.
proc ::leisize::test::matches {figures} {
    lassign $figures lag expected expected_error error
    list [near $lag $expected 0.1] [near $error $expected_error 0.02]
}

test bench-6.1 {lag and gain error at 0.9 pF, read at 15 MHz, against the finite-gain formula} -body {
    set figures [::leisize::test::lag integrator integrator_parts small 1000 1e5 0.9e-12 0.9e-12 15e6 1]
    set lag [lindex $figures 0]

    # twice the input capacitance, twice cf and a lead in place of the lag must each miss
    set part [::leisize::test::kitdeck integrator_parts 1]
    set cin [expr {0.9e-12 + [dict get $part cend_ff] * 1e-15}]
    set double_cin [::leisize::test::formula integrator_parts 1 1000 1e5 [expr {2 * $cin}] 0.9e-12 15e6]
    set double_cf [::leisize::test::formula integrator_parts 1 1000 1e5 0.9e-12 1.8e-12 15e6]
    list {*}[::leisize::test::matches $figures] \
         [::leisize::test::near $lag [lindex $double_cin 0] 0.1] \
         [::leisize::test::near $lag [lindex $double_cf 0] 0.1] \
         [::leisize::test::near [expr {-$lag}] [lindex $figures 1] 0.1]
} -result {1 1 0 0 0}

test bench-6.2 {lag and gain error at 6.3 pF, read at 6 MHz, against the finite-gain formula} -body {
    ::leisize::test::matches [::leisize::test::lag integrator integrator_parts large \
        1000 1e5 0.9e-12 6.3e-12 6e6 1]
} -result {1 1}

test bench-6.3 {a wideband op-amp of low gain leads the ideal integrator, so the lag is negative} -body {
    set figures [::leisize::test::lag integrator integrator_parts lead 20 1e10 0.9e-12 0.9e-12 15e6 1]
    list {*}[::leisize::test::matches $figures] [expr {[lindex $figures 0] < -2}]
} -result {1 1 1}

test bench-6.4 {an output just past 50 mV off vcm voids the lag in both senses, and 48 mV keeps it} -body {
    set common {a0=1000 f1=100k f2=100g cin=0.9p}
    set above [::leisize::test::bench integrator lag-above "$common vos=51m" 1]
    set below [::leisize::test::bench integrator lag-below "$common vos=-52m" 1]
    set inside [::leisize::test::bench integrator lag-inside "$common vos=48m" 1]
    lassign [::leisize::test::formula integrator_parts 1 1000 1e5 0.9e-12 0.9e-12 15e6] expected
    list [::leisize::test::near [dict get $above lag_deg] 90 0] \
         [::leisize::test::near [dict get $below lag_deg] 90 0] \
         [::leisize::test::near [dict get $inside lag_deg] $expected 0.1]
} -result {1 1 1}

test bench-6.5 {the SG13G2 bench's lag and gain error at both ends of cf against the formula} -body {
    set small [::leisize::test::lag sg13g2/integrator integrator_parts_sg13g2 small \
        1000 1e5 0.9e-12 0.9e-12 15e6 sg13g2]
    set large [::leisize::test::lag sg13g2/integrator integrator_parts_sg13g2 large \
        1000 1e5 0.9e-12 6.3e-12 6e6 sg13g2]
    concat [::leisize::test::matches $small] [::leisize::test::matches $large]
} -result {1 1 1 1}

# ==== filter ================================================================

# The filter bench on the ideal test netlist. Op-amp stage, when given, runs on a copy of
# the macromodel whose own parameters are the overrides.
proc ::leisize::test::filter {tag params {stage 0} {overrides {}}} {
    variable root
    set folder [file join $root build tests filter-$tag]
    file mkdir $folder
    set text [readfile [file join $root tests cases filter_ideal.spice]]

    # one op-amp on its own model
    if {$stage} {
        if {![regsub -line "^(xamp$stage\\s.*\\s)miller\\s*$" $text {\1variant} text]} {
            error "no op-amp $stage in filter_ideal.spice"
        }
        set model [readfile [file join $root tests cases macromodel.spice]]
        if {![regexp {\.subckt miller (.*?)\n(.*?)\.ends miller} $model -> ports body]} {
            error "no miller subckt in macromodel.spice"
        }
        append text "\n.subckt variant $ports $overrides\n$body.ends variant\n"
    }

    set netlist [file join $folder filter.spice]
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    bench filter $tag $params 0 [list {$ROOT/cells/sky130/filter.spice} $netlist]
}

# a SPICE number with its scale suffix, such as 2.6584p or 19.841k
proc ::leisize::test::spicevalue {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scales {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# prototype values g1 .. g(n+1) of a Chebyshev I low-pass with its ripple in dB
proc ::leisize::test::chebyshev {order ripple} {
    set pi [expr {acos(-1)}]
    set beta [expr {log(1 / tanh($ripple * log(10) / 40))}]
    set gamma [expr {sinh($beta / (2 * $order))}]
    set values {}
    for {set k 1} {$k <= $order} {incr k} {
        set a($k) [expr {sin((2 * $k - 1) * $pi / (2 * $order))}]
        set b($k) [expr {$gamma ** 2 + sin($k * $pi / $order) ** 2}]
        if {$k == 1} {
            set g [expr {2 * $a(1) / $gamma}]
        } else {
            set j [expr {$k - 1}]
            set g [expr {4 * $a($j) * $a($k) / ($b($j) * $g)}]
        }
        lappend values $g
    }
    if {$order % 2} {
        lappend values 1.0
    } else {
        lappend values [expr {1 / tanh($beta / 4) ** 2}]
    }
    return $values
}

# real and imaginary parts of the upper poles, normalised to the ripple-band edge
proc ::leisize::test::poles {order ripple} {
    set pi [expr {acos(-1)}]
    set epsilon [expr {sqrt(10 ** ($ripple / 10.0) - 1)}]
    set x [expr {1.0 / $epsilon}]
    set phi [expr {log($x + sqrt($x ** 2 + 1)) / $order}]
    set poles {}
    for {set k 1} {2 * $k <= $order} {incr k} {
        set theta [expr {(2 * $k - 1) * $pi / (2 * $order)}]
        lappend poles [expr {-sinh($phi) * sin($theta)}] [expr {cosh($phi) * cos($theta)}]
    }
    return $poles
}

# |H| of the even-order filter at w, normalised to the ripple-band edge, from its poles and
# its DC gain g(n+1)/(1 + g(n+1))
proc ::leisize::test::response {order ripple w} {
    set load [lindex [chebyshev $order $ripple] end]
    set gain [expr {$load / (1 + $load)}]
    foreach {real imag} [poles $order $ripple] {
        set square [expr {$real ** 2 + $imag ** 2}]
        set gain [expr {$gain * $square / hypot($square - $w ** 2, 2 * $real * $w)}]
    }
    return $gain
}

# the op-amp with the smallest margin, and whether filter_pm_deg is that margin
proc ::leisize::test::slowest {figures} {
    set stage 0
    foreach k {1 2 3 4 5 6} {
        set margin [dict get $figures pm${k}_deg]
        if {!$stage || $margin < $smallest} {
            set stage $k
            set smallest $margin
        }
    }
    list $stage [expr {[dict get $figures filter_pm_deg] == $smallest}]
}

test bench-7.1 {the ideal netlist holds the 0.5 dB Chebyshev prototype at 10 kohm and 10 MHz} -body {
    lassign [::leisize::test::chebyshev 4 0.5] g1 g2 g3 g4 g5
    set r 10e3
    set wc [expr {2 * acos(-1) * 10e6}]
    set expected [dict create \
        rin1 $r rfb1 $r rdamp1 $r c1 [expr {$g1 / ($r * $wc)}] \
        rin2 $r rfb2 $r c2 [expr {$g2 / ($r * $wc)}] \
        rin3 $r rfb3 $r c3 [expr {$g3 / ($r * $wc)}] \
        rin4 $r rdamp4 [expr {$g5 * $r}] c4 [expr {$g4 / ($r * $wc)}] \
        rin5 $r rfb5 $r rin6 $r rfb6 $r]

    # names of elements that are missing or more than 0.02% off
    set text [::leisize::test::readfile [file join $::leisize::test::root tests cases filter_ideal.spice]]
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([rc]\w+)\s+\S+\s+\S+\s+(\S+)} $line -> name value]} {
            dict set found $name [::leisize::test::spicevalue $value]
        }
    }
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $found $name] || abs([dict get $found $name] / $value - 1) > 2e-4} {
            lappend wrong $name
        }
    }
    list $wrong [lsort [dict keys $found]]
} -result {{} {c1 c2 c3 c4 rdamp1 rdamp4 rfb1 rfb2 rfb3 rfb5 rfb6 rin1 rin2 rin3 rin4 rin5 rin6}}

test bench-7.2 {ripple, cutoff and DC gain on ideal op-amps against the Chebyshev formulas} -body {
    set figures [::leisize::test::filter ideal {a0=1e8 f1=1meg f2=1e14}]
    set g5 [lindex [::leisize::test::chebyshev 4 0.5] end]
    list [::leisize::test::near [dict get $figures ripple_db] 0.5 0.005] \
         [::leisize::test::near [dict get $figures cutoff_mhz] 10.0 0.005] \
         [::leisize::test::near [dict get $figures dc_gain_db] [expr {20 * log10($g5 / (1 + $g5))}] 0.005]
} -result {1 1 1}

test bench-7.3 {output noise of the input resistor alone against its transfer to y4 at 1 MHz} -body {
    set figures [::leisize::test::filter rin1 {a0=1e8 f1=1meg f2=1e14 rnoise=1m quiet=1}]
    set source [expr {sqrt(4 * 1.380649e-23 * 300.15 * 10e3)}]
    set expected [expr {$source * [::leisize::test::response 4 0.5 0.1] * 1e9}]
    ::leisize::test::near [dict get $figures noise_out_nv] $expected [expr {0.03 * $expected}]
} -result 1

test bench-7.4 {the smallest of unequal margins points at the slow op-amp, in both orders} -body {
    set common {a0=1e4 f1=100k f2=5g}
    set two [::leisize::test::filter slow2 $common 2 {f2=500meg}]
    set five [::leisize::test::filter slow5 $common 5 {f2=500meg}]
    concat [::leisize::test::slowest $two] [::leisize::test::slowest $five]
} -result {2 1 5 1}

# The loop gain of op-amp 6 starts at -179.9 deg at 10 Hz with six equal op-amps, and at
# +179.995 deg when op-amp 6 has a 3 kohm output resistance, where cph reads the margin a
# turn high. The 4 kohm load and the feedback factor of 1/2 scale a0 by 4/7 * 1/2 in the
# two-pole calculation.
test bench-7.5 {a loop gain that starts at 180 deg is read as a lag, not a turn ahead} -body {
    set figures [::leisize::test::filter turn {a0=1e4 f1=100k f2=5g} 6 {rout=3k}]
    lassign [::leisize::test::twopole [expr {1e4 * 4 / 7.0 / 2}] 100e3 5e9] ugf pm
    ::leisize::test::near [dict get $figures pm6_deg] $pm 1.0
} -result 1

# Finding 6 of "Design review of the leisize plan" (section 2): without its corrections the
# leapfrog on a 60 dB, 100 MHz op-amp with a second pole at 135 MHz peaks and grows at start-up.
test bench-7.6 {the uncorrected filter on a 100 MHz op-amp fails ripple, margin and start-up} -body {
    set figures [::leisize::test::filter finding6 {a0=1000 f1=100k f2=135meg}]
    list [expr {[dict get $figures ripple_db] > 0.6}] \
         [expr {[dict get $figures filter_pm_deg] < 60}] \
         [expr {[dict get $figures startup_mv] > 50}]
} -result {1 1 1}

test bench-7.7 {an output railed at DC voids the margins, and one 40 mV off keeps them} -body {
    set common {a0=1e4 f1=100k f2=5g}
    set railed [::leisize::test::filter railed $common 1 {vos=60m}]
    set inside [::leisize::test::filter inside $common 1 {vos=20m}]
    list [expr {[dict get $railed dc_error_mv] > 50}] [expr {[dict get $railed filter_pm_deg] < 60}] \
         [expr {[dict get $inside dc_error_mv] < 50}] [expr {[dict get $inside filter_pm_deg] > 60}]
} -result {1 1 1 1}
