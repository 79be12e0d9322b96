* check_integrator.spice  loop probe and output noise in the integrator
* ---------------------------------------------------------------------------

@MODELS@
@CELL@
.temp @TEMP@

* supplies and common-mode reference
vdd   vdd   0     @VDD@
vref  ref   0     @VCM@
iref  vdd   ibias @IBIAS@

* dut, input resistor driven from vin, feedback capacitor to the probe
vin   src   ref   dc 0  ac 0
xdut  vdd   0     ref   inn   x     ibias miller
@RIN@
@CF@

* load: two following input resistors and their capacitance
@LOAD@

* loop probe and dc servo
vz    y     x     dc 0  ac 1
iz    0     y     dc 0  ac 0
lfb   y     inn   1g

.control
set num_threads = 1
op
let error_mv = (v(x) - v(ref)) * 1e3
echo figure dc_error_mv $&error_mv

* loop gain from voltage and current injection, at the last falling 0 dB crossing
ac dec 100 10 10g
let tv = -v(x) / v(y)
alter vz ac = 0
alter iz ac = 1
ac dec 100 10 10g
let ix = -i(vz)
let ti = -ix / (ix + 1)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_phase = cph(t) * 180 / pi
meas ac loop_hz when t_db=0 fall=last
meas ac loop_phase find t_phase at=loop_hz
let pm = 180 + loop_phase
echo figure pm_deg $&pm

* output noise with the probe at rest
alter iz ac = 0
noise v(x) vin dec 10 1meg 10meg

* the spectrum is the plot before the integrated noise, whatever its number
setplot previous
let density = onoise_spectrum[0]
echo figure output $&density
echo done
.endc

.end
