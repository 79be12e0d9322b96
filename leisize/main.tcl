# ---------------------------------------------------------------------------
# main.tcl  leisize command dispatch
# ---------------------------------------------------------------------------

package require leisize::kit
package require leisize::sizing
package require leisize::netlist
package require leisize::sweep
package provide leisize 1.0

namespace eval ::leisize {
    variable usage {usage: leisize COMMAND ARGS

  sweep KIT [-j N]       gm/ID tables and the Pelgrom fit of a kit's devices
  netlist DESIGN [OUT]   write the op-amp subcircuit of a sizing file
                         (default OUT: cells/KIT/TOPOLOGY.spice)
  kits                   list the known kits

Not built yet: size, check, filter.}

    variable sweepusage {usage: leisize sweep KIT [-j N]

Runs the kit's devices through leisize/decks/sweep.spice at every process corner and
temperature of the kit's limits files in signoff/, one ngspice process for each device
and corner, and writes build/tables/KIT/DEVICE_PROCESS_TEMP.tsv. It then runs
leisize/decks/pelgrom.spice on pairs at three areas at tt, 27 C, and writes the fitted
Pelgrom coefficients to build/tables/KIT/pelgrom.tsv. Run folders are under build/runs.

  -j N   ngspice processes at a time (default: the number of cores)}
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
            sweepcommand {*}$args
        }
        size - check - filter {
            error "leisize $command is not built yet"
        }
        help - --help - -h - "" {
            puts $usage
        }
        default {
            error "unknown command '$command'\n$usage"
        }
    }
}

proc ::leisize::sweepcommand {args} {
    variable sweepusage
    set kit ""
    set workers 0
    while {[llength $args] > 0} {
        set args [lassign $args word]
        switch -- $word {
            --help - -h {
                puts $sweepusage
                return
            }
            -j {
                set args [lassign $args workers]
                if {![string is integer -strict $workers] || $workers < 1} {
                    error "-j needs a whole number of 1 or more\n$sweepusage"
                }
            }
            default {
                if {$kit ne "" || [string match -* $word]} {
                    error "unexpected argument '$word'\n$sweepusage"
                }
                set kit $word
            }
        }
    }
    if {$kit eq ""} {
        error $sweepusage
    }
    foreach path [::leisize::sweep::run $kit $workers] {
        puts "leisize: wrote $path"
    }
}
