# ---------------------------------------------------------------------------
# pelgrom.tcl  mismatch of device pairs and the Pelgrom fit
# ---------------------------------------------------------------------------

package provide leisize::pelgrom 1.0
package require leisize::kit
package require leisize::spice
package require math::statistics

namespace eval ::leisize::pelgrom {
    variable process tt
    variable temp    27
    variable steps   {0.995 1 1.005}
    variable columns {device w l nf area pairs sigma_dvt sigma_dbeta avt abeta}
}

# ==== deck ==================================================================

# The currents per square of a device: its two levels, each with a step either side
proc ::leisize::pelgrom::currents {kit device} {
    variable steps
    set levels [::leisize::kit::get $kit pelgrom current [::leisize::kit::polarity $kit $device]]
    set currents {}
    foreach level $levels {
        foreach step $steps {
            lappend currents [format %.6g [expr {$level * $step}]]
        }
    }
    return $currents
}

# Pairs of one geometry {w l nf}, drawn with fingers. Each device sinks or sources the
# reference current times its W/L through a current-controlled current source.
proc ::leisize::pelgrom::deck {kit device geometry seed} {
    variable process
    variable temp
    set pairs [::leisize::kit::get $kit pelgrom pairs]
    set pmos [expr {[::leisize::kit::sign $kit $device] < 0}]
    dict with geometry {}
    set gain [format %.6g [expr {double($w) / $l}]]
    set lines {}
    set echoes {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set nodes {}
        foreach side {a b} {
            set node n${pair}$side
            lappend nodes $node
            lappend lines [::leisize::kit::card $kit $device x$node $node $node 0 0 $w $l $nf]
            if {$pmos} {
                lappend lines "f$node $node 0 vref $gain"
            } else {
                lappend lines "f$node 0 $node vref $gain"
            }
        }
        lappend echoes "  echo pair \$current $pair \$&v([lindex $nodes 0]) \$&v([lindex $nodes 1])"
    }
    set values [dict create \
        MODELS   [::leisize::kit::models $kit $process mismatch] \
        TEMP     $temp \
        SEED     $seed \
        PAIRS    [join $lines \n] \
        CURRENTS [currents $kit $device] \
        ECHOES   [join $echoes \n]]
    return [::leisize::spice::fill [::leisize::spice::template pelgrom.spice] $values]
}

# ==== samples ===============================================================

# Sigma of dVT (mV) and of dbeta/beta (%) over the pairs of a finished run.
#
# At a fixed current a pair differs in VGS by dVT - (ID/gm) dbeta/beta, so two current
# levels of different ID/gm give both terms. ID/gm comes from the steps either side.
proc ::leisize::pelgrom::sigma {kit device folder} {
    variable steps
    set sign [::leisize::kit::sign $kit $device]
    set currents [currents $kit $device]
    set pairs [::leisize::kit::get $kit pelgrom pairs]
    set found [dict create]
    foreach record [::leisize::spice::records $folder pair] {
        set where "run $folder, record '$record'"
        if {[llength $record] != 5} {
            error "$where: 5 fields expected"
        }
        lassign $record - current pair va vb
        set level [lsearch -exact $currents $current]
        if {$level < 0} {
            set level [lsearch -real $currents $current]
        }
        if {$level < 0} {
            error "$where: unknown current"
        }
        foreach value [list $va $vb] {
            ::leisize::spice::number $value $where
        }
        dict set found $pair $level [list [expr {$sign * $va}] [expr {$sign * $vb}]]
    }

    set spread [expr {log([lindex $steps end] / [lindex $steps 0])}]
    set dvt {}
    set dbeta {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        for {set level 0} {$level < [llength $currents]} {incr level} {
            if {![dict exists $found $pair $level]} {
                error "run $folder: no sample of pair $pair at current [lindex $currents $level]"
            }
        }
        set terms {}
        foreach base {1 4} {
            lassign [dict get $found $pair $base] va vb
            lassign [dict get $found $pair [expr {$base - 1}]] la lb
            lassign [dict get $found $pair [expr {$base + 1}]] ha hb
            set ratio [expr {(($ha - $la) + ($hb - $lb)) / 2.0 / $spread}]
            lappend terms [expr {$va - $vb}] $ratio
        }
        lassign $terms dlow rlow dhigh rhigh
        if {abs($rhigh - $rlow) < 1e-6} {
            error "run $folder: the two current levels give the same ID/gm"
        }
        set beta [expr {($dlow - $dhigh) / ($rhigh - $rlow)}]
        lappend dbeta [expr {100.0 * $beta}]
        lappend dvt [expr {1e3 * ($dlow + $rlow * $beta)}]
    }
    return [dict create pairs $pairs sigma_dvt [::math::statistics::stdev $dvt] \
        sigma_dbeta [::math::statistics::stdev $dbeta]]
}

# ==== fit ===================================================================

# A of sigma = A / sqrt(W L) with W and L in um, least squares through the origin on the
# relative error, so that every area counts alike
proc ::leisize::pelgrom::coefficient {geometries values} {
    if {[llength $geometries] != [llength $values] || [llength $values] < 2} {
        error "a Pelgrom fit needs two areas or more, each with its sigma"
    }
    set sum 0.0
    set squares 0.0
    foreach geometry $geometries value $values {
        if {$value <= 0} {
            error "a Pelgrom fit needs sigmas above zero, not $value"
        }
        set x [expr {1.0 / sqrt([dict get $geometry w] * [dict get $geometry l])}]
        set sum [expr {$sum + $x / $value}]
        set squares [expr {$squares + ($x / $value) ** 2}]
    }
    return [expr {$sum / $squares}]
}

proc ::leisize::pelgrom::folder {kit device index} {
    return [file join build runs ${kit}_pelgrom_${device}_$index]
}

# one run for each device and geometry, each with its own seed
proc ::leisize::pelgrom::jobs {kit} {
    set seed [::leisize::kit::get $kit pelgrom seed]
    set jobs {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        set index 0
        foreach geometry [::leisize::kit::get $kit pelgrom areas] {
            incr index
            set folder [folder $kit $device $index]
            set text [deck $kit $device $geometry [expr {$seed + $index}]]
            ::leisize::spice::folder $kit $folder $text
            lappend jobs [dict create folder $folder kit $kit]
        }
    }
    return $jobs
}

# Fits the finished runs of a kit and writes build/tables/KIT/pelgrom.tsv
proc ::leisize::pelgrom::fit {kit} {
    variable columns
    variable process
    variable temp
    set geometries [::leisize::kit::get $kit pelgrom areas]
    set rows {}
    foreach device [dict keys [::leisize::kit::get $kit devices]] {
        set results {}
        for {set index 1} {$index <= [llength $geometries]} {incr index} {
            lappend results [sigma $kit $device [folder $kit $device $index]]
        }
        set avt [coefficient $geometries [lmap result $results {dict get $result sigma_dvt}]]
        set abeta [coefficient $geometries [lmap result $results {dict get $result sigma_dbeta}]]
        foreach geometry $geometries result $results {
            dict with geometry {}
            lappend rows [list $device $w $l $nf [format %g [expr {$w * $l}]] \
                [dict get $result pairs] [format %.4g [dict get $result sigma_dvt]] \
                [format %.4g [dict get $result sigma_dbeta]] [format %.4g $avt] [format %.4g $abeta]]
        }
    }
    set path [file join build tables $kit pelgrom.tsv]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# Pelgrom fit, generated by leisize sweep $kit; do not edit"
    puts $handle "# kit       $kit"
    puts $handle "# corner    $process"
    puts $handle "# temp      $temp"
    puts $handle "# seed      [::leisize::kit::get $kit pelgrom seed] plus the area's index"
    puts $handle "# units     W, L and area in um, sigma_dvt in mV, sigma_dbeta in %,\
        avt in mV um, abeta in % um"
    puts $handle [join $columns \t]
    foreach row $rows {
        puts $handle [join $row \t]
    }
    close $handle
    return $path
}

# the rows of a pelgrom.tsv as dicts keyed by column
proc ::leisize::pelgrom::rows {path} {
    variable columns
    if {![file readable $path]} {
        error "Pelgrom fit $path cannot be read"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set names {}
    set rows {}
    foreach line $lines {
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        set values [split $line \t]
        if {$names eq ""} {
            set names $values
            if {$names ne $columns} {
                error "Pelgrom fit $path: columns '$names', expected '$columns'"
            }
            continue
        }
        if {[llength $values] != [llength $columns]} {
            error "Pelgrom fit $path: cannot read '$line'"
        }
        set row {}
        foreach name $columns value $values {
            if {$name ne "device"} {
                ::leisize::spice::number $value "Pelgrom fit $path, column $name"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$names eq ""} {
        error "Pelgrom fit $path holds no column line"
    }
    return $rows
}

# the fitted {avt abeta} of a device
proc ::leisize::pelgrom::load {path device} {
    foreach row [rows $path] {
        if {[dict get $row device] eq $device} {
            return [list [dict get $row avt] [dict get $row abeta]]
        }
    }
    error "Pelgrom fit $path has no device '$device'"
}
