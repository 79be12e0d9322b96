* integrator.spice  loop-gain phase margin in the reference integrator
* ---------------------------------------------------------------------------

.param vcm  = 0.905
.param vdd  = 1.8
.param cf   = 0.9p

* square MIM plate for cf, less the kit's edge growth
.param cside = {sqrt(cf / 2e-15) - 0.15}

* supplies and common-mode reference
vdd   vdd   0     {vdd}
vref  ref   0     {vcm}
iref  vdd   ibias 10u

* dut
xdut  vdd   0     ref   inn   x     ibias miller

* input resistor and feedback capacitor
xrin  ref   inn   0     sky130_fd_pr__res_high_po_1p41 l=42.25
xcf   inn   y     sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* load: two following 10 kohm inputs
xrl   x     ref   0     sky130_fd_pr__res_high_po_1p41 l=20.5
xcl   x     0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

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
