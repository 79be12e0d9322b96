# ---------------------------------------------------------------------------
# miller_sky130.tcl  two-stage Miller op-amp sizes, SKY130
# ---------------------------------------------------------------------------

set design {
    name      miller_sky130
    kit       sky130
    topology  miller
    vcm       0.9
    ibias     10e-6
    devices {
        pair   {w 200  l 1    nf 40}
        load   {w 16   l 0.5  nf 4}
        tail   {w 40   l 2    nf 20}
        bias   {w 2    l 2    nf 1}
        second {w 100  l 0.5  nf 20}
        sink   {w 100  l 2    nf 50}
    }
    cc  {w 20 l 20 count 3}
    rz  {w 0.69 l 2}
}
