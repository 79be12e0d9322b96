# ---------------------------------------------------------------------------
# op.limits.toml  limits file of SKY130 with two corners
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.62
temp    = 85
