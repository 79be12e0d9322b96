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
after three changes to the sizing: the lookups between the tables' grid lengths line the
curves up on their threshold and interpolate each column on the scale in which it is nearly
linear, the rows are judged on the specification's loads, and the integrator's phase lag at
the cutoff that each cf serves is a sizing target. It replaces the design of commit
13ee667.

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
pair      xpa xpb         56        0.6       14    87 uA     11.5
tail      xtl             128       0.5       32    173 uA    12.9
sink      xsa xsb         52        2.0       13    124 uA    10.6
ncas      xca xcb         8         0.5       2     37 uA     13.3
load      xla xlb         16        0.7       8     37 uA     9.0
pcas      xqa xqb         32        0.5       16    37 uA     13.3
second    xm2             52        0.25      13    341 uA    8.9
sink2     xs2             140       2.0       35    341 uA    10.5
bias      xbr             4         2.0       1     10 uA     10.4
========  ==============  ========  ========  ====  ========  =====

The grid point that the search chose is a pair at a gm/ID of 12 and L of 0.6 um, a tail of
16 bias units with a cascode branch of 5, a load at a gm/ID of 8, and a second stage at L
of 0.25 um with a sink of 35 units. The bias network of the tail and the two cascode gates
(xbn1, xbp1, xbp2, xbc1, xbc2, xbn2, xbq1 and xbq2) has fixed sizes, given in the sizing
file.

Cc is four cap_cmim units of 12.28 um by 12.28 um, 0.91 pF at tt from the measured
densities of 1.500 fF/um2 and 0.040 fF/um of edge. Rz is an rppd of 1 um by 4.220 um,
about 1.15 kohm at tt from 70 ohm plus 256.9 ohm per um of length. The common-mode
reference vcm is 0.305 V.

4 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage up to the vcm
at which the predicted gain into 5 kohm falls to 60 dB. The windows of the locked corners,
from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.194      0.550
slow_hot    0.234      0.394
slow_cold   0.156      0.372
fast_cold   0.153      0.719
sf_cold     0.156      0.463
fs_cold     0.153      0.416
==========  =========  =========

Over the 14 corners of the sign-off the common window is 0.234 V to 0.372 V, 138 mV wide.
vcm is placed at its centre, 0.303 V, and rounded to the 5 mV step of the sizing file.
slow_hot and slow_hot_low_rc set the lower edge, and slow_cold the upper.

5 Performance on the schematic
==============================

The figures below come from ``signoff run signoff/miller_sg13g2.toml`` in the working tree
of issue 16 on commit 13ee667. The run simulated the schematic at every corner, because the
cell has no layout yet, and ended in SIGNOFF OPEN. The first six corners are those of the
specification. The others are crossings of its ranges that the project adds: sf and fs at
85 C at both supply limits, ff at 85 C at both supply limits with best-case passives, and
each process extreme with the opposite passives. The rows are listed in the following
table.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   68.78      156.9      79.5      69.0      12.77       0.629     0.08      -0.08
slow_hot             62.88      123.2      84.5      74.9      15.34       0.625     0.04      -0.04
slow_cold            66.75      178.3      85.2      76.0      11.40       0.601     0.10      -0.10
fast_cold            72.59      198.5      72.7      60.9      10.10       0.632     0.11      -0.11
sf_cold              68.76      185.1      80.0      69.7      10.82       0.609     0.11      -0.11
fs_cold              68.08      184.6      81.4      71.4      11.18       0.618     0.09      -0.09
sf_hot               65.47      132.6      80.0      69.0      14.64       0.632     0.06      -0.06
fs_hot               63.93      131.2      81.0      70.2      15.09       0.639     0.04      -0.04
sf_hot_high          68.39      136.9      77.7      66.8      14.08       0.637     0.09      -0.09
fs_hot_high          68.47      138.1      79.0      68.2      14.45       0.644     0.07      -0.07
fast_hot             65.75      141.2      76.4      63.7      14.41       0.645     0.06      -0.06
fast_hot_high        68.16      143.0      74.0      61.4      13.89       0.650     0.09      -0.09
slow_hot_low_rc      62.88      131.9      78.3      65.4      15.34       0.625     0.04      -0.04
fast_cold_high_rc    72.59      209.1      79.3      69.0      10.10       0.632     0.11      -0.11
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. DC is the distance of the
integrator's output from vcm, and Vos the offset of the unity-gain follower without
mismatch, held to +-1 mV by the project's own row sys_offset. The offset is 0.915 mV sigma
over 30 mismatch samples at tt, against a limit of 2.0 mV.

Noise is the one row that misses. It exceeds 12 nV/rtHz at tt and at every corner at 85 C,
by up to 27.9% at slow_hot and slow_hot_low_rc. The phase margin at fast_cold with cf of
6.3 pF holds by 0.9 deg, and ff at 85 C and 1.32 V comes within 1.4 deg. Making the pair
larger for noise costs phase margin there.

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
tt                   7.1         2.71        -1.12        114.7       135.2
slow_hot             8.9         3.51        -1.19        90.7        105.7
slow_cold            7.1         2.78        -1.00        125.6       149.7
fast_cold            5.5         2.05        -1.04        145.1       172.9
sf_cold              6.4         2.44        -1.03        132.5       158.2
fs_cold              6.4         2.47        -1.04        132.2       157.7
sf_hot               8.0         3.09        -1.24        97.5        114.5
fs_hot               8.1         3.14        -1.26        96.7        113.3
sf_hot_high          7.7         2.95        -1.18        101.2       118.4
fs_hot_high          7.7         2.97        -1.19        102.1       119.5
fast_hot             7.3         2.75        -1.33        103.5       122.3
fast_hot_high        7.1         2.65        -1.27        105.6       124.2
slow_hot_low_rc      7.7         2.97        -1.43        97.2        114.5
fast_cold_high_rc    6.3         2.42        -0.87        146.5       175.1
Limit                15 max      15 max
===================  ==========  ==========  ===========  ==========  ==========

The lag is largest at slow_hot with cf of 0.9 pF (8.86 deg), where the loop crossover is
lowest (90.7 MHz). With cf of 0.9 pF the schematic set of the sizing file reads the lag
0.09 deg to 0.25 deg high and the loop crossover 3% to 7% low against this run.

The worst figure of each row is listed in the following table beside the prediction of the
sizing file without the wiring estimate (its schematic set) and with it (its predicted
set, which is meant for the extracted layout).

==========  =========================  =========  =========  =========  =========
Row         Corner                     Schematic  Model      Model      Limit
                                                  schematic  wiring
==========  =========================  =========  =========  =========  =========
gain        slow_hot                   62.88      62.23      62.23      60 min
ugf         slow_hot                   123.2      118.2      111.0      100 min
pm          fast_cold, cf 6.3 pF       60.9       60.9       56.5       60 min
noise       slow_hot                   15.34      15.61      15.61      12 max
idd         fast_hot_high              0.650      0.651      0.651      1.0 max
offset      tt, sigma of 30 samples    0.915      0.951      0.951      2.0 max
int_lag     slow_hot, cf 0.9 pF        8.86       9.02       9.62       15 max
==========  =========================  =========  =========  =========  =========

The misses that the sizing file lists for the phase margin (56.5 deg at fast_cold,
57.9 deg at fast_hot_high and 59.99 deg at fast_hot, all with cf of 6.3 pF) are those of
the set with the wiring estimate, which moves the margin by 3.1 deg to 4.4 deg at these
corners. At fast_cold the same set also falls short of the sizing target of 63 deg. On the
schematic the margin holds at all three corners. Whether it holds on the extracted layout
is not known until the layout exists.

The design of commit 13ee667 that this one replaces drew 0.869 mA at worst, and its noise
at slow_hot was 14.10 nV/rtHz, in its schematic sign-off at commit 8a0e91b. The new design
draws 0.650 mA at worst, 25% less, and its noise at slow_hot is 15.34 nV/rtHz, 9% more. Its
tail has 16 bias units against 18 and its second stage 35 against 55, and its pair is
predicted to carry 87 uA at tt against 97 uA. The search still ranks the rows in the
order of the limits table, so a smaller miss of the phase margin counts ahead of any change
of the noise miss. The ranking by the sum of misses is not built yet.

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
quarter_input_pair   input pair W divided by 4        noise/schematic    not caught, because the row already
                                                                         fails without it
half_miller_cap      every Cc unit's length halved    pm/schematic       25.4 deg at fast_cold with cf of
                                                                         6.3 pF, caught
===================  ===============================  =================  ======================================

With the quartered pair the noise rises to 28.8 nV/rtHz at slow_hot, against 15.3 nV/rtHz
without it, and to 18.9 nV/rtHz at its lowest corner, so the fault is strong. Its catch
shows nothing while the noise row fails, and signoff/pending says so. With the halved Cc
units the phase margin is 25.4 deg to 49.6 deg, below 60 deg at every corner and cf.

8 Limitations
=============

There is no layout, so DRC, LVS and extraction are not run, and no row is signed off. The
figures of section 5 are those of the schematic. The wiring estimate of the sizing was
fitted to the SKY130 layout, and its figures for SG13G2 are not yet held against an
extracted cell. The bias network of the folded stage has fixed sizes that the search does
not move.
