# ---------------------------------------------------------------------------
# netlist.test  op-amp subcircuit writer
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]

proc card {text instance} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $instance} {
            return [join $line " "]
        }
    }
    return ""
}

# ==== sky130 ================================================================

test netlist-1.1 {the pair sits on the mirror with inn on the diode side} -body {
    set text [::leisize::netlist::text [::leisize::sizing::load [file join $cases small_miller.tcl]] small]
    list [card $text xm1] [card $text xm2]
} -result {{xm1 x1 inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4} {xm2 x2 inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4}}

test netlist-1.2 {the second stage and the compensation} -body {
    set text [::leisize::netlist::text [::leisize::sizing::load [file join $cases small_miller.tcl]] small]
    list [card $text xm6] [card $text xrz] [card $text xcc2]
} -result {{xm6 out x2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2} {xrz x2 xc vss sky130_fd_pr__res_high_po_0p69 l=1.5} {xcc2 xc out sky130_fd_pr__cap_mim_m3_1 w=10 l=12.5}}

test netlist-1.3 {matched devices never carry an instance multiplier} -body {
    set text [::leisize::netlist::text [::leisize::sizing::load [file join $cases small_miller.tcl]] small]
    regexp -nocase {\sm\s*=} $text
} -result 0

test netlist-1.4 {ports in the order of the pin table} -body {
    set text [::leisize::netlist::text [::leisize::sizing::load [file join $cases small_miller.tcl]] small]
    regexp -line -inline {^\.subckt.*$} $text
} -result {{.subckt miller vdd vss inp inn out ibias}}

# ==== sg13g2 ================================================================

test netlist-2.1 {SG13G2 sizes are written in metres, fingers as ng} -body {
    set text [::leisize::netlist::text [::leisize::sizing::load [file join $cases small_miller_sg13g2.tcl]] small]
    list [card $text xm1] [card $text xrz] [card $text xcc1]
} -result {{xm1 x1 inn tail vss sg13_lv_nmos w=20u l=1u ng=4} {xrz x2 xc vss rppd w=0.5u l=2u} {xcc1 xc out cap_cmim w=10u l=10u}}
