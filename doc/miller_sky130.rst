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
design was sized again when the sizing came to hold guard bands at every corner (a DC gain
of 61 dB into 5 kohm and 1 pF, and a phase margin of 63 deg at both cf), and it replaces
the design of commit 7804cbc.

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
The currents and gm/ID are those that leisize predicts at tt with the inputs at vcm, for the
schematic.

========  ========  =========  ========  ====  ========  =====
Role      Instance  W (um)     L (um)    nf    Current   gm/ID
========  ========  =========  ========  ====  ========  =====
pair      xm1 xm2   120        0.5       24    137 uA    18.9
load      xm3 xm4   180        0.5       18    137 uA    13.9
tail      xm5       140        1.0       28    274 uA    13.7
bias      xm8       5          1.0       1     10 uA     13.7
second    xm6       740        0.5       74    587 uA    13.8
sink      xm7       275        1.0       55    587 uA    13.8
========  ========  =========  ========  ====  ========  =====

Cc is four cap_mim_m3_1 units of 16.840 um by 16.840 um, and Rz is a res_high_po_2p85 of
2.695 um length. The common-mode reference vcm is 0.890 V.

4 Sizing
========

The grid point that leisize chose is a pair at a gm/ID of 19 and L of 0.5 um, a load at a
gm/ID of 14 and L of 0.5 um, a tail of 28 bias units (280 uA nominal), and a second stage
at L of 0.5 um with a sink of 55 units. Cc and Rz come from the compensation search, which
holds every pair of corner and cf to the phase-margin target of 63 deg.

Among the designs that meet every row and target, this one has the widest loop crossover in
the integrator per mA: 96.2 MHz at fs_hot with cf of 0.9 pF over a largest supply current
of 0.837 mA, 115.0 MHz per mA in the prediction. Its smallest margins in the prediction
are the phase margin with cf of 6.3 pF at slow_hot_low_rc (63.05 deg, against the target
of 63 deg) and the gain at sf_hot (62.0 dB, against the target of 61 dB). The predicted
lag is 8.9 deg at slow_hot with cf of 0.9 pF, against the target of 15 deg. The
predictions of every corner are written into the sizing file and held against the sign-off
in section 6.

5 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage (2 ID/gm from
the tables) up to the vcm at which the predicted gain into 5 kohm falls to 60 dB. The
windows of the locked corners, from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.834      1.256
slow_hot    0.843      1.057
slow_cold   0.851      1.022
fast_cold   0.815      1.429
sf_cold     0.809      0.926
fs_cold     0.850      1.101
==========  =========  =========

Over all 13 corners of the sign-off the common window is 0.854 V to 0.926 V, 73 mV wide,
and vcm is placed at its centre, 0.890 V. The sf_cold corner (fast nfet, slow pfet) sets the
upper edge, and fs_hot the lower.

6 Performance
=============

The figures below come from ``signoff run signoff/miller_sky130.toml`` on the extracted
layout of the working tree of this design on top of commit dbaa154, which ended in SIGNOFF
PASS on eight cores on 2026-12-21. The first six corners are those of the specification.
The others are crossings of the specification's ranges that the project adds to its own
configuration: sf and fs at 85 C and both supply limits, ff at 85 C and 1.62 V with low
passives, and each process extreme with the opposite passives. The binding rows are listed
in the following table, with the phase margin at cf of 0.9 pF and 6.3 pF, the largest DC
distance of the integrator's output from vcm, and the systematic offset.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   65.33      169.9      82.6      70.1      10.33       0.829     0.05      -0.05
slow_hot             63.52      144.2      86.0      74.6      11.02       0.830     0.07      -0.07
slow_cold            64.92      239.0      86.2      68.4      9.56        0.819     0.12      -0.12
fast_cold            66.70      207.8      80.2      66.3      9.75        0.827     0.05      -0.05
sf_cold              62.69      219.6      83.9      69.6      9.49        0.829     0.13      -0.13
fs_cold              65.45      208.6      84.3      70.3      9.66        0.816     0.11      -0.11
sf_hot               62.24      144.7      82.3      70.2      10.96       0.837     0.07      -0.07
fs_hot               63.47      140.5      82.5      70.3      11.07       0.828     0.07      -0.07
sf_hot_high          64.92      147.2      82.3      70.2      11.06       0.837     0.02      -0.02
fs_hot_high          65.13      142.3      82.6      70.5      11.14       0.828     0.02      -0.02
fast_hot             62.36      145.5      79.0      64.7      11.02       0.835     0.07      -0.07
slow_hot_low_rc      63.52      140.9      78.3      63.7      11.02       0.830     0.07      -0.07
fast_cold_high_rc    66.70      266.3      85.6      65.9      9.75        0.827     0.05      -0.05
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
Guard band           61 min                63 min    63 min
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. Vos is the distance of the output
from vcm in the unity-gain follower of the offset bench, without mismatch, and is held to
+-1 mV by the project's own row sys_offset. In the transmitter it reaches the mixer as
carrier leakage. The offset is 1.056 mV sigma over 30 mismatch samples at tt, against a
limit of 2.0 mV. Every corner holds the guard bands of the sizing, with 1.24 dB of gain
(sf_hot) and 0.68 deg of phase margin (slow_hot_low_rc, cf of 6.3 pF) over them at worst.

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
tt                   7.3         2.54        -1.00        113.9       149.1
slow_hot             8.9         3.18        -0.99        97.5        126.7
slow_cold            7.1         2.51        -0.85        144.8       204.4
fast_cold            5.9         1.98        -1.04        136.3       181.9
sf_cold              6.5         2.23        -0.92        137.6       188.2
fs_cold              6.6         2.28        -0.94        133.1       181.6
sf_hot               8.2         2.84        -1.08        98.8        127.0
fs_hot               8.3         2.89        -1.10        96.7        124.4
sf_hot_high          8.1         2.80        -1.06        100.6       129.2
fs_hot_high          8.3         2.87        -1.09        97.9        126.1
fast_hot             7.6         2.57        -1.24        99.7        128.3
slow_hot_low_rc      7.8         2.63        -1.28        97.3        124.8
fast_cold_high_rc    6.8         2.41        -0.81        158.7       225.2
Limit                15 max      15 max
===================  ==========  ==========  ===========  ==========  ==========

The worst figure of each row is listed in the following table beside the prediction that
leisize wrote into the sizing file (at the same corner), and beside the worst figure of the
design of commit 7804cbc that this one replaces, as the sign-off of issue 17 measured it.
The least margin of each row over its limit follows in the last column.

==========  ===========================  =========  =========  ===========  =========  =========
Row         Corner                       Sign-off   leisize    Replaced     Limit      Margin
==========  ===========================  =========  =========  ===========  =========  =========
gain        sf_hot (dB)                  62.24      62.00      60.95        60 min     3.7%
ugf         fs_hot (MHz)                 140.5      142.8      152.8        100 min    41%
pm          slow_hot_low_rc, cf 6.3 pF   63.7       63.05      61.2         60 min     6.1%
noise       fs_hot_high (nV/rtHz)        11.14      11.21      10.99        12 max     7.1%
idd         sf_hot_high (mA)             0.837      0.837      0.780        1.0 max    16%
offset      tt, sigma of 30 samples      1.056      0.911      0.847        2.0 max    47%
int_lag     slow_hot, cf 0.9 pF          8.89       8.95       7.87         15 max     41%
==========  ===========================  =========  =========  ===========  =========  =========

The replaced design's figures are its own worst ones, at the corners that the datasheet of
commit 7804cbc gives (ugf at slow_hot). It kept 0.95 dB of gain and 1.2 deg of phase
margin over the rows. This design keeps 2.24 dB and 3.7 deg, and pays for them in loop
bandwidth per mA: its loop crossover in the integrator with cf of 0.9 pF is 96.7 MHz at its
worst corner (fs_hot) over a largest supply current of 0.837 mA, 116 MHz per mA, against
105.9 MHz over 0.780 mA (135.8 MHz per mA) for the replaced design, both as signed off.

7 Wire resistance
=================

CI extracts capacitance only (parasitics "c"), because with wire resistance the extracted
cell holds about 20,000 resistors and one run of the openloop bench takes minutes. The rows
of the design of commit 7804cbc, which this one replaces, were run once with parasitics
"rc" by ``make -j4 rc RC_JOBS=1``, which took 7 min 11 s on four cores. The present design
has not been run with wire resistance, and the Makefile's openloop corners now follow its
worst ones (sf_hot, fs_hot, sf_hot_high). The target copies the sign-off
configuration to build/rc with parasitics "rc" and runs ``signoff sim`` on each bench at the
corners that the Makefile names (the openloop bench at sf_cold, slow_hot and sf_hot_high,
the integrator bench at slow_hot_low_rc and slow_hot, the noise bench at fs_hot_high), and
the offset bench at tt and sf_cold with its 30 mismatch samples. The figures are listed in
the following table beside those of the run of section 6.

==========  ===========================  ========  ========  ============  ==========
Row         Corner                       With c    With rc   Change        Margin (c)
==========  ===========================  ========  ========  ============  ==========
gain        sf_cold                      61.07     60.86     -0.21 dB      1.07 dB
ugf         slow_hot                     152.8     160.4     +7.6 MHz      52.8 MHz
pm          slow_hot_low_rc, cf 6.3 pF   61.15     61.27     +0.12 deg     1.15 deg
noise       fs_hot_high                  10.99     11.08     +0.09 nV      1.01 nV
idd         sf_hot_high                  0.780     0.775     -0.005 mA     0.220 mA
offset      tt, sigma of 30 samples      0.847     0.847     0.000 mV      1.153 mV
sys_offset  sf_cold                      -0.29     -0.29     0.00 mV       0.71 mV
int_lag     slow_hot, cf 0.9 pF          7.87      7.90      +0.04 deg     7.13 deg
==========  ===========================  ========  ========  ============  ==========

The gain at sf_cold loses the most, a fifth of its margin, and the noise a tenth. The
phase margin at slow_hot_low_rc gains 0.1 deg and the unity-gain frequency rises by 5%.
The gain's worst corner with "c" is sf_hot (60.95 dB), which the Makefile's list of rc
corners, written for the design this one replaces, does not hold, so it was not run with
wire resistance. The offset sigma at sf_cold with wire resistance is 0.868 mV.

8 Layout
========

layout/miller.tcl draws the cell in Magic with the kit's device generators from the same
sizing file. The script reports 63.57 um by 163.62 um, the sign-off gives an area of
10,409 um2, and the extracted cell carries 793 fF of wiring capacitance.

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
quarter_input_pair   input pair W divided by 4         noise       16.6 to 19.2 nV/rtHz, caught
half_miller_cap      every Cc unit's length halved     pm          31.2 deg at slow_hot_low_rc
                                                                   with cf of 6.3 pF, caught
uneven_load_mirror   xm4 with 15 fingers against 14    sys_offset  -3.1 to -4.1 mV, caught
===================  ================================  ==========  ==============================

10 Predictions against ngspice
==============================

``leisize check designs/miller_sky130.tcl`` runs the written netlist at tt and compares each
prediction that the sizing made without the wiring estimate. On the design of section 3, in
the test run of the working tree of issue 17 (tests/check.test, check-5.1), it gave the
figures listed in the following table, where the device rows give the largest deviation
over the instances.

===========================  ===========  ==========  ==========  ==========
Figure                       Predicted    ngspice     Deviation   Tolerance
===========================  ===========  ==========  ==========  ==========
first pole                   123.5 kHz    123.4 kHz   +0.1%       20%
second pole                  406.5 MHz    412.3 MHz   -1.4%       20%
ugf into 1 pF                224.3 MHz    226.3 MHz   -0.9%       10%
input noise at 1 MHz         9.92         9.90        +0.2%       15%
integrator noise, cf 6.3 pF  41.76        41.71       +0.1%       15%
pm, cf 0.9 pF                82.9 deg     83.2 deg    -0.3 deg    5 deg
pm, cf 6.3 pF                72.7 deg     73.0 deg    -0.3 deg    5 deg
offset sigma                 0.909 mV     0.909 mV    -0.0%       25%
gm, worst (xm6)              7.37 mS      7.53 mS     -2.1%       5%
gds, worst (xm6)             79.9 uS      88.6 uS     -9.9%       20%
===========================  ===========  ==========  ==========  ==========

Every prediction is within its tolerance, and the check ends in CHECK PASS. The gm of the
second-stage device xm6, 5.0% low on the design this one replaces, is 2.1% low now that
the model corrects the bias diode and the mirrors for their drawn shapes. Its length of
0.4 um still lies between the tables' grid lengths of 0.25 um and 0.5 um, where the pfet's
gds is read 9.9% low.

11 Limitations
==============

Antenna and density rules are not run by the sign-off. CI extracts capacitance only
(parasitics "c"), and the run with wire resistance of section 7 is not repeated in CI. The
windows of section 5 are predictions from the tables; they were checked against a schematic
sweep only for the hand sizing that the generated designs replaced (datasheet "leisize sizing of
the two-stage Miller op-amp", section 5), and not for this design. The sizing spends the
margins that its ranking does not value, so the phase margin at slow_hot_low_rc (1.2 deg)
and the gain at sf_hot (0.95 dB) are held by the model's accuracy on those rows rather than
by a sizing target.
