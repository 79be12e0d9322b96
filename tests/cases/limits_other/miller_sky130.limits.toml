# --------------------------------------------------------------------------
# miller_sky130.limits.toml  a typical corner at 99 C, which no table covers
# --------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

# ------------------------------------------------------------------ corners
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 99

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 1.98
temp    = -40

# ------------------------------------------------------------------ binding rows
[[spec]]
name   = "gain"
figure = "openloop.gain_db"
min    = 60
unit   = "dB"
about  = "DC open-loop gain, output loaded by 5 kohm and 1 pF"

[[spec]]
name   = "ugf"
figure = "openloop.ugf_mhz"
min    = 100
unit   = "MHz"
about  = "open-loop unity-gain frequency into 1 pF"

[[spec]]
name   = "pm"
figure = "integrator.pm_deg"
min    = 60
unit   = "deg"
about  = "phase margin from a loop probe in the integrator: 10 kohm input, cf feedback, 5 kohm and 1 pF load"
at     = {cf = ["0.9p", "6.3p"]}

[[spec]]
name   = "noise"
figure = "noise.vn_nv"
max    = 12
unit   = "nV/rtHz"
about  = "input-referred noise density at 1 MHz"

[[spec]]
name   = "idd"
figure = "openloop.idd_ma"
max    = 1.0
unit   = "mA"
about  = "supply current, bias reference included"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
max       = 2.0
unit      = "mV"
samples   = 30
statistic = "sigma"
about     = "input offset voltage, sigma over mismatch samples"

# ------------------------------------------------------------------ stretch rows
[[spec]]
name    = "ripple"
figure  = "filter.ripple_db"
min     = 0.4
max     = 0.6
unit    = "dB"
stretch = true
about   = "passband ripple of the assembled fourth-order leapfrog filter"

[[spec]]
name    = "cutoff"
figure  = "filter.cutoff_mhz"
min     = 9.5
max     = 10.5
unit    = "MHz"
stretch = true
about   = "ripple-band edge of the assembled filter"
