=====================================
miller_sg13g2 two-stage Miller op-amp
=====================================

1 Design
========

miller_sg13g2 is the two-stage Miller op-amp of the leapfrog filter on IHP SG13G2 at 1.2 V.
Its first stage is a folded cascode, because the gain-ceiling check of ``leisize size``
finds that a plain pair with a mirror load reaches only 51.8 dB to 54.4 dB into 5 kohm on
the SG13G2 tables, against the 60 dB of the gain row. An sg13_lv_pmos input pair folds into
sg13_lv_nmos sinks with nmos cascodes, and a low-voltage cascode pmos mirror converts the
stage to a single output. A pmos common-source stage with an nmos sink drives the output.
The tail, the sinks and both cascode gates are biased from the one diode that takes the
10 uA reference at the ibias pin. Cc is an array of cap_cmim units in series with an rppd
nulling resistor Rz, from the first-stage output to the output.

``leisize size sg13g2 miller`` writes the sizes into designs/miller_sg13g2.tcl, and
``leisize netlist`` writes cells/sg13g2/miller.spice from them. CI writes both again and
the sign-off holds the committed files equal to them. The sizing is described in the
datasheet "leisize sizing of the two-stage Miller op-amp". The design was sized again
when the sizing came to hold guard bands at every corner (a DC gain of 61 dB into 5 kohm
and 1 pF, and a phase margin of 63 deg at both cf). It replaces the design of commit
7804cbc, and it meets every row on the schematic at all 14 corners.

The layout is not drawn yet, so the sign-off holds every row on the schematic, and each
row stays open in signoff/pending.

2 Pins
======

The pins are listed in the following table, in the order of the subcircuit.

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
vdd    supply     1.2 V
vss    ground     ground and substrate
inp    input      non-inverting input
inn    input      inverting input
out    output     single-ended output
ibias  input      10 uA bias reference into a diode-connected nmos
=====  =========  ==================================================

3 Sizes
=======

The device sizes are listed in the following table. W is the total width over all fingers
(ng on SG13G2). The currents and gm/ID are those that leisize predicts at tt with the
inputs and the output at vcm.

========  ==============  ========  ========  ====  ========  =====
Role      Instance        W (um)    L (um)    ng    Current   gm/ID
========  ==============  ========  ========  ====  ========  =====
pair      xpa xpb         104       0.3       26    87 uA     17.8
tail      xtl             128       0.5       32    174 uA    12.9
sink      xsa xsb         48        2.0       12    115 uA    10.5
ncas      xca xcb         8         0.5       2     28 uA     14.5
load      xla xlb         12        0.7       6     28 uA     9.1
pcas      xqa xqb         24        0.5       12    28 uA     13.4
second    xm2             52        0.25      13    345 uA    8.9
sink2     xs2             140       2.0       35    345 uA    10.4
bias      xbr             4         2.0       1     10 uA     10.4
========  ==============  ========  ========  ====  ========  =====

The grid point that the search chose is a pair at a gm/ID of 18 and L of 0.3 um, half the
length of the design of commit 9b41c53, a tail of 16 bias units with a cascode branch of 4, a
load at a gm/ID of 8, and a second stage at L of 0.25 um with a sink of 35 units. The bias
network of the tail and the two cascode gates (xbn1, xbp1, xbp2, xbc1, xbc2, xbn2, xbq1
and xbq2) has fixed sizes, given in the sizing file.

Cc is four cap_cmim units of 16.035 um by 16.035 um, 1.55 pF at tt from the measured
densities of 1.500 fF/um2 and 0.040 fF/um of edge, against 1.47 pF in the design of commit
7804cbc that this one replaces, whose devices it keeps. Rz is an rppd of 1 um by 4.180 um,
about 1.14 kohm at tt. Cc is the least that holds the phase-margin target of 63 deg at
every pair of corner and cf (63.2 deg at fast_cold_high_rc with cf of 6.3 pF in the
prediction with the wiring estimate). The common-mode reference vcm is 0.345 V.

4 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage up to the vcm
at which the predicted gain into 5 kohm falls to 60 dB. The windows of the locked corners,
from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.200      0.613
slow_hot    0.238      0.463
slow_cold   0.163      0.450
fast_cold   0.163      0.775
sf_cold     0.163      0.512
fs_cold     0.163      0.463
==========  =========  =========

Over the 14 corners of the sign-off the common window is 0.238 V to 0.450 V, 212 mV wide.
vcm is placed at its centre, 0.344 V, and rounded to the 5 mV step of the sizing file. The
corners at 85 C set the lower edge, and slow_cold the upper.

5 Performance on the schematic
==============================

The figures below come from ``signoff run signoff/miller_sg13g2.toml`` in the working tree
of this design on top of commit dbaa154 on 2026-12-21. The run simulated the schematic at
every corner, because the cell has no layout yet, and ended in SIGNOFF OPEN. The first six
corners are those of the specification. The others are crossings of its ranges that the
project adds: sf and fs at 85 C at both supply limits, ff at 85 C at both supply limits
with best-case passives, and each process extreme with the opposite passives. The rows are
listed in the following table.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   72.01      190.9      93.0      80.4      9.46        0.617     0.06      -0.06
slow_hot             66.22      150.8      98.3      87.7      11.32       0.612     0.02      -0.02
slow_cold            71.38      283.7      91.6      76.3      8.18        0.591     0.05      -0.05
fast_cold            75.94      231.8      85.6      70.8      7.47        0.621     0.09      -0.09
sf_cold              72.61      253.0      91.3      76.7      7.87        0.598     0.07      -0.07
fs_cold              72.07      261.7      92.2      77.8      8.07        0.607     0.05      -0.05
sf_hot               68.63      145.8      94.4      82.8      10.93       0.618     0.04      -0.04
fs_hot               67.01      146.6      95.1      83.8      11.18       0.625     0.02      -0.02
sf_hot_high          71.22      148.5      92.1      80.0      10.61       0.624     0.07      -0.07
fs_hot_high          71.35      154.5      93.0      81.0      10.82       0.631     0.05      -0.05
fast_hot             68.80      145.0      90.8      77.7      10.79       0.632     0.04      -0.04
fast_hot_high        71.05      144.5      88.3      74.9      10.49       0.637     0.08      -0.08
slow_hot_low_rc      66.22      136.6      91.8      78.8      11.32       0.612     0.02      -0.02
fast_cold_high_rc    75.94      285.4      84.4      68.5      7.47        0.621     0.09      -0.09
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
Guard band           61 min                63 min    63 min
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. DC is the distance of the
integrator's output from vcm, and Vos the offset of the unity-gain follower without
mismatch, held to +-1 mV by the project's own row sys_offset. The offset is 0.767 mV sigma
over 30 mismatch samples at tt, against a limit of 2.0 mV.

Every row holds at every corner on the schematic, and so do the guard bands of the sizing,
with 5.2 dB of gain (slow_hot) and 5.5 deg of phase margin (fast_cold_high_rc, cf of
6.3 pF) over them at worst. The noise at slow_hot and slow_hot_low_rc (11.32 nV/rtHz) is
the closest to its limit, 5.7% under it.

The integrator bench also drives the closed integrator through rin and compares its
response with that of an ideal integrator built from copies of the same resistor and
capacitor. The phase lag at the cutoff that cf serves (15 MHz with 0.9 pF, 6 MHz with
6.3 pF) is held to 15 deg by the project's own row int_lag. The lag, the gain error with
0.9 pF and the loop crossover (the last falling 0 dB crossing of the loop gain) of the same
run are listed in the following table.

===================  ==========  ==========  ===========  ==========  ==========
Corner               Lag 0.9p    Lag 6.3p    Error 0.9p   Loop 0.9p   Loop 6.3p
                     (deg)       (deg)       (dB)         (MHz)       (MHz)
===================  ==========  ==========  ===========  ==========  ==========
tt                   7.6         2.99        -1.27        120.3       153.6
slow_hot             9.4         3.87        -1.39        95.0        119.3
slow_cold            7.2         2.93        -1.11        173.6       220.8
fast_cold            6.0         2.25        -1.16        149.4       191.9
sf_cold              6.7         2.62        -1.15        155.8       201.5
fs_cold              6.6         2.62        -1.15        161.0       207.9
sf_hot               8.7         3.47        -1.44        94.9        118.9
fs_hot               8.6         3.48        -1.45        95.7        119.5
sf_hot_high          8.5         3.35        -1.39        97.0        121.7
fs_hot_high          8.4         3.33        -1.38        100.4       126.0
fast_hot             8.0         3.11        -1.53        96.5        120.8
fast_hot_high        7.9         3.02        -1.48        96.9        121.0
slow_hot_low_rc      8.3         3.27        -1.61        92.3        114.3
fast_cold_high_rc    6.8         2.66        -1.01        183.2       228.1
Limit                15 max      15 max
===================  ==========  ==========  ===========  ==========  ==========

The lag is largest at slow_hot with cf of 0.9 pF (9.36 deg). The loop crossover is lowest
at slow_hot_low_rc (92.3 MHz), so the design gives 145 MHz of loop crossover per mA of its
largest supply current (0.637 mA) on the schematic, against 130.6 MHz per mA in the
prediction with the wiring estimate.

The worst figure of each row is listed in the following table beside the prediction of the
sizing file without the wiring estimate (its schematic set), and beside the worst figure of
the design of commit 7804cbc that this one replaces, on its schematic.

==========  ===========================  =========  =========  ===========  =========
Row         Corner                       Schematic  Model      Replaced     Limit
                                                    schematic
==========  ===========================  =========  =========  ===========  =========
gain        slow_hot                     66.22      64.94      66.22        60 min
ugf         slow_hot_low_rc              136.6      134.5      141.8        100 min
pm          fast_cold_high_rc, cf 6.3 p  68.5       69.3       66.8         60 min
noise       slow_hot                     11.32      11.54      11.32        12 max
idd         fast_hot_high                0.637      0.637      0.637        1.0 max
offset      tt, sigma of 30 samples      0.767      0.745      0.767        2.0 max
int_lag     slow_hot, cf 0.9 pF          9.36       9.43       9.01         15 max
==========  ===========================  =========  =========  ===========  =========

The replaced design had the same devices and a Cc 6% smaller. It missed the phase-margin
target of 63 deg only in the prediction with the wiring estimate (61.4 deg at
fast_cold_high_rc with cf of 6.3 pF), and the larger Cc costs 4% of loop crossover: 92.3 MHz
against 96.1 MHz at slow_hot_low_rc with cf of 0.9 pF, at the same supply current, so
145 MHz per mA against 151 MHz per mA on the schematic.

6 Predictions against ngspice
=============================

``leisize check designs/miller_sg13g2.tcl`` runs the written netlist at tt and compares each
prediction of the schematic set. In the working tree of issue 16 on commit 13ee667 it gave
the figures listed in the following table, where the device rows give the largest deviation
over the instances.

===========================  ===========  ==========  ==========  ==========
Figure                       Predicted    ngspice     Deviation   Tolerance
===========================  ===========  ==========  ==========  ==========
first pole                   50.2 kHz     49.0 kHz    +2.5%       20%
second pole                  306.4 MHz    294.3 MHz   +4.1%       20%
ugf into 1 pF                149.2 MHz    156.9 MHz   -4.9%       10%
input noise at 1 MHz         12.98        12.77       +1.7%       15%
integrator noise, cf 6.3 pF  47.18        46.77       +0.9%       15%
pm, cf 0.9 pF                78.5 deg     79.5 deg    -1.0 deg    5 deg
pm, cf 6.3 pF                68.1 deg     69.1 deg    -1.0 deg    5 deg
offset sigma                 0.951 mV     1.017 mV    -6.5%       25%
gm, worst (xbc1)             167.5 uS     173.9 uS    -3.7%       5%
gds, worst (xqa)             12.4 uS      11.5 uS     +7.9%       20%
===========================  ===========  ==========  ==========  ==========

The second pole is read where the open-loop phase has fallen 135 deg behind its DC value,
and the first where the gain is 3 dB below its DC value, both into 5 kohm and 1 pF. The
integrator noise is the output density with the resistors' own noise, and the offset sigma
comes from 100 followers with mismatch at a fixed seed.

Every prediction is within its tolerance, and the check ends in CHECK PASS. The largest
device deviations are the gm of xbc1 (ncstack), the diode of the nmos cascode bias, 3.7%
low, and the gds of the pmos cascode xqa, 7.9% high. On the design of commit 13ee667 the
unity-gain frequency was predicted 9.6% low, the phase margin 2.2 deg to 2.5 deg low, and
the gm of the triode device xbq1 5.4% low, outside its tolerance. On this design they are
4.9%, 1.0 deg and 3.4% low.

7 Planted faults
================

The faults patch the sizing-file reader, so the netlist changes with them. With no layout,
each can fail only a row's schematic item. They are listed in the following table with the
result of the run of section 5.

===================  ===============================  =================  ======================================
Fault                Change                           Item               Result
===================  ===============================  =================  ======================================
quarter_input_pair   input pair W divided by 4        noise/schematic    13.7 to 19.7 nV/rtHz, caught at
                                                                         every corner
half_miller_cap      every Cc unit's length halved    pm/schematic       35.5 deg at fast_cold with cf of
                                                                         6.3 pF, caught
===================  ===============================  =================  ======================================

With the halved Cc units the phase margin falls below 60 deg at 27 of the 28 pairs of
corner and cf. Now that the noise row holds, the quartered pair is caught at every corner,
and its pending row is gone.

8 Limitations
=============

There is no layout, so DRC, LVS and extraction are not run, and no row is signed off. The
figures of section 5 are those of the schematic. The wiring estimate of the sizing was
fitted to the SKY130 layout, and its figures for SG13G2 are not yet held against an
extracted cell. The bias network of the folded stage has fixed sizes that the search does
not move.
