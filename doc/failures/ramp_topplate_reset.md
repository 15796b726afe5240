# Residue memory from the top-plate reset at the slow corners

With the real stage-1 SAR walk on the bottom plates, the block testbench (`benches/ramp_step.sp`,
schematic) puts the zero residue 12 to 15 mV below zero at ss_cold and ss_hot and gives lin_mv of 11
to 14 mV, for every core variant and trim code tried. At tt, ff_hot and fs_cold the same residue
is within 0.4 mV. The settle bench does not show it (lin_mv 0.69 mV at ss_cold with the first cut),
because its stage-1 code is fixed and the bottom plates move by at most a few tens of millivolts.

## Cause

When tracking starts the bottom plates jump from the last SAR level to the new input, which kicks
the top plates by up to 0.34 V differential. The top-plate switches to VCM (5/0.3 um transmission
gates, as in cdac1) then have about 2.7 kOhm at ss_cold, a 2.9 ns time constant on the 1.1 pF top
plate, and 15 ns of smpe leave about 3 mV. That remainder is sampled with the input and reaches the
output as an error that depends on the previous conversion. With 20 um switches in the testbench
lin_mv at ss_cold falls from 11.3 to 0.16 mV with the first-cut core.

## Fix

None in the ring amplifier, which cannot reach the top plates while they are reset. The fix belongs
to cdac1 (a faster top-plate reset at ss_cold and ss_hot that still meets its injection budget) and
to a converter bench that walks stage 1 through full-scale codes at the slow corners.
