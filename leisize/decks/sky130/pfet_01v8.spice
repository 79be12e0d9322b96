* pfet_01v8.spice  pfet_01v8 terminal sweep against VGS and L
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param length = 1
.param width  = 10
.param nf     = 2

* device, source and bulk at ground, so drain and gate are negative
vd    d     0     -0.9
vg    g     0     dc -0.7  ac 1
vb    b     0     0
xm    d     g     0     b     sky130_fd_pr__pfet_01v8 w={width} l={length} nf={nf}

* drain current as a voltage for .noise
hsense sense 0 vd 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach length 0.15 0.25 0.5 1 2 4
  alterparam length = $length
  reset

  * DC at three drain voltages, for gm and gds by central differences
  dc vg 0 -1.8 -0.01 vd -0.85 -0.95 -0.05
  let id = i(vd)
  wrdata pfet_dc_l{$length}.txt id

  * Cgg at 1 MHz, gate-referred noise at 10 kHz to 10 MHz
  foreach vgs 0.8 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.3 1.4
    alter vd dc = -0.9
    alter vg dc = -$vgs
    op
    let idop = i(vd)
    echo "op $length $vgs $&idop"
    ac lin 1 1meg 1meg
    let cgg = -imag(i(vg)) / (2 * pi * 1e6)
    echo "cgg $length $vgs $&cgg"
    noise v(sense) vg dec 1 10k 10meg
    setplot previous
    let vn10k = inoise_spectrum[0]
    let vn100k = inoise_spectrum[1]
    let vn1meg = inoise_spectrum[2]
    let vn10meg = inoise_spectrum[3]
    echo "noise $length $vgs $&vn10k $&vn100k $&vn1meg $&vn10meg"
    destroy all
  end
end
.endc

.end
