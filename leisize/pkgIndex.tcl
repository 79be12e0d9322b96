# ---------------------------------------------------------------------------
# pkgIndex.tcl  package index of leisize
# ---------------------------------------------------------------------------

package ifneeded leisize::kit     1.0 [list source [file join $dir kit.tcl]]
package ifneeded leisize::sizing  1.0 [list source [file join $dir sizing.tcl]]
package ifneeded leisize::netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded leisize::spice   1.0 [list source [file join $dir spice.tcl]]
package ifneeded leisize::table   1.0 [list source [file join $dir table.tcl]]
package ifneeded leisize::pelgrom 1.0 [list source [file join $dir pelgrom.tcl]]
package ifneeded leisize::geometry 1.0 [list source [file join $dir geometry.tcl]]
package ifneeded leisize::sweep   1.0 [list source [file join $dir sweep.tcl]]
package ifneeded leisize::circuit 1.0 [list source [file join $dir circuit.tcl]]
package ifneeded leisize::passives 1.0 [list source [file join $dir passives.tcl]]
package ifneeded leisize::model   1.0 [list source [file join $dir model.tcl]]
package ifneeded leisize::size    1.0 [list source [file join $dir size.tcl]]
package ifneeded leisize::filter  1.0 [list source [file join $dir filter.tcl]]
package ifneeded leisize::check   1.0 [list source [file join $dir check.tcl]]
package ifneeded leisize::cost    1.0 [list source [file join $dir cost.tcl]]
package ifneeded leisize          1.0 [list source [file join $dir main.tcl]]
