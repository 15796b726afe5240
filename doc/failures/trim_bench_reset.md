# Trim testbench against the chain

The trim search ranks its codes by `lin_mv` from the block testbench (`benches/ramp_step.sp`). At
ss_hot that testbench read about 11 mV at every code with the zero residue at -15.1 mV, while the
settle bench, with the whole chain and the same code 7, read 0.95 mV and -3.6 mV. The ranking at the
slow corners therefore followed the testbench, not the core.

## Cause

The testbench still reset its top plates with a 5 um transmission-gate pair to VCM on each side,
the cdac1 of the first cut. cdac1 now uses a 10 um NMOS bridge between the plates, 1 um pairs for
the common mode and delayed dummies, and their charge injection at the end of tracking sets a
different stored offset.

## Fix

`benches/ramp_step.sp` carries cdac1's own top-plate switches, driven the same way. At ss_hot,
code 7, it now reads `lin_mv` 0.85 mV and a zero residue of -3.3 mV (`signoff sim
signoff/ringadc.toml ramp_step --corner ss_hot`, extracted core). `make trim` was run again and
chose the same code at every corner.
