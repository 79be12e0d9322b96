* openloop.spice  open-loop gain, unity-gain frequency and supply current, SG13G2
* ---------------------------------------------------------------------------

.include ../openloop.spice

* common mode of the SG13G2 sizing file, and its supply
.param vcm  = 0.345
.param vdd  = 1.2
