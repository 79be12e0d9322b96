* offset.spice  input offset voltage in a unity-gain follower
* ---------------------------------------------------------------------------

.param vcm  = 0.890
.param vdd  = 1.8

* supplies and common-mode reference
vdd   vdd   0     {vdd}
vref  ref   0     {vcm}
iref  vdd   ibias 10u

* dut
xdut  vdd   0     ref   out   out   ibias miller

.control
op
let vos_mv = (v(out) - v(ref)) * 1e3
print vos_mv
.endc

.end
