===============================================
leisize sizing of the two-stage Miller op-amp
===============================================

1 Design
========

``leisize size KIT miller`` sizes the two-stage Miller op-amp for the reference integrator
from the gm/ID tables and the Pelgrom fit of ``leisize sweep``, and writes the sizing file
that the netlist writer and the layout read. Every check runs at every corner of the kit's
limits file and of the project's own sign-off configuration, so on SKY130 the thirteen
corners that the sign-off runs are sized for, and on SG13G2 fourteen.

A gain-ceiling check from the tables first picks the first stage. The plain stage (an nmos
pair into a pmos mirror) is kept where its best DC gain into 5 kohm holds the gain row at
every corner, and otherwise the folded cascode (a pmos pair folded into nmos sinks with nmos
cascodes and a low-voltage cascode pmos mirror) is taken. The second stage is a
common-source pmos with an nmos sink, compensated by Cc in series with Rz.

The rows are judged on the loads that the specification names: the gain into 5 kohm and
1 pF, and the unity-gain frequency and the gain at 100 MHz into 1 pF. The integrator's own
resistors and load enter only its loop, that is the phase margin, the loop crossover, the
phase lag and the output noise. The integrator's phase lag behind an ideal integrator at
the cutoff that each cf serves is held to its target at every corner.

The tool always writes the best design it found, ranked in three steps. A design that
meets every row and every sizing target at every corner ranks above one that misses. Among
designs that miss, the smaller sum of relative misses ranks higher, where each check (a row
or a target) adds its worst relative miss over the corners once. Among designs that meet
everything, the one with the widest loop crossover in the integrator per mA ranks highest:
the loop crossover with the smallest cf at its worst corner, divided by the largest supply
current over the corners. That ratio is what the filter's accuracy costs in power, and it
is printed and written into the sizing file as ``loop``. Every missed check is written into
the sizing file with its margin and printed. Only a tool fault (an unknown kit, a missing
or garbled table, an ngspice error, an integrator file outside its ranges) stops the sizing
with an error.

Ranking by the loop per mA pushes a design against every check that nothing guards, so the
targets of the integrator file stand as guard bands over the rows: a gain of 1.1 at
100 MHz into 1 pF at the slow corners, because the model read the unity-gain frequency
4.2% above the extracted figure at slow_hot, a phase margin of 63 deg at every corner and
both cf, because extraction took up to 2.9 deg of phase margin, and a DC gain of 61 dB
into 5 kohm and 1 pF at every corner. A design under a target is a miss, as one under a row
is. With the phase-margin target at fast_cold alone and no gain target, the signed-off
miller_sky130 of section 6 kept 0.95 dB over the gain row at sf_hot and 1.15 deg over the
phase-margin row at slow_hot_low_rc with cf of 6.3 pF.

2 Reference integrator
======================

The reference integrator and the sizing targets are held in designs/integrator.tcl. They
are listed in the following table.

=================  ===================  ====================  =============================
Item               Value                Range                 Use
=================  ===================  ====================  =============================
rin                10 kohm              100 ohm to 10 Mohm    input resistor, a kit poly
                                                              resistor in the bench
cf                 0.9 pF and 6.3 pF    10 fF to 100 pF       feedback capacitor, both ends
                                                              of the trim range
cutoff             15 MHz and 6 MHz     1 MHz to 100 MHz      filter cutoff that each cf
                                                              serves
rload              5 kohm               100 ohm to 10 Mohm    integrator's resistive load
cload              1 pF                 10 fF to 100 pF       integrator's capacitive load
ibias              10 uA                100 nA to 1 mA        bias reference, counted in
                                                              the supply current
gain100            1.1                  1 to 10               least open-loop gain at
                                                              100 MHz into 1 pF at the slow
                                                              corners
slow               slow_hot, slow_cold                        corners of gain100
gain               61 dB                30 dB to 120 dB       least DC gain into 5 kohm and
                                                              1 pF at every corner
pm                 63 deg               30 deg to 90 deg      least phase margin at every
                                                              corner and both cf
window             60 mV                1 mV to 1 V           least width of the common
                                                              input window
lag                15 deg               0.1 deg to 45 deg     greatest phase lag behind an
                                                              ideal integrator at the cutoff
=================  ===================  ====================  =============================

A missing key stops the sizing with an error that names it. A value outside its range
stops the sizing with an error that names the key, the value and the range, and no sizing
file is written, so a cf written in bare picofarads (0.5 and 3) is an error rather than a
design with a beta of 1. An integrator file can also carry its own bound for a row
(``limits {idd {max 0.1}}``), which replaces the locked bound for that sizing.
tests/cases/integrator_low_supply.tcl uses it.

3 Model
=======

3.1 Operating point
-------------------

The operating point is solved from the tables with both inputs and the output at vcm, as
the DC servo of every bench holds them. The bias diode sets the mirror gate, the tail and
the sinks carry the mirrored current at their own VDS, and the pair, the load diode and the
second stage take the VGS at which they carry their current. In the folded stage's bias
network the tail gate is a pmos diode, and each cascode gate is a diode over a device in
triode, whose gate voltage is bisected. Between table points the curves are lined up on
their threshold, and each column is interpolated on the scale in which it is nearly
linear (log values over log L for currents, conductances and noise, capacitances linear
in L), as section 4 of the datasheet "leisize gm/ID tables and Pelgrom coefficients"
describes with the accuracy at lengths midway between grid lengths.

3.2 Small-signal model
----------------------

Every instance of the netlist writer's table becomes gm, gds and gmb and its full charge
matrix: the charge of each terminal (drain, gate, source and bulk) against the voltages of
the gate, the drain and the bulk, from the table's cgg, cgd, cdd, cdg and the bulk and source
charges cbg, cbd, cgs, cds and css. A table swept before the bulk and source charges falls
back to Cgs and Cdb from cgg and cdd with the drain's transcapacitance jw(cgd - cdg) vgs. In
a run without that term the model put the phase margin of the hand-sized miller_sky130 with
cf of 6.3 pF 8.6 deg above its schematic at tt and 10.1 deg above at fast_cold.

The table's figures are scaled from its width and then corrected for the device's drawn
shape, from the geometry file that ``leisize sweep`` writes beside the tables (datasheet
"leisize gm/ID tables and Pelgrom coefficients", section 8): the currents and conductances
take the ratio of the drawn shape to the table's, and the charges their difference per um,
at the device's finger width, finger count, length and VGS. A VGS for a given current is
found again with the ratio at the VGS reached, until the ratio settles. The layout and the
schematic differ on SKY130, whose extraction gives one device for every finger. The
predictions for the layout therefore take each finger as a one-finger device of its own,
while the schematic set takes the device with its finger count as the netlist draws it. On
SKY130 that moves the mirrored currents by 5% to 8%, because the kit picks a model bin by
total width. A wiring estimate of 0.3 fF per um of device width on each node, and 5% of Cc
across Cc for the plates' wiring, stands in for the rest of the layout. Cc and Rz take the
corner's MIM and poly resistor figures, which one ngspice run of
leisize/decks/passives.spice measures at every corner.

The circuit is solved by complex nodal analysis. The open-loop gain and the unity-gain
frequency come from the openloop bench's circuit. The phase margin comes from the integrator
with the integrator bench's loop probe (Tv and Ti, T = (Tv Ti - 1)/(Tv + Ti + 2)), at the
last falling 0 dB crossing with the phase unwrapped from 10 Hz, at both cf values. Beta is
printed at the loop crossover as |jw cf| / |1/rin + jw (cf + Cin + Cpar)|.

The integrator's phase lag and gain error come from the closed integrator driven through
rin, as the integrator bench drives it. The response v(x)/v(in) at the cutoff that the cf
serves is divided by the ideal integrator -1/(s rin cf) with the corner's rin and cf, and
the lag is the negative phase of that ratio and the gain error its magnitude in dB. For an
op-amp with one pole at wt and an input capacitance Cin, the ratio is
1/(1 + 1/(wt rin cf) + (1 + Cin/cf) s/wt), so the lag grows as beta falls and the gain
error is close to the 1/(wt rin cf) term. Test size-1.9 holds the model to this formula
(12.10 deg and -1.30 dB at 15 MHz for a GBW of 130 MHz, cf of 0.9 pF and 1 pF at the
input), and size-1.10 shows that twice the input capacitance or half the cf moves the lag
by more than 4 deg.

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

3.5 Lookups between grid lengths
--------------------------------

The accuracy of the lookup at lengths midway between grid lengths, against the models' own
operating point, is listed in the following table as the worst error over weak, moderate
and strong inversion from 0.71 um up, and over every midway length in brackets. The figures
come from tests/lookup.test in the working tree of issue 16 on commit 13ee667, as the
datasheet "leisize gm/ID tables and Pelgrom coefficients" gives them in section 6.

==============  ===============  ===============  ================  ===============
Device          ID               gm               gds               Cgg
==============  ===============  ===============  ================  ===============
nfet_01v8       +2.9% (+42.7%)   +2.6% (+40.0%)   +9.0% (+10.1%)    -0.7% (-1.7%)
pfet_01v8       +4.4% (+96.6%)   +3.9% (+75.2%)   -48.0% (+178.7%)  +0.9% (+4.5%)
sg13_lv_nmos    +1.1% (-1.9%)    +0.6% (-2.1%)    +0.7% (-2.8%)     +0.8% (+0.8%)
sg13_lv_pmos    -1.0% (+8.5%)    -1.1% (+7.3%)    -1.9% (+17.2%)    -0.2% (-0.9%)
==============  ===============  ===============  ================  ===============

The bounds are 2% on ID and gm, 10% on gds and 5% on Cgg. SG13G2 meets them from 0.35 um
up. SKY130 misses them below 0.5 um, where its models are binned in L, in weak inversion up
to 2.8 um, and on the pfet's gds between 4 um and 8 um. Each point past its bound is a
listed miss of the test and is summed up in the pending row leisize:lookup. The SKY130
second stage sits at 0.4 um, and leisize check finds its gm 5.0% and its gds 13% low.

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
                              the supply row, against the gain row or target, whichever
                              is higher
2     sizes                   W of pair, load and cascodes from their gm/ID at tt, mirror
                              devices in fingers of the bias device, the second stage at
                              the load's current density
3     window                  vcm range where the tail (and, folded, the sinks and the
                              output sink) keep their saturation voltage and the gain
                              holds the gain row or target, whichever is higher; vcm at
                              the centre of the common window
4     compensation            for each Rz of 1.5, 2.5, 3.5 and 4.5 over gm6, the largest
                              Cc that holds gain100 into 1 pF at the slow corners; the
                              Rz with the best phase margin there is kept, and Cc is
                              brought down by regula falsi to the least that holds the
                              phase-margin target at the binding pairs of corner and cf
5     rows and targets        gain, ugf, pm at both cf, noise, idd, the lag at both cf,
                              the gain and phase-margin targets and one falling 0 dB
                              crossing of the open-loop gain at every corner; gain100 at
                              the slow corners; offset at tt
====  ======================  ==========================================================

The compensation takes the least Cc that holds the phase margin, because that gives the
widest loop, and the largest Cc that holds gain100 bounds it from above. When the two
bounds cross, the side with the smaller relative miss of the two is taken. Every pair of
corner and cf is held to the phase-margin row or target, whichever is higher (63 deg), but
Cc is searched only at the pairs that bind, because each pair costs one solution of the
loop at every step of Cc. The pairs start with the largest cf at the corner of the highest
supply and, among those, the lowest temperature (fast_cold on both kits), where the margin
has been least. Every pair at which a full evaluation of an earlier design of the same kit
and first stage found the margin under 63 deg is added, and a full evaluation that finds a
new short pair compensates again with it, up to three compensations for one design. The
nulling zero has no floor. A zero far below the crossover peaks the gain, and the phase
margin row rejects it (test size-5.2 with an Rz of 15/gm6 on the hand sizing). A gain that
falls through 0 dB more than once is a miss of its own, counted in fifths of a decade from
1 kHz to 100 GHz (size-5.1).

The grid holds the pair's inversion level and its length (0.5, 1 and 2 um on the plain
stage, 0.3, 0.45 and 0.6 um on the folded one), two inversion levels of the load, three
tail currents, two second-stage lengths (plain) and three second-stage currents. The first
stages are screened on the locked corners with one second stage and a coarser Cc (0.5 um of
side), the three best (two on the folded stage) are searched with every second stage at
every corner, and the best
design is then refined one knob at a time, the pair's length among them, a step either
side, taking each better neighbour at once, for up to two rounds on the plain stage and one
on the folded stage. The pair's length stops at 0.5 um on SKY130, below which the
models are binned in L and the lookups miss by up to 97% (section 3.5), and at 0.25 um on
SG13G2. A point at which a lookup falls outside the tables is left out, and the report and
the sizing file count such points.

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
With the geometry corrections of section 3.2 the lower edge at sf_cold moved to 0.783 V,
33 mV above the sweep and past the test's bound of 30 mV, and size-8.3 lists it as a miss.

The folded stage was held against a schematic study of it on SG13G2, run in ngspice outside
the repository with ideal Cc, Rz and bench passives, on the study's own sizes. With the same
ideal parts and no wiring estimate the model gives a unity-gain frequency 6% to 11% lower
and a phase margin 2 deg to 3 deg lower than the study, at every locked corner (at tt
139.5 MHz against 152.0 MHz, and 64.2 deg against 67.4 deg with cf of 6.3 pF).

Those gaps came from the model's stamp and from the drawn shapes. The model's unity-gain
frequency was held against the open-loop deck of ``leisize check`` on the netlists of the
designs of commit 9b41c53 at every corner of both kits. With the gate and drain charges alone
and widths scaled from the table it sat 2.3% to 8.6% low on SG13G2 and 0.1% to 11.5% low on
SKY130. With the full charge matrix and the geometry corrections it sits within -3.1% to
+1.1% on SG13G2 and -2.3% to -0.2% on SKY130 at all 27 corners. The unity-gain frequencies
of the designs of section 6, against the open-loop deck with the nominal passives, are
listed in the following table from tests/check.test (check-7.1 and check-7.2) in the
working tree of issue 17, which bounds each at 5%.

======  ==========  ============  ============  ==========
Kit     Corner      Model (MHz)   ngspice       Deviation
======  ==========  ============  ============  ==========
SKY130  tt          224.3         226.3         -0.9%
SKY130  slow_cold   300.0         294.0         +2.0%
SKY130  fs_cold     302.5         301.0         +0.5%
SG13G2  tt          192.8         195.0         -1.1%
SG13G2  slow_cold   243.0         250.8         -3.1%
SG13G2  fs_cold     260.3         264.5         -1.6%
======  ==========  ============  ============  ==========

6 Results
=========

The designs of this section were sized before the targets applied at every corner, with
the phase-margin target at fast_cold alone and no gain target.

The SKY130 sizing keeps the plain first stage and meets every check at all 13 corners in
its prediction. Its sign-off figures are in the datasheet "miller_sky130 two-stage Miller
op-amp", section 6. The predictions of its worst corners are listed in the following table
beside the sign-off run of that datasheet (the working tree of issue 17 on commit a204c63).

==========  ===========================  =========  =========
Row         Corner                       leisize    Sign-off
==========  ===========================  =========  =========
gain        sf_hot (dB)                  60.80      60.95
ugf         slow_hot (MHz)               154.5      152.8
pm          slow_hot_low_rc, cf 6.3 pF   60.8       61.2
pm target   fast_cold, cf 6.3 pF         63.2       64.6
noise       fs_hot_high (nV/rtHz)        11.06      10.99
idd         sf_hot_high (mA)             0.779      0.780
offset      tt, sigma (mV)               0.909      0.847
lag         slow_hot, cf 0.9 pF (deg)    7.97       7.87
loop        slow_hot, cf 0.9 pF (MHz)    104.1      105.9
==========  ===========================  =========  =========

The design's loop crossover per mA is 133.6 MHz in the prediction and 135.8 MHz in the
sign-off, against 64.7 MHz for the design of commit 9b41c53 that it replaces, which the
old ranking had chosen by its least margin. The ranking now pushes the design against the
rows that bind: the phase margin with cf of 6.3 pF at slow_hot_low_rc, the phase-margin
target at fast_cold, and the gain at sf_hot.

The integrator's loop is listed per corner in the following table, from the predicted set
of designs/miller_sky130.tcl (with the wiring estimate) beside the lag and the loop
crossover that the integrator bench measured in the same sign-off run. Beta and the loop
crossover are those with cf of 0.9 pF, and the gain error is that at 15 MHz with 0.9 pF.

===================  ======  =========  =========  =========  =========  =========  =========
Corner               Beta    Crossover  Lag 0.9p   Lag 6.3p   Error      Measured   Measured
                             (MHz)      (deg)      (deg)      (dB)       lag 0.9p   crossover
===================  ======  =========  =========  =========  =========  =========  =========
tt                   0.694   124.3      6.47       2.13       -0.83      6.45       124.8
slow_hot             0.722   104.1      7.96       2.72       -0.84      7.87       105.9
slow_cold            0.710   147.4      6.25       2.12       -0.71      6.23       147.8
fast_cold            0.659   151.4      5.15       1.63       -0.84      5.19       149.4
sf_cold              0.683   146.5      5.69       1.87       -0.76      5.66       147.0
fs_cold              0.686   142.1      5.85       1.92       -0.78      5.83       142.9
sf_hot               0.697   108.2      7.26       2.41       -0.90      7.20       109.3
fs_hot               0.698   106.3      7.39       2.44       -0.91      7.35       107.0
sf_hot_high          0.699   110.2      7.16       2.37       -0.89      7.12       111.0
fs_hot_high          0.699   107.6      7.32       2.42       -0.90      7.29       108.3
fast_hot             0.670   111.8      6.71       2.15       -1.02      6.71       111.7
slow_hot_low_rc      0.672   109.2      6.85       2.20       -1.06      6.83       109.6
fast_cold_high_rc    0.710   158.2      6.02       2.03       -0.67      6.01       157.6
===================  ======  =========  =========  =========  =========  =========  =========

The model reads the loop crossover within -1.7% to +1.3% and the lag within 0.1 deg of
the extracted layout. Beta is 0.66 to 0.72 at the crossover, higher than the 0.46 to 0.53 of
the replaced design, because the pair's input capacitance fell with its length.

For the tests' own integrator (tests/cases/integrator_high_r.tcl, with 20 kohm, cf of
0.45 pF and 3.15 pF for the same cutoffs and a 2 pF load), ``make size`` writes a design
that meets every row with a loop crossover of 60.1 MHz at slow_hot with 0.45 pF and
0.659 mA at worst, 91.2 MHz per mA.

On SG13G2 the plain first stage's ceiling is 51.8 dB to 54.4 dB, so the folded cascode is
taken. The search reaches a design with a pair of 104 um by 0.3 um, 1.47 pF of Cc and
0.637 mA at worst that meets every row and target in its prediction, with a loop
crossover of 87.2 MHz at slow_hot_low_rc, 137.0 MHz per mA. The schematic sign-off of the
datasheet "miller_sg13g2 two-stage Miller op-amp" meets every row at all 14 corners, the
noise at slow_hot (11.32 nV/rtHz) coming closest to its limit. The design it replaces
missed the noise row at every corner at 85 C.

7 Limitations
=============

The wiring estimate was fitted to one layout, that of the hand-sized miller_sky130. On the
generated SKY130 design it holds the extracted unity-gain frequency at slow_hot 1.1% high
and the binding phase margins 0.4 deg to 1.4 deg low. It has no SG13G2 layout to be fitted
to. The geometry corrections are measured at one VDS for each kit and are read between the
grid's finger widths, finger counts and lengths. The folded stage's bias network has fixed
sizes, and the sizing moves only the pair, the tail, the cascode current, the load and the
second stage. The pair's length stops at 0.5 um on SKY130, where the lookups below it are
not held. Mismatch is estimated from the Pelgrom fit and is not simulated by the tool. The
refinement takes the first neighbour that ranks higher, one knob at a time, so it stops at
a local best of the grid.

8 Run time
==========

``leisize size`` runs in one Tcl process with one ngspice run of the passives deck for each
corner. A run of ``make -j2 size`` on two cores of this machine (taskset to cores 0 and 1),
which wrote the sizing files of issue 17 and the sizing for the tests' own integrator, took
3 min 59 s in all: 106 s for SKY130 and 123 s for the tests' integrator one after the other
on one core, and 239 s for SG13G2 on the other. CI prints the time of the same command.
The table lookups and the geometry corrections of a search are kept in memory, and the
screening searches Cc to 0.5 um of side against 0.2 um in the full search.
