# ---------------------------------------------------------------------------
# hand_miller_sky130.tcl  hand sizing of miller_sky130 at commit 8152fd1
# ---------------------------------------------------------------------------

set design {
    name      miller_sky130
    kit       sky130
    topology  miller
    first     plain
    vcm       0.86
    ibias     10e-6
    devices {
        pair   {w 200  l 1    nf 40}
        load   {w 80   l 0.5  nf 8}
        tail   {w 110  l 1    nf 22}
        bias   {w 5    l 1    nf 1}
        second {w 400  l 0.4  nf 40}
        sink   {w 275  l 1    nf 55}
    }
    cc  {w 15.6 l 15.6 count 4}
    rz  {w 2.85 l 3}
}
