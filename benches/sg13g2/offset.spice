* offset.spice  input offset voltage in a unity-gain follower, SG13G2
* ---------------------------------------------------------------------------

.include ../offset.spice

* common mode of the SG13G2 sizing file, and its supply
.param vcm  = 0.345
.param vdd  = 1.2
