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

``::leisize::table::at`` interpolates a column linearly in VGS, VDS and VSB, and in 1/L
between the two nearest lengths, because the drain current follows 1/L far more closely
than L. ``::leisize::table::point``, which the sizing uses, gives every column at once and
interpolates a positive current, conductance or noise on a log scale instead, because in
weak inversion ID doubles within one VGS step. ``::leisize::table::gate`` finds the VGS of
a current on the same scale. A point outside the grid fails rather than extrapolating. ``::leisize::table::vgs``
inverts to a target gm/ID at a given L, VDS and VSB. The SKY130 pfet_01v8 curve rises,
falls and flattens again before it falls in strong inversion, so the inversion takes the
falling crossing at the greatest VGS, and fails when the strong-inversion side does not
reach the target.

Some figures of the tables at tt and 27 C, with VSB of 0 and VDS of 0.9 V on SKY130 and
0.6 V on SG13G2, are listed in the following table. They were looked up in the tables of
the run of section 7. ID/W is the drain current per um of width, fT is gm/(2 pi cgg), and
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

6 Pelgrom coefficients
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

The fits of the run of section 7 are listed in the following table, beside the pair's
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

7 Run time
==========

``make tables`` built the 30 tables and both fits from an empty build folder in 602 s inside
.ci/run on a clean clone of commit 1970405, held to two cores by taskset. At commit 999b32c,
with five VDS points and without the configuration's corners, the 24 tables then took 93 s
on six cores.

8 Limitations
=============

- Tables are drawn at one width (10 um in 2 fingers) and scale linearly with W. Narrow-
  and wide-width effects at other finger widths are not in the tables.
- The Pelgrom fit runs at tt and 27 C only.
- The SKY130 tables hold no junction capacitance in cdd (section 3).
- The lookup interpolates between grid points, so a figure between lengths of 4 um and
  8 um, or between VDS points, carries the error of that interpolation.
