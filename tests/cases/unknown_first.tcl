# ---------------------------------------------------------------------------
# unknown_first.tcl  Miller sizing with an unknown first stage
# ---------------------------------------------------------------------------

set design {
    name      small_miller_sg13g2
    kit       sg13g2
    topology  miller
    first     telescopic
    vcm       0.6
    ibias     10e-6
    devices {
        pair   {w 20 l 1    nf 4}
        load   {w 4  l 0.5  nf 2}
        tail   {w 8  l 2    nf 4}
        bias   {w 2  l 2    nf 1}
        second {w 10 l 0.5  nf 2}
        sink   {w 10 l 2    nf 5}
    }
    cc  {w 10 l 10 count 1}
    rz  {w 0.5 l 2}
}
