==================================
filter_sky130 leapfrog filter
==================================

1 Design
========

filter_sky130 is the fourth-order Chebyshev I low-pass of the transmit baseband (0.5 dB
ripple, ripple-band edge 10 MHz) on six copies of the signed-off miller_sky130 op-amp at
1.8 V. It is the single-ended leapfrog of the doubly terminated ladder (C1, L2, C3, L4), built
from four inverting active-RC integrators and two unity-gain inverters on a 10 kohm unit
resistor, as the transmitter of "A Fully Integrated Low Power Transmitter in an 802.11b
Transceiver System" (section 3.1) builds its reconstruction filter. ``leisize filter
designs/filter.tcl`` computes the ladder's element values from the Chebyshev formulas (g1 to
g5 of 1.6703, 1.1926, 2.3661, 0.8419 and 1.9841), fits the excess-phase corrections over the
op-amp at the corners of its locked limits, and writes the schematic
(cells/sky130/filter.spice) and the record of components and predictions
(designs/filter_sky130.tcl). The sign-off of miller_sky130 runs benches/filter.spice on the
extracted op-amp at every corner. The 4-bit cutoff trim is not built yet, so the cutoff moves
with the passives.

The stages are listed in the following table. Each integrator capacitor Ck is gk/(R wc)
before its scale, with R of 10 kohm and wc of 2 pi 10 MHz.

=====  ===========  ======================  ===============================  ==========
Stage  Kind         Inputs (10 kohm each)   Feedback                         Output
=====  ===========  ======================  ===============================  ==========
1      integrator   in, y5                  C1 with Rc1, 10 kohm damping     y1 = -V1
2      integrator   y1, y6                  C2 with Rc2                      y2 = R I2
3      integrator   y2, y4                  C3 with Rc3                      y3 = -V3
4      integrator   y6                      C4 with Rc4, 19.84 kohm damping  y4 = -R I4
5      inverter     y2                      10 kohm                          y5 = -y2
6      inverter     y3                      10 kohm                          y6 = -y3
=====  ===========  ======================  ===============================  ==========

The DC gain from in to y4 is -g5/(1 + g5), or -3.545 dB, and as the order is even it sits at
the bottom of the ripple. The ports of the subcircuit ``filter`` are listed in the following
table.

==================  ==================================================================
Port                Use
==================  ==================================================================
vdd, vss            supply
ref                 common-mode reference for the op-amps' non-inverting inputs, at vcm
                    from the start of the supply ramp
in                  input
ibias1 to ibias6    10 uA bias reference of each op-amp, from vdd
x1 to x6            output of each op-amp
y1 to y6            the net that each op-amp drives, joined to xK by the bench's probe
==================  ==================================================================

2 Components
============

Every resistor is the kit's high-resistance poly (the unit as the reference integrator's
1.41 um by 42.25 um, the others 2.85 um wide) and every capacitor a MIM square of
sky130_fd_pr__cap_mim_m3_1. The corrections are listed in the following table, with the
values at tt from the kit's passives figures.

===========  ========================================  =================  ===========
Stage        Correction                                Drawn              Value at tt
===========  ========================================  =================  ===========
1            C1 scaled by 0.876                        2 x 23.97 um       2.33 pF
1            Rc1 in series with C1                     2.85 x 3.84 um     581 ohm
2            C2 scaled by 0.884                        28.82 um           1.68 pF
2            Rc2                                       2.85 x 5.90 um     815 ohm
3            C3 scaled by 0.945                        2 x 29.685 um      3.56 pF
3            Rc3                                       2.85 x 1.845 um    353 ohm
4            C4 scaled by 0.879                        24.11 um           1.18 pF
4            Rc4                                       2.85 x 9.33 um     1206 ohm
5, 6         capacitor across the feedback resistor    12.095 um          0.30 pF
5            capacitor across the input resistor       16.455 um          0.552 pF
6            capacitor across the input resistor       16.55 um           0.558 pF
===========  ========================================  =================  ===========

Each integrator's series resistor centres the phase error of the stage (against its lossless
core, the damping resistor counted as an input) over the op-amp at the six locked corners at
10 MHz, and the scale centres its gain error, because an op-amp of finite GBW adds about the
stage's input conductances over its GBW to the capacitor. The spread left over the corners
is 1.05 deg to 1.11 deg of phase and 0.13 dB to 0.29 dB of gain either way. Each inverter
takes the smallest feedback capacitor of 0 to 2 pF whose own loop holds the 63 deg of
designs/filter.tcl at every locked corner, here 0.30 pF (least 69.0 deg in the fit), with
the input capacitor centring its phase (2.2 deg either way).

3 Rows per corner
=================

The own rows of the filter are filter_pm (least loop margin at least 60 deg) and
filter_startup (at most 50 mV from vcm 20 us after the supply ramps from 0 in 1 us). Ripple
(0.4 dB to 0.6 dB) and cutoff (9.5 MHz to 10.5 MHz) are stretch rows. The bench reads the
ripple row as the peak of the gain below the cutoff over its DC value. That figure does not
count a dip of the passband below the DC gain, which the passband ripple (the peak less the
lowest gain in the passband) does. The figures of the sign-off of miller_sky130 in
``.ci/run`` on a clean clone of commit 87e3086 on 2026-12-21 (filter bench on the extracted
op-amp, 13 corners, SIGNOFF PASS), beside the model's predictions with the wiring estimate
from designs/filter_sky130.tcl, are listed in the following table.

=================  ================  ===============  =============  ========  ==========
Corner             Cutoff MHz        Peak over DC     Least pm deg   Start-up  Noise
                                     gain dB
                   bench / model     bench / model    bench / model  mV        nV/rtHz
=================  ================  ===============  =============  ========  ==========
tt                 10.13 / 10.09     0.422 / 0.419    69.1 / 69.0    0.091     44.1
slow_hot           4.40 / 4.41       0.398 / 0.400    72.2 / 72.4    0.121     49.8
slow_cold          4.24 / 4.24       0.310 / 0.310    76.0 / 76.3    0.195     41.1
fast_cold          14.34 / 14.23     0.687 / 0.553    65.9 / 65.7    0.082     38.8
sf_cold            5.72 / 5.71       0.360 / 0.357    71.0 / 70.9    0.215     39.5
fs_cold            5.81 / 5.81       0.375 / 0.374    70.8 / 70.8    0.189     40.0
sf_hot             10.30 / 10.30     0.844 / 0.838    68.1 / 68.0    0.117     47.7
fs_hot             10.38 / 10.37     1.016 / 1.000    67.9 / 68.0    0.120     48.0
sf_hot_high        10.25 / 10.23     0.735 / 0.709    68.2 / 68.1    0.025     48.0
fs_hot_high        10.35 / 10.33     0.936 / 0.900    68.1 / 68.1    0.040     48.2
fast_hot           14.31 / 14.31     3.090 / 2.996    63.9 / 63.5    0.109     46.0
slow_hot_low_rc    14.62 / 14.61     3.707 / 3.588    63.5 / 63.4    0.121     45.9
fast_cold_high_rc  4.06 / 4.05       0.281 / 0.279    77.1 / 77.3    0.082     41.7
=================  ================  ===============  =============  ========  ==========

Both own rows are met at every corner, the least margin 63.5 deg on inverter 6 at
slow_hot_low_rc (margin 3.5 deg) and the largest start-up distance 0.215 mV at sf_cold. The
least margin of the inverters is the filter's least at every corner, and the integrators'
loops hold 73 deg to 88 deg. At tt the cutoff row is met (10.13 MHz). The ripple row is
missed there, because the passband dips below the DC gain between the two peaks, and at
every other corner as well. Without the trim, the passives move the cutoff with RC (31%
slower at slow_hot, 26% faster at fast_cold), and the fixed corrections then over- or
under-correct the op-amp's excess phase. At slow passives the upper ripple peak sinks below
the DC gain, so the cutoff as defined (the highest frequency at which the gain falls through
its DC value) reads the bottom of the first trough (4.2 MHz to 5.8 MHz). At fast passives
with a slow op-amp (fast_hot, slow_hot_low_rc) the filter peaks by 3.1 dB to 3.7 dB. Eight
of the 13 cutoffs miss their row. The pending row filter_sky130 holds both stretch rows.

4 Noise
=======

The output noise density at 1 MHz at tt is 44.1 nV/rtHz on the bench (the run above)
against 44.2 nV/rtHz in the model: 28.3 nV/rtHz from the resistors' 4kTR, each through its
own gain to y4, and 34.0 nV/rtHz from the six op-amps' input-referred noise (10.4 nV/rtHz
each at tt). The resistors' own densities at tt (model, schematic op-amp) are listed in the
following table.

=====================================  =================
Resistors                              nV/rtHz each
=====================================  =================
r1a, r1b, r1d (stage 1)                8.61
r2a, r2b (stage 2)                     8.74
r3a, r3b (stage 3)                     8.51
r4a (stage 4)                          9.06
r4d (stage 4 damping, 19.84 kohm)      6.44
r5a, r5f (inverter 5)                  8.60
r6a, r6f (inverter 6)                  2.01
Rc1 to Rc4                             0.23 to 0.36
=====================================  =================

5 Checks
========

``leisize check designs/filter_sky130.tcl`` runs the filter bench at tt on the schematic
op-amp and compares the schematic predictions of the record. On 2026-12-21 at commit
6dc4aa7 it gave a peak over the DC gain of 0.354 dB against 0.355 dB predicted (bound
0.1 dB), a cutoff of 5.514 MHz against 5.521 MHz (bound 3%) and a noise of 43.57 nV/rtHz
against 43.61 nV/rtHz (bound 15%). The schematic op-amp is faster than the extracted one,
so its corrections over-correct and the cutoff reads the first trough, on the bench as in
the model. Test filter-5.1 runs this check in ``make test``.

The tests of tests/filter.test hold the element values and poles against the formulas
(filter-1.1 to filter-1.3), the model with an ideal op-amp at 0.50 dB and 10.0 MHz
(filter-1.4, filter-1.5), the input resistor's noise against its 4kTR through the gain of the
poles (filter-2.1), the review's 100 MHz op-amp uncorrected and corrected (filter-3.1,
filter-3.2), the inverter's capacitor pair (filter-3.3), the least margin, the bench log
reader and the check's tolerances (filter-4.1 to filter-5.2). Tests bench-7.1 to bench-7.7
of tests/benches.test hold the bench itself on an ideal netlist and a macromodel.

6 Limitations
=============

- The filter has no layout. Its passives are the kit's devices on the schematic and only the
  op-amps are extracted.
- The corrections are fitted at 10 MHz for the nominal passives. Over the trim range each
  trim branch will need its own series resistor.
- The model refers each op-amp's noise to its non-inverting input at the open-loop
  operating point.
- The filter starts up with ref at vcm from the start of the supply ramp, as in the start-up
  row, which starts every node at 0 and reads the outputs at 20 us only. With ref rising in
  proportion to the supply, a supply ramp much slower than the row's 1 us leaves the filter
  in a sustained rail-to-rail oscillation at 1.8 V and 1.98 V.
