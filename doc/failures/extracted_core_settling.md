# Residue gain and settling of the extracted core

With the drawn core in place of the schematic, the settle bench at tt (trim code 0) ended its
residues about 7% short of the schematic's (`fit_gain_err_pct` -7.1 against -0.8) and settled to
3.7 mV instead of 0.3 mV 15 ns after amplification started. At ss_hot it read 12.6 mV (schematic
1.5 mV). All figures come from `signoff sim signoff/ringadc.toml settle --samples 0`, extracted
unless marked.

## Cause

The core's extracted capacitors, not its devices. The extracted netlist with every capacitor
removed settled to 0.012 mV at tt with -1.0% gain error. Removing groups of capacitors in copies of
the extracted netlist (schematic runs of settle at tt) then gave:

| Capacitors removed | err_mv | fit_gain_err_pct |
|---|---|---|
| none | 3.67 | -7.1 |
| every one | 0.012 | -1.0 |
| those to vss and vdd | 0.77 | -7.1 |
| those between the two halves | 1.66 | -7.3 |
| every coupling that touches o2p, o2n or the R_OS taps | 0.074 | -7.2 |
| every coupling that touches g1, o1, s1 or s2 | 0.93 | -1.3 |
| out to g1 only (1.9 fF on the n half, 0.5 fF on the p half) | 1.94 | -1.4 |

Two mechanisms show. A coupling from a half's output to its own g1 adds to Cf through CC: g1 is
driven back to its trip point, so the top plate ends off VCM by that coupling over CC, and the
gain falls by about 3% for each femtofarad. The wiring on the second-stage nodes (o2p, o2n and the
R_OS taps, 4 to 9 fF each against the 3 fF estimates) slows the final approach.

## Fix

The layout script keeps each output off the tracks beside the stage-1 nets. The out-to-g1
coupling fell to 0.75 and 0.45 fF, and settle at tt then read 1.93 mV with -4.2% gain error, at
ss_hot 9.75 mV with -2.7%. The gain error is removed by the weight fit in dc16, and convert at tt
(nominal weight) still met convert_typical with 2.86 LSB. The slow approach is not fixed: the core
was sized against 3 fF wire estimates on o2p and o2n, and needs either less wiring there or more
stage-2 current against the drawn loads. residue_settle and residue_ripple stand in
`signoff/pending`.

## Second fix: twice the stage-2 current

The waveform of the drawn core at ss_hot (code 2) shows no slow creep but a ring: both halves and
vcmfb swing together with a 5 to 6 ns period that has not died out 15 ns into the phase. The note on
the common-mode ring later showed that this ring is mostly common mode, each half's own loop
excited alike, on top of a slow differential approach. With the
stage-2 devices and trim switches made k times wider and every rppd k times shorter in a copy of the
extracted netlist, ss_hot (code 2, first two residues) read 4.62 mV at k = 1.5 and 1.22 mV at k = 2,
against 9.75; halving every capacitor on o2p, o2n and the R_OS taps at k = 2 then changed nothing
(1.48 mV). The o2p and o2n poles scale with the stage-2 current, so twice the current makes the
drawn wiring as harmless as the 3 fF estimates were. A drawn variant that moved the trim2 segment
next to o2p with a PMOS bypass was worse at every corner (doc/ramp_core.md, attempt 15).

The core now has stage 2 at 0.6x of stage 1 (about 70 uA at tt) and R_OS at 0.55 kOhm fixed plus
4, 2 and 1 kOhm (attempt 16). Drawn and extracted, with the code of each corner chosen from the
first two residues, ss_hot reads 0.26 mV (code 3), ff_hot 0.37 (code 2), tt 0.78 (code 3), ss_cold
0.99 (code 3) and fs_cold 0.62 (code 2), with ripple 0.6 to 0.85 mV. The full settle bench at ss_hot,
code 3, still reads 4.40 mV on the +0.375 V residue (signoff sim, extracted, ss_hot, trim_code=3),
and tt, code 3, reads 0.78 mV with 0.76 mV of ripple (signoff sim, extracted, tt, trim_code=3) and ff_hot, code 2, 0.67 mV with 0.85 mV of ripple (signoff sim, extracted, ff_hot, trim_code=2), so the fix is partial.

`make trim` then chose its codes for this core on the block testbench (tt 0, ss_hot 7, ss_cold 1,
ff_hot 1, fs_cold 0; no code met the acceptance rule). With those codes the settle bench reads
(`signoff sim signoff/ringadc.toml settle --samples 0`, extracted core, commit 441cff0):

| Corner | Code | err_mv | ripple_mv | hold_pp_mv | lin_mv | offset_mv |
|---|---|---|---|---|---|---|
| tt | 0 | 0.29 | 0.29 | 0.006 | 0.17 | 3.16 |
| ss_hot | 7 | 2.47 | 2.45 | 0.087 | 0.95 | 3.00 |
| ss_cold | 1 | 1.66 | 1.63 | 0.006 | 0.50 | 0.25 |
| ff_hot | 1 | 0.77 | 0.73 | 0.003 | 0.13 | 3.70 |
| fs_cold | 0 | 0.23 | 0.41 | 0.008 | 0.12 | 3.43 |

tt and fs_cold now meet both settling rows, and the miss at ss_hot fell from 9.75 to 2.47 mV.
residue_settle and residue_ripple stay in `signoff/pending` for ss_hot, ss_cold and ff_hot. The
codes that the block testbench picks and the best codes of the full chain differ by up to four
steps at ss_hot, because the error is not monotonic in the code: it follows where the
common-mode ring and the slow differential approach stand at 15 ns (see the note on the
common-mode ring, which also moved the trim search to the settling bench).
