# Sequencer outputs above bit 31 never reached ngspice

The first co-simulation smoke run showed smp and amp never switching.

## Cause

ngspice's stock Verilator shim for vlnggen tests output bits with a 32-bit `(1 << i)`, so bits 32
to 42 of the 43-bit output vector were lost. The shim also freed the Verilator context that the
model keeps reading.

## Fix

`rtl/Makefile.inc` builds from a copy of the shim patched to `1ULL <<` with the context kept alive.
The copy is made at build time in `build/cosim/` and never committed.
