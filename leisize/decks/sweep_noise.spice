* sweep_noise.spice  drain current noise of one device
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

.param length = @LMIN@

* supplies shared by the slots, every drain current into one sense
vbase  base   0      dc 0  ac 1
vdrain drain  0      dc 0
vbulk  bulk   0      dc 0
hsense sense  0      vdrain 1

* one device a slot, each one VGS step above the last
@SLOTS@

.save inoise_spectrum onoise_spectrum inoise_total onoise_total @SAVES@

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
set appendwrite

* each device's own part of the output noise is kept apart by the summary points
foreach length @LENGTHS@
  alterparam length = $length
  reset
  foreach vsb @VSB@
    let v = -1 * @SIGN@ * $vsb
    alter vbulk dc = $&v
    foreach vds @VDS@
      let v = @SIGN@ * $vds
      alter vdrain dc = $&v
      foreach base @BASES@
        alter vbase dc = $base
        noise v(sense) vbase dec 1 10k 10meg 1
        setplot noise1
        echo point @TEMP@ $length $vds $vsb $base >> noise.txt
        wrdata noise.txt all
        destroy all
      end
    end
  end
end
echo done
.endc

.end
