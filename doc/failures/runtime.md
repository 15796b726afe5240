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
