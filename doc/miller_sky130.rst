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
design was sized again when the sizing came to rank designs that meet every row by the loop
crossover in the integrator per mA, with the pair's length as a knob and Cc and Rz searched
together, and it replaces the design of commit 9b41c53.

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
pair      xm1 xm2   140        0.5       28    108 uA    20.1
load      xm3 xm4   140        0.5       14    108 uA    13.9
tail      xm5       110        1.0       22    217 uA    13.7
bias      xm8       5          1.0       1     10 uA     13.7
second    xm6       450        0.4       45    587 uA    12.6
sink      xm7       275        1.0       55    587 uA    13.8
========  ========  =========  ========  ====  ========  =====

Cc is four cap_mim_m3_1 units of 14.060 um by 14.060 um (1.62 pF at tt, 1.42 pF to
1.83 pF over the corners). Rz is a res_high_po_2p85 of 3.070 um length (493 ohm at tt,
415 ohm to 572 ohm over the corners). The common-mode reference vcm is 0.880 V.

4 Sizing
========

The grid point that leisize chose is a pair at a gm/ID of 20 and L of 0.5 um, the shortest
pair length that the SKY130 lookups hold, sized at tt, a load at a gm/ID of 14 and L of
0.5 um, a tail of 22 bias units (220 uA nominal), and a second stage at L of 0.4 um with a
sink of 55 units. The second stage is drawn at the load's current density, so x2 sits where
x1 does and the systematic offset stays near zero. Of the Rz on the grid, 3.5/gm6 (gm6 is
7.1 mS at tt) gave the best phase margin at the largest Cc that holds an open-loop gain of
1.1 at 100 MHz at the slow corners, and Cc was then brought down to the least that holds
63 deg at fast_cold with cf of 6.3 pF. The nulling zero sits at 280 MHz at tt.

Among the designs that meet every row and target, this one has the widest loop crossover in
the integrator per mA: 104.1 MHz at slow_hot with cf of 0.9 pF over a largest supply
current of 0.779 mA, 133.6 MHz per mA in the prediction. Its smallest margins in the
prediction are the phase margin with cf of 6.3 pF at slow_hot_low_rc (60.8 deg, 1.3%), the
phase-margin target at fast_cold (63.2 deg) and the gain at sf_cold (61.0 dB, 1.7%). The
gain at 100 MHz is 1.46 at slow_hot, so the unity-gain frequency has room, and the
predicted lag is 8.0 deg at slow_hot with cf of 0.9 pF, against the target of 15 deg. The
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
tt          0.814      1.235
slow_hot    0.821      1.034
slow_cold   0.836      0.998
fast_cold   0.801      1.417
sf_cold     0.795      0.910
fs_cold     0.845      1.090
==========  =========  =========

Over all 13 corners of the sign-off the common window is 0.845 V to 0.910 V, 64 mV wide,
and vcm is placed at its centre, 0.880 V. The sf_cold corner (fast nfet, slow pfet) sets the
upper edge, and fs_cold (fast pfet, slow nfet at -40 C) the lower.

6 Performance
=============

The figures below come from ``signoff run signoff/miller_sky130.toml`` on the extracted
layout of the working tree of issue 17 on top of commit a204c63, which ended in SIGNOFF
PASS on four cores. The first six corners are those of the specification. The others are
crossings of the specification's ranges that the project adds to its own configuration: sf
and fs at 85 C and both supply limits, ff at 85 C and 1.62 V with low passives, and each
process extreme with the opposite passives. The binding rows are listed in the following
table, with the phase margin at cf of 0.9 pF and 6.3 pF, the largest DC distance of the
integrator's output from vcm, and the systematic offset.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   64.03      182.7      79.8      68.4      10.09       0.774     0.10      -0.10
slow_hot             62.29      152.8      83.1      73.0      10.89       0.774     0.15      -0.15
slow_cold            63.43      231.8      85.2      72.1      9.28        0.766     0.21      -0.21
fast_cold            65.20      224.9      77.5      64.6      9.42        0.772     0.06      -0.06
sf_cold              61.07      227.5      81.7      69.7      9.22        0.773     0.29      -0.29
fs_cold              63.99      216.0      81.4      69.4      9.36        0.763     0.12      -0.12
sf_hot               60.95      158.7      79.6      68.2      10.83       0.780     0.19      -0.19
fs_hot               62.23      153.6      79.2      67.8      10.94       0.773     0.08      -0.08
sf_hot_high          63.68      160.9      79.5      68.3      10.91       0.780     0.09      -0.09
fs_hot_high          63.89      155.2      79.3      68.0      10.99       0.773     0.01      -0.01
fast_hot             61.09      162.8      76.0      62.5      10.89       0.779     0.10      -0.10
slow_hot_low_rc      62.29      157.9      75.1      61.2      10.89       0.774     0.15      -0.15
fast_cold_high_rc    65.20      255.6      86.0      72.3      9.42        0.772     0.06      -0.06
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. Vos is the distance of the output
from vcm in the unity-gain follower of the offset bench, without mismatch, and is held to
+-1 mV by the project's own row sys_offset. In the transmitter it reaches the mixer as
carrier leakage. The offset is 0.847 mV sigma over 30 mismatch samples at tt, against a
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
tt                   6.5         2.14        -0.82        124.8       163.6
slow_hot             7.9         2.69        -0.81        105.9       137.3
slow_cold            6.2         2.12        -0.69        147.8       205.5
fast_cold            5.2         1.66        -0.86        149.4       200.2
sf_cold              5.7         1.88        -0.75        147.0       199.4
fs_cold              5.8         1.92        -0.77        142.9       193.6
sf_hot               7.2         2.40        -0.89        109.3       141.1
fs_hot               7.4         2.44        -0.90        107.0       138.5
sf_hot_high          7.1         2.37        -0.88        111.0       143.3
fs_hot_high          7.3         2.42        -0.90        108.3       140.1
fast_hot             6.7         2.16        -1.03        111.7       145.2
slow_hot_low_rc      6.8         2.20        -1.06        109.6       142.0
fast_cold_high_rc    6.0         2.04        -0.66        157.6       221.9
Limit                15 max      15 max
===================  ==========  ==========  ===========  ==========  ==========

The worst figure of each row is listed in the following table beside the prediction that
leisize wrote into the sizing file (at the same corner), and beside the worst figure of the
design of commit 9b41c53 that this one replaces, as the sign-off of issue 16 measured it.

==========  ===========================  =========  =========  ===========  =========
Row         Corner                       Sign-off   leisize    Replaced     Limit
==========  ===========================  =========  =========  ===========  =========
gain        sf_hot (dB)                  60.95      60.80      63.17        60 min
ugf         slow_hot (MHz)               152.8      154.5      107.4        100 min
pm          slow_hot_low_rc, cf 6.3 pF   61.2       60.8       67.4         60 min
noise       fs_hot_high (nV/rtHz)        10.99      11.06      9.52         12 max
idd         sf_hot_high (mA)             0.780      0.779      0.882        1.0 max
offset      tt, sigma of 30 samples      0.847      0.909      0.656        2.0 max
int_lag     slow_hot, cf 0.9 pF          7.87       7.97       13.4         15 max
==========  ===========================  =========  =========  ===========  =========

The loop crossover in the integrator with cf of 0.9 pF is 105.9 MHz at its worst corner
(slow_hot), against 57.1 MHz for the replaced design at the same corner, and the largest
supply current is 0.780 mA against 0.882 mA, so the design gives 135.8 MHz of loop
crossover per mA against 64.7 MHz. The supply current and the unity-gain frequency at
slow_hot are listed in the following table beside those of the replaced design and of the
hand sizing of commit 8152fd1, whose sign-off at commit 9f19dd2 measured 131.9 MHz at
slow_hot and 0.778 mA at sf_hot and sf_hot_high.

==================  ==================  ==================  ==================
Design              Largest IDD (mA)    UGF slow_hot (MHz)  Loop per mA (MHz)
==================  ==================  ==================  ==================
this design         0.780               152.8               135.8
replaced (9b41c53)  0.882               107.4               64.7
hand sizing         0.778               131.9               not measured
==================  ==================  ==================  ==================

The design spends the margins that the ranking does not value. The phase margin at
slow_hot_low_rc (1.2 deg over the row), the phase margin at fast_cold (64.6 deg over the
target of 63 deg) and the gain at sf_hot (0.95 dB) are where it binds. The model held each
binding row within 1.4 deg and 0.3 dB of the extracted figure, on the conservative side
for the phase margin.

7 Wire resistance
=================

CI extracts capacitance only (parasitics "c"), because with wire resistance the extracted
cell holds about 20,000 resistors and one run of the openloop bench takes minutes. The rows
were therefore run once with parasitics "rc" by ``make -j4 rc RC_JOBS=1`` on the design of
section 3, which took 7 min 11 s on four cores. The target copies the sign-off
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
