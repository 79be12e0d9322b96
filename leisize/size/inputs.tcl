# ---------------------------------------------------------------------------
# inputs.tcl  integrator file, rows, tables and passives of a sizing
# ---------------------------------------------------------------------------

namespace eval ::leisize::size {
    # plausible range of every value of the integrator file, so that a value in the wrong
    # unit stops the sizing
    variable ranges {
        rin      {100     10e6    ohm}
        rload    {100     10e6    ohm}
        cf       {10e-15  100e-12 F}
        cload    {10e-15  100e-12 F}
        ibias    {100e-9  1e-3    A}
        cutoff   {1e6     100e6   Hz}
        gain100  {1       10      {}}
        gain     {30      120     dB}
        pm       {30      90      deg}
        lag      {0.1     45      deg}
        window   {0.001   1       V}
    }
}

# ==== integrator ============================================================

proc ::leisize::size::integrator {path} {
    variable ranges
    set integrator [::leisize::sizing::readdict $path integrator "integrator file"]
    foreach key {rin cf cutoff rload cload ibias} {
        if {![dict exists $integrator $key]} {
            error "integrator file $path: missing key '$key'"
        }
    }
    foreach key {gain100 slow gain pm window lag} {
        if {![dict exists $integrator targets $key]} {
            error "integrator file $path: missing key 'targets $key'"
        }
    }
    dict for {name range} $ranges {
        lassign $range low high unit
        set key [expr {[dict exists $integrator $name] ? $name : "targets $name"}]
        foreach value [dict get $integrator {*}$key] {
            if {![string is double -strict $value]} {
                error "integrator file $path: '$key' holds '$value', not a number"
            }
            if {$value < $low || $value > $high} {
                error "integrator file $path: '$key' holds $value, outside\
                    $low to $high[expr {$unit eq {} ? {} : " $unit"}]"
            }
        }
    }
    if {[llength [dict get $integrator cutoff]] != [llength [dict get $integrator cf]]} {
        error "integrator file $path: 'cutoff' needs one frequency for each value of 'cf'"
    }
    return $integrator
}

# The binding rows of the limits file, with any row of the integrator's own limits
# replacing the bound it names
proc ::leisize::size::rows {limits integrator} {
    variable figures
    set rows {}
    foreach spec [dict get $limits specs] {
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            continue
        }
        set name [dict get $spec name]
        if {![dict exists $figures $name]} {
            continue
        }
        set row [dict create name $name]
        foreach bound {min max} {
            if {[dict exists $spec $bound]} {
                dict set row $bound [dict get $spec $bound]
            }
        }
        if {[dict exists $integrator limits $name]} {
            set row [dict merge $row [dict get $integrator limits $name]]
        }
        lappend rows $row
    }
    foreach name [dict keys $figures] {
        if {$name ni [lmap row $rows {dict get $row name}]} {
            error "the limits have no row '$name'"
        }
    }
    return $rows
}

# Everything a sizing reads: kit, integrator, rows, the corners of the limits file (locked)
# and of the sign-off configurations that include it, tables, Pelgrom fits and the
# passives of every corner
proc ::leisize::size::context {kit topology integratorpath {folder signoff}} {
    ::leisize::kit::get $kit
    if {$topology ne "miller"} {
        error "unknown topology '$topology'; known topologies: miller"
    }
    set integrator [integrator $integratorpath]
    set path [file join $folder ${topology}_$kit.limits.toml]
    set limits [::leisize::sweep::limits $path]
    if {[dict get $limits kit] ne [::leisize::kit::get $kit signoff]} {
        error "$path is for kit [dict get $limits kit], not $kit"
    }
    set corners [lmap corner [dict get $limits corners] {dict replace $corner locked 1}]
    foreach configuration [::leisize::sweep::configurations $kit $folder] {
        set own [::leisize::sweep::limits $configuration 0]
        if {[file tail [dict get $own include]] ne [file tail $path]} {
            continue
        }
        foreach corner [dict get $own corners] {
            lappend corners [dict replace $corner locked 0]
        }
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    foreach name [dict get $integrator targets slow] {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "target corner '$name' is not a corner of $path"
        }
    }

    set context [dict create kit $kit topology $topology integrator $integrator \
        rows [rows $limits $integrator] corners $corners limitsfile $path]
    foreach {device polarity} [::leisize::kit::get $kit devices] {
        dict set context device $polarity $device
        foreach corner $corners {
            set table [::leisize::table::path $kit $device [dict get $corner process] [dict get $corner temp]]
            dict set context tables [dict get $corner name] $polarity [::leisize::table::load $table]
        }
        set fit [file join build tables $kit pelgrom.tsv]
        dict set context pelgrom $polarity [::leisize::pelgrom::load $fit $device]
    }
    dict set context passives [passives $kit $corners [file rootname [file tail $integratorpath]]]
    return $context
}

# One ngspice run of the passives deck for each corner. The folders are named after the
# integrator file too, so that two sizings of one kit can run side by side.
proc ::leisize::size::passives {kit corners name} {
    set jobs {}
    foreach corner $corners {
        set folder [file join build runs size $kit $name passives_[dict get $corner name]]
        ::leisize::spice::folder $kit $folder [::leisize::passives::deck $kit $corner]
        lappend jobs [dict create folder $folder kit $kit]
    }
    ::leisize::spice::runall $jobs [::leisize::spice::cores]
    set result {}
    foreach corner $corners job $jobs {
        dict set result [dict get $corner name] [::leisize::passives::figures [dict get $job folder]]
    }
    return $result
}
