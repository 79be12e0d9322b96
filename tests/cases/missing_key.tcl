# ---------------------------------------------------------------------------
# missing_key.tcl  sizing without the load mirror's length
# ---------------------------------------------------------------------------

set design {
    name      missing_key
    kit       sky130
    topology  miller
    vcm       0.9
    ibias     10e-6
    devices {
        pair   {w 20 l 1    nf 4}
        load   {w 4         nf 2}
        tail   {w 8  l 2    nf 4}
        bias   {w 2  l 2    nf 1}
        second {w 10 l 0.5  nf 2}
        sink   {w 10 l 2    nf 5}
    }
    cc  {w 10 l 10 count 1}
    rz  {w 0.69 l 2}
}
