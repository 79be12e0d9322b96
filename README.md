# leisize

leisize sizes the op-amps of an active-RC transmit baseband on open PDKs. The baseband is a
fourth-order Chebyshev I leapfrog filter (0.5 dB ripple, 10 MHz cutoff, a 4-bit trim from
6 to 15 MHz) followed by a shunt-shunt PGA with 3 dB steps, after the transmitter of
"A Fully Integrated Low Power Transmitter in an 802.11b Transceiver System" (Journal of
Semiconductors, 2008, section 3). Every op-amp is sized for, and signed off in, one
reference integrator with a 10 kohm input resistor, a feedback capacitor of 0.9 pF to
6.3 pF, and a load of 5 kohm and 1 pF. Beside the specification's rows, the sizing and the
sign-off hold the integrator's phase lag behind an ideal integrator to 15 deg at the cutoff
that each end of the cf range serves (15 MHz and 6 MHz).

The first block is the two-stage Miller op-amp on SKY130 at 1.8 V. `leisize size` writes
its sizing file (designs/miller_sky130.tcl) from the gm/ID tables, for the reference
integrator of designs/integrator.tcl, at every corner of its specification. The sizing file
feeds one reader that both the netlist writer and the Magic layout script use, so LVS ties
the layout to the sizing. Its datasheet, "miller_sky130 two-stage Miller op-amp", is in
doc/, and the datasheet "leisize sizing of the two-stage Miller op-amp" describes the
sizing. The SG13G2 op-amp (designs/miller_sg13g2.tcl) is sized too, with a folded-cascode
first stage, and its sign-off holds every row on the schematic until its layout exists
(datasheet "miller_sg13g2 two-stage Miller op-amp"). `leisize check` holds the predictions
of each sizing file against ngspice on its netlist at tt, and `make test` runs it on both
kits.

The filter step (`leisize filter designs/filter.tcl`) builds the fourth-order Chebyshev I
leapfrog filter around the SKY130 op-amp: element values from the Chebyshev formulas, four
inverting integrators and two unity-gain inverters, and excess-phase corrections fitted
over the op-amp's corners. It writes the filter's schematic (cells/sky130/filter.spice) and
its record with the predicted response (designs/filter_sky130.tcl), and the sign-off of
miller_sky130 runs benches/filter.spice on the extracted op-amp at every corner. Its
datasheet is "filter_sky130 leapfrog filter".

## Use

The main job sweeps the gm/ID tables of both kits, sizes the op-amp on both, writes the
netlist and the filter, draws the layout and signs the default design off:

    make

The tests of the tool run with:

    make test

Both first run bin/setup, which installs the Debian packages that leisize uses (tcl,
tcllib, make and patch) with apt-get where they are missing. Without root or a package
source it names the missing packages and the command that installs them, and stops. Both
also need ngspice, Magic, netgen, KLayout and the kits under PDK_ROOT (default /opt/pdk),
and the sign-off command `signoff`, which the project needs and does not ship. bin/setup
stops when one of them is not found. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI
prints.

Both targets sweep the tables and size the op-amps first, and repeat each step only when
its sources have changed, so `make test` after `make` repeats neither. `make tables` and
`make size` print their wall time. `leisize sweep --help`, `leisize size --help`,
`leisize check --help` and `leisize cost --help` describe the steps, and the datasheet
"leisize gm/ID tables and Pelgrom coefficients" lists the grids, the columns, the Pelgrom
fits and the sweep's cost.

Other targets are listed in the following table.

| Target      | Action                                                            |
|-------------|-------------------------------------------------------------------|
| setup       | installs missing Debian packages, or names them and stops         |
| tables      | `leisize sweep` on every kit: gm/ID tables, geometry corrections and Pelgrom fits |
| size        | `leisize size` on every kit, writing build/designs/miller_KIT.tcl, and the sizing for the tests' own integrator in build/tests/sizing |
| designs     | copies those sizing files over the committed ones in designs/     |
| filter      | `leisize filter designs/filter.tcl -o build`: the filter's schematic and record in build/ |
| filters     | copies those over the committed cells/sky130/filter.spice and designs/filter_sky130.tcl |
| netlist     | writes build/cells/KIT/TOPOLOGY.spice from the sizing file        |
| cells       | copies that netlist over the committed one in cells/              |
| layout      | runs layout/TOPOLOGY.tcl in Magic, writing build/gds/DESIGN.gds   |
| check       | `leisize check` on the sizing file: predictions against ngspice   |
| cost        | `leisize cost` on the design's kit: CPU time of the sweep against an operating-point sweep of the same grid (not in CI) |
| signoff     | `signoff run signoff/DESIGN.toml`                                 |
| rc          | the rows with wire resistance at their worst corners (not in CI)  |

DESIGN selects the design (default miller_sky130). When a change moves the sizing,
`make designs cells` copies the new sizing files and netlist over the committed ones, and
the sign-off holds the committed copies equal to those that CI writes. The SG13G2 netlist is
copied by `make cells DESIGN=miller_sg13g2`. Each bench holds its own copy of vcm, which
tests bench-5.1 and bench-5.2 hold equal to the sizing file of its kit.

## Layout of the repository

The folders are listed in the following table.

| Folder         | Contents                                                  |
|----------------|-----------------------------------------------------------|
| bin/           | the leisize command                                       |
| leisize/       | the Tcl package, one file for each step                   |
| leisize/decks/ | ngspice decks of the sweep, the drawn geometry, the Pelgrom fit, the passives |
| designs/       | the reference integrator and the sizing files (generated) |
| cells/KIT/     | schematics written by leisize netlist (generated)         |
| layout/        | Magic Tcl layout generators                               |
| benches/       | ngspice testbenches, those of SG13G2 in benches/sg13g2/   |
| signoff/       | sign-off configurations, the specification, open items    |
| doc/           | datasheets and the design review                          |
| tests/         | tcltest files, cases, fixtures and planted faults         |
