* unfinished.spice  a deck that stops before its last record
* ---------------------------------------------------------------------------

vd     d      0      0.9
rd     d      0      1k

.control
op
echo id $&i(vd)
quit
echo done
.endc

.end
