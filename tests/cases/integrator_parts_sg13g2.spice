* integrator_parts_sg13g2.spice  input resistor of the SG13G2 integrator bench at 15 MHz
* ---------------------------------------------------------------------------

* terminal 2, the end at inn, driven and terminal 1 grounded
vend  end   0     dc 0  ac 1
xrin  0     end   0     rppd w=1u l=38.65u

.control
ac lin 1 15meg 15meg
let admittance = -i(vend)
let rin_ohm = 1 / real(admittance)
let cend_ff = imag(admittance) / (2 * pi * 15e6) * 1e15
print rin_ohm
print cend_ff
.endc

.end
