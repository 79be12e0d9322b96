===========================================
leisize gm/ID tables and Pelgrom coefficients
===========================================

1 Tables
========

``leisize sweep KIT`` characterises the core devices of a kit for sizing. Each table holds
one device at one process corner and temperature, over a grid of L, VGS, VDS and VSB, and
every column comes from the device's terminals: drain currents of DC sweeps, the AC
admittances at 1 MHz and the noise of .noise. No column reads a model's operating-point
names, so BSIM4 on SKY130 and PSP 103.6 on SG13G2 go through the same decks and the same
Tcl code. Where the kits differ (model loading, units, the finger parameter, the start-up
file, the DC tolerances), the kit dict in leisize/kit.tcl fills the deck.

Three ngspice processes, each with one thread, build one table, and the sweep runs as many
processes as the machine has cores, each in its own folder under build/runs. Their decks
are listed in the following table.

=====================  ======================================================================
Deck                   Circuit and analyses
=====================  ======================================================================
sweep_dc.spice         one device for each length in one circuit; for every VDS and VSB,
                       seven DC sweeps of VGS (the grid, and 5 mV either side in VGS, VDS
                       and VBS)
sweep_ac.spice         slots of gate voltages one grid step apart, each holding three copies
                       of the device driven at gate, drain and source, every terminal current
                       on its own 0 V source; one AC analysis (10 kHz to 10 MHz, a point a
                       decade) per group of slots, written by wrdata
sweep_noise.spice      slots of single devices, every drain into one sensed source; one
                       .noise per group of slots, with each device's own output noise kept
                       apart by the summary points
geometry.spice         drawn shapes beside the table's own shape (section 8)
pelgrom.spice          mismatch pairs at tt (section 7)
=====================  ======================================================================

A group holds 5 slots in the AC deck and 16 in the noise deck on SKY130, and 7 and 13 on
SG13G2. The last group of a grid is moved down to end on its last VGS point. Each deck
covers one temperature, set by .temp, because BSIM4 keeps the size-dependent parameters of
the first temperature it evaluates, so a temperature changed inside a run (option temp, or
after reset) moved the SKY130 pfet current at -40 C by 0.6%. For the same reason the decks
do without ng_nomodcheck, which the kit's own start-up file sets: it moved that current as
much.

The corners and temperatures are those of the kit's limits files in signoff/ (tt at 27 C,
ss at 85 C and -40 C, and ff, sf and fs at -40 C), and those that a sign-off configuration
of the kit adds to them (sf, fs and ff at 85 C in that of miller_sky130). A table is
written to build/tables/KIT/DEVICE_PROCESS_TEMP.tsv (m40 stands for -40 C), and its header
names the kit, the device, its model, the model files, the corner, the temperature, the
width and the grid.

2 Grid
======

Every device is drawn 10 um wide in 2 fingers. The grids are listed in the following
table. VGS runs from 0 V to the nominal supply, and the pfet is swept with its gate, drain
and bulk below the source, so the tables hold magnitudes for both types.

=======  ================================  ==============  ======================  ===============
Kit      L (um)                            VGS             VDS (V)                 VSB (V)
=======  ================================  ==============  ======================  ===============
SKY130   0.15, 0.25, 0.5, 1, 2, 4, 8       0 to 1.8 V by   0.1, 0.15, 0.2, 0.25,   0, 0.3, 0.6
                                           25 mV           0.3, 0.4, 0.6, 0.9,
                                                           1.5
SG13G2   0.13, 0.25, 0.5, 1, 2, 4, 8       0 to 1.2 V by   0.1, 0.15, 0.2, 0.25,   0, 0.2, 0.4
                                           25 mV           0.3, 0.4, 0.6, 0.8,
                                                           1.0
=======  ================================  ==============  ======================  ===============

A SKY130 table has 13797 points and an SG13G2 table 9261. VDS is stepped by 50 mV up to
0.3 V because gds falls by a decade or more between 0.1 V and 0.3 V, where a tail or a
pair near the edge of its window sits.

3 Columns
=========

The columns are listed in the following table. All values are in SI units, and L in um.

==================  ===================================================================
Column              Measurement
==================  ===================================================================
l vgs vds vsb       grid point
id                  drain current of the DC sweep
gm                  central difference of id over VGS, 5 mV either side
gds                 central difference of id over VDS, 5 mV either side
gmb                 central difference of id over VBS, 5 mV either side
cgg                 -Im(Ig)/omega at 1 MHz with 1 V on the gate
cgd                 Im(Ig)/omega at 1 MHz with 1 V on the drain of a second copy
cdd                 -Im(Id)/omega at 1 MHz with 1 V on the drain of that copy
cdg                 Im(Id)/omega at 1 MHz with 1 V on the gate, the drain's
                    transcapacitance with the gate-drain overlap
cbg cbd             Im(Ib)/omega at 1 MHz with 1 V on the gate and on the drain
cgs cds css         Im(Ig)/omega, Im(Id)/omega and -Im(Is)/omega at 1 MHz with 1 V on
                    the source of a third copy
vn10k to vn10meg    the device's own output noise of .noise at 10 kHz, 100 kHz, 1 MHz and
                    10 MHz over its gate-to-drain admittance at the same frequency (at
                    least 1e-10 S, as .noise takes it), in V/rtHz
==================  ===================================================================

The DC deck of SKY130 runs at a relative tolerance of 1e-7, a current tolerance of 1e-18 A
and a voltage tolerance of 1e-12 V. At the defaults (1e-3, 1 pA and 1 uV) the internal body
nodes of the BSIM4 cards settle only to a part in 10^3, which the central differences
carry: against a run at the tight tolerances, the tables of commit 7804cbc held gm, gds and
gmb more than 0.1% off at 13%, 18% and 11% of the points of nfet_01v8 at tt, gds up to
fivefold at a few of them, and id up to 20% where it is a few pA. The tight tolerances cost
no more time there. PSP on SG13G2 fails to converge at them and settles within 2e-6 at the
defaults, which its deck keeps.

With the bulk and source charges the model stamps each device's full charge matrix. A
table swept before the source-driven twin loads without them, and a lookup of one of
them fails.

The SKY130 device cards carry no drain and source areas, as the netlist writer's cards do
not, so cdd of SKY130 holds no junction capacitance. The SG13G2 model computes its own
areas from the fingers, so its cdd does.

4 Lookup
========

``::leisize::table::point`` gives every column at a point of L, VGS, VDS and VSB, and
``::leisize::table::at`` gives one column by the same rule, so the two always agree. The
point lies between two grid lengths, two VDS values and two VSB values, and each of these
eight curves over VGS takes part with its weight.

The curves are first lined up on their threshold. The threshold of a curve is the VGS at
which ID reaches 100 nA per square (100 nA times W/L), found on the log of ID. At the point
it is interpolated in 1/L, linearly in VDS and in sqrt(0.8 V + VSB), as the body effect
has it, and each curve is read at the point's VGS moved by the difference between its own
threshold and that one. In weak inversion a 1 mV move of the threshold changes ID by about
3%, and the threshold moves by tens of mV from one grid length to the next, so a lookup at
one VGS across lengths would follow the threshold rather than the current's 1/L. When a
curve around the point does not cross 100 nA per square inside its VGS grid, no curve is
moved. A moved VGS past the grid is held at the grid's end.

Each column is then interpolated on the scales listed in the following table. VGS, VDS and
VSB are weighted linearly on the scale of the values, and L on the scale given. A column
on the log scale is interpolated on its values instead where one of them is not positive.

====================  ======  =====  ===================================================
Column                Values  L      Dependence on L
====================  ======  =====  ===================================================
id, gm, gmb           log     log L  1/L
gds                   log     log L  about 1/L^2
cgg, cgd, cdd, cdg    linear  L      overlap and junction terms plus an area term
vn10k to vn10meg      log     log L  sqrt(L) for thermal noise, 1/sqrt(L) for flicker
====================  ======  =====  ===================================================

On log values and log L, a column that goes as any power of L is read exactly, and in
weak inversion ID doubles within one VGS step. A capacitance a + bL is read exactly on a
linear scale in L, where the geometric mean of its grid values would read it high.

``::leisize::table::gate`` finds the VGS of a current by the same rule, and ``point`` at
that VGS gives the current back to within rounding. A point outside the grid fails rather
than extrapolating. The reader refuses a grid whose values do not rise and a VGS grid
with uneven steps, because a VGS finds its step by arithmetic.

``::leisize::table::vgs`` inverts to a target gm/ID at a given L, VDS and VSB. The SKY130
pfet_01v8 curve rises, falls and flattens again before it falls in strong inversion, so
the inversion takes the falling crossing at the greatest VGS, and fails when the
strong-inversion side does not reach the target.

Some figures of the tables at tt and 27 C, with VSB of 0 and VDS of 0.9 V on SKY130 and
0.6 V on SG13G2, are listed in the following table. They were looked up in the tables of
the run of section 9. ID/W is the drain current per um of width, fT is gm/(2 pi cgg), and
the noise is that of the 10 um device at 1 MHz.

==============  ======  =====  =========  ============  =======  =========  ===============
Device          L (um)  gm/ID  VGS (V)    ID/W (uA/um)  gm/gds   fT (MHz)   Noise (nV/rtHz)
==============  ======  =====  =========  ============  =======  =========  ===============
nfet_01v8       0.5     10     0.797      9.10          100.5    4547       22.7
nfet_01v8       0.5     15     0.711      3.16          123.7    2471       22.6
nfet_01v8       1       10     0.769      4.74          171.4    1268       19.2
nfet_01v8       1       15     0.684      1.67          198.2    698        19.8
pfet_01v8       0.5     10     1.137      2.27          113.6    1309       10.0
pfet_01v8       0.5     15     1.022      0.538         143.9    530        14.1
pfet_01v8       1       10     1.177      1.15          313.5    348        12.7
pfet_01v8       1       15     1.062      0.278         444.2    141        18.9
sg13_lv_nmos    0.5     10     0.434      10.1          26.4     3990       7.6
sg13_lv_nmos    0.5     15     0.343      3.31          26.5     2324       8.0
sg13_lv_nmos    1       10     0.405      5.40          32.4     1135       7.0
sg13_lv_nmos    1       15     0.316      1.82          32.9     683        8.3
sg13_lv_pmos    0.5     10     0.533      2.62          83.4     965        15.0
sg13_lv_pmos    0.5     15     0.448      0.928         117.6    572        16.6
sg13_lv_pmos    1       10     0.524      1.36          138.1    262        15.6
sg13_lv_pmos    1       15     0.440      0.492         195.2    159        19.3
==============  ======  =====  =========  ============  =======  =========  ===============

The sg13_lv_nmos intrinsic gain of 26 to 33 at these lengths is the limit that the
gain-ceiling check of leisize size will meet on SG13G2.

5 Checks against a second simulation
====================================

At one bias of each device at tt, tests sweep-5.2 to sweep-5.5 compare every column of the
table with the model's own operating point, and the noise with a direct .noise run that
senses the drain current through a noiseless 1 ohm resistor. Both models leave the overlap
capacitances out of their cgg, so the comparison adds them, and it adds the drain junction
to cdd. The expressions are held in the kit dict. The tolerances are 2% for id, gm and gmb,
10% for gds and the capacitances, and 5% for the noise. The deviations of the table, as
the comparison of tests/sweep.test gave them on the tables of commit 1970405, are listed
in the following table, with all four noise frequencies in the last column.

=============  ==================  ======  ======  ======  ======  ======  ======  ======  ======  ==========
Device         L, VGS, VDS, VSB    id      gm      gmb     gds     cgg     cgd     cdd     cdg     Noise
=============  ==================  ======  ======  ======  ======  ======  ======  ======  ======  ==========
nfet_01v8      1, 0.8, 0.9, 0      0.00%   -0.44%  -0.44%  -0.44%  -0.29%  +0.04%  +0.07%  +0.16%  0.00%
pfet_01v8      0.5, 1.0, 0.6, 0.3  0.00%   +0.06%  -0.04%  -0.05%  -0.03%  +0.01%  0.00%   +0.03%  0.00%
sg13_lv_nmos   1, 0.6, 0.6, 0      0.00%   0.00%   0.00%   -0.03%  0.00%   -0.01%  +0.11%  +0.40%  0.00%
sg13_lv_pmos   0.5, 0.7, 0.4, 0.2  0.00%   0.00%   0.00%   -0.01%  +0.04%  -0.01%  0.00%   +0.02%  0.00%
=============  ==================  ======  ======  ======  ======  ======  ======  ======  ======  ==========

The nfet_01v8 conductances sit 0.44% low together because the table sees the terminals
and the model's operating point sees the intrinsic device inside the source resistance of
the card (nrs times rsh, about 6.5 ohm). Without the overlaps, the model's cgg sits 8.6%
below the table on nfet_01v8 and 14% below on sg13_lv_nmos. BSIM4 gives the drain's
transcapacitance as dQd/dVg and PSP as its negative, and both leave the overlap out, so the
kit dict adds it to cdg as well.

6 Checks between grid lengths
=============================

Tests lookup-2.1 to lookup-2.4 hold the lookup against the model's own operating point at
the lengths midway in log L between neighbouring grid lengths (sqrt(L1 L2), to 0.1 nm). One
ngspice process for each device steps the length with alterparam. At each length and VSB
a DC sweep in 5 mV steps finds the VGS where the model's gm/ID falls through 22, 13 and 6.5
for the last time (weak, moderate and strong inversion), and the device is biased there
for its operating point and a direct .noise, with the expressions of section 5. VDS is
0.9 V on SKY130 and 0.6 V on SG13G2, and VSB is 0 and a value between grid values (0.15 V
on SKY130, 0.1 V on SG13G2), which gives 36 points for each device. A point whose gm/ID
in the model lies outside the band of its level (20 to 25, 12 to 15 and 5 to 8) fails, as
does any difference between ``at`` and ``point``. The bounds are listed in the following
table.

==================  =====
Column              Bound
==================  =====
id, gm, gmb         2%
cgg                 5%
vn10k to vn10meg    5%
gds, cgd, cdd, cdg  10%
==================  =====

The worst errors of the lookup are listed in the following table, over all six midway
lengths and over the four from 0.71 um up. They were made by tests/lookup.test at commit
13ee667 plus the working tree on 2026-12-21, on the tables of the present grid. The noise
column holds the worst of the four frequencies, and the last column counts the points with
every column inside its bound.

==============  ===========  ======  ======  ======  =======  ======  ======  ======  ======  ======  ======
Device          Midway L     id      gm      gmb     gds      cgg     cgd     cdd     cdg     Noise   Points
==============  ===========  ======  ======  ======  =======  ======  ======  ======  ======  ======  ======
nfet_01v8       all          +42.7%  +40.0%  +24.4%  +10.1%   -1.7%   +3.5%   +1.2%   +2.6%   -11.2%  20/36
nfet_01v8       0.71 to 5.7  +2.9%   +2.6%   +1.8%   +9.0%    -0.7%   -0.3%   +0.2%   +0.4%   -9.4%
pfet_01v8       all          +96.6%  +75.2%  +78.0%  +178.7%  +4.5%   -41.0%  -7.4%   +11.8%  -25.5%  12/36
pfet_01v8       0.71 to 5.7  +4.4%   +3.9%   +4.8%   -48.0%   +0.9%   -2.4%   +0.5%   +1.2%   -9.4%
sg13_lv_nmos    all          -1.9%   -2.1%   -6.2%   -2.8%    +0.8%   +0.2%   +2.5%   +6.6%   +2.8%   29/36
sg13_lv_nmos    0.71 to 5.7  +1.1%   +0.6%   +0.8%   +0.7%    +0.8%   +0.1%   +0.4%   +1.1%   +2.8%
sg13_lv_pmos    all          +8.5%   +7.3%   +3.5%   +17.2%   -0.9%   -0.5%   -0.2%   -0.9%   -4.7%   30/36
sg13_lv_pmos    0.71 to 5.7  -1.0%   -1.1%   -1.1%   -1.9%    -0.2%   -0.1%   +0.0%   -0.3%   -4.7%
==============  ===========  ======  ======  ======  =======  ======  ======  ======  ======  ======  ======

The rule of section 4 replaced one that took every column at one VGS in 1/L, on a log
scale in ``point`` and on a linear scale in ``at``. On the same points that rule left no
point inside every bound. Its cgg was 3% to 15% high at every point, and its ID and gm
were 3% to 10% low from 0.71 um up (commit 13ee667 without the working tree, same day).

Each point and column past its bound is a listed miss of tests/lookup.test, recorded
without failing the test. There are 64 on nfet_01v8, 88 on pfet_01v8, 8 on sg13_lv_nmos
and 23 on sg13_lv_pmos. Those of SG13G2 lie between the two shortest grid lengths, apart
from gmb of sg13_lv_nmos at 0.35 um in moderate inversion (-2.0%). There the pmos reads
ID and gm 6.0% to 8.5% high and gds 14% to 17% high, and the nmos reads gmb 4.9% to 6.2%
low. Most of those of SKY130 lie below 0.5 um. The SKY130 models are binned in L, with
bins that end at 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20 um, and inside a bin the threshold
and the output conductance do not follow L evenly. At a VGS of 0.7 V and a VDS of 0.9 V, ID times L of
nfet_01v8 is 4.7 uA um at 0.18 um, 6.1 uA um at 0.2 um and 6.3 uA um at 0.25 um, and gds
times L^2 of pfet_01v8 (VSG 1.14 V) is flat from 2 um to 4 um and rises ninefold from 4 um
to 8 um. These figures come from one ngspice run of the tt models over L that is not kept
as a test.

A denser grid of lengths was swept once with ``leisize sweep KIT -j 2`` in a copy of the
same working tree outside the repository. Its lengths were 0.15, 0.165, 0.18, 0.21, 0.25,
0.355, 0.5, 0.705, 1, 1.415, 2, 2.83, 4, 5.655 and 8 um on SKY130, and 0.13, 0.18, 0.25,
0.355, 0.5, 0.705, 1, 1.415, 2, 2.83, 4, 5.655 and 8 um on SG13G2. Both kits took 656 s
against 340 s for the present grid in a second copy, run the same way on the same day. At
the midway lengths of the denser grid, tests/lookup.test left 2 of 72 sg13_lv_nmos points
and 6 of 72 sg13_lv_pmos points outside a bound (worst ID +2.4% and +3.4%, both between
0.13 um and 0.18 um), and 27 of 84 nfet_01v8 points and 35 of 84 pfet_01v8 points (worst
ID -8.3% and +12.0%, gds -19.6% and -32.9%). The grid of the kits is unchanged.

7 Pelgrom coefficients
======================

Mismatch is measured at tt and 27 C on 200 diode-connected pairs at each of three
geometries (W 4 um, L 0.5 um, 1 finger; W 10 um, L 1 um, 2 fingers; W 40 um, L 2 um,
8 fingers), one ngspice process for each geometry with a fixed seed. Each device takes the
reference current times its W/L. A pair differs in VGS by dVT - (ID/gm) dbeta/beta, so
two currents of different ID/gm (50 nA and 10 uA per square on the nfets, 20 nA and 4 uA on
the pfets, each with a 0.5% step either side for ID/gm) give both terms. sigma(dVT) and
sigma(dbeta/beta) of each geometry are fitted to A/sqrt(WL) through the origin, with each
geometry weighted alike in relative terms. The fits are written to
build/tables/KIT/pelgrom.tsv.

Devices are always drawn as fingers. On SKY130 the mismatch scales with sqrt(l*w*mult),
and an instance multiplier m leaves mult at 1, so m copies share one draw. In test
pelgrom-2.2 a pair of W 25 um drawn four times as m gives a sigma(dVT) of 0.93 mV against
0.46 mV for W 100 um as 4 fingers, both at L 1 um.

The fits of the run of section 9 are listed in the following table, beside the pair's
coefficient from the kit's own mismatch parameters (sqrt 2 times the device's).

==============  ==============  ==============  ===============  ===============  ==============
Device          sigma(dVT) mV   sigma(dVT) mV   AVT (mV um)      Model AVT        Abeta (% um)
                at 2 um2        at 80 um2                        (mV um)
==============  ==============  ==============  ===============  ===============  ==============
nfet_01v8       3.97            0.530           4.98             4.75             0.058
pfet_01v8       5.87            0.936           8.22             8.28             0.135
sg13_lv_nmos    3.89            0.624           5.40             5.52             1.07
sg13_lv_pmos    2.32            0.364           3.19             3.11             0.97
==============  ==============  ==============  ===============  ===============  ==============

The SKY130 models draw the threshold alone, so their Abeta is near zero, and tests
pelgrom-3.2 holds it below 0.2% um. The SKY130 threshold term also grows at small W and L,
which lifts the 2 um2 sigma above the fit. The SG13G2 models also draw W and L by fixed
amounts (4 nm and 2 nm), which add to dbeta/beta at every area. Tests pelgrom-3.1 and
pelgrom-3.3 hold the 80 um2 figures within 10% (15% for dbeta/beta) of the hand values
from the model parameters.

8 Drawn geometry
================

A table holds one device 10 um wide in 2 fingers, and a lookup scales it by width. A
drawn device departs from that scaling in three ways. The current of a finger changes
with its width through the narrow-width terms of the models. The SKY130 models pick their
bin by the total width of the instance, so one finger of 5 um falls in another bin than
the table's 10 um. The overlap and junction charges at the ends of a device are fixed per
device or per diffusion, so per um of width they fall with the finger count, and SG13G2
draws the drains of an odd count larger than those of an even one.

``leisize sweep`` therefore runs leisize/decks/geometry.spice after the tables, at every
corner and temperature of the tables, one ngspice process with one thread for each device
and corner. For each grid length a deck holds the table's own shape and every drawn shape
of the grid on shared gate, drain, source and bulk nodes, each device behind four 0 V
sources that carry its terminal currents. At each VGS of the grid an operating point gives
the currents, and three AC runs at 1 MHz, driven at the gate, the drain and the source,
give the conductances and the nine charges of section 3 with the same signs. gmb comes
from the drain row, which sums to zero. The corrections are written to
build/tables/KIT/geometry.tsv, and ``::leisize::geometry::load`` reads those of one device
and corner.

For each drawn shape and VGS the file holds the ratio of id, gm, gds and gmb to the
table's shape scaled to the drawn width, and the difference of each charge per um of the
drawn width. The ratios follow the narrow-width and bin effects, which act on the current
as a whole. The charges take a difference rather than a ratio because some of them pass
through zero, and per um of width their end terms run straight in 1/nf.

The grids are listed in the following table. The lengths are the table's, and VSB is 0.

=======  ==================  ==============  =============================  ========
Kit      Finger width (um)   Finger count    VGS (V)                        VDS (V)
=======  ==================  ==============  =============================  ========
SKY130   4, 5, 10, 15        1, 2, 3, 31,    0.4, 0.5, 0.6, 0.7, 0.9, 1.2   0.6
                             32
SG13G2   1, 2, 4, 6, 10      1, 2, 3, 31,    0.3, 0.4, 0.5, 0.6, 0.8, 1.1   0.5
                             32
=======  ==================  ==============  =============================  ========

The grid comes from a study at tt and 27 C of about 2,300 drawn shapes against the table's
shape. It took finger widths from 0.5 um to 20 um and counts from 1 to 64 at L of 0.5 um
and 2 um, and three shapes of each device over eight lengths, seven VGS and two VDS. The
variations it found are listed in the following table. The figures are ratios of id at L
of 0.5 um unless they say otherwise.

=========================  ===============================  ===============================
Variation                  SKY130                           SG13G2
=========================  ===============================  ===============================
Finger width 4 um, 10 um   nfet 0.99, 1.015; pfet 1.05,     nmos 0.96, 1.15 (0.82 at 1 um,
                           0.905                            0.87 at 2 um); pmos 1.01, 0.98
Finger count               none from 2 fingers; one finger  none (below 0.01%)
                           of 5 um 0.96 (nfet), 1.07
                           (pfet)
cgd per um, 5 um fingers   below 0.1 aF/um                  +100, 0, -50, -97 aF/um at 1,
                                                            2, 4, 64 fingers
cdd per um, odd counts     none (no junction areas)         +249, +16, -73 aF/um at 1, 3,
                                                            13 fingers, against -50 and
                                                            -86 at 4 and 14
VGS                        pfet of 10 um: 0.84 to 0.97      nmos of 2 um: 0.76 to 0.95,
                           from 0.5 V to 1.3 V              of 4 um: 0.92 to 0.99, from
                                                            0.3 V to 1.1 V
L, shortest to 8 um        pfet of 10 um: 0.95 to 0.90      nmos of 2 um: 0.78 to 0.91
VDS 0.3 V against 0.9 V    median 0.04% on id, 0.3% on gds  median 0.1% on id, 0.6% on gds
(0.7 V on SG13G2)
=========================  ===============================  ===============================

The ratios do not depend on the count once the width bin is settled, and the charges per
um run straight in 1/nf on each parity, the odd and the even line meeting at many fingers.
Counts of 1, 2 and 3 with 31 and 32 therefore carry both parities and hold the one-finger
bins of SKY130 and the SG13G2 drains exactly. The current and the charges move with VGS
and L, so both are axes, and VDS, which moves them little in saturation, is one value per
kit. The finger widths hold those of the sizing (5 um and 10 um on SKY130, 2 um and 4 um
on SG13G2). The SKY130 grid stops at 15 um because 32 fingers of 20 um pass the widest
bin, and starts at 4 um because fingers far narrower than the bin of their total width
fail the BSIM4 parameter check (3 fingers of 2 um, for one).

``::leisize::geometry::factors`` interpolates the finger width, the count and L in their
inverses and VGS linearly, reads a count between grid counts of its own parity, and holds
each axis at its grid's ends. A caller scales the table's figures by w over the table's
width, multiplies id, gm, gds and gmb by the ratios and adds the charges in F. For the VGS
of a given current it reads the table at the current divided by the id ratio, and repeats
at the ratio of the VGS found until the VGS settles.

The accuracy of the corrections is listed in the following table. The interpolation rows
hold the study's shapes that lie off the grid, at the grid's VDS, against their direct
measurement. The last two rows are tests geometry-4.1 and geometry-4.2, which run one
drawn device in a deck of four twins written apart from the geometry deck, and compare it
with the table's lookup and the corrections at a VGS between grid points.

============================================  ==========================================
Check                                         Result
============================================  ==========================================
SG13G2, 352 shapes off the grid               id median 0.03%, worst 1.4% (3 um fingers);
                                              charges median below 0.4 aF/um, worst
                                              15 aF/um on cgs at L of 2 um (0.1%)
SKY130, 240 shapes of 2 or more fingers       id worst 1.2%, gds worst 2.0%; cdg, cds and
                                              css of the nfet up to 98 aF/um (about 2.5%
                                              of cdg) at 960 um, past the grid's counts
SKY130, one finger                            id up to 4.6% between VGS points (pfet of
                                              4 um), gds up to 14% between widths (8 um,
                                              across width bins)
sg13_lv_nmos 52 um in 13 fingers, L 2 um,     uncorrected cgd +19.5%, cdd +11.6%, id
VGS 0.45 V                                    +3.7%; corrected every figure within 0.15%
nfet_01v8 5 um in 1 finger, L 1 um, VGS       uncorrected id +4.5%, gm +5.6%, gds -5.7%;
0.65 V                                        corrected every figure within 0.3%
============================================  ==========================================

The unity-gain frequency of the model is listed against ngspice's in the following table,
over the 14 corners of miller_sg13g2 and the 13 of miller_sky130 with their committed
sizes. The sizing passes neither the five new charges nor the corrections yet, so the last
two rows come from a trial that applies them over its device lookups.

=======================================  ===============  ===============
Model                                    miller_sg13g2    miller_sky130
=======================================  ===============  ===============
Four charges, table scaled by width      -8.6% to -2.3%   -11.5% to -0.1%
Full charge matrix, no corrections       -5.8% to -1.0%   -15.9% to -2.1%
Full charge matrix with corrections      -3.1% to +1.1%   -2.3% to -0.2%
=======================================  ===============  ===============

With the corrections the second pole sits within -2.0% to +0.4% of ngspice. The figures of
this section come from the tables that ``make tables`` built in the working tree on commit
9b41c53 on 2026-12-21, and from the study of the same day, which is not kept as a test.

9 Agreement with the sweep it replaces
======================================

Test sweep-6.1 holds every new table to the tables of commit 7804cbc at the 648 points of
tests/fixtures/sweep_7804cbc.tsv (three corners, three lengths, three VDS, two VSB and
three VGS on every device of both kits, written by tests/cases/sweep_points.tcl from that
commit's tables). The capacitances and the noise agree within 0.1% at every point. The DC
columns do not, and test sweep-6.2 lists each of them as a miss with its count: in the run
of ``make test`` on 2026-12-21, id at 33 of the 648 points (all of them a few pA, where the
old tables held the default current tolerance), gm at 87, gds at 56 and gmb at 67. On
SKY130 the old derivatives carried the default tolerances of section 3. On SG13G2, whose
new deck keeps the defaults, the old gm at L of 0.13 um, VGS of 0.8 V and VDS of 0.1 V at
tt sits 2.4% below the difference of two single operating points 5 mV either side, which
the new table matches. Test sweep-6.3 holds gm, gds and gmb of the new tables within 0.1%
of such central differences at five biases of the four devices.

10 Run time
===========

``leisize cost KIT`` (``make cost``) measures the sweep against a techsweep-style
operating-point sweep of the same grid in one run. It first runs leisize/decks/opsweep.spice
for every table of the kit, one process at a time: a DC sweep of VGS at each length, VDS
and VSB that keeps the model's own operating-point figures (19 of BSIM4, 20 of PSP, noise
included) and writes them with wrdata. Only those runs are timed. It then runs the whole
``leisize sweep`` (tables, geometry corrections and Pelgrom fit), and reads both CPU times,
with the children's, from /proc. The runs of ``leisize cost KIT -j 1`` on 2026-12-21, with
the decks of commit 0c8809b, are listed in the following table.

=======  =======  =============  =============  =================  ======
Kit      Points   Operating      Sweep          Sweep per point    Ratio
=======  =======  =============  =============  =================  ======
SKY130   248346   17.5 s         346.3 s        1394 us            19.8
SG13G2   166698   19.4 s         216.9 s        1301 us            11.2
=======  =======  =============  =============  =================  ======

The SG13G2 sweep meets the limit of 12. The SKY130 sweep does not, and its row stays in
signoff/pending with the figure. A SKY130 device card brings 48 binned models, and each
instance carries its own copies of them. A table point needs the three driven copies of the
AC deck, one noise device and seven DC points. The decks of nfet_01v8 at tt and 27 C, written
by commit 8983371, were run one at a time under /usr/bin/time on 2026-12-21, with ngspice's
``rusage`` in copies of the AC deck (scratch runs, not kept). Their CPU times per table are listed in the following
table beside the operating-point sweep of the same table.

=========================================  =======
Run                                        CPU
=========================================  =======
DC deck                                    1.41 s
AC deck                                    5.23 s
noise deck                                 2.58 s
geometry deck (one per table)              2.37 s
Pelgrom decks (six, an 18th share)         1.37 s
reading the three runs and writing (Tcl)   1.71 s
operating-point sweep                      0.97 s
=========================================  =======

Of the AC deck's 5.23 s, 0.95 s is reading the circuit eight times (the first load and
seven resets, one per length) and the loop's commands, measured with the analyses taken
out; 2.65 s is the 2835 operating points, 12677 Newton iterations over 15 devices (4.5
for each point); and 1.1 s is the AC analyses and wrdata. One instance more costs 7 to
10 ms to read (the deck with and without its 15 devices). Without any overhead the floor of
this method is then about 535 instance readings per table (the 255 of the table's three
decks, the 147 of its geometry deck and its share of the Pelgrom decks), or 4.3 s, and the
operating points of the three AC copies, 2.65 s: together 7 times the operating-point sweep
before the DC and noise analyses, the AC solutions and the reading of the results, which
bring the sum of the table above to 14.7 s, or 15 times. The attempts that did not hold are
the following.

- One device driven at gate and drain a quarter period apart, read at two frequencies,
  would have saved a third of the AC deck, but the drain column came out up to 4% off at
  L of 8 um, where the admittance is no longer G + jwC at 10 MHz.
- Every temperature of a process in one ngspice process, and ng_nomodcheck, saved 10%
  and changed the SKY130 figures (section 1).
- All lengths in one AC or noise circuit, and the AC and noise analyses of one circuit in
  one run, each took longer than the decks above (9.4 s against 5.4 s for the AC deck of
  one table, and 11.4 s against 9.8 s for AC and noise).

Skipping the first reset of the AC and noise decks (the circuit is already loaded at the
first length) would save about 0.4 s a table, and a faster reader of the AC data file
perhaps 0.8 s: together about 1.2 s of 19, which leaves the ratio near 18. The row is
therefore held as unmet at 19.8 with this analysis; the ratio falls under 12 only with
fewer instance readings (fewer corners of the geometry grid or fewer Pelgrom devices, each
a change of the figures that the tables give) or with the models' own capacitances in
place of the AC copies, which section 5 shows 0.3% from the terminal admittances.

The design review of the leisize plan (section 6, finding 26) gives 851 s of CPU time for
the SKY130 sweep of commit 7804cbc, about 35 times its operating-point sweep.

``.ci/run`` on clean clones, held to two cores by taskset and run with an empty HOME, ended
green in 1197 s for commit 0546c9b and in 2535 s for commit 87e3086, which adds the filter
step and the filter bench at every corner of miller_sky130, both on 2026-12-21. Their
stages, from the runs' printed times and their files' times, are listed in the following
table beside the run of commit 7804cbc in the same conditions.

===========================================  =========  =========  ==========
Stage                                        87e3086    0546c9b    7804cbc
===========================================  =========  =========  ==========
``make tables`` (both kits)                  363 s      310 s      567 s
``make -j2 size``                            359 s      307 s      245 s
``make filter``                              55 s       none       none
``make test``                                372 s      308 s      not given
netlists and the SKY130 layout               3 s        5 s        not given
both sign-offs side by side                  1378 s     263 s      not given
whole run                                    2535 s     1197 s     1296 s
===========================================  =========  =========  ==========

The sign-off of miller_sky130 spends most of its time in the filter bench: one run reads six
extracted op-amps of 266 devices each, and ngspice's subcircuit expansion of those takes
about 67 s of the run's 100 s at tt, against 3.5 s for one op-amp and 17 s for three (runs
of the bench's deck cut after loading, not kept). The sizing of 0546c9b took longer than that
of 7804cbc because every corner's phase margin binds the compensation.

11 Limitations
==============

- Tables are drawn at one width (10 um in 2 fingers). The geometry corrections of
  section 8 are taken at one VDS per kit and at a VSB of 0, and a one-finger SKY130 device
  between grid widths is read across width bins.
- The Pelgrom fit runs at tt and 27 C only.
- The SKY130 tables hold no junction capacitance in cdd (section 3).
- Between grid lengths the lookup misses its bounds at the points of section 6, most of
  them between the two shortest lengths and on the binned SKY130 models. Between VDS
  points it carries the error of a linear interpolation, which no test measures.
