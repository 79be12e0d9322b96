# ---------------------------------------------------------------------------
# filter.tcl  leapfrog filter prototype and the op-amp it uses
# ---------------------------------------------------------------------------

# A fourth-order Chebyshev I low-pass with its ripple-band edge at edge, built from
# integrators on the unit resistor r. pm is the phase margin that the fit of each
# inverter's capacitors holds at every corner of the op-amp's locked limits.

set filter {
    order       4
    ripple      0.5
    edge        10e6
    r           10e3

    opamp       designs/miller_sky130.tcl
    integrator  designs/integrator.tcl

    targets {
        pm      63
    }
}
