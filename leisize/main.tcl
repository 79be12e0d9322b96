# ---------------------------------------------------------------------------
# main.tcl  leisize command dispatch
# ---------------------------------------------------------------------------

package require leisize::kit
package require leisize::sizing
package require leisize::netlist
package require leisize::sweep
package require leisize::size
package require leisize::check
package require leisize::cost
package require leisize::filter
package provide leisize 1.0

namespace eval ::leisize {
    variable usage {usage: leisize COMMAND ARGS

  sweep KIT [-j N]       gm/ID tables, geometry corrections and the Pelgrom fit
                         of a kit's devices
  size KIT TOPOLOGY [-o OUT] [-i INTEGRATOR]
                         size an op-amp in the reference integrator
                         (default OUT: designs/TOPOLOGY_KIT.tcl)
  netlist DESIGN [OUT]   write the op-amp subcircuit of a sizing file
                         (default OUT: cells/KIT/TOPOLOGY.spice)
  check DESIGN [-i INTEGRATOR]
                         hold the sizing file's predictions against ngspice
                         on its netlist at tt (report: build/check/DESIGN.txt)
  cost KIT [-j N]        CPU time of the sweep against an operating-point sweep
                         (report: build/cost/KIT.txt)
  filter FILTER [-o FOLDER]
                         the leapfrog filter of a filter file around its op-amp
                         (default FOLDER: ., writing cells/KIT/filter.spice and
                         designs/filter_KIT.tcl)
  kits                   list the known kits}

    variable filterusage {usage: leisize filter FILTER [-o FOLDER]

Computes the element values of the filter file's doubly terminated Chebyshev I ladder from
the Chebyshev formulas, maps them onto a single-ended leapfrog of four inverting
integrators and two unity-gain inverters on the op-amp of the filter file's sizing file,
and fits the excess-phase corrections over the op-amp at the corners of its locked limits:
a resistor in series with each integrator capacitor and a scaled capacitor, which centre
the phase and gain of each integrator at the ripple-band edge, and a capacitor across each
resistor of each inverter, which hold its loop's phase margin to the filter file's target
and centre its phase. It writes the schematic (FOLDER/cells/KIT/filter.spice: the op-amps
as instances, the kit's poly resistors and MIM capacitors) and FOLDER/designs/filter_KIT.tcl
with the components and the predicted ripple, cutoff, phase margin of each op-amp loop and
output noise at 1 MHz at every corner, and prints them.

  -o FOLDER   folder to write under}

    variable sweepusage {usage: leisize sweep KIT [-j N]

Runs the kit's devices at every process corner and temperature of the kit's limits files
in signoff/ and writes build/tables/KIT/DEVICE_PROCESS_TEMP.tsv. Each table takes three
ngspice processes: leisize/decks/sweep_dc.spice (drain current, gm, gds, gmb),
sweep_ac.spice (the capacitances at 1 MHz and the gate-to-drain admittance from 10 kHz to
10 MHz) and sweep_noise.spice (each device's own output noise). At the same
corners, leisize/decks/geometry.spice runs a grid of drawn finger widths and counts beside
the tables' own shape, and the corrections go to build/tables/KIT/geometry.tsv. It then
runs leisize/decks/pelgrom.spice on pairs at three areas at tt, 27 C, and writes the
fitted Pelgrom coefficients to build/tables/KIT/pelgrom.tsv. Run folders are under
build/runs.

  -j N   ngspice processes at a time (default: the number of cores)}

    variable costusage {usage: leisize cost KIT [-j N]

Runs leisize/decks/opsweep.spice, a DC sweep that keeps the model's own operating-point
figures, on the grid of every table of the kit, one ngspice process at a time, and then
the whole leisize sweep of the kit (tables, geometry corrections and Pelgrom fit). Both
CPU times are read from /proc, with the children's. The report goes to
build/cost/KIT.txt, and the command fails when the sweep takes more than 12 times the CPU
time per grid point of the operating-point sweep.

  -j N   ngspice processes at a time in the leisize sweep (default: the number of cores)}

    variable checkusage {usage: leisize check DESIGN [-i INTEGRATOR]

On a filter record (designs/filter_KIT.tcl) it runs benches/filter.spice at tt on the
schematic op-amp and the committed filter schematic instead, and compares the ripple within
0.1 dB, the cutoff within 3% and the output noise at 1 MHz within 15% (report:
build/check/filter_KIT.txt).

Writes the netlist of the sizing file DESIGN, runs it in ngspice at tt in the reference
integrator (default designs/integrator.tcl) and compares each prediction that leisize size
made without the wiring estimate: gm of each device within 5%, gds within 20%, the first
and second pole within 20%, the unity-gain frequency into 1 pF within 10%, the
input-referred noise and the integrator's output noise at 1 MHz within 15%, the phase
margin at each cf within 5 deg, and the offset sigma of followers with mismatch within 25%.
The report goes to build/check/DESIGN.txt. A prediction outside its tolerance, a missing
or unparsed figure, or an ngspice error ends it with an error.

  -i INTEGRATOR   reference integrator}

    variable sizeusage {usage: leisize size KIT TOPOLOGY [-o OUT] [-i INTEGRATOR]

Sizes the op-amp for the reference integrator (default designs/integrator.tcl) from the
tables of leisize sweep, at every corner of signoff/TOPOLOGY_KIT.limits.toml, and writes
the sizing file with its predicted figures and misses (default designs/TOPOLOGY_KIT.tcl).
A gain-ceiling check from the tables picks the first stage. The rows are judged on the
specification's loads, and the integrator's phase lag at the cutoff that each cf serves is
held to the integrator file's target. The best design found is always written: one that
meets every row and target first, then the smaller sum of relative misses, then the wider
loop crossover in the integrator per mA. Each missed check is printed with its margin. Only a tool fault (an unknown kit, a missing or garbled table, an ngspice error, a
value of the integrator file outside its range) ends it with an error.

  -o OUT          sizing file to write
  -i INTEGRATOR   reference integrator and sizing targets}
}

proc ::leisize::main {argv} {
    variable usage
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $command {
        netlist {
            if {[llength $args] < 1 || [llength $args] > 2} {
                error $usage
            }
            set source [lindex $args 0]
            set design [::leisize::sizing::load $source]
            set out [lindex $args 1]
            if {$out eq ""} {
                set out [file join cells [dict get $design kit] [dict get $design topology].spice]
            }
            ::leisize::netlist::write $design $source $out
            puts "leisize: wrote $out"
        }
        kits {
            puts [join [::leisize::kit::names] \n]
        }
        sweep {
            sweepcommand sweep {*}$args
        }
        size {
            sizecommand {*}$args
        }
        check {
            checkcommand {*}$args
        }
        cost {
            sweepcommand cost {*}$args
        }
        filter {
            filtercommand {*}$args
        }
        help - --help - -h - "" {
            puts $usage
        }
        default {
            error "unknown command '$command'\n$usage"
        }
    }
}

# The words and options of a command line. options maps each flag to its default and comes
# back with the values given; a help flag prints usage and returns {}.
proc ::leisize::arguments {arguments usage options} {
    set words {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--help -h}} {
            puts $usage
            return {}
        } elseif {[dict exists $options $word]} {
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error "unexpected argument '$word'\n$usage"
        } else {
            lappend words $word
        }
    }
    return [list $words $options]
}

proc ::leisize::sizecommand {args} {
    variable sizeusage
    set parsed [arguments $args $sizeusage {-o "" -i designs/integrator.tcl}]
    if {$parsed eq ""} {
        return
    }
    lassign $parsed words options
    set out [dict get $options -o]
    set integrator [dict get $options -i]
    if {[llength $words] != 2 || $out eq "-" || $integrator eq ""} {
        error $sizeusage
    }
    lassign $words kit topology
    if {$out eq ""} {
        set out [file join designs ${topology}_$kit.tcl]
    }
    lassign [::leisize::size::run $kit $topology $out $integrator ::leisize::progress] context evaluation
    puts ""
    puts [::leisize::size::report $context $evaluation]
    puts "leisize: wrote $out"
}

# a progress line that rewrites itself
proc ::leisize::progress {text} {
    puts -nonewline "\rsize: $text   "
    flush stdout
}

proc ::leisize::checkcommand {args} {
    variable checkusage
    set parsed [arguments $args $checkusage {-i designs/integrator.tcl}]
    if {$parsed eq ""} {
        return
    }
    lassign $parsed words options
    set integrator [dict get $options -i]
    if {[llength $words] != 1 || $integrator eq ""} {
        error $checkusage
    }
    set path [lindex $words 0]
    if {[string match filter_* [file tail $path]]} {
        lassign [::leisize::filter::check $path] rows text
    } else {
        lassign [::leisize::check::run $path $integrator] rows text
    }
    puts $text
    set failed [::leisize::check::failures $rows]
    if {[llength $failed] > 0} {
        error "leisize check: [llength $failed] predictions outside their tolerance"
    }
}

# leisize sweep, and leisize cost, which takes the same arguments
proc ::leisize::sweepcommand {command args} {
    variable sweepusage
    variable costusage
    set usage [expr {$command eq "cost" ? $costusage : $sweepusage}]
    set kit ""
    set workers 0
    while {[llength $args] > 0} {
        set args [lassign $args word]
        switch -- $word {
            --help - -h {
                puts $usage
                return
            }
            -j {
                set args [lassign $args workers]
                if {![string is integer -strict $workers] || $workers < 1} {
                    error "-j needs a whole number of 1 or more\n$usage"
                }
            }
            default {
                if {$kit ne "" || [string match -* $word]} {
                    error "unexpected argument '$word'\n$usage"
                }
                set kit $word
            }
        }
    }
    if {$kit eq ""} {
        error $usage
    }
    if {$command eq "cost"} {
        ::leisize::cost::run $kit $workers
        return
    }
    foreach path [::leisize::sweep::run $kit $workers] {
        puts "leisize: wrote $path"
    }
}

proc ::leisize::filtercommand {args} {
    variable filterusage
    set parsed [arguments $args $filterusage {-o .}]
    if {$parsed eq ""} {
        return
    }
    lassign $parsed words options
    if {[llength $words] != 1} {
        error $filterusage
    }
    lassign [::leisize::filter::run [lindex $words 0] [dict get $options -o]] netlist record predicted
    puts [::leisize::filter::summary $predicted]
    puts "leisize: wrote $netlist and $record"
}
