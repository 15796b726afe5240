# Stage-1 DAC start code on the enabling edge

The debug run of one conversion at -39 mV (a hand ngspice run of the converter harness) showed both
MSB bottom plates high for about 0.3 ns after smp fell, a 0.22 V common-mode kick on the top plates
just before the first comparison.

## Cause

The sequencer loaded the start code 10000 on edge 6, the same edge on which smp falls and enables
the bottom-plate drivers. For a moment the drivers drove the previous conversion's code.

## Fix

The sequencer loads the start code on edge 1, while the input is tracked and the drivers are off.
