* integrator.spice  phase margin and lag of the reference integrator
* ---------------------------------------------------------------------------

.param vcm  = 0.890
.param vdd  = 1.8
.param cf   = 0.9p

* Each end of the cf range serves one end of the filter's trim, 15 MHz at 0.9 pF and 6 MHz
* at 6.3 pF. The cutoff switches at 2.4 pF, midway between the ends on a log scale.
.param fcut = {cf < 2.4p ? 15meg : 6meg}
.csparam fcut = {fcut}

* square MIM plate for cf, less the kit's edge growth
.param cside = {sqrt(cf / 2e-15) - 0.15}

* supplies and common-mode reference
vdd   vdd   0     {vdd}
vref  ref   0     {vcm}
iref  vdd   ibias 10u

* dut
xdut  vdd   0     ref   inn   x     ibias miller

* input source, input resistor and feedback capacitor
vin   in    ref   dc 0  ac 0
xrin  in    inn   0     sky130_fd_pr__res_high_po_1p41 l=42.25
xcf   inn   y     sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* ideal integrator from copies of rin and cf, each into an ammeter at vcm
* The copy of cf faces as cf does, with the plate that cf has at inn on the ammeter.
xrref in    rr    0     sky130_fd_pr__res_high_po_1p41 l=42.25
vrref rr    ref   dc 0
xcref cc    in    sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
vcref cc    ref   dc 0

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

* run 3: closed integrator driven through rin, at the cutoff
alter iz ac = 0
alter vin ac = 1
let fpoint = fcut
ac lin 1 $&fpoint $&fpoint
let ideal = -i(vrref) / i(vcref)
let ratio = v(x) / v(in) / ideal
let lag_deg = -ph(ratio) * 180 / pi
let gain_error_db = db(ratio)

* a railed output voids the lag
if $railed
  let lag_deg = 90
end
print lag_deg
print gain_error_db
.endc

.end
