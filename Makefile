# ---------------------------------------------------------------------------
# Makefile  leisize netlists, layouts, tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN   ?= miller_sky130
KIT      := $(lastword $(subst _, ,$(DESIGN)))
TOPOLOGY := $(firstword $(subst _, ,$(DESIGN)))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist cells layout signoff test clean

# ==== main job ==============================================================

all: netlist layout signoff

netlist:
	bin/leisize netlist designs/$(DESIGN).tcl build/cells/$(KIT)/$(TOPOLOGY).spice

# the committed schematic, which sign-off holds equal to the one just built
cells: netlist
	cp build/cells/$(KIT)/$(TOPOLOGY).spice cells/$(KIT)/$(TOPOLOGY).spice

layout:
	mkdir -p build/gds
	LEISIZE_DESIGN=designs/$(DESIGN).tcl LEISIZE_GDS=build/gds/$(DESIGN).gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(TOPOLOGY).tcl </dev/null

signoff:
	signoff run signoff/$(DESIGN).toml

# ==== tests =================================================================

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
