# Dead-zone trim switches at mid-rail

In the block testbench (`benches/ramp_step.sp`, schematic, code 0) the first cut's two halves settled
with 370 to 410 mV between `o2p` and `o2n` at tt, although code 0 asks for only 2.1 kOhm of R_OS
with about 37 uA through it (80 mV). At ss_cold the gap was 350 mV with code 0 and every code gave
nearly the same result.

## Cause

The bypass switches of the trim segments are NMOS devices with their gate at VDD while the resistor
chain sits between 0.4 and 0.8 V. At mid-rail they have 18 to 26 kOhm um at VGS 0.5 to 0.55 V
(tables ron_nmos_tt and ron_nmos_ss_cold), so the "shorted" segments still add several kOhm, most
of all at the slow corners. The dead zone of the low codes is then set by the switches, not by the
rppd segments.

## Fix

No fix yet. Transmission-gate bypasses (PMOS beside each NMOS) and wider switches were tried and made
the real dead zone so narrow that every code rang at tt (23.9 mV with code 0, 7.1 mV with code 6,
wide top-plate switches in the bench). The core keeps the NMOS bypasses, so the trim steps are not
binary, and the code must be found by the trim search at each corner.

On the drawn core of attempt 16 the same cause keeps the planted fault `trim_polarity` from being
caught. With every bypass enable tied high the chain still has several kOhm at ff_hot, so the core
holds no limit cycle and `ramp_stability` passes. Transmission gates doubled the settling error at
every code through their junction capacitance on the chain, and wider NMOS bypasses limit-cycled with
every segment shorted only at 4, 4 and 8 um with a 0.2 kOhm fixed part, where the best ff_hot code
settles to 0.99 mV instead of 0.77 mV. Attempts 16d to 16g in the core's document give the figures.
The core keeps its bypasses, and the fault stands in `signoff/pending`.
