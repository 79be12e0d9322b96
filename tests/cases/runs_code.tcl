# ---------------------------------------------------------------------------
# runs_code.tcl  sizing file that tries to run a command
# ---------------------------------------------------------------------------

set handle [open /tmp/leisize_written w]
set design {}
