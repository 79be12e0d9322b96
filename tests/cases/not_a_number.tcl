# ---------------------------------------------------------------------------
# not_a_number.tcl  sizing with a width that is no number
# ---------------------------------------------------------------------------

set design {
    name      not_a_number
    kit       sky130
    topology  miller
    vcm       0.9
    ibias     10e-6
    devices {
        pair   {w twenty l 1 nf 4}
        load   {w 4  l 0.5  nf 2}
        tail   {w 8  l 2    nf 4}
        bias   {w 2  l 2    nf 1}
        second {w 10 l 0.5  nf 2}
        sink   {w 10 l 2    nf 5}
    }
    cc  {w 10 l 10 count 1}
    rz  {w 0.69 l 2}
}
