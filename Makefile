# ---------------------------------------------------------------------------
# Makefile  leisize netlists, layouts, tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DESIGN   ?= miller_sky130
KIT      := $(lastword $(subst _, ,$(DESIGN)))
TOPOLOGY := $(firstword $(subst _, ,$(DESIGN)))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

KITS     := sky130 sg13g2

.PHONY: all setup tables size designs filter filters netlist cells layout check cost signoff test clean

# ==== main job ==============================================================

all: tables size netlist filter layout signoff

# installs the Debian packages that are missing, or names them and stops
setup:
	@bin/setup

# ==== tables ================================================================

# gm/ID tables, geometry corrections and Pelgrom fits of every kit, built again when the
# tool, its decks or the limits files change
TABLE_SOURCES := $(addprefix leisize/,kit.tcl spice.tcl sweep.tcl table.tcl pelgrom.tcl geometry.tcl) \
                 $(addprefix leisize/decks/,sweep_dc.spice sweep_ac.spice sweep_noise.spice pelgrom.spice geometry.spice) \
                 $(wildcard signoff/*.toml)

tables: setup build/tables/stamp

build/tables/stamp: $(TABLE_SOURCES) | setup
	@start=$$(date +%s); \
	for kit in $(KITS); do bin/leisize sweep $$kit || exit 1; done; \
	echo "tables: $(KITS) built in $$(( $$(date +%s) - start )) s on $$(nproc) cores"
	touch $@

# ==== sizing ================================================================

# The sizing of every kit, written to build/designs; sign-off holds the committed files in
# designs/ equal to these.
SIZED := $(foreach kit,$(KITS),build/designs/miller_$(kit).tcl)

# A sizing for the tests' own integrator (twice rin, half the cf, a 2 pF load), which
# tests/size.test reads. It runs beside the SG13G2 sizing under make -j2.
CASES := build/tests/sizing/miller_sky130_high_r.tcl

size: setup tables $(SIZED) $(CASES)

build/designs/miller_%.tcl: build/tables/stamp designs/integrator.tcl $(wildcard leisize/*.tcl leisize/size/*.tcl) \
		leisize/decks/passives.spice $(wildcard signoff/*.toml)
	@start=$$(date +%s); \
	bin/leisize size $* miller -o $@ || exit 1; \
	echo "size: miller_$* in $$(( $$(date +%s) - start )) s"

build/tests/sizing/miller_sky130_high_r.tcl: build/tables/stamp tests/cases/integrator_high_r.tcl \
		$(wildcard leisize/*.tcl leisize/size/*.tcl) leisize/decks/passives.spice $(wildcard signoff/*.toml)
	@mkdir -p $(@D); start=$$(date +%s); \
	bin/leisize size sky130 miller -i tests/cases/integrator_high_r.tcl -o $@ >$@.txt || exit 1; \
	echo "size: miller_sky130 for tests/cases/integrator_high_r.tcl in $$(( $$(date +%s) - start )) s"

# the committed sizing files, copied from the ones just written
designs: size
	cp $(SIZED) designs/

# ==== filter ================================================================

# The leapfrog filter around the committed SKY130 op-amp, written to build; sign-off holds
# the committed schematic and record equal to these.
FILTER_SOURCES := designs/filter.tcl designs/integrator.tcl designs/miller_sky130.tcl \
                  $(wildcard leisize/*.tcl leisize/size/*.tcl leisize/filter/*.tcl) \
                  leisize/decks/passives.spice

filter: setup tables build/designs/filter_sky130.tcl

build/designs/filter_sky130.tcl: build/tables/stamp $(FILTER_SOURCES) $(wildcard signoff/*.toml)
	@start=$$(date +%s); \
	bin/leisize filter designs/filter.tcl -o build || exit 1; \
	echo "filter: filter_sky130 in $$(( $$(date +%s) - start )) s"

# the committed filter schematic and record, copied from the ones just written
filters: filter
	cp build/cells/sky130/filter.spice cells/sky130/filter.spice
	cp build/designs/filter_sky130.tcl designs/filter_sky130.tcl

# ==== views =================================================================

netlist: setup
	bin/leisize netlist designs/$(DESIGN).tcl build/cells/$(KIT)/$(TOPOLOGY).spice

# the committed schematic, which sign-off holds equal to the one just built
cells: netlist
	mkdir -p cells/$(KIT)
	cp build/cells/$(KIT)/$(TOPOLOGY).spice cells/$(KIT)/$(TOPOLOGY).spice

layout: setup
	mkdir -p build/gds
	LEISIZE_DESIGN=designs/$(DESIGN).tcl LEISIZE_GDS=build/gds/$(DESIGN).gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(TOPOLOGY).tcl </dev/null

# CPU time of the sweep against an operating-point sweep of the same grid, one ngspice
# process at a time (not in CI)
cost: setup
	bin/leisize cost $(KIT) -j 1

# the sizing's predictions against ngspice on its netlist at tt
check: setup
	bin/leisize check designs/$(DESIGN).tcl

signoff: setup
	signoff run signoff/$(DESIGN).toml

# ==== wire resistance =======================================================

# One run outside CI with parasitics "rc", at the corners where each row of miller_sky130 is
# worst with "c". One openloop run takes minutes on the 20,000 resistors, so use make -j.
RC_CORNERS_openloop   := sf_hot,fs_hot,sf_hot_high
RC_CORNERS_integrator := slow_hot_low_rc,slow_hot
RC_CORNERS_noise      := fs_hot_high
RC_CORNERS_offset     := tt,sf_cold
RC_SAMPLES_offset     := 30
RC_BENCHES            := openloop integrator noise offset
RC_JOBS               ?= 2

.PHONY: rc
rc: $(foreach bench,$(RC_BENCHES),build/rc/$(bench).txt)

build/rc/$(DESIGN)_rc.toml: signoff/$(DESIGN).toml
	mkdir -p build/rc
	sed -e '/^include /a name = "$(DESIGN)_rc"' -e '/^layout /a parasitics = "rc"' $< > $@

build/rc/%.txt: build/rc/$(DESIGN)_rc.toml netlist layout
	signoff sim $< $* --corner $(RC_CORNERS_$*) -j $(RC_JOBS) --samples $(or $(RC_SAMPLES_$*),0) \
	    --out build/rc/$* > $@.part
	mv $@.part $@

# ==== tests =================================================================

test: setup tables size
	tclsh tests/all.tcl

clean:
	rm -rf build
