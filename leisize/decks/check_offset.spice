* check_offset.spice  offset of unity-gain followers with mismatch
* ---------------------------------------------------------------------------

@MODELS@
@CELL@
.temp @TEMP@
.option seed=@SEED@

* supplies and common-mode reference
vdd   vdd   0     @VDD@
vref  ref   0     @VCM@

* followers, each with its own bias reference
@FOLLOWERS@

.control
set num_threads = 1
op
@ECHOES@
echo done
.endc

.end
