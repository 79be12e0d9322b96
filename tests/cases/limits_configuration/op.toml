# ---------------------------------------------------------------------------
# op.toml  configuration that adds a cold fast corner to its limits
# ---------------------------------------------------------------------------

include = "signoff/op.limits.toml"

[[corner]]
name    = "fast_cold_high_rc"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "high"
cap     = "high"

[[bench]]
name       = "integrator"
deck       = "benches/integrator.spice"
as_printed = ["dc_error_mv"]
