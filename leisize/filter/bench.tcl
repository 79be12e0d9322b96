# ---------------------------------------------------------------------------
# bench.tcl  filter bench log reader and the filter's check
# ---------------------------------------------------------------------------

# ==== bench =================================================================

namespace eval ::leisize::filter {
    variable benchfigures {dc_gain_db ripple_db cutoff_mhz pm1_deg pm2_deg pm3_deg pm4_deg
                           pm5_deg pm6_deg filter_pm_deg startup_mv noise_out_nv}
}

# The figures that the filter bench printed in a log as 'name = number'. A missing log or
# figure, a figure printed as anything but a number, and a least margin that is not the
# least of the six loops each fail.
proc ::leisize::filter::readbench {log} {
    variable benchfigures
    if {![file readable $log]} {
        error "filter bench log $log: cannot be read"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $benchfigures} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "filter bench log $log: $name is '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $benchfigures {
        if {![dict exists $found $name]} {
            error "filter bench log $log: no $name"
        }
    }
    set margins [dict create]
    for {set k 1} {$k <= 6} {incr k} {
        dict set margins $k [dict get $found pm${k}_deg]
    }
    lassign [least $margins] loop value
    if {abs([dict get $found filter_pm_deg] - $value) > 1e-3} {
        error "filter bench log $log: filter_pm_deg [dict get $found filter_pm_deg] is not the\
            least loop margin, $value of loop $loop"
    }
    return $found
}

# The rows of a configuration's specs on the filter bench that the figures miss, each as
# {name value bound} with bound 'min X' or 'max X'; stretch rows are judged as well
proc ::leisize::filter::judge {figures specs} {
    set misses {}
    foreach spec $specs {
        if {![string match filter.* [dict get $spec figure]]} {
            continue
        }
        set figure [string range [dict get $spec figure] 7 end]
        if {![dict exists $figures $figure]} {
            error "row [dict get $spec name]: the bench printed no $figure"
        }
        set value [dict get $figures $figure]
        if {[dict exists $spec min] && $value < [dict get $spec min]} {
            lappend misses [list [dict get $spec name] $value "min [dict get $spec min]"]
        }
        if {[dict exists $spec max] && $value > [dict get $spec max]} {
            lappend misses [list [dict get $spec name] $value "max [dict get $spec max]"]
        }
    }
    return $misses
}

# ==== check =================================================================

# The filter bench at tt on the schematic op-amp of a filter record and the committed filter
# schematic, against the record's predictions for the schematic, with the tolerances of
# leisize check: the rows of check::compare and the report's text
proc ::leisize::filter::check {path} {
    set record [::leisize::sizing::readdict $path filter "filter record"]
    foreach key {kit opamp {schematic tt}} {
        if {![dict exists $record {*}$key]} {
            error "filter record $path: no '$key'"
        }
    }
    set schematic [dict get $record schematic tt]
    set predicted [dict create ripple_db [dict get $schematic ripple_db] \
        cutoff_mhz [dict get $schematic cutoff_mhz] \
        noise_out_nv [dict get $schematic noise_out_nv total]]
    set source [dict get $record opamp]
    set design [::leisize::sizing::load $source]
    set kit [dict get $record kit]
    set name [file rootname [file tail $path]]
    set folder [file join build check $name]

    set handle [open [file join benches filter.spice] r]
    set bench [lrange [split [read $handle] \n] 1 end]
    close $handle
    set text [join [list "* filter bench at tt for leisize check on $path" \
        [::leisize::check::models $kit tt nominal] ".temp 27" \
        ".include \"[file normalize [file join $folder miller.spice]]\"" \
        [string map [list \$ROOT [pwd]] [join $bench \n]]] \n]
    ::leisize::spice::folder $kit $folder $text
    ::leisize::netlist::write $design $source [file join $folder miller.spice]
    ::leisize::check::outcome [::leisize::spice::runall [list [dict create folder $folder kit $kit]] 1]

    # the bench prints no closing line, so its last figure, which readbench needs, stands in
    ::leisize::spice::log $folder 0
    set measured [readbench [file join $folder run.log]]
    set rows [::leisize::check::compare $predicted $measured]
    set lines [list "leisize check $path: filter bench at tt against the schematic predictions"]
    foreach row $rows {
        lappend lines [::leisize::check::line $row]
    }
    set text [join $lines \n]
    set handle [open [file join build check $name.txt] w]
    puts $handle $text
    close $handle
    return [list $rows $text]
}
