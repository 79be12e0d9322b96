# ---------------------------------------------------------------------------
# check.tcl  sizing predictions held against ngspice
# ---------------------------------------------------------------------------

package provide leisize::check 1.0
package require leisize::kit
package require leisize::sizing
package require leisize::netlist
package require leisize::spice
package require leisize::passives
package require leisize::size
package require math::statistics

namespace eval ::leisize::check {
    # figure      kind and tolerance
    variable tolerances {
        gm        {relative 0.05}
        gds       {relative 0.20}
        p1_mhz    {relative 0.20}
        p2_mhz    {relative 0.20}
        ugf_mhz   {relative 0.10}
        noise_nv  {relative 0.15}
        output_nv {relative 0.15}
        pm_deg    {absolute 5.0}
        offset_mv {relative 0.25}
        ripple_db    {absolute 0.1}
        cutoff_mhz   {relative 0.03}
        noise_out_nv {relative 0.15}
    }

    # the typical corner, and the mismatch run of the offset
    variable corner  {name tt process tt temp 27}
    variable samples 100
    variable seed    11
}

# ==== predictions ===========================================================

# The predictions of a sizing file at tt without the wiring estimate: a dict of figure
# names and values, with pm_deg for each cf, and the gm and gds of every instance
proc ::leisize::check::predictions {path} {
    variable corner
    set design [::leisize::sizing::load $path]
    set raw [::leisize::sizing::readdict $path design "sizing file"]
    set name [dict get $corner name]
    foreach key [list "schematic $name" operating offset_mv] {
        if {![dict exists $raw {*}$key]} {
            error "sizing file $path: no '$key'; it was written before leisize size predicted the schematic"
        }
    }
    set schematic [dict get $raw schematic $name]
    set figures [dict create]
    foreach key {p1_mhz p2_mhz ugf_mhz noise_nv} {
        if {![dict exists $schematic $key]} {
            error "sizing file $path: no '$key' in 'schematic $name'"
        }
        dict set figures $key [dict get $schematic $key]
    }
    if {![dict exists $schematic output_nv total] || ![dict exists $schematic pm_deg]} {
        error "sizing file $path: no output noise or phase margin in 'schematic $name'"
    }
    dict set figures output_nv [dict get $schematic output_nv total]
    dict for {cf value} [dict get $schematic pm_deg] {
        dict set figures "pm_deg $cf" $value
    }
    dict set figures offset_mv [dict get $raw offset_mv]

    foreach {instance role device drain gate source bulk} \
            [::leisize::netlist::instances [::leisize::netlist::variant $design]] {
        foreach key {gm gds} {
            if {![dict exists $raw operating $role $key]} {
                error "sizing file $path: no 'operating $role $key'"
            }
            dict set figures "$key $instance" [dict get $raw operating $role $key]
        }
    }
    dict for {key value} $figures {
        ::leisize::spice::number $value "sizing file $path, $key"
    }
    return $figures
}

# ==== decks =================================================================

# The kit's transistor and passive model cards at a process, each file once. The passives'
# own .param line is left out, so that the mismatch switch of the transistors holds.
proc ::leisize::check::models {kit process variation} {
    set lines [split [::leisize::kit::models $kit $process $variation] \n]
    foreach line [split [::leisize::kit::passives $kit $process "" ""] \n] {
        if {[string match .param* $line] || $line in $lines} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# the common tokens of every check deck
proc ::leisize::check::common {design integrator cell {variation nominal}} {
    variable corner
    set kit [dict get $design kit]
    return [dict create \
        MODELS [models $kit [dict get $corner process] $variation] \
        CELL   ".include \"[file normalize $cell]\"" \
        TEMP   [dict get $corner temp] \
        VDD    [::leisize::kit::get $kit vdd] \
        VCM    [dict get $design vcm] \
        IBIAS  [dict get $integrator ibias] \
        RLOAD  [dict get $::leisize::size::loads rload] \
        CLOAD  [dict get $::leisize::size::loads cload]]
}

# the operating-point lines that echo gm and gds of every instance of xdut
proc ::leisize::check::devices {design} {
    set kit [dict get $design kit]
    set lines {}
    foreach {instance role device drain gate source bulk} \
            [::leisize::netlist::instances [::leisize::netlist::variant $design]] {
        foreach key {gm gds} {
            set expression [::leisize::kit::opexpression $kit [::leisize::kit::get $kit $device] $key \
                xdut.$instance]
            lappend lines "let ${key}_$instance = abs($expression)"
        }
        lappend lines "echo device $instance \$&gm_$instance \$&gds_$instance"
    }
    return [join $lines \n]
}

# The integrator deck at one cf: the kit's input resistor and a square MIM plate for cf
# from the passives figures of the typical corner, and the reference load
proc ::leisize::check::integratordeck {design integrator cell figures cf} {
    set kit [dict get $design kit]
    set rin [::leisize::kit::get $kit passives rin]
    set side [::leisize::passives::side $figures $cf 1]
    set values [common $design $integrator $cell]
    dict set values RIN [::leisize::kit::resistor $kit xrin src inn 0 [dict get $rin w] [dict get $rin l]]
    dict set values CF [::leisize::kit::capacitor $kit xcf inn y $side $side]
    dict set values LOAD "rl    x     ref   [dict get $integrator rload]\ncl    x     0     [dict get $integrator cload]"
    return [::leisize::spice::fill [::leisize::spice::template check_integrator.spice] $values]
}

# followers with mismatch, each drawn from the cell as written
proc ::leisize::check::offsetdeck {design integrator cell} {
    variable samples
    variable seed
    set followers {}
    set echoes {}
    for {set i 1} {$i <= $samples} {incr i} {
        lappend followers "iref$i vdd   ibias$i [dict get $integrator ibias]" \
            "xdut$i vdd   0     ref   out$i  out$i  ibias$i miller"
        lappend echoes "let vos$i = v(out$i) - v(ref)" "echo sample $i \$&vos$i"
    }
    set values [common $design $integrator $cell mismatch]
    dict set values SEED $seed
    dict set values FOLLOWERS [join $followers \n]
    dict set values ECHOES [join $echoes \n]
    return [::leisize::spice::fill [::leisize::spice::template check_offset.spice] $values]
}

# every deck of the check as a dict of run name and text
proc ::leisize::check::decks {design integrator cell figures} {
    set values [common $design $integrator $cell]
    dict set values DEVICES [devices $design]
    set decks [dict create \
        openloop [::leisize::spice::fill [::leisize::spice::template check_openloop.spice] $values] \
        noise    [::leisize::spice::fill [::leisize::spice::template check_noise.spice] $values] \
        offset   [offsetdeck $design $integrator $cell]]
    foreach cf [dict get $integrator cf] {
        dict set decks integrator_[::leisize::size::cfname $cf] \
            [integratordeck $design $integrator $cell $figures $cf]
    }
    return $decks
}

# ==== measurements ==========================================================

# The figures of finished runs in the same form as the predictions. folders maps each run
# name of decks to its folder.
proc ::leisize::check::measure {folders} {
    set measured [dict create]
    dict for {name folder} $folders {
        switch -glob -- $name {
            openloop {
                foreach record [::leisize::spice::records $folder {device figure}] {
                    set where "check run $folder, record '$record'"
                    if {[lindex $record 0] eq "device"} {
                        if {[llength $record] != 4} {
                            error "$where: 4 fields expected"
                        }
                        lassign $record - instance gm gds
                        dict set measured "gm $instance" [::leisize::spice::number $gm $where]
                        dict set measured "gds $instance" [::leisize::spice::number $gds $where]
                    } else {
                        lassign [field $record $where] key value
                        set names {p1_hz p1_mhz p2_hz p2_mhz ugf_hz ugf_mhz}
                        if {![dict exists $names $key]} {
                            error "$where: unknown figure"
                        }
                        dict set measured [dict get $names $key] [expr {$value / 1e6}]
                    }
                }
                foreach key {p1_mhz p2_mhz ugf_mhz} {
                    need $measured $key $folder
                }
            }
            noise {
                foreach record [::leisize::spice::records $folder figure] {
                    lassign [field $record "check run $folder, record '$record'" noise] key value
                    dict set measured noise_nv [expr {$value * 1e9}]
                }
                need $measured noise_nv $folder
            }
            integrator_* {
                set cf [string range $name [string length integrator_] end]
                set found [dict create]
                foreach record [::leisize::spice::records $folder figure] {
                    lassign [field $record "check run $folder, record '$record'"] key value
                    dict set found $key $value
                }
                foreach key {dc_error_mv pm_deg output} {
                    need $found $key $folder
                }
                if {abs([dict get $found dc_error_mv]) > 50.0} {
                    error "check run $folder: the output sits [format %.1f [dict get $found dc_error_mv]] mV\
                        from vcm, so its phase margin is void"
                }
                dict set measured "pm_deg $cf" [dict get $found pm_deg]
                dict set measured "output_nv $cf" [expr {[dict get $found output] * 1e9}]
            }
            offset {
                set values {}
                foreach record [::leisize::spice::records $folder sample] {
                    set where "check run $folder, record '$record'"
                    if {[llength $record] != 3} {
                        error "$where: 3 fields expected"
                    }
                    lappend values [expr {[::leisize::spice::number [lindex $record 2] $where] * 1e3}]
                }
                if {[llength $values] < 2} {
                    error "check run $folder: [llength $values] offset samples, too few for a sigma"
                }
                dict set measured offset_mv [::math::statistics::stdev $values]
                dict set measured offset_samples [llength $values]
            }
            default {
                error "check run $name is unknown"
            }
        }
    }
    return $measured
}

# a 'figure NAME VALUE' record as its name and number
proc ::leisize::check::field {record where {name ""}} {
    if {[llength $record] != 3} {
        error "$where: 3 fields expected"
    }
    lassign $record - key value
    if {$name ne "" && $key ne $name} {
        error "$where: '$name' expected"
    }
    if {![regexp {^\w+$} $key]} {
        error "$where: unparsed figure name"
    }
    return [list $key [::leisize::spice::number $value $where]]
}

proc ::leisize::check::need {found key folder} {
    if {![dict exists $found $key]} {
        error "check run $folder: no '$key' record"
    }
}

# ==== comparison ============================================================

# One row for every prediction: {figure predicted measured deviation tolerance within}.
# The deviation is relative to the ngspice figure, or in degrees for the phase margin. The
# integrator's output noise is predicted with the largest cf alone.
proc ::leisize::check::compare {predicted measured} {
    variable tolerances
    set rows {}
    dict for {key value} $predicted {
        set kind [lindex $key 0]
        set target $key
        if {$kind eq "output_nv"} {
            set cfs [lmap name [dict keys $measured] {
                if {[lindex $name 0] ne "output_nv"} continue
                lindex $name 1
            }]
            if {[llength $cfs] == 0} {
                error "no output noise was measured"
            }
            set largest [lindex [lsort -command ::leisize::check::bycf $cfs] end]
            set target "output_nv $largest"
        }
        if {![dict exists $tolerances $kind]} {
            error "no tolerance for the figure '$kind'"
        }
        if {![dict exists $measured $target]} {
            error "no ngspice figure for the prediction '$key'"
        }
        lassign [dict get $tolerances $kind] sense tolerance
        set actual [dict get $measured $target]
        if {$sense eq "absolute"} {
            set deviation [expr {$value - $actual}]
        } elseif {$actual == 0.0} {
            error "the ngspice figure '$target' is 0, so no relative deviation can be taken"
        } else {
            set deviation [expr {$value / $actual - 1.0}]
        }
        lappend rows [dict create figure $target predicted $value measured $actual \
            deviation $deviation kind $sense tolerance $tolerance \
            within [expr {abs($deviation) <= $tolerance}]]
    }
    return $rows
}

proc ::leisize::check::bycf {a b} {
    set x [string map {p e-12} $a]
    set y [string map {p e-12} $b]
    expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
}

# the row whose deviation uses the greatest share of its tolerance
proc ::leisize::check::worst {rows} {
    set result {}
    set most -1.0
    foreach row $rows {
        set share [expr {abs([dict get $row deviation]) / [dict get $row tolerance]}]
        if {$share > $most} {
            set most $share
            set result $row
        }
    }
    return $result
}

proc ::leisize::check::failures {rows} {
    lmap row $rows {
        if {[dict get $row within]} continue
        set row
    }
}

# ==== report ================================================================

proc ::leisize::check::line {row} {
    dict with row {}
    if {$kind eq "absolute"} {
        set shown [format "%+.2f" $deviation]
        set limit [format "%.2f" $tolerance]
    } else {
        set shown [format "%+.1f%%" [expr {$deviation * 100.0}]]
        set limit [format "%.0f%%" [expr {$tolerance * 100.0}]]
    }
    return [format "%-18s %12.5g %12.5g %9s %6s  %s" $figure $predicted $measured $shown $limit \
        [expr {$within ? "pass" : "FAIL"}]]
}

proc ::leisize::check::report {name rows measured} {
    variable corner
    variable samples
    lappend lines "leisize check $name at [dict get $corner name], [dict get $corner temp] C,\
        predictions without the wiring estimate"
    lappend lines [format "%-18s %12s %12s %9s %6s  %s" figure predicted ngspice deviation limit result]
    foreach row $rows {
        lappend lines [line $row]
    }
    if {[dict exists $measured offset_samples]} {
        lappend lines "offset sigma over [dict get $measured offset_samples] followers with mismatch"
    }
    lappend lines "worst: [string trim [line [worst $rows]]]"
    set failed [failures $rows]
    if {[llength $failed] == 0} {
        lappend lines "CHECK PASS"
    } else {
        lappend lines "CHECK FAIL: [llength $failed] of [llength $rows] predictions outside their tolerance"
    }
    return [join $lines \n]
}

# ==== command ===============================================================

# Runs every deck on a fresh netlist of the sizing file, writes the report to
# build/check/NAME.txt and returns {rows report}
proc ::leisize::check::run {path {integratorpath designs/integrator.tcl} {workers 0}} {
    variable corner
    set design [::leisize::sizing::load $path]
    set predicted [predictions $path]
    set integrator [::leisize::size::integrator $integratorpath]
    set kit [dict get $design kit]
    set name [file rootname [file tail $path]]
    set top [file join build check $name]
    file delete -force $top
    file mkdir $top

    set cell [file join $top [dict get $design topology].spice]
    ::leisize::netlist::write $design $path $cell

    # passives of the typical corner, for the plate of cf
    set folder [file join $top passives]
    ::leisize::spice::folder $kit $folder [::leisize::passives::deck $kit $corner]
    outcome [::leisize::spice::runall [list [dict create folder $folder kit $kit]] 1]
    set figures [::leisize::passives::figures $folder]

    set jobs {}
    set folders [dict create]
    dict for {run text} [decks $design $integrator $cell $figures] {
        set folder [file join $top $run]
        ::leisize::spice::folder $kit $folder $text
        lappend jobs [dict create folder $folder kit $kit]
        dict set folders $run $folder
    }
    if {$workers < 1} {
        set workers [::leisize::spice::cores]
    }
    outcome [::leisize::spice::runall $jobs $workers]

    set measured [measure $folders]
    set rows [compare $predicted $measured]
    set text [report $name $rows $measured]
    set handle [open [file join build check $name.txt] w]
    puts $handle $text
    close $handle
    return [list $rows $text]
}

# an ngspice process that failed ends the check
proc ::leisize::check::outcome {results} {
    dict for {folder message} $results {
        if {$message ne ""} {
            error "check run $folder: $message"
        }
    }
}
