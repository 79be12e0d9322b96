* check_openloop.spice  operating point, poles and unity-gain frequency
* ---------------------------------------------------------------------------

@MODELS@
@CELL@
.temp @TEMP@

* supplies and common-mode reference
vdd1  vdd1  0     @VDD@
vdd2  vdd2  0     @VDD@
vref  ref   0     @VCM@

* gain and poles: 5 kohm to vcm and 1 pF
iref1 vdd1  bias1 @IBIAS@
vin1  inp1  ref   dc 0  ac 1
xdut  vdd1  0     inp1  inn1  out1  bias1 miller
rl1   out1  ref   @RLOAD@
cl1   out1  0     @CLOAD@
lfb1  out1  inn1  1g
cfb1  inn1  ref   1

* unity-gain frequency: 1 pF alone
iref2 vdd2  bias2 @IBIAS@
vin2  inp2  ref   dc 0  ac 1
xugf  vdd2  0     inp2  inn2  out2  bias2 miller
cl2   out2  0     @CLOAD@
lfb2  out2  inn2  1g
cfb2  inn2  ref   1

.control
set num_threads = 1
op
@DEVICES@

ac dec 100 1 100g
let gain = mag(v(out1))
let drop = db(gain / gain[0])
meas ac p1_hz when drop=-3.0103 fall=1
let lag = (cph(v(out1)) - cph(v(out1))[0]) * 180 / pi
meas ac p2_hz when lag=-135 fall=1
meas ac ugf_hz when vdb(out2)=0 fall=1
echo figure p1_hz $&p1_hz
echo figure p2_hz $&p2_hz
echo figure ugf_hz $&ugf_hz
echo done
.endc

.end
