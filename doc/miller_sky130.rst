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
best gain into 5 kohm on the SKY130 tables is 69.2 dB to 71.2 dB over the corners.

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
pair      xm1 xm2   150        1.0       30    122 uA    17.8
load      xm3 xm4   180        0.5       18    122 uA    14.3
tail      xm5       130        1.0       26    244 uA    14.0
bias      xm8       5          1.0       1     10 uA     14.1
second    xm6       800        0.5       80    610 uA    14.0
sink      xm7       300        1.0       60    610 uA    14.0
========  ========  =========  ========  ====  ========  =====

Cc is four cap_mim_m3_1 units of 17.545 um by 17.545 um (2.50 pF at tt, 2.82 pF with high
passives). Rz is a res_high_po_2p85 of 2.355 um length (411 ohm at tt, 347 ohm to 476 ohm
over the corners). The common-mode reference vcm is 0.905 V.

4 Sizing
========

The grid point that leisize chose is a pair at a gm/ID of 17 and L of 1 um sized at tt, a
load at a gm/ID of 14 and L of 0.5 um, a tail of 26 bias units (260 uA nominal), and a
second stage at L of 0.5 um with a sink of 60 units. The second stage is drawn at the
load's current density, so x2 sits where x1 does and the systematic offset stays near zero.
For each Rz on the grid, Cc was made as large as holds an open-loop gain of 1.1 at 100 MHz
at slow_hot and slow_cold, and an Rz of 3.5/gm6 (gm6 is 8.5 mS at tt) gave the best phase
margin at fast_cold with cf of 6.3 pF, with its nulling zero at 216 MHz at tt, above the
floor of 200 MHz.

The design has the largest least margin of those the search reached. Its smallest margins
in the prediction are the gain at sf_cold (64.2 dB, 7%) and the phase margin at
slow_hot_low_rc with cf of 6.3 pF (64.6 deg, 8%). The predictions of every corner are
written into the sizing file and held against the sign-off in section 6.

5 Common-mode window
====================

The window runs from the vcm at which the tail reaches its saturation voltage (2 ID/gm from
the tables) up to the vcm at which the predicted gain into 5 kohm falls to 60 dB. The
windows of the locked corners, from the sizing file, are listed in the following table.

==========  =========  =========
Corner      Low (V)    High (V)
==========  =========  =========
tt          0.821      1.319
slow_hot    0.831      1.150
slow_cold   0.829      1.057
fast_cold   0.799      1.470
sf_cold     0.792      0.971
fs_cold     0.830      1.138
==========  =========  =========

Over all 13 corners of the sign-off the common window is 0.840 V to 0.971 V, 131 mV wide,
and vcm is placed at its centre, 0.905 V. The sf_cold corner (fast nfet, slow pfet) sets the
upper edge, and fs_hot (fast pfet, slow nfet at 85 C) the lower.

6 Performance
=============

The figures below come from ``signoff run signoff/miller_sky130.toml`` on the extracted
layout of commit 1970405, which ended in SIGNOFF PASS on eight cores. The first six corners
are those of the specification. The others are crossings of the specification's ranges that
the project adds to its own configuration: sf and fs at 85 C and both supply limits, ff at
85 C and 1.62 V with low passives, and each process extreme with the opposite passives. The
binding rows are listed in the following table, with the phase margin at cf of 0.9 pF and
6.3 pF, the largest DC distance of the integrator's output from vcm, and the systematic
offset.

===================  =========  =========  ========  ========  ==========  ========  ========  ========
Corner               Gain (dB)  UGF (MHz)  PM 0.9p   PM 6.3p   Noise       IDD (mA)  DC (mV)   Vos (mV)
===================  =========  =========  ========  ========  ==========  ========  ========  ========
tt                   67.07      130.9      87.4      71.8      8.55        0.864     0.11      -0.12
slow_hot             65.20      109.0      89.7      76.3      9.46        0.864     0.15      -0.15
slow_cold            66.40      168.0      92.4      77.3      7.52        0.856     0.16      -0.16
fast_cold            68.59      163.3      85.8      67.8      7.61        0.862     0.10      -0.10
sf_cold              64.18      163.3      88.8      72.9      7.41        0.864     0.20      -0.20
fs_cold              67.22      158.2      88.8      73.2      7.57        0.854     0.15      -0.15
sf_hot               64.36      114.1      86.9      71.0      9.37        0.870     0.15      -0.15
fs_hot               65.34      111.3      87.0      71.1      9.48        0.863     0.14      -0.14
sf_hot_high          66.58      115.4      87.0      71.3      9.45        0.870     0.09      -0.09
fs_hot_high          66.61      112.1      87.1      71.4      9.52        0.863     0.10      -0.10
fast_hot             64.77      118.7      84.9      65.5      9.40        0.869     0.14      -0.14
slow_hot_low_rc      65.20      115.6      84.6      64.5      9.46        0.864     0.15      -0.15
fast_cold_high_rc    68.59      181.5      93.2      77.9      7.61        0.862     0.10      -0.10
Limit                60 min     100 min    60 min    60 min    12 max      1.0 max   50 max    +-1.0
===================  =========  =========  ========  ========  ==========  ========  ========  ========

Noise is the input-referred density at 1 MHz in nV/rtHz. Vos is the distance of the output
from vcm in the unity-gain follower of the offset bench, without mismatch, and is held to
+-1 mV by the project's own row sys_offset. In the transmitter it reaches the mixer as
carrier leakage. The offset is 0.740 mV sigma over 30 mismatch samples at tt, against a
limit of 2.0 mV.

The worst figure of each row is listed in the following table beside the prediction that
leisize wrote into the sizing file, and beside the worst figure of the hand sizing that this
design replaces, as the sign-off of commit 9f19dd2 measured it.

==========  ===========================  =========  =========  ===========  =========
Row         Corner                       Sign-off   leisize    Hand sizing  Limit
==========  ===========================  =========  =========  ===========  =========
gain        sf_cold                      64.18      64.16      62.93        60 min
ugf         slow_hot                     109.0      113.6      131.9        100 min
pm          slow_hot_low_rc, cf 6.3 pF   64.5       64.6       64.5         60 min
noise       fs_hot_high                  9.52       9.64       9.13         12 max
idd         sf_hot_high                  0.870      0.870      0.778        1.0 max
offset      tt, sigma of 30 samples      0.740      0.807      1.00         2.0 max
==========  ===========================  =========  =========  ===========  =========

The hand sizing's worst gain was at sf_hot, its worst noise at fs_hot_high and its worst
supply current at sf_hot. Against it the generated design gains 1.3 dB at its worst corner
and offset margin, and holds the phase margin, for a lower unity-gain frequency, 0.4 nV/rtHz
more noise and 92 uA more supply current. The least relative margin of the rows rises from
4.9% (gain) to 7.0% (gain).

7 Wire resistance
=================

CI extracts capacitance only (parasitics "c"), because with wire resistance the extracted
cell holds about 20,000 resistors and one run of the openloop bench takes minutes. The rows
were therefore run once with parasitics "rc" by ``make -j4 rc`` on the design of commit
1970405, which took 9 min 17 s on six cores. The target copies the sign-off configuration to
build/rc with parasitics "rc" and runs ``signoff sim`` on each bench at the corners where
its rows are worst with "c", and the offset bench also at tt with its 30 mismatch samples.
The figures are listed in the following table beside those of the run of section 6.

==========  ===========================  ========  ========  ============  ==========
Row         Corner                       With c    With rc   Change        Margin (c)
==========  ===========================  ========  ========  ============  ==========
gain        sf_cold                      64.18     63.94     -0.24 dB      4.18 dB
ugf         slow_hot                     109.0     115.0     +6.0 MHz      9.0 MHz
pm          slow_hot_low_rc, cf 6.3 pF   64.53     65.02     +0.49 deg     4.53 deg
noise       fs_hot_high                  9.52      9.61      +0.09 nV      2.48 nV
idd         sf_hot_high                  0.870     0.863     -0.008 mA     0.130 mA
offset      tt, sigma of 30 samples      0.740     0.738     -0.002 mV     1.260 mV
sys_offset  sf_cold                      -0.20     -0.19     +0.01 mV      0.80 mV
==========  ===========================  ========  ========  ============  ==========

No row loses more than 6% of its margin with wire resistance. The supply current falls by 1%
and the unity-gain frequency rises by 5.5%.

8 Layout
========

layout/miller.tcl draws the cell in Magic with the kit's device generators from the same
sizing file. The script reports 83.68 um by 129.57 um, the sign-off gives an area of
10,853 um2, and the extracted cell carries 1,051 fF of wiring capacitance.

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
quarter_input_pair   input pair W divided by 4         noise       13.5 to 17.2 nV/rtHz, caught
half_miller_cap      every Cc unit's length halved     pm          34.1 deg at slow_hot_low_rc
                                                                   with cf of 6.3 pF, caught
uneven_load_mirror   xm4 with 19 fingers against 18    sys_offset  -2.7 to -3.6 mV, caught
===================  ================================  ==========  ==============================

10 Predictions against ngspice
==============================

``leisize check designs/miller_sky130.tcl`` runs the written netlist at tt and compares each
prediction that the sizing made without the wiring estimate. At commit 8a0e91b it gave the
figures listed in the following table, where the device rows give the largest deviation
over the instances.

===========================  ===========  ==========  ==========  ==========
Figure                       Predicted    ngspice     Deviation   Tolerance
===========================  ===========  ==========  ==========  ==========
first pole                   53.2 kHz     53.3 kHz    -0.3%       20%
second pole                  284.6 MHz    306.4 MHz   -7.1%       20%
ugf into 1 pF                149.4 MHz    159.6 MHz   -6.4%       10%
input noise at 1 MHz         8.65         8.45        +2.3%       15%
integrator noise, cf 6.3 pF  39.49        39.21       +0.7%       15%
pm, cf 0.9 pF                89.4 deg     89.4 deg    +0.0 deg    5 deg
pm, cf 6.3 pF                76.0 deg     75.4 deg    +0.6 deg    5 deg
offset sigma                 0.807 mV     0.782 mV    +3.2%       25%
gm, worst (xm2)              2.174 mS     2.308 mS    -5.8%       5%
gds, worst (xm8)             0.816 uS     0.867 uS    -5.9%       20%
===========================  ===========  ==========  ==========  ==========

The gm of the input pair (xm1 and xm2) is predicted 5.7% and 5.8% low, outside its 5%
tolerance, and is listed as a miss of the check and in signoff/pending. In ngspice the
tail carries 257 uA against the 244 uA that the sizing predicts, so the pair's current and
every gm of the first stage are read low. Every other prediction is within its tolerance.

11 Limitations
==============

Antenna and density rules are not run by the sign-off. CI extracts capacitance only
(parasitics "c"), and the run with wire resistance of section 7 is not repeated in CI. The
windows of section 5 are predictions from the tables; they were checked against a schematic
sweep only for the hand sizing that this design replaced (datasheet "leisize sizing of the
two-stage Miller op-amp", section 5), and not for this design.
