* geometry.spice  drawn shapes beside the table's shape at one corner
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

* shared terminals
vd     d      0      dc @VDS@
vg     g      0      dc 0
vs     s      0      dc 0
vb     b      0      dc 0

* each device behind four 0 V sources, whose currents are the only vectors kept
@DEVICES@

.control
set num_threads = 1
set numdgt = 9

* print shows the real and imaginary parts that echo would cut to the real part
foreach vgs @VGS@
  let v = @SIGN@ * $vgs
  alter vg dc = $&v
  op
  echo point op $vgs
  print all
  destroy all
  foreach column g d s
    alter v$column acmag = 1
    ac lin 1 1meg 1meg
    echo point $column $vgs
    print all
    destroy all
    alter v$column acmag = 0
  end
end
echo done
.endc

.end
