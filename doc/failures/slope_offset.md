# Stage-1 decisions offset by the input slope at 20 MS/s

The 16-sample sine near Nyquist at 20 MS/s (`signoff sim signoff/ringadc.toml convert --corner tt
--at lp=0`, schematic) left 1.27 LSB rms after the four-parameter sine fit, 48.1 dB, while the
8-sample record at 5 MS/s stayed near 0.2 LSB. The largest errors, about -2.7 and +2.6 LSB, fell on
the two samples nearest mid-scale, where the input slope is largest.

## Cause

A hand run of the same deck with the inner nodes saved (47.9 dB) separates the stages. The value that the
ring amplifier amplified, read back as the residue over 16 plus the stage-1 DAC level, fits the
sine within 0.05 LSB rms, so sampling, stage 1 and the ring amplifier are linear. The error is in
stage 2, which read 63 and 0 on those two samples where the residue asked for 66.3 and -2.8: the
residue had left the stage-2 range. Stage 1 had chosen a code one step away from the sampled input
by more than the 23.4 mV overlap.

The stage-1 comparator and the ring amplifier do not share a zero. While the input is tracked, the
array current (about 1 pF times the input slope, 20 uA per side at mid-scale) flows to VCM through
the top-plate switches of cdac1, so the top plates sit away from VCM when `smpe` opens. The hand run
shows the top-plate difference at the sampling instant in proportion to the slope: +35.9 mV at
+40.4 mV/ns, 13.2 mV at 18 mV/ns and 0.6 mV at 2.9 mV/ns. The ring amplifier auto-zeroes at the
same instant and later nulls its inputs back to that voltage, so the residue is right. The
comparator instead decides against zero difference, so every stage-1 decision carries an offset
proportional to the slope, more than 27 mV at mid-scale. At 5 MS/s the slope is 4.7 times smaller
and the offset stays inside the overlap.

Replacing the two clipped stage-2 codes with the unclipped values from the residue leaves
0.26 LSB rms, close to the 0.29 LSB of ideal quantization.

## Fix

No fix yet. The offset falls with the resistance of the top-plate switches, but every wider
switch injects more common-mode charge onto the top plates when `smpe` opens, and the ring
amplifier multiplies that by about 26 at its output. Three variants of cdac1 were tried in hand
runs at tt (schematic), each with the smpe buffers at eight units:

| Top-plate switches | Top-plate difference at 40 mV/ns | convert, 20 MS/s | `bias.cm_err_mv` |
|---|---|---|---|
| 5 um pairs to VCM (as built) | 35.9 mV | 47.9 dB, 2.72 LSB | 12.8 mV |
| 20 um pairs to VCM | 10.4 mV | 58.2 dB, 0.75 LSB | 90.8 mV |
| 2.5 um pairs to VCM, 7.5 um pair from xp to xn | not run | not run | 23.3 mV |
| 15 um pairs to VCM, half-size dummies on each top plate | not run | not run | 54.9 mV |

The 20 um switches confirm the cause: the offset fell in proportion, no residue left the stage-2
range, and the record reached 58.2 dB. The common-mode error of the ring amplifier then misses
`cmfb_startup` by more than four times, so the cell keeps its 5 um switches. A fix needs a
stage-1 decision that shares the ring amplifier's zero, for example a comparator that
auto-zeroes on its own input capacitors at the `smpe` edge, or a top-plate switch whose
resistance falls without more channel charge (a shorter, gate-boosted NMOS). Either is a change
to cdac1 or strongarm that needs its own round of the settle, bias and convert benches.
