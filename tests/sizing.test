# ---------------------------------------------------------------------------
# sizing.test  sizing-file reader and kit lookup
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

# ==== good files ============================================================

test sizing-1.1 {the committed SKY130 sizing loads} -body {
    set design [::leisize::sizing::load [file join $::leisize::test::root designs miller_sky130.tcl]]
    list [dict get $design kit] [dict get $design topology] [lsort [dict keys [dict get $design devices]]]
} -result {sky130 miller {bias load pair second sink tail}}

test sizing-1.2 {finger widths are snapped to the 5 nm grid} -body {
    set design [::leisize::sizing::load [file join $cases small_miller.tcl]]
    dict get $design devices pair w
} -result 20.0

test sizing-1.3 {a loaded length keeps its value} -body {
    set design [::leisize::sizing::load [file join $cases small_miller.tcl]]
    list [dict get $design devices load l] [dict get $design cc l]
} -result {0.5 12.5}

test sizing-1.4 {whole-number widths split into fingers without truncation} -body {
    set design [dict create kit sky130 cc {w 10 l 10} rz {w 1 l 2} devices {pair {w 100 l 1 nf 30}}]
    dict get [::leisize::sizing::snap $design] devices pair w
} -result 99.9

test sizing-1.5 {lengths go to a 10 nm step} -body {
    set design [dict create kit sky130 cc {w 10 l 10} rz {w 1 l 2} devices {pair {w 10 l 0.505 nf 1}}]
    dict get [::leisize::sizing::snap $design] devices pair l
} -result 0.51

test sizing-1.6 {a finger narrower than the grid step stops the reader} -body {
    set design [dict create kit sky130 cc {w 10 l 10} rz {w 1 l 2} devices {pair {w 0.04 l 1 nf 10}}]
    ::leisize::sizing::snap $design
} -returnCodes error -match glob -result {*below the grid}

# ==== bad files =============================================================

test sizing-2.1 {a missing key stops the reader} -body {
    ::leisize::sizing::load [file join $cases missing_key.tcl]
} -returnCodes error -match glob -result {*missing key 'devices load l'}

test sizing-2.2 {a garbled file stops the reader} -body {
    ::leisize::sizing::load [file join $cases garbled.tcl]
} -returnCodes error -match glob -result {*garbled*}

test sizing-2.3 {an unknown kit is named with the known ones} -body {
    ::leisize::sizing::load [file join $cases nokit_miller.tcl]
} -returnCodes error -result {unknown kit 'nokit'; known kits: sg13g2, sky130}

test sizing-2.4 {a width that is no number stops the reader} -body {
    ::leisize::sizing::load [file join $cases not_a_number.tcl]
} -returnCodes error -match glob -result {*'devices pair w' is not a positive number}

test sizing-2.5 {a missing file stops the reader} -body {
    ::leisize::sizing::load [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result {*cannot be read}

test sizing-2.6 {the file cannot open channels} -body {
    ::leisize::sizing::load [file join $cases runs_code.tcl]
} -returnCodes error -match glob -result {*garbled*invalid command name "open"*}

test sizing-2.7 {a first stage other than plain or folded stops the reader} -body {
    ::leisize::sizing::load [file join $cases unknown_first.tcl]
} -returnCodes error -match glob -result {*first stage 'telescopic' is neither plain nor folded}

test sizing-2.8 {a folded first stage needs the roles of the folded netlist} -body {
    ::leisize::sizing::load [file join $cases folded_plain_roles.tcl]
} -returnCodes error -match glob -result {*missing key 'devices ncas w'}

# ==== kits ==================================================================

test kit-1.1 {lengths are written in the kit's unit} -body {
    list [::leisize::kit::length sky130 0.5] [::leisize::kit::length sg13g2 0.5] [::leisize::kit::length sg13g2 10]
} -result {0.5 0.5u 10u}

test kit-1.2 {an unknown kit stops a lookup} -body {
    ::leisize::kit::get nokit nmos
} -returnCodes error -result {unknown kit 'nokit'; known kits: sg13g2, sky130}
