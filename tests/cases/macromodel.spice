* macromodel.spice  two-pole op-amp model for bench tests
* ---------------------------------------------------------------------------

* Every element but rn is noiseless, so the input-referred density is that of rn alone,
* unless noisy2 = 1 adds the noise of r2 behind the first pole.
* A small rout keeps the current injection of the loop probe finite.
.param a0 = 1000  f1 = 100k  f2 = 200meg  vos = 0  rnoise = 5k  rsupply = 3.6k  rout = 10  noisy2 = 0
.param cin = 0

.subckt miller vdd vss inp inn out ibias

* input offset and noise
voff  inp   ip    {vos}
rn    ip    ipn   {rnoise}

* input capacitance
cin   inn   vss   {cin}

* first pole
g1    vss   n1    ipn   inn   {a0 / 1k}
r1    n1    vss   1k    noisy=0
c1    n1    vss   {1 / (6.283185307 * f1 * 1k)}

* second pole
g2    vss   n2    n1    vss   1m
r2    n2    vss   1k    noisy={noisy2}
c2    n2    vss   {1 / (6.283185307 * f2 * 1k)}
eout  no    vss   n2    vss   1
rout  no    out   {rout}     noisy=0

* supply and bias loads
rsup  vdd   vss   {rsupply}  noisy=0
rbias ibias vss   10k        noisy=0
.ends miller
