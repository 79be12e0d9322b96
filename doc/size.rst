===============================================
leisize sizing of the two-stage Miller op-amp
===============================================

1 Design
========

``leisize size KIT miller`` sizes the two-stage Miller op-amp for the reference integrator
from the gm/ID tables and the Pelgrom fit of ``leisize sweep``, and writes the sizing file
that the netlist writer and the layout read. Every check runs at every corner of the kit's
limits file and of the project's own sign-off configuration, so on SKY130 the thirteen
corners that the sign-off runs are sized for, and on SG13G2 the six locked ones.

A gain-ceiling check from the tables first picks the first stage. The plain stage (an nmos
pair into a pmos mirror) is kept where its best DC gain into 5 kohm holds the gain row at
every corner, and otherwise the folded cascode (a pmos pair folded into nmos sinks with nmos
cascodes and a low-voltage cascode pmos mirror) is taken. The second stage is a
common-source pmos with an nmos sink, compensated by Cc in series with Rz.

The tool always writes the best design it found. Designs are ranked by the window first and
then by the rows in the order of the limits table (gain, ugf, pm, noise, idd, offset), each
by its worst relative margin with a met row counting as zero, then by the sizing targets,
and last by the least margin of the window and the rows. Every missed check is written into
the sizing file with its margin and printed. Only a tool fault (an unknown kit, a missing or
garbled table, an ngspice error) stops it with an error.

2 Reference integrator
======================

The reference integrator and the sizing targets are held in designs/integrator.tcl. They
are listed in the following table.

=================  ===================  ==================================================
Item               Value                Use
=================  ===================  ==================================================
rin                10 kohm              input resistor, a kit poly resistor in the bench
cf                 0.9 pF and 6.3 pF    feedback capacitor, both ends of the trim range
rload, cload       5 kohm and 1 pF      output load
ibias              10 uA                bias reference, counted in the supply current
gain100            1.1                  least open-loop gain at 100 MHz into 1 pF at the
                                        slow corners
slow               slow_hot, slow_cold  corners of gain100
pm                 63 deg               phase margin aimed at pmcorner with the largest cf
pmcorner           fast_cold
window             60 mV                least width of the common input window
zero               2.0                  least nulling-zero frequency, in units of the ugf
                                        row
=================  ===================  ==================================================

An integrator file can also carry its own bound for a row (``limits {idd {max 0.1}}``), which
replaces the locked bound for that sizing. tests/cases/integrator_low_supply.tcl uses it.

3 Model
=======

3.1 Operating point
-------------------

The operating point is solved from the tables with both inputs and the output at vcm, as
the DC servo of every bench holds them. The bias diode sets the mirror gate, the tail and
the sinks carry the mirrored current at their own VDS, and the pair, the load diode and the
second stage take the VGS at which they carry their current. In the folded stage's bias
network the tail gate is a pmos diode, and each cascode gate is a diode over a device in
triode, whose gate voltage is bisected. A positive current, conductance or noise is
interpolated on a log scale between table points, because in weak inversion ID doubles
within one 25 mV step of VGS and gds falls steeply over the first VDS steps.

3.2 Small-signal model
----------------------

Every instance of the netlist writer's table becomes gm, gds and gmb with Cgs, Cgd and Cdb
from the table's capacitances, scaled from the table's width. The drain's transcapacitance,
which the table holds as cdg, adds a term jw(cgd - cdg) vgs to the drain current. In a run
without that term the model put the phase margin of the hand-sized miller_sky130 with cf of
6.3 pF 8.6 deg above its schematic at tt and 10.1 deg above at fast_cold. A wiring estimate of 0.3 fF per um of device width on each node, and 5% of Cc
across Cc for the plates' wiring, stands in for the layout. Cc and Rz take the corner's MIM
and poly resistor figures, which one ngspice run of leisize/decks/passives.spice measures at
every corner.

The circuit is solved by complex nodal analysis. The open-loop gain and the unity-gain
frequency come from the openloop bench's circuit. The phase margin comes from the integrator
with the integrator bench's loop probe (Tv and Ti, T = (Tv Ti - 1)/(Tv + Ti + 2)), at the
last falling 0 dB crossing with the phase unwrapped from 10 Hz, at both cf values. Beta is
printed at the loop crossover as |jw cf| / |1/rin + jw (cf + Cin + Cpar)|.

3.3 Noise and offset
--------------------

Input-referred noise at 1 MHz is the output noise of every device's drain current noise
(the table's gate-referred noise times gm) over the gain from inp, as ngspice's inoise is.
The integrator's output noise at 1 MHz with cf of 6.3 pF adds 4kT/R of rin and of the load
resistor, each through its own transfer to the output, to the op-amp's drain noise through
the closed loop. Offset sigma at tt takes AVT and Abeta of the Pelgrom fit on the pair, the
load mirror and, for the folded stage, the sinks, each referred to the input by its gm over
the pair's.

3.4 Schematic predictions
-------------------------

After the search the chosen design is evaluated once more at every corner without the
wiring estimate, and this set is written into the sizing file as schematic beside the
predicted set. It also holds the first pole (where the gain into 5 kohm and 1 pF is 3 dB
below its DC value) and the second pole (where the phase has fallen 135 deg behind its DC
value), and the sizing file holds the id, gm and gds of one device of each role at tt as
operating. ``leisize check`` holds this set against ngspice on the written netlist at tt,
because a schematic has no wiring. The predicted set is meant for the extracted layout.

4 Search
========

The steps of the sizing are listed in the following table, in the order in which a design
passes through them.

====  ======================  ==========================================================
Step  Check                   Method
====  ======================  ==========================================================
1     gain ceiling            best gain into 5 kohm of a plain stage on the tables, the
                              pair at each inversion level of the grid and every table
                              length up to 4 um, load and second stage at 0.5 um, within
                              the supply row
2     sizes                   W of pair, load and cascodes from their gm/ID at tt, mirror
                              devices in fingers of the bias device, the second stage at
                              the load's current density
3     window                  vcm range where the tail (and, folded, the sinks and the
                              output sink) keep their saturation voltage and the gain
                              holds the gain row; vcm at the centre of the common window
4     compensation            for each Rz of 1.5, 2.5, 3.5 and 4.5 over gm6, the largest
                              Cc that holds gain100; then the Rz with the best phase margin
                              at pmcorner, among those whose nulling zero stays above
                              twice the ugf row
5     rows                    gain, ugf, pm at both cf, noise, idd at every corner; offset
                              at tt
====  ======================  ==========================================================

The grid holds three inversion levels of the pair, two lengths of the pair (plain) and
two inversion levels of the load, three tail currents, two second-stage lengths (plain) and
three second-stage currents. The first stages are screened on the locked corners with one
second stage, the four best are searched with every second stage at every corner, and the
best design is then refined one knob at a time, a step either side, for up to three rounds.
A point at which a lookup falls outside the tables is left out, and the report and the
sizing file count such points.

5 Accuracy
==========

The model was held against ngspice on the hand-sized miller_sky130 of commit 8152fd1
(tests/cases/hand_miller_sky130.tcl), on its schematic (``signoff sim --schematic``) and on
its extracted layout (the sign-off of that design at commit 9f19dd2). The model figures are
those of ``::leisize::size::corner`` at commit 1970405, without and with the wiring
estimate. They are listed in the following table.

===========  ==========================  =========  =========  =========  =========
Corner       Figure                      Schematic  Model      Extracted  Model
                                                    no wiring             wiring
===========  ==========================  =========  =========  =========  =========
tt           gain (dB)                   65.48      66.11      65.48      66.11
tt           ugf (MHz)                   181.0      187.6      159.8      169.0
tt           pm, cf 0.9 pF (deg)         90.6       90.0       88.2       88.2
tt           pm, cf 6.3 pF (deg)         76.5       76.1       72.2       72.5
slow_hot     gain (dB)                   63.73      64.14      63.69      64.14
slow_hot     ugf (MHz)                   151.5      154.1      131.9      139.8
fast_cold    pm, cf 6.3 pF (deg)         71.6       71.4       68.0       67.7
sf_cold      gain (dB)                   63.18      63.43      63.11      63.43
===========  ==========================  =========  =========  =========  =========

The window of the same design from the tables was compared with the schematic sweep of the
datasheet "miller_sky130 two-stage Miller op-amp" at commit 9f19dd2. The tables give
0.798 V to 1.272 V at tt, 0.812 V to 1.011 V at slow_cold and 0.776 V to 0.925 V at sf_cold,
against 0.77 V to at least 1.06 V, 0.80 V to 1.00 V and 0.75 V to 0.92 V there. Tests
size-8.1 and size-8.3 hold the model to the extracted figures at tt and to these windows.

The folded stage was held against a schematic study of it on SG13G2, run in ngspice outside
the repository with ideal Cc, Rz and bench passives, on the study's own sizes. With the same
ideal parts and no wiring estimate the model gives a unity-gain frequency 6% to 11% lower
and a phase margin 2 deg to 3 deg lower than the study, at every locked corner (at tt
139.5 MHz against 152.0 MHz, and 64.2 deg against 67.4 deg with cf of 6.3 pF).

6 Results
=========

The SKY130 sizing keeps the plain first stage and meets every check at all 13 corners in
its prediction. Its sign-off figures are in the datasheet "miller_sky130 two-stage Miller
op-amp", section 6. The predictions of its worst corners are listed in the following table
beside the sign-off of commit 1970405.

==========  ===========================  =========  =========
Row         Corner                       leisize    Sign-off
==========  ===========================  =========  =========
gain        sf_cold (dB)                 64.16      64.18
ugf         slow_hot (MHz)               113.6      109.0
pm          slow_hot_low_rc, cf 6.3 pF   64.6       64.5
noise       fs_hot_high (nV/rtHz)        9.64       9.52
idd         sf_hot_high (mA)             0.870      0.870
offset      tt, sigma (mV)               0.807      0.740
==========  ===========================  =========  =========

The integrator's output noise at 1 MHz with cf of 6.3 pF is 39.5 nV/rtHz at tt, of which the
resistors give 31.8 nV/rtHz and the op-amp 23.3 nV/rtHz. The hand calculation of the input
resistor alone, 4kT times 10 kohm through |Zf/rin| of 2.53, is 32.5 nV/rtHz.

On SG13G2 the plain first stage's ceiling is 51.8 dB to 54.4 dB, so the folded cascode is
taken. The sizing now reads the 14 corners of signoff/miller_sg13g2.toml and reaches the
same design as at the six locked corners. With the wiring estimate it predicts misses of the
phase margin with cf of 6.3 pF at fast_cold, fast_hot_high and fast_hot (55.8 deg,
57.5 deg and 59.7 deg) and of the noise at every corner at 85 C (14.4 nV/rtHz at worst).
The search keeps a pair of only 64 um, because the rows rank in the order of the limits
table, so a larger pair that lowers the noise but loses phase margin ranks lower. These
misses are written into designs/miller_sg13g2.tcl. The schematic sign-off of the datasheet
"miller_sg13g2 two-stage Miller op-amp" measures the noise miss (14.1 nV/rtHz at slow_hot)
and a phase margin that holds on the schematic (61.9 deg at fast_cold).

7 Limitations
=============

The wiring estimate was fitted to one layout, that of the hand-sized miller_sky130, and
holds the extracted unity-gain frequency of the generated design 4% high. On the SG13G2
netlist that leisize wrote, ``leisize check`` finds the schematic set's phase margin 2.2 deg
to 2.5 deg low and its unity-gain frequency 9.6% low at tt (datasheet "miller_sg13g2
two-stage Miller op-amp", section 6). The wiring estimate has no SG13G2 layout to be fitted
to. The folded stage's bias network has fixed sizes, and the sizing moves only the pair, the tail,
the cascode current, the load and the second stage. Mismatch is estimated from the Pelgrom
fit and is not simulated by the tool. A rounding change of Cc moved the SKY130 optimum to
another grid point of nearly equal least margin, so the ranking near its top is flat and a
change of the tables can move the design.

8 Run time
==========

``leisize size`` runs in one Tcl process with one ngspice run of the passives deck for each
corner. The run of ``make -j2 size`` that wrote the sizing files of commit 1970405 took
217 s for SKY130 and 272 s for SG13G2 on this machine, side by side.
