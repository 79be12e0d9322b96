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

The rows are judged on the loads that the specification names: the gain into 5 kohm and
1 pF, and the unity-gain frequency and the gain at 100 MHz into 1 pF. The integrator's own
resistors and load enter only its loop, that is the phase margin, the loop crossover, the
phase lag and the output noise. The integrator's phase lag behind an ideal integrator at
the cutoff that each cf serves is held to its target at every corner.

The tool always writes the best design it found. Designs are ranked by the window first and
then by the rows in the order of the limits table (gain, ugf, pm, noise, idd, offset), each
by its worst relative margin with a met row counting as zero, then by the lag, then by the
other sizing targets, and last by the least margin of the window, the rows and the lag.
Every missed check is written into the sizing file with its margin and printed. Only a tool
fault (an unknown kit, a missing or garbled table, an ngspice error, an integrator file
outside its ranges) stops it with an error.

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
pm                 63 deg               30 deg to 90 deg      phase margin aimed at
                                                              pmcorner with the largest cf
pmcorner           fast_cold
window             60 mV                1 mV to 1 V           least width of the common
                                                              input window
zero               2.0                  0.5 to 10             least nulling-zero frequency,
                                                              in units of the ugf row
lag                15 deg               0.1 deg to 45 deg     greatest phase lag behind an
                                                              ideal integrator at the cutoff
=================  ===================  ====================  =============================

A value outside its range stops the sizing with an error that names the key, the value and
the range, and no sizing file is written, so a cf written in bare picofarads (0.5 and 3)
is an error rather than a design with a beta of 1. An integrator file can also carry its
own bound for a row (``limits {idd {max 0.1}}``), which replaces the locked bound for that
sizing. tests/cases/integrator_low_supply.tcl uses it.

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
                              the supply row
2     sizes                   W of pair, load and cascodes from their gm/ID at tt, mirror
                              devices in fingers of the bias device, the second stage at
                              the load's current density
3     window                  vcm range where the tail (and, folded, the sinks and the
                              output sink) keep their saturation voltage and the gain
                              holds the gain row; vcm at the centre of the common window
4     compensation            for each Rz of 1.5, 2.5, 3.5 and 4.5 over gm6, the largest
                              Cc that holds gain100 into 1 pF; then the Rz with the best phase margin
                              at pmcorner, among those whose nulling zero stays above
                              twice the ugf row
5     rows                    gain, ugf, pm at both cf, noise, idd and the lag at both cf
                              at every corner; offset at tt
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
beside the sign-off run of that datasheet (the working tree of issue 16 on commit 13ee667).

==========  ===========================  =========  =========
Row         Corner                       leisize    Sign-off
==========  ===========================  =========  =========
gain        sf_cold (dB)                 64.03      63.17
ugf         slow_hot (MHz)               112.8      107.4
pm          slow_hot_low_rc, cf 6.3 pF   67.9       67.4
noise       fs_hot_high (nV/rtHz)        9.56       9.52
idd         sf_hot_high (mA)             0.882      0.882
offset      tt, sigma (mV)               0.815      0.656
lag         slow_hot, cf 0.9 pF (deg)    12.8       13.4
==========  ===========================  =========  =========

The integrator's loop is listed per corner in the following table, from the predicted set
of designs/miller_sky130.tcl (with the wiring estimate) beside the lag and the loop
crossover that the integrator bench measured in the same sign-off run. Beta and the loop
crossover are those with cf of 0.9 pF, and the gain error is that at 15 MHz with 0.9 pF.

===================  ======  =========  =========  =========  =========  =========  =========
Corner               Beta    Crossover  Lag 0.9p   Lag 6.3p   Error      Measured   Measured
                             (MHz)      (deg)      (deg)      (dB)       lag 0.9p   crossover
===================  ======  =========  =========  =========  =========  =========  =========
tt                   0.495   70.6       10.6       3.01       -1.13      11.3       66.6
slow_hot             0.527   59.5       12.8       3.80       -1.18      13.4       57.1
slow_cold            0.512   77.6       10.3       2.97       -0.98      10.8       73.6
fast_cold            0.456   85.1       8.6        2.33       -1.12      9.3        78.7
sf_cold              0.480   79.0       9.6        2.65       -1.02      10.1       74.9
fs_cold              0.485   79.5       9.6        2.67       -1.04      10.2       74.6
sf_hot               0.499   62.7       11.8       3.38       -1.23      12.5       59.7
fs_hot               0.499   61.5       12.0       3.44       -1.25      12.7       58.5
sf_hot_high          0.501   63.8       11.7       3.35       -1.21      12.3       60.5
fs_hot_high          0.500   62.1       11.9       3.42       -1.25      12.6       58.9
fast_hot             0.469   65.3       11.1       3.03       -1.36      11.8       61.3
slow_hot_low_rc      0.469   64.0       11.2       3.10       -1.42      12.0       60.3
fast_cold_high_rc    0.514   81.6       9.9        2.87       -0.93      10.5       76.6
===================  ======  =========  =========  =========  =========  =========  =========

The model reads the lag 0.5 deg to 0.8 deg low and the loop crossover 4% to 8% high against
the extracted layout. Beta is 0.46 to 0.53 at the crossover, so the loop crossover sits at
about half the unity-gain frequency and four to five times the highest cutoff.

The integrator's output noise at 1 MHz with cf of 6.3 pF is 39.3 nV/rtHz at tt, of which the
resistors give 31.9 nV/rtHz and the op-amp 23.0 nV/rtHz. The hand calculation of the input
resistor alone, 4kT times 10 kohm through |Zf/rin| of 2.53, is 32.5 nV/rtHz.

For the tests' own integrator (tests/cases/integrator_high_r.tcl, with 20 kohm, cf of
0.45 pF and 3.15 pF for the same cutoffs and a 2 pF load), ``make size`` writes a design
with a smaller pair (110 um by 1 um) that meets every row and holds the lag at 14.1 deg at
slow_hot with 0.45 pF, against the target of 15 deg. Its beta at the crossover is 0.39 to
0.46, and its loop crossover 53.6 MHz at slow_hot.

On SG13G2 the plain first stage's ceiling is 51.8 dB to 54.4 dB, so the folded cascode is
taken. With the lookups of section 3.1 the search reaches a different design than before,
with a pair of 56 um by 0.6 um and 0.65 mA at worst. With the wiring estimate it predicts
misses of the phase margin with cf of 6.3 pF at fast_cold, fast_hot_high and fast_hot
(56.5 deg, 57.9 deg and 60.0 deg) and of the noise at tt and at every corner at 85 C
(15.6 nV/rtHz at worst). The search ranks the rows in the order of the limits table, so a
larger pair that lowers the noise but loses phase margin ranks lower. These misses are
written into designs/miller_sg13g2.tcl. The schematic sign-off of the datasheet
"miller_sg13g2 two-stage Miller op-amp" measures the noise miss (15.3 nV/rtHz at slow_hot)
and a phase margin that holds on the schematic (60.9 deg at fast_cold). Its lag is 8.9 deg
at worst, with loop crossovers of 91 MHz and more at cf of 0.9 pF.

7 Limitations
=============

The wiring estimate was fitted to one layout, that of the hand-sized miller_sky130, and
holds the extracted unity-gain frequency of the generated design 4% high. On the SG13G2
netlist that leisize wrote, ``leisize check`` finds the schematic set's phase margin 1.0 deg
low and its unity-gain frequency 4.9% low at tt (datasheet "miller_sg13g2 two-stage Miller
op-amp", section 6), against 2.2 deg to 2.5 deg and 9.6% with the lookup of the design
that it replaced. The wiring estimate has no SG13G2 layout to be fitted
to. The folded stage's bias network has fixed sizes, and the sizing moves only the pair, the tail,
the cascode current, the load and the second stage. Mismatch is estimated from the Pelgrom
fit and is not simulated by the tool. A rounding change of Cc moved the SKY130 optimum to
another grid point of nearly equal least margin, so the ranking near its top is flat and a
change of the tables can move the design.

8 Run time
==========

``leisize size`` runs in one Tcl process with one ngspice run of the passives deck for each
corner. A run of ``make -j3 size`` on eight cores of this machine, which wrote the sizing
files of issue 16 and the sizing for the tests' own integrator side by side, took 91 s for
SKY130 and 185 s for SG13G2, and 185 s in all.
