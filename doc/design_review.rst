==============================
leisize design review findings
==============================

1 Scope
=======

The plan of leisize was reviewed against its requirements before design work began, and a
second set of cases was raised later from the plan and the specification alone. Each
finding is repeated below with the fix that the project carries and the test, bench or run
that covers it in this repository. Where the part is not built, the row says so and names
the issue that builds it, and signoff/pending holds a row for that part.

2 Findings of the first review
==============================

The findings of the first review are listed in the following table, in order of severity.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 7 22 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Integrator bench has no DC point
     - 1 mV of offset times a DC gain of 1000 drives the output 1 V off vcm, into a rail at
       slow_cold
     - high
     - 1 GH servo from out to inn, probe at the op-amp output, dc_error_mv printed, a PM with
       more than 50 mV of error made void
     - the own dc_error row of signoff/miller_sky130.toml (at most 50 mV) at every corner and
       both cf values; tests/benches.test (bench-4.2, bench-4.3) on a macromodel 48 mV,
       51 mV and -52 mV off vcm
   * - 2
     - Cc rule misses the UGF row
     - gm1/(2 pi Cc) set to 100 MHz gives 79 to 96 MHz into 1 pF
     - high
     - Cc, Rz and gm6 sized together on the full circuit; ugf measured with 1 pF alone
     - leisize size bounds Cc at every point of its search by the largest that holds a gain
       of 1.1 at 100 MHz at slow_hot and slow_cold on the full small-signal model, and
       predicts the ugf at every corner; tests/size.test (size-1.8) holds the model's ugf
       with a second pole to the hand calculation, and size-8.1 the model of the hand sizing
       to its extracted ugf; the openloop bench ugf row at every corner on the extracted
       netlist; leisize check holds the predicted ugf within 10% of ngspice on the netlist
       of each kit at tt (tests/check.test, check-5.1 and check-5.2), and check-7.1 and
       check-7.2 within 5% at tt, slow_cold and fs_cold
   * - 3
     - PM closes only through the nulling zero
     - At fast_cold and cf of 6.3 pF, PM is 30 to 47 deg with Rz of 0
     - high
     - Rz is a sized variable, with 63 deg aimed at fast_cold
     - leisize size searches Rz over four multiples of 1/gm6 together with Cc for the phase
       margin at the binding corners and both cf values, with 63 deg aimed at fast_cold with
       cf of 6.3 pF, and predicts the margin at every corner with the bench's loop probe;
       tests/size.test (size-8.2) finds the hand sizing's margin at fast_cold with cf of
       6.3 pF more than 10 deg lower with Rz of 0; integrator bench at cf of 0.9 pF and
       6.3 pF; the half_miller_cap fault
   * - 4
     - SG13G2 gain into 5 kohm out of reach for a plain first stage
     - nmos gm/gds of 25 to 46 at ss and 85 C
     - high
     - gain-ceiling check from the tables picks the first stage
     - tests/size.test (size-6.1) finds the plain first stage's ceiling below 60 dB at
       slow_hot on the SG13G2 tables and the folded cascode picked; size-6.2 finds the plain
       stage picked on SKY130; size-6.3 holds the SKY130 ceiling above every gain the
       sign-off measured; signoff/miller_sg13g2.toml holds the folded design's gain row on
       the schematic at 14 corners
   * - 5
     - SKY130 common-mode window narrow at cold
     - At ss, -40 C and 1.62 V the window is about 0.86 V to 0.95 V
     - high
     - window held at every corner, sf_cold and fs_cold locked as corners
     - leisize size computes the window of every corner from the tables, places vcm at the
       centre of the common window, prints its width and holds it to 60 mV; the windows are
       written into the sizing file and the datasheet of miller_sky130; tests/size.test
       (size-8.3) holds the windows of the hand sizing to its schematic sweep, and size-8.4
       lists a window under 60 mV as a miss; sf_cold and fs_cold run in CI
   * - 6
     - Filter oscillates on a 100 MHz op-amp
     - leapfrog with two inverters peaks by 14.5 dB and its step grows
     - high
     - excess-phase compensation fitted over the GBW spread
     - leisize filter fits a series resistor and a scaled capacitor for each integrator
       and a capacitor pair for each inverter over the op-amp at the locked corners;
       tests/filter.test filter-3.1 (the uncorrected model on the review's op-amp peaks by
       more than 3 dB) and filter-3.2 (the fitted corrections on that op-amp give a ripple
       within 0.15 dB of 0.5 dB and a cutoff within 3% of 10 MHz); tests/benches.test
       bench-7.6 runs the uncorrected ideal netlist on that op-amp in the filter bench
       (ripple 20.6 dB, least margin under 60 deg, start-up distance growing), kept as a
       test of the bench; the own rows filter_pm and filter_startup of miller_sky130 at
       every corner on the extracted op-amp
   * - 7
     - Planted faults edit a generated file
     - patches against a generated sizing file stop applying when a number moves
     - medium
     - both faults patch the sizing-file reader leisize/sizing.tcl
     - faults check of signoff run on miller_sky130
   * - 8
     - Instance m does not scale SKY130 mismatch
     - a W 25 m 4 pair gives 1.94 mV against 0.75 mV for W 100 nf 4
     - medium
     - matched devices as fingers, never m
     - tests/netlist.test (netlist-1.3); the Pelgrom fit builds its areas from W, L and
       fingers, and tests/pelgrom.test (pelgrom-2.2) gives 0.93 mV for a W 25 um m 4 pair
       against 0.46 mV for W 100 um nf 4, both at L 1 um
   * - 9
     - Resistive-feedback loops have a feedback pole
     - filter inverter at 42 to 44 deg, PGA at -21 dB at 12 to 34 deg
     - medium
     - inverter loops checked in the filter bench, a lead capacitor across Rf
     - filter: every loop's margin printed by the filter bench and the own row filter_pm
       (at least 60 deg) at every corner of miller_sky130, least 63.5 deg (inverter 6 at
       slow_hot_low_rc); tests/filter.test filter-3.3 (an inverter with its input capacitor
       alone on the review's op-amp with 1.1 pF at inn falls under 60 deg, the fitted pair
       holds 63 deg); PGA not built yet, pending row pga_sky130
   * - 10
     - Switches at vcm are off at slow_cold
     - a 10/0.15 um transmission gate has 78 kohm at 0.87 V
     - medium
     - thick-oxide or bootstrapped switches, switch resistance printed by leisize
     - not built yet (trim); pending row filter_sky130
   * - 11
     - Sizing with no passing design writes nothing
     - an unreachable row leaves no netlist
     - medium
     - leisize size always writes its best design with its misses
     - tests/size.test (size-7.4) sizes for an integrator with a supply limit of 0.1 mA
       (tests/cases/integrator_low_supply.tcl) and gets a sizing file with the idd miss
       listed
   * - 12
     - SG13G2 release needs its layout
     - rows with no layout fail and stay pending
     - medium
     - release waits for the SG13G2 layout
     - signoff/miller_sg13g2.toml has no layout yet, so each row is measured on the
       schematic (its ROW/schematic item) and stays in signoff/pending with that figure

3 Cases of the second review
============================

The cases of the second review are listed in the following table. They were raised from
the plan and the specification without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 42

   * - No.
     - Case
     - Outcome
     - Fix and coverage
   * - 1
     - Skewed transistors at 85 C are never simulated
     - The case does not hold for miller_sky130. Noise is 9.10 nV/rtHz at fs and 85 C with
       1.62 V, against 9.08 nV/rtHz at slow_hot, and every other row is met there.
     - sf and fs at 85 C at both supply limits, ff at 85 C and 1.62 V, and each process
       extreme with the opposite passives are corners of the project's own configuration,
       so CI runs them on every row.
   * - 2
     - A fixed series resistor corrects the filter at one trim code only
     - not built yet; the trim array does not exist
     - The pending row filter_sky130 carries the rule: one series resistor for each trim
       branch, scaled with its capacitance and its switch resistance, and ripple measured at
       the end codes.
   * - 3
     - The inverter's input-resistor capacitor leaves its loop under 40 deg
     - The case holds on a model of the review's op-amp with 1.1 pF at its inverting input
       (tests/filter.test, filter-3.3). On miller_sky130 the fit takes 0.30 pF across each
       inverter's feedback resistor and 0.55 pF across its input resistor, and the filter
       bench reads 63.5 deg to 78.2 deg on the inverter loops over the 13 corners.
     - leisize filter tries feedback capacitors from 0 to 2 pF, centres the input
       capacitor's lead for each, and keeps the smallest whose loop holds the target of
       designs/filter.tcl (63 deg) at every locked corner; filter_pm holds 60 deg in CI.
   * - 4
     - The CI budget covers two configurations where the brief needs four or more
     - The case does not hold at the measured rate. With the kit's models loaded through
       signoff's start-up file, one run of the openloop bench on SKY130 takes 2.8 s, model
       loading included, rather than the 17 s a process of the plan. The
       whole sign-off of miller_sky130 (13 corners, 30 mismatch samples and two planted
       faults) took 2 min 31 s on two cores, so four op-amp configurations fit in about
       10 minutes. In a run of .ci/run on a clean clone of commit 8a0e91b on two cores,
       the sign-off of miller_sg13g2 (14 corners on the schematic, 30 mismatch samples and
       two planted faults) spent 44 s on its rows and 34 s on its faults, side by side with
       miller_sky130, and the whole run took 14 min 26 s.
     - The budget is held in CI, which runs on two cores and signs both configurations off
       side by side.

4 Cases of the miller_sky130 review
===================================

The first review of the signed-off miller_sky130 raised the cases listed in the following
table. Each was run on the design as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 42

   * - No.
     - Case
     - Outcome
     - Fix and coverage
   * - 1
     - The README's two commands fail on a machine without Tcl
     - At commit f55bc8c, with a PATH that lacks tclsh, ``make test`` and ``make`` stopped
       at the first call of tclsh, because only .ci/run installed the packages.
     - The targets netlist, layout, signoff and test run bin/setup first, which holds the package list that .ci/run also
       installs, installs what is missing with apt-get, and otherwise names the packages
       and the command that installs them. tests/setup.test (setup-1.2) runs ``make setup``
       with a PATH that lacks tclsh under the nobody account, and setup-1.5 and setup-1.6
       take away a flow tool and the kit.
   * - 2
     - Wire resistance is never extracted
     - With parasitics "rc" the extracted cell holds about 20,000 resistors, and one run of
       the openloop bench takes minutes, so CI extracts capacitance only.
     - ``make -j4 rc`` runs the rows once with "rc" at the corner where each is worst with
       "c". No row moved by more than half its margin; the figures are in the datasheet of
       miller_sky130.
   * - 3
     - A systematic offset passes every row
     - The offset row holds sigma over mismatch samples, and the dc_error row allows 50 mV.
       With xm4 widened to W 96 um in the schematic, the offset bench (``signoff sim`` on
       the schematic) gave -8.57 mV at tt and -7.27 mV to -9.79 mV at slow_hot, fast_cold
       and sf_cold, where every other row was met.
     - The own sys_offset row holds the follower's offset without mismatch within 1 mV at
       every corner. The fault uneven_load_mirror gives xm4 one finger more in the netlist
       and in the layout, and the sign-off catches it.

5 Changes to the plan in leisize sweep
======================================

The sweep departs from the plan where the following table says. Each change is described
in the datasheet "leisize gm/ID tables and Pelgrom coefficients".

.. list-table::
   :header-rows: 1
   :widths: 4 28 34 34

   * - No.
     - Plan
     - Change
     - Reason and coverage
   * - 1
     - one set of hand-written decks for each kit
     - one sweep deck and one Pelgrom deck serve both kits, and the kit dict fills in the
       device cards, the finger parameter, the units, the model files and the start-up file
     - the kits differ only in what the kit dict holds, so a second set would repeat the
       first; tests/sweep.test (sweep-3.1 to sweep-3.3) reads the decks of both kits
   * - 2
     - the Pelgrom fit against 1/sqrt(WL)
     - the fit runs through the origin on the relative error, so each of the three areas
       counts alike
     - an absolute fit is set by the smallest area, where the SKY130 threshold term grows
       with narrow width; tests/pelgrom.test (pelgrom-1.1, pelgrom-1.2)
   * - 3
     - the table against the model's own operating point
     - every column is compared, with the overlaps added to cgg and cgd and the drain
       junction to cdd, as the kit dict gives them
     - both models leave the overlaps out of their cgg, which alone sits 8.6% (BSIM4) and
       14% (PSP) below the terminal figure; tests/sweep.test (sweep-5.2 to sweep-5.5)
   * - 4
     - between grid lengths each column interpolated in its near-linear variable
     - the curves around a point are first lined up on their threshold (the VGS of 100 nA
       per square, interpolated in 1/L and in sqrt(0.8 V + VSB)), and then each column is
       interpolated, currents, conductances and noise as log values over log L and the
       capacitances linearly in L
     - per column alone, the SG13G2 nmos still read ID 14% low in weak inversion at
       0.35 um, because the threshold moves tens of mV from one grid length to the next;
       tests/lookup.test (lookup-2.1 to lookup-2.4) with its listed misses, and
       tests/table.test (section 4) on synthetic tables
   * - 5
     - one table device per kit, scaled by width
     - a source-driven twin adds the bulk and source charges (cbg, cbd, cgs, cds, css) to
       every table, and a geometry sweep after the tables measures drawn shapes against the
       table's own (finger width, finger count, length and VGS at every corner), written
       to build/tables/KIT/geometry.tsv as ratios of the currents and conductances and
       differences of the charges per um
     - SG13G2 overlap charge per um falls with the finger count (cgd 11% to 21% high on 13
       to 35 fingers), SG13G2 fingers of 2 um and 4 um carry 5% more and 5% less current
       than the table's, and SKY130 picks its width bin by total width, so a one-finger
       5 um bias diode carries 4% to 8% less than the mirror it feeds; tests/geometry.test
       holds two drawn devices to ngspice, and tests/check.test (check-7.1, check-7.2) the
       model's unity-gain frequency; the hand sizing's window at sf_cold moved 33 mV from
       its schematic sweep, a listed miss of size-8.3 (pending row leisize:window)

   * - 6
     - one deck a table, with the source- and drain-driven twins in every analysis
     - three decks a table: every length in one DC circuit at tight tolerances on SKY130,
       and AC and noise analyses that each take a group of gate voltages, the twins in the
       AC deck alone; the output noise of each device over its own gate-to-drain admittance
     - the sweep cost 35 times an operating-point sweep per point (finding 26); it now
       costs 11.2 times on SG13G2 and 19.8 times on SKY130 (``leisize cost``, pending row
       leisize:sweep_cost, whose per-deck analysis is in the tables datasheet, section 10).
       The tight tolerances moved gm, gds and gmb where the old tables carried the default
       ones, so the DC columns miss the fixture's 0.1% (pending row leisize:sweep_equality);
       tests/sweep.test (sweep-6.1 to sweep-6.3) and tests/cost.test

6 Changes to the plan in leisize size
=====================================

The sizing departs from the plan where the following table says. Each change is described
in the datasheet "leisize sizing of the two-stage Miller op-amp".

.. list-table::
   :header-rows: 1
   :widths: 4 28 34 34

   * - No.
     - Plan
     - Change
     - Reason and coverage
   * - 1
     - table columns id, gm, gds, gmb, cgg, cgd, cdd and noise
     - the tables also hold cdg and the bulk and source charges, and the small-signal model
       stamps every device's full charge matrix (four terminals against gate, drain and
       bulk) after the geometry corrections of its drawn shape
     - without cdg the model put the phase margin of the hand-sized miller_sky130 9 deg to
       10 deg above its schematic; with the four gate and drain charges alone the model's
       unity-gain frequency sat up to 8.6% (SG13G2) and 11.5% (SKY130) below ngspice, and
       with the full matrix and the corrections within -3.1% to +1.1% at every corner;
       tests/sweep.test (sweep-5.2 to sweep-5.5), tests/check.test (check-7.1, check-7.2)
   * - 2
     - VDS grid of five points
     - nine points, 50 mV apart up to 0.3 V
     - with 0.1 V and 0.3 V alone the tail current at 0.2 V came out 10% low and the gain at
       sf_cold 3.5 dB low against the schematic
   * - 3
     - every check at every corner of the specification
     - the sweep and the sizing also take the corners that the project's sign-off
       configuration adds, 13 in all on SKY130
     - a design sized at the six locked corners met its phase margin there and came to
       61.4 deg at slow_hot_low_rc in the sign-off; tests/sweep.test (sweep-2.1, sweep-2.6)
   * - 4
     - Cc, Rz and gm6 solved on the full small-signal model
     - the model carries a wiring estimate (0.3 fF per um of device width on each node, 5% of
       Cc across Cc) fitted to the extracted hand layout; the floor on the nulling zero is
       dropped, and the open-loop gain must fall through 0 dB once at every corner
     - the extracted unity-gain frequency sat 12% below the schematic's; tests/size.test
       (size-8.1) holds the model of the hand sizing to its extracted figures. The floor
       rejected the best margin of a passing SG13G2 design (size-5.5), and a zero far below
       the crossover is rejected by the phase margin row (size-5.2); a second fall through
       0 dB is a miss (size-5.1)
   * - 5
     - the sizing steps repeated over a small grid
     - the first stages are screened on the locked corners with one second stage, the three
       best (two on the folded stage) are searched at every corner, and the best design is
       refined a knob at a time, the pair's length among the knobs
     - a full search of every point at every corner takes about 15 minutes on SKY130; the
       screening carries the compensation's phase margin and loop crossover so that a
       first stage with no margin is not kept, and ``make -j2 size`` stays within 5 minutes
       on two cores
   * - 6
     - the folded first stage of the schematic study
     - its bias network is kept with fixed sizes, the triode device of the nmos cascode bias
       drawn at L of 8 um rather than 12 um
     - the tables end at L of 8 um; the network takes no knob of the grid, so its operating
       point is solved once for each corner
   * - 7
     - one operating point for the layout and the schematic
     - on SKY130 the predictions for the layout take every finger as a device of its own,
       as the extraction gives it, and the schematic set takes the device with its finger
       count, as the netlist draws it
     - the extracted SKY130 netlist holds one 5 um device per finger, so the width-bin shift
       of a multi-finger schematic device is absent from the layout; with the schematic's
       shapes the sizing read the supply current 7% above the extracted 0.778 mA

7 Findings of the review after the first sizing
===============================================

The review after the first sizing raised the findings listed in the following table. Where
the part is not built, the row names the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 42

   * - No.
     - Finding
     - Fix
     - Coverage
   * - 13
     - Beta is computed but nothing holds it
     - the integrator file carries the cutoff that each cf serves (15 MHz at 0.9 pF, 6 MHz
       at 6.3 pF) and a lag target of 15 deg; leisize size computes the lag, the gain error
       and the loop crossover at both cf at every corner, writes and prints them, and ranks
       a design over the target as a miss; the integrator bench prints lag_deg and
       gain_error_db, and the own row int_lag (at most 15 deg) holds the lag at every corner
       and both cf
     - the int_lag row of signoff/miller_sky130.toml on the extracted layout and of
       signoff/miller_sg13g2.toml on the schematic; tests/size.test (size-7.5) sizes for
       tests/cases/integrator_high_r.tcl (twice rin, half the cf, a 2 pF load) in
       ``make size`` and holds the lag target or its listed miss at every corner;
       tests/benches.test (bench-6.1 to bench-6.5) holds the bench's lag and gain error to
       the finite-GBW integrator formula on a one-pole macromodel
   * - 14
     - Rows judged on the integrator's load
     - the gain is computed into 5 kohm and 1 pF, and the unity-gain frequency and the gain
       at 100 MHz into 1 pF, whatever the integrator's load; leisize check drives its
       openloop and noise decks with the same loads
     - tests/size.test (size-8.6) evaluates one design with an integrator load of 3 pF and
       of 1 pF, and finds the gain, the unity-gain frequency and the gain at 100 MHz equal
       and the loop crossover and lag moved
   * - 15
     - A value in the wrong unit makes a silent design
     - every value of the integrator file is held to a range (resistors 100 ohm to 10 Mohm,
       capacitors 10 fF to 100 pF, ibias 100 nA to 1 mA, cutoffs 1 MHz to 100 MHz, and the
       targets), and a value outside stops the sizing with the key, the value and the range
     - tests/size.test: size-3.11 reads cf of 0.5 and 3 in the reference integrator and fails
       with the range named; size-3.12 holds a value just inside and just past
       both bounds of every range; size-3.13 finds no sizing file written
   * - 16
     - Lookups between grid lengths read ID and gm low
     - the curves are lined up on their threshold, and each column is interpolated in its
       near-linear variable (log values over log L for currents, conductances and noise,
       linear in L for capacitances); table::at and table::point share one rule
     - tests/lookup.test holds the lookup against the models' operating point at 36 points
       midway between grid lengths for each of the four devices, and lists each point past
       its bound as a miss: SG13G2 meets the bounds from 0.35 um up, SKY130 misses below
       0.5 um, where its models are binned, and at some weak-inversion points above (pending
       row leisize:lookup); a denser grid was tried and is described in the datasheet
       "leisize gm/ID tables and Pelgrom coefficients", section 6
   * - 17
     - The search cannot reach a passing SG13G2 design
     - the pair's length is a knob on both first stages (0.5 um to 2 um on SKY130, 0.25 um
       to 1 um on SG13G2); for each Rz the largest Cc that holds gain100 bounds Cc, the Rz
       with the best phase margin there is kept, and Cc is brought down to the least that
       holds the phase margin at the binding pairs of corner and cf, with one falling 0 dB
       crossing of the open-loop gain and no floor on the zero; designs that meet every row
       and target rank first, then the smaller sum of relative misses, then the wider loop
       crossover per mA; the model stamps the full charge matrix and corrects every device
       for its drawn shape
     - tests/size.test: size-2.8, size-2.9 and size-2.14 rank met against missed, two
       missed designs by their sums and two met designs by their loop per mA, each in both
       orders; size-5.5 shows the zero floor rejecting the best margin of a passing folded
       case that the compensation keeps; size-7.6 ranks the search's SG13G2 design at least
       as high as that case (tests/cases/folded_short_pair_sg13g2.tcl, a 0.4 um pair that
       meets every row in the model); the schematic sign-off of miller_sg13g2 in the working
       tree of issue 17 meets every row at all 14 corners
   * - 18
     - A loop target defined two ways
     - the loop-gain rule is dropped, and the lag from the closed-loop response driven
       through rin is the one target, in the sizing and in the bench
     - tests/size.test (size-1.9, size-1.10) holds the model's lag and gain error to the
       finite-GBW integrator formula on a one-pole op-amp with a known input capacitance,
       and tests/benches.test (bench-6.1, bench-6.2, bench-6.5) does the same for the
       bench on both kits, where bench-6.3 reads a lead as a negative lag; the int_lag row
   * - 19
     - The check compares layout estimates with a schematic
     - leisize size writes a second set of predictions without the wiring estimate
       (schematic in the sizing file) with the poles and the operating point of every role
       at tt, and leisize check holds that set against the netlist
     - tests/check.test: check-5.1 and check-5.2 run leisize check on both kits in
       ``make test`` and list each prediction outside its tolerance as a miss; check-1.1 to
       check-1.5 hold every tolerance just inside and just past it; check-4.1 to check-4.4
       hold the poles, the integrator's resistor noise and the Pelgrom offset to hand
       calculations. On the SG13G2 design of issue 17 at tt the set with the wiring estimate
       sits 10% of ugf and 4.9 deg of phase margin (cf 6.3 pF) below the set without it
   * - 20
     - Margins over the rows dropped with the old compensation rule
     - a gain of 1.1 at 100 MHz at the slow corners and 63 deg at fast_cold stay as
       targets, and the compensation holds both
     - the sign-off of the regenerated miller_sky130 on its extracted layout (working tree
       of issue 17, SIGNOFF PASS): 64.6 deg at fast_cold with cf of 6.3 pF against the
       predicted 63.2 deg, and 152.8 MHz at slow_hot against the predicted 154.5 MHz; the
       binding row is the phase margin at slow_hot_low_rc, 61.2 deg extracted against
       60.8 deg predicted
   * - 21
     - SG13G2 crossings arrive after the sizing
     - the crossings stand in signoff/miller_sg13g2.toml from its first version
     - signoff/miller_sg13g2.toml adds sf and fs at 85 C at both supply limits, ff at 85 C
       at both supply limits with best-case passives, ss at 85 C with best-case and ff at
       -40 C with worst-case passives; the sweep and the sizing read them, and the sign-off
       runs every row at all 14 corners. On the schematic the phase margin at ff, 85 C and
       1.32 V is 62.8 deg and the noise at fs and 85 C 13.87 nV/rtHz, as the finding gives
   * - 22
     - Release order
     - no release before every block of the specification is built
     - signoff/pending holds a row for every item that is not met or not built

8 Faults measured on the landed sizing
======================================

The review after the search and ranking landed measured the faults listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 20 34 42

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 25
     - The ranking sits on every unguarded row
     - targets of the integrator file: a DC gain of 61 dB into 5 kohm and 1 pF and a phase
       margin of 63 deg at every corner and both cf, beside the 100 MHz gain at the slow
       corners; the window and the first-stage choice take the greater of the gain row and
       target, and every pair of the compensation is held to the greater of the row and
       the target
     - tests/size.test: size-2.18 to size-2.21 (62.9 deg away from fast_cold and 60.9 dB
       rank below designs that meet them, in both orders), size-3.15 and size-3.16 (a
       missing or ranged-out target names its key), size-5.6 to size-5.8; the sign-off of
       the regenerated miller_sky130 on its extracted layout: 62.24 dB at sf_hot and
       63.68 deg at slow_hot_low_rc with cf of 6.3 pF at worst, and of miller_sg13g2 on its
       schematic: 66.22 dB at slow_hot and 68.50 deg at fast_cold_high_rc with cf of 6.3 pF
   * - 26
     - The model's fix tripled the sweep's cost per point
     - sweep change 6
     - sweep change 6

The review's fault draw (seed 20261221, six faults of fifteen, schematic netlists of both
kits at eight corners) left two faults with every row met. Each was run once outside CI
on the regenerated designs, with a patch of the sizing reader in tests/faults
(``signoff run --only spec`` in a copy of the working tree on 2026-12-21), and no row is
added and no design weakened to catch either. The narrower SKY130 tail is now caught by the
unity-gain frequency. The narrower SG13G2 output sink still meets every row and stays
listed as a margin case. The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 16 33 33

   * - Case
     - Patch
     - Review's figures
     - Sign-off on the regenerated design
   * - miller_sky130, tail device 25% narrower
     - narrow_tail.patch
     - gain 60.89 dB at sf 85 C, noise 11.57 nV/rtHz
     - caught: ugf 97.8 MHz at slow_hot against 100 MHz, where the design holds 140.5 MHz
       at worst; gain 62.29 dB at sf_hot, noise 11.70 nV/rtHz at fs_hot_high
   * - miller_sg13g2, output-stage sink 30% narrower
     - narrow_output_sink.patch
     - noise 11.32 nV/rtHz at ss 85 C, unchanged
     - survives: every row met on the schematic, the closest the noise at 11.33 nV/rtHz
       at slow_hot (11.32 without the fault), then the phase margin at 67.1 deg (fast_cold,
       cf 6.3 pF) and the supply current falling to 0.521 mA

9 Changes to the plan in leisize filter
=======================================

The filter step departs from the plan in the points listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - No.
     - Change
     - Reason
     - Covered by
   * - 1
     - The load termination g5 of the fourth-order prototype is taken as a conductance, so
       the damping resistor of integrator 4 is g5 times the unit resistor (19.84 kohm) and
       every other resistor is the unit 10 kohm. The filter's output y4 is the ladder's
       current in L4 times the unit resistor, with a DC gain of -3.545 dB.
     - The prototype ends in a series inductor. Taken as a resistance, g5 gives a response
       without the 0.5 dB ripple.
     - tests/filter.test filter-1.4 and filter-1.5 (the model with an ideal op-amp against
       the poles), tests/benches.test bench-7.1 to bench-7.3 (the bench on the ideal
       netlist)
   * - 2
     - Each integrator's capacitor is scaled as well as given a series resistor. The
       resistor centres the integrator's phase error over the locked corners at the
       ripple-band edge, and the scale centres its gain error there.
     - An op-amp of finite GBW adds about the stage's input conductances over its GBW to
       the integrator capacitor, which lowers every pole of the leapfrog. With the series
       resistors alone, a scratch run of the model (not kept) on the review's 100 MHz op-amp
       put the gain 1 dB under the ideal response near 9 MHz.
     - filter-3.2
   * - 3
     - The filter's subcircuit brings each op-amp's output (xK) and the net that it drives
       (yK) out as separate ports, which the bench joins through its loop probe.
     - The probe needs a source between them, and the schematic holds no ideal element.
     - bench-7.4 and bench-7.5
   * - 4
     - The bench moves a loop phase that starts above 90 deg at 10 Hz down by 360 deg, and
       the model takes each margin into -180 to 180 deg.
     - With one loop open, the rest of the leapfrog can leave a pole near DC, and the
       phase starts near 180 deg on either branch. The model read 429 deg for inverter 6.
     - bench-7.5, filter-4.2
   * - 5
     - The ripple figure is named the peak over DC gain, and ref is at vcm from power-up.
     - The passband dips below DC gain, and ref following a slow supply lets the filter
       oscillate.
     - pending row filter_sky130, none for ref
