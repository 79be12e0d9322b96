* opsweep.spice  operating-point sweep of one device at one corner
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

.param length = @LMIN@

* device, whose own operating-point figures are the vectors kept
vd     d      0      0
vg     g      0      dc 0
vb     b      0      0
xm     d      g      0      b      @MODEL@ w=@WIDTH@ l={length} @FINGERS@
.save @SAVES@

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set appendwrite

foreach length @LENGTHS@
  alterparam length = $length
  reset
  foreach vsb @VSB@
    foreach vds @VDS@
      let v = @SIGN@ * $vds
      alter vd dc = $&v
      let v = -1 * @SIGN@ * $vsb
      alter vb dc = $&v
      dc vg @START@ @STOP@ @STEP@
      echo point $length $vds $vsb >> figures.txt
      wrdata figures.txt all
      destroy all
    end
  end
end
echo done
.endc

.end
