* integrator.spice  loop-gain phase margin in the reference integrator, SG13G2
* ---------------------------------------------------------------------------

.param vcm  = 0.305
.param vdd  = 1.2
.param cf   = 0.9p

* square cmim plate for cf at 1.5 fF/um2 and 0.04 fF/um of edge, in metres
.param cside = {(sqrt(cf / 1.5e-15) - 0.053) * 1e-6}

* supplies and common-mode reference
vdd   vdd   0     {vdd}
vref  ref   0     {vcm}
iref  vdd   ibias 10u

* dut
xdut  vdd   0     ref   inn   x     ibias miller

* input resistor and feedback capacitor
* The rppd lengths give 10 kohm and 5 kohm at tt, from 70 ohm of heads and 256.9 ohm/um.
xrin  ref   inn   0     rppd w=1u l=38.65u
xcf   inn   y     cap_cmim w={cside} l={cside}

* load: two following 10 kohm inputs
xrl   x     ref   0     rppd w=1u l=19.19u
xcl   x     0     cap_cmim w=25.77u l=25.77u

* loop probe and dc servo
vz    y     x     dc 0  ac 1
iz    0     y     dc 0  ac 0
lfb   y     inn   1g

.control
op
let dc_error_mv = abs(v(x) - v(ref)) * 1e3
print dc_error_mv
set railed = 0
if dc_error_mv > 50
  set railed = 1
end

* run 1: voltage injection
ac dec 100 10 10g
let tv = -v(x) / v(y)

* run 2: current injection
alter vz ac = 0
alter iz ac = 1
ac dec 100 10 10g
let ix = -i(vz)
let ti = -ix / (ix + 1)

* loop gain at the last falling 0 dB crossing
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = cph(t) * 180 / pi
meas ac loop_ugf_hz when t_db=0 fall=last
meas ac loop_phase find t_phase at=loop_ugf_hz
let pm_deg = 180 + loop_phase

* a railed output voids the margin
if $railed
  let pm_deg = 0
end
print pm_deg
let loop_ugf_mhz = loop_ugf_hz / 1e6
print loop_ugf_mhz
.endc

.end
