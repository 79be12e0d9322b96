* passives.spice  MIM density and poly resistance at one corner
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

* capacitors and resistors, each on its own source
@CARDS@

.control
set num_threads = 1
op
@RESISTANCES@
ac lin 1 1meg 1meg
@CAPACITANCES@
echo done
.endc

.end
