# ---------------------------------------------------------------------------
# op.limits.toml  limits file with a corner that has no temperature
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8

[[corner]]
name    = "slow_hot"
process = "ss"
temp    = 85
