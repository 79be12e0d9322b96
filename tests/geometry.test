# ---------------------------------------------------------------------------
# geometry.test  drawn-geometry corrections: runs, files, lookup and ngspice
# ---------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set cases [file join $::leisize::test::root tests cases]
source [file join $cases geometry.tcl]

# ==== harness ===============================================================

namespace eval ::leisize::test {
    # misses of the drawn devices run against ngspice, by device and bias
    variable shapes
    array set shapes {}
}

# a geometry log copied with a change, into a folder of its own
proc ::leisize::test::editedgeometry {name command} {
    variable root
    set source [file join $root build runs sky130_geometry_nfet_01v8_tt_27 run.log]
    set lines [split [readfile $source] \n]
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle [join [{*}$command $lines] \n]
    close $handle
    return $folder
}

# the index of a line of a point's block, counted from the point's own line
proc ::leisize::test::inpoint {lines point pattern} {
    set start [lsearch -exact $lines "point $point"]
    if {$start < 0} {
        error "no point '$point' in the log"
    }
    set offset [lsearch -glob [lrange $lines $start end] $pattern]
    if {$offset < 0} {
        error "no line '$pattern' after point '$point'"
    }
    return [expr {$start + $offset}]
}

# The figures of one drawn device at one bias, from four twins each driven at one terminal
# through grounded sources: a deck written apart from the geometry deck, which takes its
# gmb from the row sum and its charges from sensing sources.
proc ::leisize::test::drawn {kit device w l nf vgs vds vsb} {
    set sign [::leisize::kit::sign $kit $device]
    set bias [dict create d [expr {$sign * $vds}] g [expr {$sign * $vgs}] s 0 \
        b [expr {-$sign * $vsb}]]
    set lines {}
    foreach driven {g d s b} {
        foreach terminal {d g s b} {
            set ac [expr {$terminal eq $driven ? "ac 1" : ""}]
            lappend lines "v$terminal$driven $terminal$driven 0 dc [dict get $bias $terminal] $ac"
        }
        lappend lines [::leisize::kit::card $kit $device x$driven d$driven g$driven s$driven \
            b$driven $w $l $nf]
    }
    set text "* drawn.spice  one drawn device at one bias
[::leisize::kit::models $kit tt]
.temp 27
[join $lines \n]
.control
set num_threads = 1
op
let id = -1 * $sign * i(vdg)
echo current \$&id
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let gm = real(-1 * i(vdg))
let gds = real(-1 * i(vdd))
let gmb = real(-1 * i(vdb))
let cgg = -1 * imag(i(vgg)) / w
let cgd = imag(i(vgd)) / w
let cdd = -1 * imag(i(vdd)) / w
let cdg = imag(i(vdg)) / w
let cbg = imag(i(vbg)) / w
let cbd = imag(i(vbd)) / w
let cgs = imag(i(vgs)) / w
let cds = imag(i(vds)) / w
let css = -1 * imag(i(vss)) / w
echo figures \$&gm \$&gds \$&gmb \$&cgg \$&cgd \$&cdd \$&cdg \$&cbg \$&cbd \$&cgs \$&cds \$&css
echo done
.endc
.end
"
    set folder [spicerun $kit drawn_${kit}_$device $text]
    set found {}
    foreach record [::leisize::spice::records $folder {current figures}] {
        foreach value [lrange $record 1 end] {
            ::leisize::spice::number $value "drawn run $folder"
        }
        dict set found [lindex $record 0] [lrange $record 1 end]
    }
    foreach {key count} {current 1 figures 12} {
        if {![dict exists $found $key] || [llength [dict get $found $key]] != $count} {
            error "drawn run $folder: no $key record of $count values"
        }
    }
    set result [dict create id [dict get $found current]]
    foreach name {gm gds gmb cgg cgd cdd cdg cbg cbd cgs cds css} \
            value [dict get $found figures] {
        dict set result $name $value
    }
    return $result
}

# The table's lookup scaled to w, with the corrections applied, left out, taken twice or
# turned round (each ratio inverted and each offset negated)
proc ::leisize::test::predicted {kit device w l nf vgs vds vsb {variant correct}} {
    set table [::leisize::table::load [::leisize::table::path $kit $device tt 27]]
    set corrections [::leisize::geometry::corrections $table]
    set factors [::leisize::geometry::factors $corrections $w $l $nf $vgs]
    set point [::leisize::table::point $table $l $vgs $vds $vsb]
    set scale [expr {double($w) / [lindex [dict get $table header width] 0]}]
    set power [dict get {correct 1 none 0 twice 2 turned -1} $variant]
    set result {}
    foreach name [::leisize::geometry::figures] {
        set value [expr {[dict get $point $name] * $scale}]
        set change [dict get $factors $name]
        if {$name in [::leisize::geometry::ratios]} {
            dict set result $name [expr {$value * $change ** $power}]
        } else {
            dict set result $name [expr {$value + $power * $change}]
        }
    }
    return $result
}

# The figures past their bounds, comparing the lookup against the drawn device: 1.5% for
# the current, gm and gmb, 2% for gds and the capacitances. cbd and cds, which sit near
# zero on SKY130, are held within 2% of cgg instead.
proc ::leisize::test::misses {drawn predicted} {
    set misses {}
    foreach {name bound} {id 0.015 gm 0.015 gmb 0.015 gds 0.02 cgg 0.02 cgd 0.02 cdd 0.02
            cdg 0.02 cbg 0.02 cbd 0.02 cgs 0.02 cds 0.02 css 0.02} {
        set value [dict get $drawn $name]
        set reference [expr {$name in {cbd cds} ? [dict get $drawn cgg] : $value}]
        set error [expr {([dict get $predicted $name] - $value) / abs($reference)}]
        if {abs($error) > $bound} {
            lappend misses [format "%s %+.1f%%" $name [expr {100 * $error}]]
        }
    }
    return $misses
}

# the misses of each variant of the corrections at one drawn device, run once
proc ::leisize::test::shapemisses {kit device w l nf vgs vds vsb} {
    variable shapes
    set key [list $kit $device $w $l $nf $vgs $vds $vsb]
    if {![info exists shapes($key)]} {
        set drawn [drawn $kit $device $w $l $nf $vgs $vds $vsb]
        set result {}
        foreach variant {correct none twice turned} {
            dict set result $variant [misses $drawn \
                [predicted $kit $device $w $l $nf $vgs $vds $vsb $variant]]
        }
        set shapes($key) $result
    }
    return $shapes($key)
}

# The lookup of the synthetic file at a point against the generator's functions at another
# point, or at the same one. Capacitances are held within 1e-22 F per um, since some pass
# through zero.
proc ::leisize::test::synthetic {corrections wf nf l vgs {point {}}} {
    if {$point eq ""} {
        set point [list $wf $nf $l $vgs]
    }
    set w [expr {$wf * $nf}]
    set factors [::leisize::geometry::factors $corrections $w $l $nf $vgs]
    set problems {}
    foreach {name value} [::geometrycase::figures {*}$point] {
        if {$name in [::leisize::geometry::ratios]} {
            set off [expr {abs([dict get $factors $name] / $value - 1) > 1e-5}]
        } else {
            set off [expr {abs([dict get $factors $name] / $w - $value) > 1e-22}]
        }
        if {$off} {
            lappend problems "$name at wf $wf, nf $nf, l $l, vgs $vgs"
        }
    }
    return $problems
}

# ==== runs ==================================================================

test geometry-1.1 {every table of both kits has its corrections beside it} -body {
    set problems {}
    foreach kit [::leisize::kit::names] {
        foreach device [dict keys [::leisize::kit::get $kit devices]] {
            foreach pair [::leisize::sweep::corners $kit [file join $::leisize::test::root signoff]] {
                lassign $pair process temp
                set table [::leisize::table::load [file join $::leisize::test::root \
                    [::leisize::table::path $kit $device $process $temp]]]
                if {[catch {::leisize::geometry::corrections $table} message]} {
                    lappend problems $message
                }
            }
        }
    }
    set problems
} -result {}

test geometry-1.2 {the table's own shape among the drawn reads ratios of 1, differences of 0} -body {
    set folder [file join $::leisize::test::root build runs sky130_geometry_nfet_01v8_tt_27]
    set rows [::leisize::sweep::corrections sky130 nfet_01v8 tt 27 $folder]
    set count 0
    set problems {}
    foreach row $rows {
        lassign $row device corner temp wf nf l vgs
        if {$wf != 5 || $nf != 2} {
            continue
        }
        incr count
        foreach name [::leisize::geometry::figures] value [lrange $row 7 end] {
            set off [expr {$name in [::leisize::geometry::ratios] ? abs($value - 1) > 1e-6
                : abs($value) > 1e-21}]
            if {$off} {
                lappend problems "$name $value at l $l, vgs $vgs"
            }
        }
    }
    list $count $problems
} -result {42 {}}

test geometry-1.3 {a geometry log without one current fails} -body {
    set folder [::leisize::test::editedgeometry geometry_missing {apply {lines {
        set index [::leisize::test::inpoint $lines "d 0.6" "vg_5#branch = *"]
        lreplace $lines $index $index
    }}}]
    ::leisize::sweep::corrections sky130 nfet_01v8 tt 27 $folder
} -returnCodes error -match glob -result {geometry run */geometry_missing: no current of g of device 5 at d 0.6}

test geometry-1.4 {a garbled current fails} -body {
    set folder [::leisize::test::editedgeometry geometry_garbled {apply {lines {
        set index [::leisize::test::inpoint $lines "g 0.7" "vd_12#branch = *"]
        lset lines $index "vd_12#branch = 1.2.3e-4,2e-9"
        set lines
    }}}]
    ::leisize::sweep::corrections sky130 nfet_01v8 tt 27 $folder
} -returnCodes error -match glob -result {*d of device 12 at g 0.7: '1.2.3e-4' is not a number}

test geometry-1.5 {an ac current without its imaginary part fails} -body {
    set folder [::leisize::test::editedgeometry geometry_real {apply {lines {
        set index [::leisize::test::inpoint $lines "s 0.4" "vb_3#branch = *"]
        lset lines $index [lindex [split [lindex $lines $index] ,] 0]
        set lines
    }}}]
    ::leisize::sweep::corrections sky130 nfet_01v8 tt 27 $folder
} -returnCodes error -match glob -result {*b of device 3 at s 0.4: '*' is not a current}

test geometry-1.6 {a geometry run cut short fails} -body {
    set folder [::leisize::test::editedgeometry geometry_short {apply {lines {
        lrange $lines 0 [::leisize::test::inpoint $lines "d 1.2" "vd_1#branch = *"]
    }}}]
    ::leisize::sweep::corrections sky130 nfet_01v8 tt 27 $folder
} -returnCodes error -match glob -result {ngspice stopped before the end of the deck*}

test geometry-1.7 {a deck holds each shape once, with its sensing sources saved} -body {
    set deck [::leisize::sweep::geometry sg13g2 sg13_lv_pmos fs -40]
    set shapes [llength [::leisize::sweep::shapes sg13g2]]
    list [regexp -all -line {^x\d+ } $deck] $shapes [regexp -all -line {^\.save } $deck] \
        [regexp {\.lib cornerMOSlv\.lib mos_fs\n} $deck] [regexp {vd +d +0 +dc -0.5\n} $deck] \
        [regexp -line {^x8 d_8 g_8 s_8 b_8 sg13_lv_pmos w=[0-9.]+u l=0.13u ng=\d+$} $deck]
} -result {182 182 182 1 1 1}

# ==== files =================================================================

test geometry-2.1 {a geometry file loads one device and corner with its grid} -body {
    set corrections [::leisize::geometry::load [file join $cases geometry_small.tsv] \
        nfet_01v8 ss -40]
    list [dict get $corrections header kit] [dict get $corrections grid nf] \
        [dict size [dict get $corrections values]]
} -result {sky130 {1 2 3 8 9} 40}

test geometry-2.2 {a missing geometry file fails} -body {
    ::leisize::geometry::load [file join $cases no_such_geometry.tsv] nfet_01v8 tt 27
} -returnCodes error -match glob -result {geometry file */no_such_geometry.tsv cannot be read*}

test geometry-2.3 {a device or corner that the file lacks fails} -body {
    set path [file join $cases geometry_small.tsv]
    set messages {}
    foreach {device process temp} {pfet_01v8 tt 27  nfet_01v8 tt 85} {
        catch {::leisize::geometry::load $path $device $process $temp} message
        lappend messages [lrange [split $message] 3 end]
    }
    join $messages \n
} -result {has no corrections of pfet_01v8 at tt, 27 C
has no corrections of nfet_01v8 at tt, 85 C}

test geometry-2.4 {a garbled value stops the reader with its line and column} -body {
    ::leisize::geometry::load [file join $cases geometry_garbled.tsv] nfet_01v8 ss -40
} -returnCodes error -match glob -result {*line 16: '1.27x' in column gds is not a number}

test geometry-2.5 {a missing column stops the reader} -body {
    ::leisize::geometry::load [file join $cases geometry_missing_column.tsv] nfet_01v8 tt 27
} -returnCodes error -match glob -result {*missing column 'cdd'}

test geometry-2.6 {a missing row stops the reader} -body {
    ::leisize::geometry::load [file join $cases geometry_missing_row.tsv] nfet_01v8 tt 27
} -returnCodes error -match glob -result {*nfet_01v8 at tt, 27 C has 39 points of the grid's 40}

# ==== lookup ================================================================

test geometry-3.1 {every grid point is read as written} -body {
    set corrections [::leisize::geometry::load [file join $cases geometry_small.tsv] \
        nfet_01v8 tt 27]
    set problems {}
    dict for {point values} [dict get $corrections values] {
        lassign $point wf nf l vgs
        set w [expr {$wf * int($nf)}]
        set factors [::leisize::geometry::factors $corrections $w $l [expr {int($nf)}] $vgs]
        foreach name [::leisize::geometry::figures] value $values {
            if {$name ni [::leisize::geometry::ratios]} {
                set value [expr {$value * $w}]
            }
            if {[dict get $factors $name] != $value} {
                lappend problems "$name at $point"
            }
        }
    }
    set problems
} -result {}

test geometry-3.2 {between grid points the functions are read exactly, counts by parity} -body {
    set corrections [::leisize::geometry::load [file join $cases geometry_small.tsv] \
        nfet_01v8 tt 27]
    concat [::leisize::test::synthetic $corrections 3 6 0.7 0.5] \
        [::leisize::test::synthetic $corrections 2.5 5 0.8 0.45] \
        [::leisize::test::synthetic $corrections 3.5 4 0.6 0.55]
} -result {}

test geometry-3.3 {past the grid each axis is held at its end} -body {
    set corrections [::leisize::geometry::load [file join $cases geometry_small.tsv] \
        nfet_01v8 tt 27]
    set problems {}
    foreach {wf nf l vgs edge} {
        1   2  0.5  0.4  {2 2 0.5 0.4}
        10  2  0.5  0.4  {4 2 0.5 0.4}
        2   64 0.5  0.4  {2 8 0.5 0.4}
        2   65 0.5  0.4  {2 9 0.5 0.4}
        2   1  0.2  0.4  {2 1 0.5 0.4}
        2   3  4    0.6  {2 3 1 0.6}
        4   8  1    0.1  {4 8 1 0.4}
        4   9  1    1.1  {4 9 1 0.6}
        20  99 9    1.5  {4 9 1 0.6}
    } {
        lappend problems {*}[::leisize::test::synthetic $corrections $wf $nf $l $vgs $edge]
    }
    set problems
} -result {}

test geometry-3.4 {a device without fingers, with a negative width or without a VGS fails} -body {
    set corrections [::leisize::geometry::load [file join $cases geometry_small.tsv] \
        nfet_01v8 tt 27]
    set messages {}
    foreach {w nf vgs} {10 0 0.5  -4 2 0.5  4 2 high} {
        catch {::leisize::geometry::factors $corrections $w 0.5 $nf $vgs} message
        lappend messages $message
    }
    join $messages \n
} -result {geometry lookup: no device of w 10, l 0.5 and nf 0
geometry lookup: no device of w -4, l 0.5 and nf 2
geometry lookup: vgs 'high' is not a number}

# ==== against ngspice =======================================================

# The sink of the SG13G2 design (13 fingers of 4 um) and the bias diode of the SKY130 design
# (one finger of 5 um), each at a VGS between the geometry grid's points. The uncorrected
# lookup, and the corrections taken twice or turned round, must each miss somewhere.

test geometry-4.1 {SG13G2 nmos of 13 fingers of 4 um against ngspice} -body {
    dict get [::leisize::test::shapemisses sg13g2 sg13_lv_nmos 52 2 13 0.45 0.6 0] correct
} -result {}

test geometry-4.2 {SKY130 nfet of one finger of 5 um against ngspice} -body {
    dict get [::leisize::test::shapemisses sky130 nfet_01v8 5 1 1 0.65 0.6 0] correct
} -result {}

test geometry-4.3 {the bounds see a missing, doubled or turned correction} -body {
    set result {}
    foreach shape {{sg13g2 sg13_lv_nmos 52 2 13 0.45 0.6 0} {sky130 nfet_01v8 5 1 1 0.65 0.6 0}} {
        set misses [::leisize::test::shapemisses {*}$shape]
        foreach variant {none twice turned} {
            lappend result [expr {[llength [dict get $misses $variant]] > 0}]
        }
    }
    set result
} -result {1 1 1 1 1 1}
