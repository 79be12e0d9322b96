# ---------------------------------------------------------------------------
# garbled.tcl  sizing file cut off inside its dict
# ---------------------------------------------------------------------------

set design {
    name      garbled
    kit       sky130
    topology  miller
    devices {
        pair   {w 20 l 1    nf 4}
        load   {w 4  l 0.5
