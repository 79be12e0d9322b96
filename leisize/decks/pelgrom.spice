* pelgrom.spice  mismatch samples of device pairs at three areas
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@
.option seed=@SEED@

* reference current per square, copied into every device by its area
iref   0      ref    dc 1u
vref   ref    0      0

* pairs, each device diode connected
@PAIRS@

.control
set num_threads = 1
foreach current @CURRENTS@
  alter iref dc = $current
  op
@ECHOES@
  destroy all
end
echo done
.endc

.end
