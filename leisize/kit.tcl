# ---------------------------------------------------------------------------
# kit.tcl  process kits: devices, units, models and supplies
# ---------------------------------------------------------------------------

package provide leisize::kit 1.0

# op gives each table column as an expression of the operating point of the device xm, in
# which [name] is one of the model's own quantities. Both models leave the overlaps out of
# cgg, BSIM4 gives cgd as dQg/dVd and cdg as dQd/dVg, and PSP gives both with the other sign.
# geometry holds the finger widths in um, the finger counts, the VGS and the one VDS at
# which the geometry decks measure drawn shapes against the table's. extracted is finger
# where the layout's extraction gives one device for every finger, and device where it
# gives one for the whole device. In sweep, slots is the number of gate voltages that one
# AC or noise analysis takes, and tolerances are the DC deck's options. The SKY130 devices
# carry internal body nodes, which the default relative tolerance leaves a part in 10^3
# off, while gm, gds and gmb are differences of a part in 10^4. PSP on SG13G2 fails to
# converge at tighter tolerances than the defaults, and needs none. noisevector is the name of a
# device's own output noise in a noise analysis, and opsweep the operating-point figures
# that leisize cost keeps.
namespace eval ::leisize::kit {
    variable kits [dict create \
        sky130 {
            pdk        sky130A
            signoff    sky130
            nmos       sky130_fd_pr__nfet_01v8
            pmos       sky130_fd_pr__pfet_01v8
            devices    {nfet_01v8 nmos pfet_01v8 pmos}
            mim        sky130_fd_pr__cap_mim_m3_1
            rpoly      sky130_fd_pr__res_high_po
            rwidth     named
            fingers    nf
            unit       1
            suffix     ""
            grid       0.005
            lmin       0.15
            vdd        1.8
            mimdensity 2.0e-15
            wiring     {width 0.3e-15 plate 0.05}
            extracted  finger
            processes  {tt ss ff sf fs}
            spiceinit  ""
            environment {}
            models {
.param mc_mm_switch=MISMATCH mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_PROCESS.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
            }
            mismatch   {MISMATCH 1}
            nominal    {MISMATCH 0}
            opvalue    {@m.xm.mMODEL[QUANTITY]}
            noisevector onoise.m.SLOT.mMODEL
            opsweep    {id gm gds gmbs cgg cgs cgd cgb cdg cdd cds cbg cbd css cgso cgdo cgbo
                        capbd capbs}
            op {
                id  {[id]}
                gm  {[gm]}
                gds {[gds]}
                gmb {[gmbs]}
                cgg {[cgg] + [cgso] + [cgdo]}
                cgd {[cgdo] - [cgd]}
                cdd {[cdd] + [cgdo] + [capbd]}
                cdg {[cgdo] - [cdg]}
            }
            sweep {
                lengths {0.15 0.25 0.5 1 2 4 8}
                step    0.025
                vds     {0.1 0.15 0.2 0.25 0.3 0.4 0.6 0.9 1.5}
                vsb     {0 0.3 0.6}
                width   10
                fingers 2
                delta   0.005
                slots   {ac 5 noise 16}
                tolerances {reltol=1e-7 abstol=1e-18 vntol=1e-12}
            }
            geometry {
                widths  {4 5 10 15}
                counts  {1 2 3 31 32}
                vgs     {0.4 0.5 0.6 0.7 0.9 1.2}
                vds     0.6
            }
            pelgrom {
                areas   {{w 4 l 0.5 nf 1} {w 10 l 1 nf 2} {w 40 l 2 nf 8}}
                pairs   200
                seed    7
                current {nmos {0.05e-6 10e-6} pmos {0.02e-6 4e-6}}
            }
            passives {
                models {
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_PROCESS.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_RESPARAM.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_CAPPARAM.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_RESFILE__cap_CAPFILE.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_RESFILE__cap_CAPFILE__lin.spice
                }
                res    {"" {RESPARAM nom RESFILE typical} high {RESPARAM high RESFILE high}
                        low {RESPARAM low RESFILE low}}
                cap    {"" {CAPPARAM nom CAPFILE typical} high {CAPPARAM high CAPFILE high}
                        low {CAPPARAM low CAPFILE low}}
                rz     2.85
                rin    {w 1.41 l 42.25}
                lmin   0.5
            }
        } \
        sg13g2 {
            pdk        ihp-sg13g2
            signoff    ihp-sg13g2
            nmos       sg13_lv_nmos
            pmos       sg13_lv_pmos
            devices    {sg13_lv_nmos nmos sg13_lv_pmos pmos}
            mim        cap_cmim
            rpoly      rppd
            rwidth     sized
            fingers    ng
            unit       1e-6
            suffix     u
            grid       0.005
            lmin       0.13
            vdd        1.2
            mimdensity 1.5e-15
            wiring     {width 0.3e-15 plate 0.05}
            extracted  device
            processes  {tt ss ff sf fs}
            spiceinit  PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
            environment {PDK ihp-sg13g2}
            models {
.lib cornerMOSlv.lib mos_PROCESSMISMATCH
            }
            mismatch   {MISMATCH _mismatch}
            nominal    {MISMATCH ""}
            opvalue    {@n.xm.nMODEL[QUANTITY]}
            noisevector onoise_n.SLOT.nMODEL
            opsweep    {ids gm gds gmb cgg cgs cgd cgb cdg cdd cds cbg cbd css cgsol cgdol cjs
                        cjd sid sfl}
            op {
                id  {[ids]}
                gm  {[gm]}
                gds {[gds]}
                gmb {[gmb]}
                cgg {[cgg] + [cgsol] + [cgdol]}
                cgd {[cgd] + [cgdol]}
                cdd {[cdd] + [cgdol] + [cjd]}
                cdg {[cdg] + [cgdol]}
            }
            sweep {
                lengths {0.13 0.25 0.5 1 2 4 8}
                step    0.025
                vds     {0.1 0.15 0.2 0.25 0.3 0.4 0.6 0.8 1.0}
                vsb     {0 0.2 0.4}
                width   10
                fingers 2
                delta   0.005
                slots   {ac 7 noise 13}
                tolerances {}
            }
            geometry {
                widths  {1 2 4 6 10}
                counts  {1 2 3 31 32}
                vgs     {0.3 0.4 0.5 0.6 0.8 1.1}
                vds     0.5
            }
            pelgrom {
                areas   {{w 4 l 0.5 nf 1} {w 10 l 1 nf 2} {w 40 l 2 nf 8}}
                pairs   200
                seed    7
                current {nmos {0.05e-6 10e-6} pmos {0.02e-6 4e-6}}
            }
            passives {
                models {
.lib cornerRES.lib res_RESNAME
.lib cornerCAP.lib cap_CAPNAME
                }
                res    {"" {RESNAME typ} wcs {RESNAME wcs} bcs {RESNAME bcs}}
                cap    {"" {CAPNAME typ} wcs {CAPNAME wcs} bcs {CAPNAME bcs}}
                rz     1.0
                rin    {w 1.0 l 38.65}
                lmin   0.5
            }
        }]
}

# ==== lookup ================================================================

proc ::leisize::kit::names {} {
    variable kits
    return [lsort [dict keys $kits]]
}

proc ::leisize::kit::get {kit args} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit'; known kits: [join [names] {, }]"
    }
    if {![dict exists $kits $kit {*}$args]} {
        error "kit $kit has no entry '[join $args { }]'"
    }
    return [dict get $kits $kit {*}$args]
}

# a length in um, written in the kit's own unit
proc ::leisize::kit::length {kit um} {
    set suffix [get $kit suffix]
    set value [format %.4f $um]
    set value [string trimright [string trimright $value 0] .]
    return "$value$suffix"
}

# the kit's model of a table device (nfet_01v8 gives sky130_fd_pr__nfet_01v8)
proc ::leisize::kit::model {kit device} {
    set devices [get $kit devices]
    if {![dict exists $devices $device]} {
        error "kit $kit has no device '$device'; its devices: [join [dict keys $devices] {, }]"
    }
    return [get $kit [dict get $devices $device]]
}

# The ngspice expression of one column of the kit's operating-point output for a device of
# the given model at an instance path (xm, or xdut.xm1 inside the cell)
proc ::leisize::kit::opexpression {kit model column {path xm}} {
    set value [string map [list .xm. .$path. MODEL $model] [get $kit opvalue]]
    set expression [get $kit op $column]
    regsub -all {\[(\w+)\]} $expression [string map {QUANTITY \\1} $value] expression
    return $expression
}

proc ::leisize::kit::polarity {kit device} {
    model $kit $device
    return [dict get [get $kit devices] $device]
}

# -1 for a pmos, whose gate, drain and bulk sit below its source, 1 for an nmos
proc ::leisize::kit::sign {kit device} {
    return [expr {[polarity $kit $device] eq "pmos" ? -1 : 1}]
}

# ==== models ================================================================

proc ::leisize::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# the model cards of one process corner, with or without mismatch
proc ::leisize::kit::models {kit process {variation nominal}} {
    if {$process ni [get $kit processes]} {
        set known [join [get $kit processes] {, }]
        error "kit $kit has no process corner '$process'; its corners: $known"
    }
    set text [string trim [get $kit models]]
    set text [string map [get $kit $variation] $text]
    return [string map [list PDK_ROOT [root] PROCESS $process] $text]
}

# the kit's .spiceinit, which a run folder needs beside its deck, or ""
proc ::leisize::kit::spiceinit {kit} {
    set path [get $kit spiceinit]
    if {$path eq ""} {
        return ""
    }
    set path [string map [list PDK_ROOT [root]] $path]
    if {![file readable $path]} {
        error "kit $kit: $path cannot be read"
    }
    return $path
}

# a device card, sizes in um
proc ::leisize::kit::card {kit device name drain gate source bulk w l nf} {
    return [format "%s %s %s %s %s %s w=%s l=%s %s=%d" $name $drain $gate $source $bulk \
        [model $kit $device] [length $kit $w] [length $kit $l] [get $kit fingers] $nf]
}

# a resistor card of the kit's poly resistor, sizes in um
proc ::leisize::kit::resistor {kit name a b bulk w l} {
    set model [get $kit rpoly]
    if {[get $kit rwidth] eq "named"} {
        # the kit's fixed widths are named like 2p85
        set model ${model}_[string map {. p} [format %.2f $w]]
        return [format "%s %s %s %s %s l=%s" $name $a $b $bulk $model [length $kit $l]]
    }
    return [format "%s %s %s %s %s w=%s l=%s" $name $a $b $bulk $model \
        [length $kit $w] [length $kit $l]]
}

proc ::leisize::kit::capacitor {kit name a b w l} {
    return [format "%s %s %s %s w=%s l=%s" $name $a $b [get $kit mim] \
        [length $kit $w] [length $kit $l]]
}

# the model cards of the passives at a corner's process and its res and cap settings
proc ::leisize::kit::passives {kit process res cap} {
    if {$process ni [get $kit processes]} {
        error "kit $kit has no process corner '$process'"
    }
    set map {}
    foreach part {res cap} setting [list $res $cap] {
        set settings [get $kit passives $part]
        if {![dict exists $settings $setting]} {
            set known [lmap key [dict keys $settings] {expr {$key eq "" ? "(none)" : $key}}]
            error "kit $kit has no $part setting '$setting'; its settings: [join $known {, }]"
        }
        lappend map {*}[dict get $settings $setting]
    }
    set text [string map $map [string trim [get $kit passives models]]]
    return [string map [list PDK_ROOT [root] PROCESS $process] $text]
}
