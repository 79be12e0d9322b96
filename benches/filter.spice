* filter.spice  leapfrog filter response, loop margins, start-up and noise
* ---------------------------------------------------------------------------

.param vcm  = 0.890
.param vdd  = 1.8

.include $ROOT/cells/sky130/filter.spice

* supplies and common-mode reference
* The supply and the bias currents hold their dc values for op, ac and noise, and ramp up
* from 0 in 1 us in the transient.
vdd    vdd    0      dc {vdd}  pwl(0 0 1u {vdd})
vref   ref    0      {vcm}
ibias1 vdd    ibias1 dc 10u    pwl(0 0 1u 10u)
ibias2 vdd    ibias2 dc 10u    pwl(0 0 1u 10u)
ibias3 vdd    ibias3 dc 10u    pwl(0 0 1u 10u)
ibias4 vdd    ibias4 dc 10u    pwl(0 0 1u 10u)
ibias5 vdd    ibias5 dc 10u    pwl(0 0 1u 10u)
ibias6 vdd    ibias6 dc 10u    pwl(0 0 1u 10u)

* dut
xdut   vdd    0      ref    in     ibias1 ibias2 ibias3 ibias4 ibias5 ibias6
+      x1     x2     x3     x4     x5     x6     y1     y2     y3     y4     y5     y6
+      filter

* input source
vin    in     ref    dc 0   ac 1

* loop probes
vz1    y1     x1     dc 0   ac 0
iz1    0      y1     dc 0   ac 0
vz2    y2     x2     dc 0   ac 0
iz2    0      y2     dc 0   ac 0
vz3    y3     x3     dc 0   ac 0
iz3    0      y3     dc 0   ac 0
vz4    y4     x4     dc 0   ac 0
iz4    0      y4     dc 0   ac 0
vz5    y5     x5     dc 0   ac 0
iz5    0      y5     dc 0   ac 0
vz6    y6     x6     dc 0   ac 0
iz6    0      y6     dc 0   ac 0

.control
* largest and smallest of six
* A figure built with these fails when any input is missing, so it never prints from part of
* the op-amps. The arguments are p1 to p6 because c and e are constants in ngspice.
define larger(p, q) ((p gt q) ? p : q)
define smaller(p, q) ((p lt q) ? p : q)
define largest(p1, p2, p3, p4, p5, p6) larger(larger(larger(p1, p2), larger(p3, p4)), larger(p5, p6))
define smallest(p1, p2, p3, p4, p5, p6) smaller(smaller(smaller(p1, p2), smaller(p3, p4)), smaller(p5, p6))

* ---------------------------------------------------------------------------
* operating point
* ---------------------------------------------------------------------------
op
set results = $curplot
foreach k 1 2 3 4 5 6
  let distance$k = abs(v(x$k) - v(ref)) * 1e3
end
let dc_error_mv = largest(distance1, distance2, distance3, distance4, distance5, distance6)
print dc_error_mv
set railed = 0
if dc_error_mv > 50
  set railed = 1
end

* ---------------------------------------------------------------------------
* response from in to y4
* ---------------------------------------------------------------------------
ac dec 200 1k 100meg
let gain_db = vdb(y4)
meas ac dc_gain_db find gain_db at=1k
print dc_gain_db

* cutoff where the gain last falls through its dc value
let relative_db = gain_db - dc_gain_db
meas ac cutoff_hz when relative_db=0 fall=last
let cutoff_mhz = cutoff_hz / 1e6
print cutoff_mhz

* peak over the dc gain below the cutoff
meas ac ripple_db max relative_db from=1k to=cutoff_hz
print ripple_db
alter vin ac = 0

* ---------------------------------------------------------------------------
* loop gain of each op-amp, one probe driven at a time
* ---------------------------------------------------------------------------
foreach k 1 2 3 4 5 6
  * run 1: voltage injection
  alter vz$k ac = 1
  ac dec 25 10 10g
  let tv = -v(x$k) / v(y$k)
  set tvplot = $curplot

  * run 2: current injection
  alter vz$k ac = 0
  alter iz$k ac = 1
  ac dec 25 10 10g
  alter iz$k ac = 0
  let ix = -i(vz$k)
  let ti = -ix / (ix + 1)

  * loop gain at the last falling 0 dB crossing
  let t = ({$tvplot}.tv * ti - 1) / ({$tvplot}.tv + ti + 2)
  let t_db = db(t)
  let t_phase = cph(t) * 180 / pi

  * With one loop open, the lossless integrators can leave the rest of the leapfrog with a
  * pole near DC, and the loop gain then starts near 180 deg at 10 Hz, where cph may take
  * either branch. A start above 90 deg is moved down by 360 deg, onto the branch of a lag.
  if t_phase[0] > 90
    let t_phase = t_phase - 360
  end
  meas ac loop_ugf_hz when t_db=0 fall=last
  meas ac loop_phase find t_phase at=loop_ugf_hz
  let pm_deg = 180 + loop_phase
  let loop_ugf_mhz = loop_ugf_hz / 1e6

  * a railed output voids the margin
  if $railed
    let pm_deg = 0
  end

  * figures kept with the operating point
  set loopplot = $curplot
  setplot $results
  let pm{$k}_deg = {$loopplot}.pm_deg
  let loop_ugf{$k}_mhz = {$loopplot}.loop_ugf_mhz
  print pm{$k}_deg
  print loop_ugf{$k}_mhz
end

* smallest margin
let filter_pm_deg = smallest(pm1_deg, pm2_deg, pm3_deg, pm4_deg, pm5_deg, pm6_deg)
print filter_pm_deg

* ---------------------------------------------------------------------------
* output noise density at 1 MHz
* ---------------------------------------------------------------------------
* meas cannot read a noise analysis, so the density is taken by index (1 MHz first). The
* spectrum is the plot made just before the integrated one, whatever its number.
alter vin ac = 1
noise v(y4) vin dec 10 1meg 10meg
setplot previous
let noise_out_nv = onoise_spectrum[0] * 1e9
print noise_out_nv

* ---------------------------------------------------------------------------
* start-up distance from vcm at 20 us
* ---------------------------------------------------------------------------
* The run starts with every node at 0 (uic) rather than at an operating point, so the
* filter is stepped up to vcm even when its op-amps ignore the supply.
tran 20n 20u uic
meas tran reference find v(ref) at=20u
foreach k 1 2 3 4 5 6
  meas tran final$k find v(x$k) at=20u
  let offset$k = abs(final$k - reference) * 1e3
end
let startup_mv = largest(offset1, offset2, offset3, offset4, offset5, offset6)
print startup_mv
.endc

.end
