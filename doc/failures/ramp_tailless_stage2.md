# Tail-less stage 2

A stage 2 without its tail (the NMOS source at vss, so its current follows the corner and widens the
dead zone at the fast corners) was tried on a core with a saturated stage-1 tail. In the block
testbench (`benches/ramp_step.sp`, schematic, code 0) it held a limit cycle of 8.5 mV at tt and
9.8 mV at ff_hot, and the output common mode ended up to 132 mV from VCM.

## Cause

Without its tail stage 2 is no longer a scaled copy of stage 1, so it does not balance at the point
that the auto-zero stores. Both outputs then have to move in common mode to find the balance, and
the stage-2 common-mode gain, now much higher, destabilises the common-mode loop.

## Fix

Stage 2 keeps its tail from `vbn`, 0.3x the stage-1 tail, as in the first cut.
