* noise.spice  input-referred noise density at 1 MHz
* ---------------------------------------------------------------------------

.param vcm  = 0.890
.param vdd  = 1.8

* supplies and common-mode reference
vdd   vdd   0     {vdd}
vref  ref   0     {vcm}
iref  vdd   ibias 10u

* dut with the reference load
vin   inp   ref   dc 0  ac 1
xdut  vdd   0     inp   inn   out   ibias miller
rl    out   ref   5k
cl    out   0     1p

* dc servo
lfb   out   inn   1g
cfb   inn   ref   1

.control
noise v(out) vin dec 10 1meg 10meg

* meas cannot read a noise analysis, so the density is taken by index (1 MHz first)
setplot noise1
let vn_nv = inoise_spectrum[0] * 1e9
print vn_nv
let vn_10meg_nv = inoise_spectrum[10] * 1e9
print vn_10meg_nv
.endc

.end
