# ---------------------------------------------------------------------------
# folded_short_pair_sg13g2.tcl  folded SG13G2 op-amp with a 0.4 um pair
# ---------------------------------------------------------------------------

set design {
    name      miller_sg13g2
    kit       sg13g2
    topology  miller
    first     folded
    vcm       0.340
    ibias     1e-05
    devices {
        pair    {w 120  l 0.4  nf 30}
        tail    {w 144  l 0.5  nf 36}
        sink    {w 56   l 2    nf 14}
        ncas    {w 8    l 0.5  nf 2}
        load    {w 16   l 0.7  nf 8}
        pcas    {w 32   l 0.5  nf 16}
        second  {w 52   l 0.25 nf 13}
        sink2   {w 140  l 2    nf 35}
        bias    {w 4    l 2    nf 1}
        pbias   {w 4    l 2    nf 1}
        pdiode  {w 8    l 0.5  nf 2}
        ncbias  {w 8    l 0.5  nf 2}
        ncstack {w 4    l 0.5  nf 1}
        ncdrop  {w 2.7  l 8    nf 1}
        pcbias  {w 4    l 2    nf 1}
        pcdrop  {w 2    l 1.6  nf 1}
        pcstack {w 4    l 0.5  nf 2}
    }
    cc  {w 17.000 l 17.000 count 4}
    rz  {w 1.0 l 4.000}
}
