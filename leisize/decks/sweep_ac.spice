* sweep_ac.spice  terminal admittances of one device
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

.param length = @LMIN@

* supplies shared by the slots, with the drain and source drives
vbase  base   0      dc 0
vdrain drain  0      dc 0
vdrive drive  0      dc 0  ac 1
vbulk  bulk   0      dc 0
vsrc   source 0      dc 0  ac 1

* Each slot sits one VGS step above the last and holds three copies of the device, driven
* at the gate, the drain and the source, each terminal current on its own source.
@SLOTS@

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
    let v = -1 * @SIGN@ * $vsb
    alter vbulk dc = $&v
    foreach vds @VDS@
      let v = @SIGN@ * $vds
      alter vdrain dc = $&v
      alter vdrive dc = $&v
      foreach base @BASES@
        alter vbase dc = $base
        ac dec 1 10k 10meg
        echo point @TEMP@ $length $vds $vsb $base >> admittances.txt
        wrdata admittances.txt all
        destroy all
      end
    end
  end
end
echo done
.endc

.end
