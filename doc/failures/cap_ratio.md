# Capacitor weights out of ratio

The first clean-clone CI run missed `convert_typical` by a hair (3.06 LSB at tt, 20 MS/s) and the
settle bench's zero residue ended 31 mV off zero at the ring-amplifier output.

## Cause

Both arrays built each binary weight as one square cap_cmim scaled in area. The kit's MIM model
adds perimeter capacitance (0.04 fF/um), so a 16 Cu square carried 2.9 fF of edge where sixteen
units carry 11.5 fF. Stage 1's MSB came out 1.6 LSB light against the rest of the array and stage
2's MSB 4.5% light, which no single fitted weight removes. One square per weight also gave each
weight one mismatch draw instead of one per unit.

## Fix

Every weight, the dummies and Cf are now separate unit instances: 30 fF units in cdac1, 5 fF units
in cdac2. At tt the zero residue now ends within 0.03 mV of zero, and `convert_typical` reads
2.72 LSB (`signoff sim signoff/ringadc.toml convert --corner tt --at lp=0`, schematic).
