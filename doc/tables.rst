===========================================
leisize gm/ID tables and Pelgrom coefficients
===========================================

1 Tables
========

``leisize sweep KIT`` characterises the core devices of a kit for sizing. Each table holds
one device at one process corner and temperature, over a grid of L, VGS, VDS and VSB, and
every column comes from the device's terminals: drain currents of DC sweeps, the AC
admittance at 1 MHz and the input-referred spectrum of .noise. No column reads a model's
operating-point names, so BSIM4 on SKY130 and PSP 103.6 on SG13G2 go through the same
decks and the same Tcl code. Where the kits differ (model loading, units, the finger
parameter, the start-up file), the kit dict in leisize/kit.tcl fills the deck, so one set
of decks (sweep.spice and pelgrom.spice in leisize/decks) serves both kits.

One ngspice process with one thread covers one device at one corner and temperature,
looping over the grid in the control language, and the sweep runs as many processes as
the machine has cores, each in its own folder under build/runs. The corners and
temperatures are those of the kit's limits files in signoff/ (tt at 27 C, ss at 85 C and
-40 C, and ff, sf and fs at -40 C), and those that a sign-off configuration of the kit adds
to them (sf, fs and ff at 85 C in that of miller_sky130). A table is written to
build/tables/KIT/DEVICE_PROCESS_TEMP.tsv (m40 stands for -40 C), and its header names the
kit, the device, its model, the model files, the corner, the temperature, the width and
the grid.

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
cgd                 Im(Ig)/omega at 1 MHz with 1 V on the drain of a twin device
cdd                 -Im(Id)/omega at 1 MHz with 1 V on the drain of the twin
cdg                 Im(Id)/omega at 1 MHz with 1 V on the gate, the drain's
                    transcapacitance with the gate-drain overlap
vn10k to vn10meg    gate-referred noise density of .noise at 10 kHz, 100 kHz, 1 MHz and
                    10 MHz, in V/rtHz
==================  ===================================================================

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
the run of section 8. ID/W is the drain current per um of width, fT is gm/(2 pi cgg), and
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

The fits of the run of section 8 are listed in the following table, beside the pair's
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

8 Run time
==========

``make tables`` built the 30 tables and both fits from an empty build folder in 602 s inside
.ci/run on a clean clone of commit 1970405, held to two cores by taskset. At commit 999b32c,
with five VDS points and without the configuration's corners, the 24 tables then took 93 s
on six cores.

9 Limitations
=============

- Tables are drawn at one width (10 um in 2 fingers) and scale linearly with W. Narrow-
  and wide-width effects at other finger widths are not in the tables.
- The Pelgrom fit runs at tt and 27 C only.
- The SKY130 tables hold no junction capacitance in cdd (section 3).
- Between grid lengths the lookup misses its bounds at the points of section 6, most of
  them between the two shortest lengths and on the binned SKY130 models. Between VDS
  points it carries the error of a linear interpolation, which no test measures.
