* unknown_model.spice  a deck whose device has no model
* ---------------------------------------------------------------------------

vd     d      0      0.9
vg     g      0      0.8
xm     d      g      0      0      nokit_nfet w=10 l=1 nf=2

.control
op
echo id $&i(vd)
echo done
.endc

.end
