* integrator_parts.spice  input resistor of the SKY130 integrator bench at 15 MHz
* ---------------------------------------------------------------------------

* r1, the end at inn, driven and r0 grounded
vend  end   0     dc 0  ac 1
xrin  0     end   0     sky130_fd_pr__res_high_po_1p41 l=42.25

.control
ac lin 1 15meg 15meg
let admittance = -i(vend)
let rin_ohm = 1 / real(admittance)
let cend_ff = imag(admittance) / (2 * pi * 15e6) * 1e15
print rin_ohm
print cend_ff
.endc

.end
