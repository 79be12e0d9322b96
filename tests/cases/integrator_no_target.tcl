# ---------------------------------------------------------------------------
# integrator_no_target.tcl  reference integrator without its lag target
# ---------------------------------------------------------------------------

set integrator {
    rin     10e3
    cf      {0.9e-12 6.3e-12}
    cutoff  {15e6    6e6}
    rload   5e3
    cload   1e-12
    ibias   10e-6

    targets {
        gain100     1.1
        slow        {slow_hot slow_cold}
        gain        61
        pm          63
        window      0.060
    }
}
