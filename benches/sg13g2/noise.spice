* noise.spice  input-referred noise density at 1 MHz, SG13G2
* ---------------------------------------------------------------------------

.include ../noise.spice

* common mode of the SG13G2 sizing file, and its supply
.param vcm  = 0.345
.param vdd  = 1.2
