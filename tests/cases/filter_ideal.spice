* filter_ideal.spice  ideal leapfrog filter for bench tests
* ---------------------------------------------------------------------------

* A hand-written ideal test netlist of the fourth-order Chebyshev leapfrog, with ideal R and C
* at the prototype values and none of the excess-phase corrections of the real filter.
* With quiet = 1, every resistor but rin1 is noiseless.
.param quiet = 0

.subckt filter vdd vss ref in ibias1 ibias2 ibias3 ibias4 ibias5 ibias6
+ x1 x2 x3 x4 x5 x6 y1 y2 y3 y4 y5 y6

* op-amps
xamp1  vdd   vss   ref   n1    x1    ibias1 miller
xamp2  vdd   vss   ref   n2    x2    ibias2 miller
xamp3  vdd   vss   ref   n3    x3    ibias3 miller
xamp4  vdd   vss   ref   n4    x4    ibias4 miller
xamp5  vdd   vss   ref   n5    x5    ibias5 miller
xamp6  vdd   vss   ref   n6    x6    ibias6 miller

* integrator 1, damped
rin1   in    n1    10k
rfb1   y5    n1    10k        noisy={1 - quiet}
rdamp1 y1    n1    10k        noisy={1 - quiet}
c1     n1    y1    2.6584p

* integrator 2
rin2   y1    n2    10k        noisy={1 - quiet}
rfb2   y6    n2    10k        noisy={1 - quiet}
c2     n2    y2    1.8981p

* integrator 3
rin3   y2    n3    10k        noisy={1 - quiet}
rfb3   y4    n3    10k        noisy={1 - quiet}
c3     n3    y3    3.7658p

* integrator 4, damped by the load termination g5
rin4   y6    n4    10k        noisy={1 - quiet}
rdamp4 y4    n4    19.841k    noisy={1 - quiet}
c4     n4    y4    1.3399p

* inverter A
rin5   y2    n5    10k        noisy={1 - quiet}
rfb5   n5    y5    10k        noisy={1 - quiet}

* inverter B
rin6   y3    n6    10k        noisy={1 - quiet}
rfb6   n6    y6    10k        noisy={1 - quiet}
.ends filter
