# ---------------------------------------------------------------------------
# op.limits.toml  limits file with a corner line that is not a key
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process tt
temp    = 27
