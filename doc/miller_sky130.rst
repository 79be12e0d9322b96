====================================
miller_sky130 two-stage Miller op-amp
====================================

1 Design
========

miller_sky130 is a two-stage Miller op-amp on SKY130 at 1.8 V for the integrators of the
leapfrog filter. An nfet_01v8 input pair drives a pfet_01v8 current-mirror load, and a
pfet_01v8 common-source stage with an nfet_01v8 sink drives the output. The tail and the
sink are mirrored from a diode-connected nfet that takes the 10 uA bias reference at the
ibias pin. Cc is an array of cap_mim_m3_1 units in series with a res_high_po nulling
resistor Rz, from the first-stage output to the output.

``leisize size sky130 miller`` writes the sizes into designs/miller_sky130.tcl, which the
netlist writer and the layout script both read, and CI writes them again and holds the
committed file equal to them. The sizing is described in the datasheet "leisize sizing of
the two-stage Miller op-amp". Its gain-ceiling check keeps the plain first stage, whose
best gain into 5 kohm on the SKY130 tables is 69.2 dB to 71.2 dB over the corners. The
design was sized again when the tables' lookup between grid lengths and the integrator's
phase lag were added to the sizing, and it replaces the design of commit 13ee667.

2 Pins
======

The pins are listed in the following table, in the order of the subcircuit.

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
vdd    supply     1.8 V
vss    ground     ground and substrate
inp    input      non-inverting input
inn    input      inverting input
out    output     single-ended output
ibias  input      10 uA bias reference into a diode-connected nfet
=====  =========  ==================================================

3 Sizes
=======

The device sizes are listed in the following table. W is the total width over all fingers.
The currents and gm/ID are those that leisize predicts at tt with the inputs at vcm.

========  ========  =========  ========  ====  ========  =====
Role      Instance  W (um)     L (um)    nf    Current   gm/ID
========  ========  =========  ========  ====  ========  =====
pair      xm1 xm2   170        1.0       34    103 uA    19.2
load      xm3 xm4   140        0.5       14    103 uA    14.1
tail      xm5       110        1.0       22    207 uA    14.0
bias      xm8       5          1.0       1     10 uA     14.1
second    xm6       530        0.4       53    660 uA    12.8
sink      xm7       325        1.0       65    660 uA    14.0
========  ========  =========  ========  ====  ========  =====

Cc is four cap_mim_m3_1 units of 16.370 um by 16.370 um (2.18 pF at tt, 1.92 pF to
2.46 pF over the corners). Rz is a res_high_po_2p85 of 2.380 um length (414 ohm at tt,
350 ohm to 480 ohm over the corners). The common-mode reference vcm is 0.890 V.

4 Sizing
========

The grid point that leisize chose is a pair at a gm/ID of 19 and L of 1 um sized at tt, a
load at a gm/ID of 14 and L of 0.5 um, a tail of 22 bias units (220 uA nominal), and a
second stage at L of 0.4 um with a sink of 65 units. The second stage is drawn at the
load's current density, so x2 sits where x1 does and the systematic offset stays near zero.
For each Rz on the grid, Cc was made as large as holds an open-loop gain of 1.1 at 100 MHz
at slow_hot and slow_cold into 1 pF, and an Rz of 3.5/gm6 (gm6 is 8.4 mS at tt) gave the
best phase margin at fast_cold with cf of 6.3 pF, with its nulling zero at 246 MHz at tt,
above the floor of 200 MHz.

The design has the largest least margin of those the search reached. Its smallest margins
in the prediction are the gain at sf_cold (64.0 dB, 7%) and the unity-gain frequency at
slow_hot (112.8 MHz, 13%). The integrator's predicted lag is 12.8 deg at slow_hot with cf
of 0.9 pF, against the target of 15 deg. The predictions of every corner are written into
the sizing file and held against the sign-off in section 6.

5 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage (2 ID/gm from
the tables) up to the vcm at which the predicted gain into 5 kohm falls to 60 dB. The
windows of the locked corners, from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.805      1.304
slow_hot    0.813      1.129
slow_cold   0.818      1.041
fast_cold   0.787      1.459
sf_cold     0.781      0.957
fs_cold     0.825      1.130
==========  =========  =========

Over all 13 corners of the sign-off the common window is 0.825 V to 0.957 V, 132 mV wide,
and vcm is placed at its centre, 0.890 V. The sf_cold corner (fast nfet, slow pfet) sets the
upper edge, and fs_cold (fast pfet, slow nfet at -40 C) the lower.

6 Performance
=============

The figures below come from ``signoff run signoff/miller_sky130.toml`` on the extracted
layout of the working tree of issue 16 on top of commit 13ee667, which ended in SIGNOFF
PASS on eight cores. The first six corners are those of the specification. The others are
crossings of the specification's ranges that the project adds to its own configuration: sf
and fs at 85 C and both supply limits, ff at 85 C and 1.62 V with low passives, and each
process extreme with the opposite passives. The binding rows are listed in the following
table, with the phase margin at cf of 0.9 pF and 6.3 pF, the largest DC distance of the
integrator's output from vcm, and the systematic offset.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   66.17      130.8      88.9      75.0      8.49        0.876     0.09      -0.09
slow_hot             64.40      107.4      91.1      79.3      9.47        0.877     0.14      -0.14
slow_cold            65.40      156.3      93.5      82.1      7.42        0.869     0.18      -0.18
fast_cold            67.49      164.5      87.4      71.2      7.49        0.875     0.05      -0.05
sf_cold              63.17      160.1      90.1      76.6      7.33        0.876     0.25      -0.25
fs_cold              66.18      154.5      90.1      76.7      7.47        0.867     0.10      -0.10
sf_hot               63.55      115.1      88.6      74.1      9.39        0.882     0.17      -0.17
fs_hot               64.51      111.9      88.5      73.8      9.49        0.875     0.07      -0.07
sf_hot_high          65.75      116.0      88.7      74.4      9.45        0.882     0.08      -0.08
fs_hot_high          65.77      112.5      88.6      74.1      9.52        0.875     0.01      -0.01
fast_hot             63.93      121.5      86.6      68.4      9.41        0.881     0.09      -0.09
slow_hot_low_rc      64.40      118.6      86.3      67.4      9.46        0.877     0.14      -0.14
fast_cold_high_rc    67.49      165.9      94.5      83.6      7.49        0.875     0.05      -0.05
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. Vos is the distance of the output
from vcm in the unity-gain follower of the offset bench, without mismatch, and is held to
+-1 mV by the project's own row sys_offset. In the transmitter it reaches the mixer as
carrier leakage. The offset is 0.656 mV sigma over 30 mismatch samples at tt, against a
limit of 2.0 mV.

The integrator bench also drives the closed integrator through rin and compares its
response with an ideal integrator built from copies of the same resistor and capacitor. Its
phase lag at the cutoff that cf serves (15 MHz with 0.9 pF, 6 MHz with 6.3 pF) is held to
15 deg by the project's own row int_lag. The lag, the gain error with 0.9 pF and the loop
crossover (the last falling 0 dB crossing of the loop gain) of the same run are listed in
the following table.

===================  ==========  ==========  ===========  ==========  ==========
Corner               Lag 0.9p    Lag 6.3p    Error 0.9p   Loop 0.9p   Loop 6.3p
                     (deg)       (deg)       (dB)         (MHz)       (MHz)
===================  ==========  ==========  ===========  ==========  ==========
tt                   11.3        3.11        -1.15        66.6        110.3
slow_hot             13.4        3.87        -1.18        57.1        91.7
slow_cold            10.8        3.05        -0.98        73.6        129.1
fast_cold            9.3         2.43        -1.16        78.7        136.1
sf_cold              10.1        2.73        -1.04        74.9        130.4
fs_cold              10.2        2.77        -1.06        74.6        128.7
sf_hot               12.5        3.46        -1.24        59.7        96.9
fs_hot               12.7        3.53        -1.27        58.5        95.1
sf_hot_high          12.3        3.43        -1.23        60.5        98.0
fs_hot_high          12.6        3.51        -1.26        58.9        95.7
fast_hot             11.8        3.13        -1.40        61.3        101.7
slow_hot_low_rc      12.0        3.19        -1.45        60.3        99.7
fast_cold_high_rc    10.5        2.97        -0.94        76.6        135.8
Limit                15 max      15 max
===================  ==========  ==========  ===========  ==========  ==========

The worst figure of each row is listed in the following table beside the prediction that
leisize wrote into the sizing file, and beside the worst figure of the design of commit
13ee667 that this one replaces, as the sign-off of commit 1970405 measured it (the lag
of that design was measured with the present integrator bench on its extracted layout, by
``signoff sim`` in a worktree of commit 13ee667).

==========  ===========================  =========  =========  ===========  =========
Row         Corner                       Sign-off   leisize    Replaced     Limit
==========  ===========================  =========  =========  ===========  =========
gain        sf_cold                      63.17      64.03      64.18        60 min
ugf         slow_hot                     107.4      112.8      109.0        100 min
pm          slow_hot_low_rc, cf 6.3 pF   67.4       67.9       64.5         60 min
noise       fs_hot_high                  9.52       9.56       9.52         12 max
idd         sf_hot_high                  0.882      0.882      0.870        1.0 max
offset      tt, sigma of 30 samples      0.656      0.815      0.740        2.0 max
int_lag     slow_hot, cf 0.9 pF          13.4       12.8       13.3         15 max
==========  ===========================  =========  =========  ===========  =========

The loop crossover in the integrator with cf of 0.9 pF is 57.1 MHz at its worst corner
(slow_hot), against 58.6 MHz for the replaced design at the same corner, and the largest
supply current is 0.882 mA against 0.870 mA, so the new design gives 64.7 MHz of loop
crossover per mA against 67.3 MHz. The new design gains 2.9 deg of phase margin and
0.08 mV of offset margin, and loses 1.0 dB of gain at sf_cold and 1.6 MHz of unity-gain
frequency. The sizing predicted its gain at sf_cold 0.9 dB high. leisize check finds the
gds of the second-stage device, at L of 0.4 um between the tables' grid lengths, 13% low
at tt (section 10). The search still ranks by the least margin and does not ask for less
current once the rows hold.

7 Wire resistance
=================

CI extracts capacitance only (parasitics "c"), because with wire resistance the extracted
cell holds about 20,000 resistors and one run of the openloop bench takes minutes. The rows
were therefore run once with parasitics "rc" by ``make -j4 rc`` on the design of section 3,
which took 10 min 39 s on eight cores. The target copies the sign-off configuration to
build/rc with parasitics "rc" and runs ``signoff sim`` on each bench at the corners where
its rows are worst with "c" (the integrator bench at slow_hot_low_rc for the phase margin
and at slow_hot for the lag), and the offset bench also at tt with its 30 mismatch samples.
The figures are listed in the following table beside those of the run of section 6.

==========  ===========================  ========  ========  ============  ==========
Row         Corner                       With c    With rc   Change        Margin (c)
==========  ===========================  ========  ========  ============  ==========
gain        sf_cold                      63.17     62.79     -0.38 dB      3.17 dB
ugf         slow_hot                     107.4     111.6     +4.2 MHz      7.4 MHz
pm          slow_hot_low_rc, cf 6.3 pF   67.36     67.75     +0.39 deg     7.36 deg
noise       fs_hot_high                  9.52      9.61      +0.09 nV      2.48 nV
idd         sf_hot_high                  0.882     0.874     -0.009 mA     0.118 mA
offset      tt, sigma of 30 samples      0.656     0.655     -0.001 mV     1.344 mV
sys_offset  sf_cold                      -0.25     -0.27     -0.02 mV      0.75 mV
int_lag     slow_hot, cf 0.9 pF          13.38     13.44     +0.07 deg     1.62 deg
==========  ===========================  ========  ========  ============  ==========

No row loses more than 12% of its margin with wire resistance, the gain at sf_cold losing
the most. The supply current falls by 1% and the unity-gain frequency rises by 3.9%. The
offset sigma at sf_cold with wire resistance is 0.678 mV.

8 Layout
========

layout/miller.tcl draws the cell in Magic with the kit's device generators from the same
sizing file. The script reports 87.66 um by 113.16 um, the sign-off gives an area of
9,931 um2, and the extracted cell carries 898 fF of wiring capacitance.

The input pair is placed in two rows in two-dimensional common centroid. The unit is two
fingers around a shared drain, the lower row runs ABBA and the upper row is its
complement, and each row ends in a dummy finger whose terminals are all on the tail node.
The load mirror is one interdigitated ABBA row with dummies tied to vdd. The tail, the
bias diode and the sink are stacked with the bias diode in the middle, and the tail, the
sink and the second stage fold into rows no wider than the pair. Every row sits in its own
tap ring (p+ to vss for the nfets, n+ in the n-well to vdd for the pfets), and only vss taps
the substrate. x1 and x2, and inn and inp, run on mirrored metal3 spines on either side of
the pair. The Cc units stand in a column beside the core with their bottom plates joined
on metal3 to out and their top plates strapped on metal4 to xc, and Rz sits below them in
its own ring.

9 Planted faults
================

The first two faults patch the sizing-file reader, so the netlist and the layout change
together. The third patches the netlist writer and the layout script together, because the
reader holds one size for both sides of the mirror. It gives xm4 one more finger of the
same width and turns the dummy at the end of the load row into that finger, so LVS still
passes. The faults are listed in the following table with the result of the run of
section 6.

===================  ================================  ==========  ==============================
Fault                Change                            Row         Result
===================  ================================  ==========  ==============================
quarter_input_pair   input pair W divided by 4         noise       12.9 to 16.4 nV/rtHz, caught
half_miller_cap      every Cc unit's length halved     pm          37.4 deg at slow_hot_low_rc
                                                                   with cf of 6.3 pF, caught
uneven_load_mirror   xm4 with 15 fingers against 14    sys_offset  -3.2 to -4.3 mV, caught
===================  ================================  ==========  ==============================

10 Predictions against ngspice
==============================

``leisize check designs/miller_sky130.tcl`` runs the written netlist at tt and compares each
prediction that the sizing made without the wiring estimate. On the design of section 3 it
gave the figures listed in the following table, where the device rows give the largest
deviation over the instances.

===========================  ===========  ==========  ==========  ==========
Figure                       Predicted    ngspice     Deviation   Tolerance
===========================  ===========  ==========  ==========  ==========
first pole                   59.7 kHz     61.3 kHz    -2.6%       20%
second pole                  358.6 MHz    397.0 MHz   -9.7%       20%
ugf into 1 pF                151.2 MHz    157.2 MHz   -3.8%       10%
input noise at 1 MHz         8.49         8.40        +1.1%       15%
integrator noise, cf 6.3 pF  39.31        39.18       +0.3%       15%
pm, cf 0.9 pF                90.8 deg     91.0 deg    -0.2 deg    5 deg
pm, cf 6.3 pF                79.0 deg     79.0 deg    -0.0 deg    5 deg
offset sigma                 0.815 mV     0.798 mV    +2.1%       25%
gm, worst (xm6)              8.44 mS      8.89 mS     -5.0%       5%
gds, worst (xm6)             91.4 uS      105.1 uS    -13.0%      20%
===========================  ===========  ==========  ==========  ==========

The gm of the second-stage device xm6 is predicted 5.0% low, just outside its 5%
tolerance, and is listed as a miss of the check and in signoff/pending. Its length of
0.4 um lies between the tables' grid lengths of 0.25 um and 0.5 um, where the lookup of
pfet_01v8 misses its bounds (datasheet "leisize gm/ID tables and Pelgrom coefficients",
section 6). The input pair's gm, 5.7% low on the design this one replaced, is now 4.2%
low. Every other prediction is within its tolerance.

11 Limitations
==============

Antenna and density rules are not run by the sign-off. CI extracts capacitance only
(parasitics "c"), and the run with wire resistance of section 7 is not repeated in CI. The
windows of section 5 are predictions from the tables; they were checked against a schematic
sweep only for the hand sizing that the generated designs replaced (datasheet "leisize sizing of the
two-stage Miller op-amp", section 5), and not for this design.
