# Whole-converter run time

At the block benches' tolerances a dc16 run (1.53 us, about 400 MOS) was heading for 40 minutes on
one core, against the 9 minutes planned.

## Cause

ngspice lowers the truncation tolerance trtol from 7 to 1 whenever XSPICE devices are present, and
the decks also carried reltol 1e-4. A 60 ns sample took 2669 accepted and 713 rejected steps.

## Fix

`benches/converter.inc` sets `reltol=1e-3 xtrtol=7`. The same 60 ns sample then took 1043 accepted
and 121 rejected steps, three times faster. The settle, bias and noise benches keep reltol 1e-4,
because their figures are sub-millivolt waveforms.

## Second cut

A dc16 run at tt took 10 min 9 s (609 s of CPU) with `signoff sim`, and the CI budget has no room
for the blocks still to come. An accepted-step histogram of a dc16 run at ss_hot (hand run,
schematic) showed why a coarser TSTEP alone gains little: of 32156 steps, only 1879 sat at the
200 ps limit, and 21500 were shorter than 50 ps, around the clock and switch edges.

Three hand runs of the dc16 deck at tt, on the same schematic with the sequencer holding `smp` low
in reset, compare the settings. Every one published the same 30 codes, so the same weight (33),
endpoint error (0.58 LSB) and gain error.

| Settings | Steps | CPU time |
|---|---|---|
| gear, TSTEP 50 ps (reference) | 46446 | 874 s |
| gear, TSTEP 500 ps, abstol 1e-10 | 32260 | 613 s |
| trap, TSTEP 500 ps, abstol 1e-10 | 27014 | 440 s |

The dc16 deck now uses trap, a 500 ps TSTEP and abstol 1e-10 on top of the converter harness's
reltol 1e-3. The convert deck keeps gear until a run of its own has been checked the same way.

With `signoff sim signoff/ringadc.toml dc16 --corner CORNER --samples 0` on the final schematic,
the new deck took 26847 steps at tt against 33220 for the previous deck, and 26285 to 27233 at
ss_hot, ss_cold and ff_hot. Its CPU times there, 602 to 656 s, were taken with five to seven of
the machine's eight cores busy, against 609 s for the previous deck at tt on a quieter machine, so
compare the step counts or the hand runs above, which shared one load.
