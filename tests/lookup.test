# ---------------------------------------------------------------------------
# lookup.test  table lookups between grid lengths against ngspice
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

# ==== harness ===============================================================

# Each level is placed where the model's gm/ID falls through its target, and the gm/ID at
# the point must lie in the band beside it. The VDS is in saturation and the second VSB
# lies between grid values.
namespace eval ::leisize::test {
    variable levels {
        weak     {22  20 25}
        moderate {13  12 15}
        strong   {6.5 5  8}
    }
    variable bias {
        sky130 {vds 0.9 vsb {0 0.15}}
        sg13g2 {vds 0.6 vsb {0 0.1}}
    }
    variable bounds {
        id      0.02
        gm      0.02
        gmb     0.02
        gds     0.10
        cgg     0.05
        cgd     0.10
        cdd     0.10
        cdg     0.10
        vn10k   0.05
        vn100k  0.05
        vn1meg  0.05
        vn10meg 0.05
    }
}

# The lengths midway in log L between neighbours on a grid, to 0.1 nm
proc ::leisize::test::midway {lengths} {
    set result {}
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        lappend result [expr {round(sqrt($low * $high) * 1e4) / 1e4}]
    }
    return $result
}

# The let lines of the model's own operating point of the device xm, as direct has them
proc ::leisize::test::oplets {kit device} {
    set model [::leisize::kit::model $kit $device]
    lmap column [dict keys [::leisize::kit::get $kit op]] {
        string cat "    let $column = abs(" [::leisize::kit::opexpression $kit $model $column] ")"
    }
}

# The deck that biases a device at each length, each VSB of the kit's bias and each
# level, and writes the model's own operating point and a direct .noise there. At each
# length and VSB a DC sweep in 5 mV steps finds the VGS where the model's gm/ID falls
# through the level's target for the last time, and the device is biased there.
proc ::leisize::test::lookupdeck {kit device lengths} {
    variable levels
    variable bias
    set sign [::leisize::kit::sign $kit $device]
    set sweep [::leisize::kit::get $kit sweep]
    set columns [dict keys [::leisize::kit::get $kit op]]
    set card [::leisize::kit::card $kit $device xm d g 0 b [dict get $sweep width] 1 \
        [dict get $sweep fingers]]
    set card [string map [list " l=[::leisize::kit::length $kit 1] " " l={length} "] $card]
    if {![string match "* l={length} *" $card]} {
        error "the device card holds no length to step: $card"
    }
    set targets [lmap {level band} $levels {lindex $band 0}]

    # one block for each length
    set echo "    echo op \$length \$vsb \$target \$vgs\
        [join [lmap column $columns {string cat {$&} $column}] { }]"
    set body {}
    foreach l $lengths {
        lappend body "set length = $l" \
            "alterparam length = [::leisize::kit::length $kit $l]" \
            reset \
            "foreach vsb [join [dict get $bias $kit vsb] { }]" \
            "  let v = [expr {-$sign}] * \$vsb" \
            "  alter vb dc = \$&v" \
            "  foreach target [join $targets { }]" \
            "    dc vg 0 [expr {$sign * [::leisize::kit::get $kit vdd]}] [expr {$sign * 0.005}]" \
            "    let current = abs(i(vd))" \
            "    let ratio = abs(deriv(current)) / current" \
            "    meas dc gate when ratio = \$target fall = last" \
            "    let v = abs(gate)" \
            "    set vgs = \"\$&v\"" \
            "    alter vg dc = \$&gate" \
            "    op" \
            {*}[oplets $kit $device] \
            $echo \
            "    noise v(dd,d) vg dec 1 10k 10meg" \
            "    setplot previous" \
            "    echo noise \$length \$vsb \$target \$&inoise_spectrum" \
            "    destroy all" \
            "  end" \
            "end"
    }
    return "* lookup.spice  $device between its grid lengths
[::leisize::kit::models $kit tt]
.temp 27
.param length = [::leisize::kit::length $kit 1]
vd     dd     0      [expr {$sign * [dict get $bias $kit vds]}]
rsense dd     d      1 noisy=0
vg     g      0      dc 0 ac 1
vb     b      0      0
$card
.control
set num_threads = 1
[join $body \n]
echo done
.endc
.end
"
}

# The points of a finished lookup run, as point and measured pairs, each a dict over the
# table's axes or columns. Every point must have its op and noise records.
proc ::leisize::test::lookupread {kit device folder lengths} {
    variable levels
    variable bias
    set columns [dict keys [::leisize::kit::get $kit op]]
    set found [dict create]
    foreach record [::leisize::spice::records $folder {op noise}] {
        set key [lindex $record 0]
        set where "lookup run of $device at [join [lrange $record 1 3] { }]"
        set count [expr {$key eq "op" ? [llength $columns] + 1 : 4}]
        if {[llength $record] != $count + 4} {
            error "$where: [expr {[llength $record] - 4}] values of $key, $count expected"
        }
        foreach value [lrange $record 1 end] {
            ::leisize::spice::number $value $where
        }
        dict set found [lmap value [lrange $record 1 3] {expr {double($value)}}] $key \
            [lrange $record 4 end]
    }

    set result {}
    foreach l $lengths {
        foreach vsb [dict get $bias $kit vsb] {
            foreach {level band} $levels {
                set where [lmap value [list $l $vsb [lindex $band 0]] {expr {double($value)}}]
                foreach key {op noise} {
                    if {![dict exists $found $where $key]} {
                        error "lookup run of $device: no $key record at l $l, vsb $vsb, $level"
                    }
                }
                set values [dict get $found $where op]
                set point [dict create l $l vgs [lindex $values 0] \
                    vds [dict get $bias $kit vds] vsb $vsb level $level]
                set measured [dict create]
                foreach column $columns value [lrange $values 1 end] {
                    dict set measured $column $value
                }
                foreach column {vn10k vn100k vn1meg vn10meg} value [dict get $found $where noise] {
                    dict set measured $column $value
                }
                lappend result $point $measured
            }
        }
    }
    return $result
}

proc ::leisize::test::between {kit device lengths} {
    set folder [spicerun $kit lookup_${kit}_$device [lookupdeck $kit $device $lengths]]
    return [lookupread $kit $device $folder $lengths]
}

# The relative error of point against the measured value of every bounded column, as
# {point column error} rows
proc ::leisize::test::errors {table pairs} {
    variable bounds
    set rows {}
    foreach {point measured} $pairs {
        dict with point {}
        set looked [::leisize::table::point $table $l $vgs $vds $vsb]
        foreach column [dict keys $bounds] {
            lappend rows [list $point $column \
                [expr {[dict get $looked $column] / [dict get $measured $column] - 1}]]
        }
    }
    return $rows
}

# the columns at points where at and point differ
proc ::leisize::test::disagree {table pairs} {
    variable bounds
    set result {}
    foreach {point measured} $pairs {
        dict with point {}
        set looked [::leisize::table::point $table $l $vgs $vds $vsb]
        foreach column [dict keys $bounds] {
            set value [::leisize::table::at $table $column $l $vgs $vds $vsb]
            if {$value != [dict get $looked $column]} {
                lappend result "$column at l $l, vgs $vgs, vsb $vsb"
            }
        }
    }
    return $result
}

# The points whose gm/ID in the model lies outside the band of their level
proc ::leisize::test::outside {pairs} {
    variable levels
    set result {}
    foreach {point measured} $pairs {
        lassign [dict get $levels [dict get $point level]] target low high
        set ratio [expr {[dict get $measured gm] / [dict get $measured id]}]
        if {$ratio < $low || $ratio > $high} {
            lappend result "[dict get $point level] at l [dict get $point l],\
                vsb [dict get $point vsb]: gm/ID [format %.1f $ratio]"
        }
    }
    return $result
}

# The errors past their bounds as text, less the listed misses, which are recorded in the
# misses array instead. Listed is a list of {l level vsb} and columns pairs.
proc ::leisize::test::pastbounds {kit device rows listed} {
    variable bounds
    variable misses
    set failures {}
    foreach row $rows {
        lassign $row point column error
        set bound [dict get $bounds $column]
        if {abs($error) <= $bound} {
            continue
        }
        set where [list [dict get $point l] [dict get $point level] [dict get $point vsb]]
        set figure "$column [format %+.2f%% [expr {100 * $error}]] (bound\
            [format %g [expr {100 * $bound}]]%) at l [dict get $point l],\
            vgs [format %.3f [dict get $point vgs]], vds [dict get $point vds],\
            vsb [dict get $point vsb]"
        if {[dict exists $listed $where] && $column in [dict get $listed $where]} {
            set misses(lookup-$kit-$device-$column-[join $where -]) $figure
        } else {
            lappend failures $figure
        }
    }
    return $failures
}

# The worst error of each column, as column and {error point} pairs
proc ::leisize::test::worst {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row point column error
        if {![dict exists $result $column]
                || abs($error) > abs([lindex [dict get $result $column] 0])} {
            dict set result $column [list $error $point]
        }
    }
    return $result
}

# One device between its grid lengths: the points outside their level, the columns where
# at and point differ and the errors past their bounds. The worst error of each column is
# printed for the datasheet.
proc ::leisize::test::lookup {kit device listed} {
    set table [::leisize::table::load [::leisize::table::path $kit $device tt 27]]
    set pairs [between $kit $device [midway [dict get $table grid l]]]
    set rows [errors $table $pairs]
    set line "lookup $kit $device worst:"
    dict for {column worst} [worst $rows] {
        append line [format " %s %+.2f%%" $column [expr {100 * [lindex $worst 0]}]]
    }
    puts $line
    list [outside $pairs] [disagree $table $pairs] [pastbounds $kit $device $rows $listed]
}

# ==== harness checks ========================================================

test lookup-1.1 {the SKY130 midway lengths} -body {
    ::leisize::test::midway [::leisize::kit::get sky130 sweep lengths]
} -result {0.1936 0.3536 0.7071 1.4142 2.8284 5.6569}

test lookup-1.2 {a SKY130 deck includes only the corner's own files and steps its length} -body {
    set deck [::leisize::test::lookupdeck sky130 nfet_01v8 {0.1936 0.3536}]
    list [regexp {parameters_fet_tt\.spice} $deck] [regexp {sky130\.lib\.spice} $deck] \
        [regexp {alterparam length = 0.3536\n} $deck] [regexp {l=\{length\} nf=2} $deck] \
        [regexp {@m\.xm\.msky130_fd_pr__nfet_01v8\[gmbs\]} $deck]
} -result {1 0 1 1 1}

test lookup-1.3 {an SG13G2 deck sizes in metres and drives a pmos below its source} -body {
    set deck [::leisize::test::lookupdeck sg13g2 sg13_lv_pmos {0.1803}]
    list [regexp {alterparam length = 0.1803u\n} $deck] [regexp {w=10u l=\{length\} ng=2} $deck] \
        [regexp {dc vg 0 -1.2 -0.005} $deck] [regexp {vd     dd     0      -0.6} $deck]
} -result {1 1 1 1}

# a lookup run log of one length, with a command applied to its lines
proc ::leisize::test::lookuplog {name command} {
    variable root
    set lines {}
    foreach vsb {0 0.15} {
        foreach target {22 13 6.5} {
            lappend lines "op 0.7071 $vsb $target 0.6 1e-6 2e-5 1e-7 4e-6 1e-14 1e-15 2e-15 3e-15" \
                "noise 0.7071 $vsb $target 1e-7 3e-8 1e-8 8e-9"
        }
    }
    lappend lines done
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle [join [{*}$command $lines] \n]
    close $handle
    return $folder
}

test lookup-1.4 {a whole lookup log reads} -body {
    set folder [::leisize::test::lookuplog lookup_whole {apply {lines {set lines}}}]
    set pairs [::leisize::test::lookupread sky130 nfet_01v8 $folder {0.7071}]
    list [expr {[llength $pairs] / 2}] [lindex $pairs 0] [dict get [lindex $pairs 1] gmb]
} -result {6 {l 0.7071 vgs 0.6 vds 0.9 vsb 0 level weak} 4e-6}

test lookup-1.5 {a lookup log without one noise record fails} -body {
    set folder [::leisize::test::lookuplog lookup_no_noise {apply {lines {
        lsearch -all -inline -not $lines "noise 0.7071 0.15 13 *"
    }}}]
    ::leisize::test::lookupread sky130 nfet_01v8 $folder {0.7071}
} -returnCodes error -match glob -result {*no noise record at l 0.7071, vsb 0.15, moderate}

test lookup-1.6 {a short op record fails} -body {
    set folder [::leisize::test::lookuplog lookup_short {apply {lines {
        lreplace $lines 0 0 [lrange [lindex $lines 0] 0 end-1]
    }}}]
    ::leisize::test::lookupread sky130 nfet_01v8 $folder {0.7071}
} -returnCodes error -match glob -result {*at 0.7071 0 22: 8 values of op, 9 expected}

test lookup-1.7 {a garbled value fails} -body {
    set folder [::leisize::test::lookuplog lookup_garbled {apply {lines {
        lreplace $lines 1 1 "noise 0.7071 0 22 1e-7 3e-8 1.2.3e-9 8e-9"
    }}}]
    ::leisize::test::lookupread sky130 nfet_01v8 $folder {0.7071}
} -returnCodes error -match glob -result {*'1.2.3e-9' is not a number}

test lookup-1.8 {a log that stops before its end fails} -body {
    set folder [::leisize::test::lookuplog lookup_unfinished {apply {lines {
        lrange $lines 0 end-1
    }}}]
    ::leisize::test::lookupread sky130 nfet_01v8 $folder {0.7071}
} -returnCodes error -match glob -result {ngspice stopped before the end of the deck*}

set ::leisize::test::point {l 0.7071 vgs 0.6 vds 0.9 vsb 0 level weak}

test lookup-1.9 {an error just past its bound fails, and one just inside passes} -body {
    set point $::leisize::test::point
    set failures [::leisize::test::pastbounds sky130 nfet_01v8 [list [list $point id 0.0201] \
        [list $point id -0.0199] [list $point cgg -0.0501] [list $point gds 0.0999]] {}]
    lmap failure $failures {lrange $failure 0 3}
} -result {{id +2.01% (bound 2%)} {cgg -5.01% (bound 5%)}}

test lookup-1.10 {a listed miss is recorded and does not fail} -body {
    set point $::leisize::test::point
    set failures [::leisize::test::pastbounds nokit nfet_01v8 [list [list $point id 0.03] \
        [list $point gm 0.03]] {{0.7071 weak 0} {id}}]
    set name lookup-nokit-nfet_01v8-id-0.7071-weak-0
    set recorded $::leisize::test::misses($name)
    unset ::leisize::test::misses($name)
    list [lmap failure $failures {lrange $failure 0 3}] $recorded
} -result {{{gm +3.00% (bound 2%)}} {id +3.00% (bound 2%) at l 0.7071, vgs 0.600, vds 0.9, vsb 0}}

test lookup-1.11 {the worst error of a column, from unequal errors in both orders} -body {
    set point $::leisize::test::point
    list [lindex [dict get [::leisize::test::worst [list [list $point id 0.01] \
            [list $point id -0.03]]] id] 0] \
        [lindex [dict get [::leisize::test::worst [list [list $point id -0.03] \
            [list $point id 0.01]]] id] 0]
} -result {-0.03 -0.03}

test lookup-1.12 {a point outside the gm/ID band of its level is named} -body {
    ::leisize::test::outside [list {l 1.4142 vsb 0 level strong} {id 1e-5 gm 8.1e-5} \
        {l 1.4142 vsb 0 level strong} {id 1e-5 gm 7.9e-5}]
} -result {{strong at l 1.4142, vsb 0: gm/ID 8.1}}

# ==== between grid lengths ==================================================

# The points and columns that the present grid of lengths cannot bring within their
# bounds, as {l level vsb} and columns pairs. Most are SKY130 points, whose binned models
# change their threshold and output conductance unevenly inside a bin.
namespace eval ::leisize::test {
    variable listed {
        nfet_01v8 {
            {0.1936 weak 0}        {id gm gmb vn10k vn100k vn1meg vn10meg}
            {0.1936 moderate 0}    {id gmb vn10k vn100k vn1meg vn10meg}
            {0.1936 strong 0}      {gm gmb vn10k vn100k vn1meg vn10meg}
            {0.1936 weak 0.15}     {id gm gmb gds vn1meg vn10meg}
            {0.1936 moderate 0.15} {id gmb vn10k vn100k vn1meg vn10meg}
            {0.1936 strong 0.15}   {id gm gmb vn10k vn100k vn1meg vn10meg}
            {0.3536 weak 0}        {id gm gmb vn10meg}
            {0.3536 moderate 0}    {id gm gmb}
            {0.3536 strong 0}      {id gm gmb}
            {0.3536 weak 0.15}     {id gm gmb vn10meg}
            {0.3536 moderate 0.15} {id gm gmb}
            {0.3536 strong 0.15}   {id gm gmb}
            {0.7071 weak 0}        {id gm}
            {0.7071 weak 0.15}     {id gm}
            {5.6569 weak 0}        {vn10meg}
            {5.6569 weak 0.15}     {vn10meg}
        }
        pfet_01v8 {
            {0.1936 weak 0}        {id gm gmb gds cdg vn10k vn100k vn1meg vn10meg}
            {0.1936 moderate 0}    {id gm gmb gds cgd vn10meg}
            {0.1936 strong 0}      {id gmb gds cgd}
            {0.1936 weak 0.15}     {id gm gmb gds cdg vn10k vn100k vn1meg vn10meg}
            {0.1936 moderate 0.15} {id gm gmb gds cgd vn10k vn10meg}
            {0.1936 strong 0.15}   {id gmb gds cgd}
            {0.3536 weak 0}        {id gm gmb vn10k vn100k vn1meg vn10meg}
            {0.3536 moderate 0}    {id gm gmb}
            {0.3536 strong 0}      {id gmb}
            {0.3536 weak 0.15}     {id gm gmb vn10k vn100k vn1meg vn10meg}
            {0.3536 moderate 0.15} {id gm gmb}
            {0.3536 strong 0.15}   {id gmb}
            {0.7071 weak 0}        {id gm gmb gds vn10meg}
            {0.7071 moderate 0}    {id gds}
            {0.7071 weak 0.15}     {id gm gmb vn10meg}
            {0.7071 moderate 0.15} {gmb}
            {1.4142 weak 0}        {vn10meg}
            {1.4142 weak 0.15}     {gds vn10meg}
            {2.8284 weak 0}        {vn1meg}
            {2.8284 weak 0.15}     {vn1meg}
            {5.6569 weak 0}        {gds vn100k}
            {5.6569 moderate 0}    {gds vn10meg}
            {5.6569 weak 0.15}     {gds vn100k}
            {5.6569 moderate 0.15} {gds vn10meg}
        }
        sg13_lv_nmos {
            {0.1803 weak 0}        {gm gmb}
            {0.1803 moderate 0}    {gmb}
            {0.1803 strong 0}      {gmb}
            {0.1803 weak 0.1}      {gmb}
            {0.1803 moderate 0.1}  {gmb}
            {0.1803 strong 0.1}    {gmb}
            {0.3536 moderate 0}    {gmb}
        }
        sg13_lv_pmos {
            {0.1803 weak 0}        {id gm gmb gds}
            {0.1803 moderate 0}    {id gm gmb gds}
            {0.1803 strong 0}      {id gm gds}
            {0.1803 weak 0.1}      {id gm gmb gds}
            {0.1803 moderate 0.1}  {id gm gmb gds}
            {0.1803 strong 0.1}    {id gm gmb gds}
        }
    }
}

# Each test returns the points outside their level's gm/ID band, the columns where at and
# point differ, and the errors past their bounds that are not listed.
test lookup-2.1 {SKY130 nfet between grid lengths against its operating point} -body {
    ::leisize::test::lookup sky130 nfet_01v8 [dict get $::leisize::test::listed nfet_01v8]
} -result {{} {} {}}

test lookup-2.2 {SKY130 pfet between grid lengths against its operating point} -body {
    ::leisize::test::lookup sky130 pfet_01v8 [dict get $::leisize::test::listed pfet_01v8]
} -result {{} {} {}}

test lookup-2.3 {SG13G2 nmos between grid lengths against its operating point} -body {
    ::leisize::test::lookup sg13g2 sg13_lv_nmos [dict get $::leisize::test::listed sg13_lv_nmos]
} -result {{} {} {}}

test lookup-2.4 {SG13G2 pmos between grid lengths against its operating point} -body {
    ::leisize::test::lookup sg13g2 sg13_lv_pmos [dict get $::leisize::test::listed sg13_lv_pmos]
} -result {{} {} {}}
