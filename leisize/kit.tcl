# ---------------------------------------------------------------------------
# kit.tcl  process kits: devices, units, models and supplies
# ---------------------------------------------------------------------------

package provide leisize::kit 1.0

namespace eval ::leisize::kit {
    variable kits [dict create \
        sky130 {
            pdk       sky130A
            nmos      sky130_fd_pr__nfet_01v8
            pmos      sky130_fd_pr__pfet_01v8
            mim       sky130_fd_pr__cap_mim_m3_1
            rpoly     sky130_fd_pr__res_high_po
            rwidth    named
            unit      1
            suffix    ""
            grid      0.005
            lmin      0.15
            vdd       1.8
            models    {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER}
            mimdensity 2.0e-15
        } \
        sg13g2 {
            pdk       ihp-sg13g2
            nmos      sg13_lv_nmos
            pmos      sg13_lv_pmos
            mim       cap_cmim
            rpoly     rppd
            rwidth    sized
            unit      1e-6
            suffix    u
            grid      0.005
            lmin      0.13
            vdd       1.2
            models    {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CORNER}
            mimdensity 1.5e-15
        }]
}

# ==== lookup ================================================================

proc ::leisize::kit::names {} {
    variable kits
    return [lsort [dict keys $kits]]
}

proc ::leisize::kit::get {kit {key ""}} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit'; known kits: [join [names] {, }]"
    }
    if {$key eq ""} {
        return [dict get $kits $kit]
    }
    return [dict get $kits $kit $key]
}

# a length in um, written in the kit's own unit
proc ::leisize::kit::length {kit um} {
    set suffix [get $kit suffix]
    set value [format %.4f $um]
    set value [string trimright [string trimright $value 0] .]
    return "$value$suffix"
}
