# ---------------------------------------------------------------------------
# main.tcl  leisize command dispatch
# ---------------------------------------------------------------------------

package require leisize::kit
package require leisize::sizing
package require leisize::netlist
package provide leisize 1.0

namespace eval ::leisize {
    variable usage {usage: leisize COMMAND ARGS

  netlist DESIGN [OUT]   write the op-amp subcircuit of a sizing file
                         (default OUT: cells/KIT/TOPOLOGY.spice)
  kits                   list the known kits

Not built yet: sweep, size, check, filter.}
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
        sweep - size - check - filter {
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
