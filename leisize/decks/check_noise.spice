* check_noise.spice  input-referred noise at 1 MHz
* ---------------------------------------------------------------------------

@MODELS@
@CELL@
.temp @TEMP@

* supplies and common-mode reference
vdd   vdd   0     @VDD@
vref  ref   0     @VCM@
iref  vdd   ibias @IBIAS@

* open loop with the reference load
vin   inp   ref   dc 0  ac 1
xdut  vdd   0     inp   inn   out   ibias miller
rl    out   ref   @RLOAD@
cl    out   0     @CLOAD@
lfb   out   inn   1g
cfb   inn   ref   1

.control
set num_threads = 1
noise v(out) vin dec 10 1meg 10meg

* meas cannot read a noise analysis, so the density is taken by index (1 MHz first)
setplot noise1
let density = inoise_spectrum[0]
echo figure noise $&density
echo done
.endc

.end
