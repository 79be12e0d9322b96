* sweep_dc.spice  drain current and its derivatives of one device
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

* shared terminals and one device for each length, whose drain currents are the only
* vectors kept
vd     d      0      0
vg     g      0      dc 0
vb     b      0      0
@DEVICES@
.save @SAVES@

* the kit's tolerances for the differences of currents that give gm, gds and gmb
@TOLERANCES@

.control
set num_threads = 1

foreach vsb @VSB@
  foreach vds @VDS@

    * drain current
    let v = @SIGN@ * $vds
    alter vd dc = $&v
    let v = -1 * @SIGN@ * $vsb
    alter vb dc = $&v
    dc vg @START@ @STOP@ @STEP@
@ID@
    destroy all

    * gm
    dc vg @UPSTART@ @UPSTOP@ @STEP@
@UP@
    set up = $curplot
    dc vg @DOWNSTART@ @DOWNSTOP@ @STEP@
@GM@
    destroy all

    * gds
    let v = @SIGN@ * ($vds + @DELTA@)
    alter vd dc = $&v
    dc vg @START@ @STOP@ @STEP@
@UP@
    set up = $curplot
    let v = @SIGN@ * ($vds - @DELTA@)
    alter vd dc = $&v
    dc vg @START@ @STOP@ @STEP@
@GDS@
    destroy all
    let v = @SIGN@ * $vds
    alter vd dc = $&v

    * gmb, from the body moved towards the source
    let v = -1 * @SIGN@ * ($vsb - @DELTA@)
    alter vb dc = $&v
    dc vg @START@ @STOP@ @STEP@
@UP@
    set up = $curplot
    let v = -1 * @SIGN@ * ($vsb + @DELTA@)
    alter vb dc = $&v
    dc vg @START@ @STOP@ @STEP@
@GMB@
    destroy all
  end
end
echo done
.endc

.end
