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
the sign-off holds the committed files equal to them. The layout is not drawn yet, so the
sign-off holds every row on the schematic, and each row stays open in signoff/pending.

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
pair      xpa xpb         64        0.6       16    97 uA     11.4
tail      xtl             144       0.5       36    195 uA    12.9
sink      xsa xsb         56        2.0       14    133 uA    10.5
ncas      xca xcb         8         0.5       2     36 uA     13.4
load      xla xlb         16        0.7       8     36 uA     8.9
pcas      xqa xqb         32        0.5       16    36 uA     13.4
second    xm2             80        0.25      20    535 uA    8.8
sink2     xs2             220       2.0       55    535 uA    10.5
bias      xbr             4         2.0       1     10 uA     10.4
========  ==============  ========  ========  ====  ========  =====

The bias network of the tail and the two cascode gates (xbn1, xbp1, xbp2, xbc1, xbc2, xbn2,
xbq1 and xbq2) has fixed sizes, given in the sizing file. Cc is four cap_cmim units of
12.76 um by 12.76 um, 0.99 pF at tt from the measured densities of 1.500 fF/um2 and
0.040 fF/um of edge. Rz is an rppd of 1 um by 3.435 um, about 0.95 kohm at tt. The
common-mode reference vcm is 0.305 V.

4 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage up to the vcm
at which the predicted gain into 5 kohm falls to 60 dB. The windows of the locked corners,
from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.194      0.547
slow_hot    0.234      0.391
slow_cold   0.156      0.375
fast_cold   0.153      0.716
sf_cold     0.156      0.463
fs_cold     0.153      0.416
==========  =========  =========

Over the 14 corners of the sign-off the common window is 0.234 V to 0.375 V, 141 mV wide,
and vcm is placed at its centre. slow_hot and slow_hot_low_rc set the lower edge, and
slow_cold the upper.

5 Performance on the schematic
==============================

The figures below come from ``signoff run signoff/miller_sg13g2.toml`` at commit 8a0e91b,
which simulated the schematic at every corner, because the cell has no layout yet, and
ended in SIGNOFF OPEN. The first six corners are those of the specification. The others
are crossings of its ranges that the project adds: sf and fs at 85 C at both supply
limits, ff at 85 C at both supply limits with best-case passives, and each process extreme
with the opposite passives. The rows are listed in the following table.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   70.98      164.4      81.2      70.6      11.74       0.843     0.10      -0.10
slow_hot             65.00      129.1      86.4      76.9      14.10       0.837     0.06      -0.06
slow_cold            68.88      186.1      87.3      77.8      10.48       0.809     0.11      -0.11
fast_cold            74.70      204.9      74.1      61.9      9.28        0.847     0.12      -0.12
sf_cold              70.87      193.4      81.8      71.2      9.94        0.818     0.11      -0.11
fs_cold              70.16      193.9      83.4      73.1      10.27       0.830     0.10      -0.10
sf_hot               67.72      138.9      81.7      70.7      13.46       0.845     0.08      -0.08
fs_hot               66.05      137.9      82.8      72.0      13.87       0.855     0.06      -0.06
sf_hot_high          70.72      142.2      79.3      68.3      12.95       0.851     0.10      -0.10
fs_hot_high          70.75      144.7      80.7      69.8      13.28       0.861     0.08      -0.08
fast_hot             68.04      148.0      78.0      65.3      13.25       0.863     0.08      -0.08
fast_hot_high        70.56      148.3      75.4      62.8      12.77       0.869     0.11      -0.11
slow_hot_low_rc      65.00      138.9      79.9      67.1      14.10       0.837     0.06      -0.06
fast_cold_high_rc    74.70      212.5      81.2      70.4      9.28        0.847     0.12      -0.12
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. DC is the distance of the
integrator's output from vcm, and Vos the offset of the unity-gain follower without
mismatch, held to +-1 mV by the project's own row sys_offset. The offset is 0.996 mV sigma
over 30 mismatch samples at tt, against a limit of 2.0 mV.

Noise is the one row that misses. It exceeds 12 nV/rtHz at every corner at 85 C, by up to
17.5% at slow_hot and slow_hot_low_rc. The phase margin at fast_cold with cf of 6.3 pF holds
by 1.9 deg, and ff at 85 C and 1.32 V comes within 2.8 deg. Making the pair larger for
noise costs phase margin there, and that trade is left to the search of the sizing.

The worst figure of each row is listed in the following table beside the prediction of the
sizing file without the wiring estimate (its schematic set) and with it (its predicted
set, which is meant for the extracted layout).

==========  =========================  =========  =========  =========  =========
Row         Corner                     Schematic  Model      Model      Limit
                                                  schematic  wiring
==========  =========================  =========  =========  =========  =========
gain        slow_hot                   65.00      64.21      64.21      60 min
ugf         slow_hot                   129.1      118.4      111.0      100 min
pm          fast_cold, cf 6.3 pF       61.9       60.7       55.8       60 min
noise       slow_hot                   14.10      14.36      14.36      12 max
idd         fast_hot_high              0.869      0.870      0.870      1.0 max
offset      tt, sigma of 30 samples    0.996      0.882      0.882      2.0 max
==========  =========================  =========  =========  =========  =========

The misses that the sizing file lists for the phase margin (55.8 deg at fast_cold, 57.5 deg
at fast_hot_high and 59.7 deg at fast_hot, all with cf of 6.3 pF) are those of the set with
the wiring estimate, which moves the margin by about 5 deg on this design. On the schematic
the margin holds at all three corners. Whether it holds on the extracted layout is not
known until the layout exists.

6 Predictions against ngspice
=============================

``leisize check designs/miller_sg13g2.tcl`` runs the written netlist at tt and compares each
prediction of the schematic set. At commit 8a0e91b it gave the figures listed in the
following table, where the device rows give the largest deviation over the instances.

===========================  ===========  ==========  ==========  ==========
Figure                       Predicted    ngspice     Deviation   Tolerance
===========================  ===========  ==========  ==========  ==========
first pole                   40.5 kHz     40.0 kHz    +1.3%       20%
second pole                  341.9 MHz    335.2 MHz   +2.0%       20%
ugf into 1 pF                148.6 MHz    164.3 MHz   -9.6%       10%
input noise at 1 MHz         11.94        11.74       +1.7%       15%
integrator noise, cf 6.3 pF  45.24        44.85       +0.9%       15%
pm, cf 0.9 pF                79.0 deg     81.2 deg    -2.2 deg    5 deg
pm, cf 6.3 pF                68.1 deg     70.6 deg    -2.5 deg    5 deg
offset sigma                 0.882 mV     1.010 mV    -12.6%      25%
gm, worst (xbq1)             28.8 uS      30.5 uS     -5.4%       5%
gds, worst (xqa)             12.5 uS      11.0 uS     +12.8%      20%
===========================  ===========  ==========  ==========  ==========

The second pole is read where the open-loop phase has fallen 135 deg behind its DC value,
and the first where the gain is 3 dB below its DC value, both into 5 kohm and 1 pF. The
integrator noise is the output density with the resistors' own noise, and the offset sigma
comes from 100 followers with mismatch at a fixed seed.

Every prediction is within its tolerance except the gm of xbq1 (pcdrop), the triode device
of the pmos cascode bias, which the tables read 5.4% low. It is listed as a miss of the
check. The unity-gain frequency is predicted 9.6% low, close to its tolerance.

7 Planted faults
================

The faults patch the sizing-file reader, so the netlist changes with them. With no layout,
each can fail only a row's schematic item. They are listed in the following table with the
result of the run of section 5.

===================  ===============================  =================  ======================================
Fault                Change                           Item               Result
===================  ===============================  =================  ======================================
quarter_input_pair   input pair W divided by 4        noise/schematic    not caught, because the row already
                                                                         fails without it
half_miller_cap      every Cc unit's length halved    pm/schematic       27.0 deg at fast_cold with cf of
                                                                         6.3 pF, caught
===================  ===============================  =================  ======================================

With the quartered pair the noise rises to 26.4 nV/rtHz at slow_hot, against 14.1 nV/rtHz
without it, so the fault is strong. Its catch shows nothing while the noise row fails, and
signoff/pending says so.

8 Limitations
=============

There is no layout, so DRC, LVS and extraction are not run, and no row is signed off. The
figures of section 5 are those of the schematic. The wiring estimate of the sizing was
fitted to the SKY130 layout, and its figures for SG13G2 are not yet held against an
extracted cell. The bias network of the folded stage has fixed sizes that the search does
not move.
