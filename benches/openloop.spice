* openloop.spice  open-loop gain, unity-gain frequency and supply current
* ---------------------------------------------------------------------------

.param vcm  = 0.890
.param vdd  = 1.8

* supplies and common-mode reference
vdd1  vdd1  0     {vdd}
vdd2  vdd2  0     {vdd}
vref  ref   0     {vcm}

* ---------------------------------------------------------------------------
* gain: 5 kohm to vcm and 1 pF
* ---------------------------------------------------------------------------
iref1 vdd1  bias1 10u
vin1  inp1  ref   dc 0  ac 1
xgain vdd1  0     inp1  inn1  out1  bias1 miller
rl1   out1  ref   5k
cl1   out1  0     1p

* dc servo
lfb1  out1  inn1  1g
cfb1  inn1  ref   1

* ---------------------------------------------------------------------------
* unity-gain frequency and supply current: 1 pF alone
* ---------------------------------------------------------------------------
iref2 vdd2  bias2 10u
vin2  inp2  ref   dc 0  ac 1
xugf  vdd2  0     inp2  inn2  out2  bias2 miller
cl2   out2  0     1p

* dc servo
lfb2  out2  inn2  1g
cfb2  inn2  ref   1

.control
op
let idd_ma = -i(vdd2) * 1e3
let vout_mv = (v(out2) - v(ref)) * 1e3
print idd_ma
print vout_mv

ac dec 50 1 10g
meas ac gain_db find vdb(out1) at=10
meas ac ugf_hz when vdb(out2)=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print ugf_mhz

* extra figures
let phase_out2 = cph(v(out2))
meas ac phase_ugf find phase_out2 when vdb(out2)=0 fall=1
let pm_open_deg = 180 + phase_ugf * 180 / pi
print pm_open_deg
meas ac gain_100meg_db find vdb(out2) at=100meg
.endc

.end
