* sweep.spice  gm/ID sweep of one device at one corner
* ---------------------------------------------------------------------------

@MODELS@
.temp @TEMP@

.param length = @LMIN@

* device driven at the gate
vd     d      0      0
vg     g      0      dc 0  ac 1
vb     b      0      0
xm     d      g      0      b      @MODEL@ w=@WIDTH@ l={length} @FINGERS@

* twin driven at the drain
vd2    d2     0      0  ac 1
vg2    g2     0      0
vb2    b2     0      0
xm2    d2     g2     0      b2     @MODEL@ w=@WIDTH@ l={length} @FINGERS@

* twin driven at the source
vd3    d3     0      0
vg3    g3     0      0
vs3    s3     0      0  ac 1
vb3    b3     0      0
xm3    d3     g3     s3     b3     @MODEL@ w=@WIDTH@ l={length} @FINGERS@

* drain current as a voltage for .noise
hsense sense  0      vd     1

.control
set num_threads = 1

foreach length @LENGTHS@
  alterparam length = $length
  reset
  foreach vsb @VSB@
    foreach vds @VDS@

      * drain current
      let v = @SIGN@ * $vds
      alter vd dc = $&v
      alter vd2 dc = $&v
      alter vd3 dc = $&v
      let v = -1 * @SIGN@ * $vsb
      alter vb dc = $&v
      alter vb2 dc = $&v
      alter vb3 dc = $&v
      dc vg @START@ @STOP@ @STEP@
      let id = -1 * @SIGN@ * i(vd)
      echo id $length $vds $vsb $&id
      destroy all

      * gm
      dc vg @UPSTART@ @UPSTOP@ @STEP@
      let iup = -1 * @SIGN@ * i(vd)
      set up = $curplot
      dc vg @DOWNSTART@ @DOWNSTOP@ @STEP@
      let gm = ({$up}.iup + @SIGN@ * i(vd)) / (2 * @DELTA@)
      echo gm $length $vds $vsb $&gm
      destroy all

      * gds
      let v = @SIGN@ * ($vds + @DELTA@)
      alter vd dc = $&v
      dc vg @START@ @STOP@ @STEP@
      let iup = -1 * @SIGN@ * i(vd)
      set up = $curplot
      let v = @SIGN@ * ($vds - @DELTA@)
      alter vd dc = $&v
      dc vg @START@ @STOP@ @STEP@
      let gds = ({$up}.iup + @SIGN@ * i(vd)) / (2 * @DELTA@)
      echo gds $length $vds $vsb $&gds
      destroy all
      let v = @SIGN@ * $vds
      alter vd dc = $&v

      * gmb, from the body moved towards the source
      let v = -1 * @SIGN@ * ($vsb - @DELTA@)
      alter vb dc = $&v
      dc vg @START@ @STOP@ @STEP@
      let iup = -1 * @SIGN@ * i(vd)
      set up = $curplot
      let v = -1 * @SIGN@ * ($vsb + @DELTA@)
      alter vb dc = $&v
      dc vg @START@ @STOP@ @STEP@
      let gmb = ({$up}.iup + @SIGN@ * i(vd)) / (2 * @DELTA@)
      echo gmb $length $vds $vsb $&gmb
      destroy all
      let v = -1 * @SIGN@ * $vsb
      alter vb dc = $&v

      * capacitances at 1 MHz and gate-referred noise at each VGS
      foreach vgs @VGS@
        let v = @SIGN@ * $vgs
        alter vg dc = $&v
        alter vg2 dc = $&v
        alter vg3 dc = $&v
        ac lin 1 1meg 1meg
        let cgg = -1 * imag(i(vg)) / (2 * pi * 1e6)
        let cgd = imag(i(vg2)) / (2 * pi * 1e6)
        let cdd = -1 * imag(i(vd2)) / (2 * pi * 1e6)
        let cdg = imag(i(vd)) / (2 * pi * 1e6)
        let cbg = imag(i(vb)) / (2 * pi * 1e6)
        let cbd = imag(i(vb2)) / (2 * pi * 1e6)
        let cgs = imag(i(vg3)) / (2 * pi * 1e6)
        let cds = imag(i(vd3)) / (2 * pi * 1e6)
        let css = -1 * imag(i(vs3)) / (2 * pi * 1e6)
        echo ac $length $vds $vsb $vgs $&cgg $&cgd $&cdd $&cdg $&cbg $&cbd $&cgs $&cds $&css
        noise v(sense) vg dec 1 10k 10meg
        setplot previous
        echo noise $length $vds $vsb $vgs $&inoise_spectrum
        destroy all
      end
    end
  end
end
echo done
.endc

.end
