# ---------------------------------------------------------------------------
# integrator_high_r.tcl  integrator with twice the resistor and half the cf
# ---------------------------------------------------------------------------

# The same cutoffs as the reference integrator from twice its input resistor and half its
# cf, driving a 2 pF load. Beta is smaller, so the input pair's capacitance costs more loop
# bandwidth.

set integrator {
    rin     20e3
    cf      {0.45e-12 3.15e-12}
    cutoff  {15e6     6e6}
    rload   10e3
    cload   2e-12
    ibias   10e-6

    targets {
        gain100     1.1
        slow        {slow_hot slow_cold}
        gain        61
        pm          63
        window      0.060
        lag         15
    }
}
