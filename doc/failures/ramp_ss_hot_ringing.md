# Ringing at ss_hot and common-mode error after enable at the slow corners

With the present core the settle bench at ss_hot (`signoff sim signoff/ringadc.toml settle --corner
ss_hot --samples 0`, schematic, code 2 from the trim search) gives `err_mv` 2.72 and `ripple_mv`
2.67, and the block testbench rings at every code there (0.96 to 7.5 mV). The bias bench ends the
first amplify phase after enable 40 mV (ss_hot) and 47 mV (ss_cold) from VCM, and every later phase
within 8 mV.

## Cause

At ss_hot the stage currents are at their lowest (170 uA in auto-zero against 259 uA at tt), while
the high temperature lowers the thresholds of the output devices, which were doubled to damp ff_hot.
The inner stages are then too slow for the output stage at every dead-zone code. The common-mode error on the first phase has its own cause and fix,
described in the note on the common-mode error after enable.

## Fix

No fix yet. More stage-1 current at the slow corners needs more tail headroom than the 79 mV left at
ss_cold, and the output devices cannot shrink without ringing at tt and ff_hot.
