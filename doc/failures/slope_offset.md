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

The top plates are now tied to each other by a bridge switch, which carries the differential
array current, while 1 um transmission gates to VCM hold only the common mode. The bridge is a
10 um NMOS (L = 0.3 um) from xp to xn with a 4 um NMOS dummy on each plate. A separate inverter
turns the dummies on one gate after `smpet` falls, and the `smpet` buffer is four units wide.

A bridge between two equal plates splits its channel charge evenly, so its injection is common
mode alone, and a dummy of the same type tracks it over the corners. A pair to VCM splits its
charge unevenly, which is why wider pairs and PMOS bridge partners moved the output common mode
with the corner. The dummies must switch after the bridge, because charge that reaches the top
plates before the ring amplifier's auto-zero opens is absorbed in its zero and cannot cancel
charge that arrives later.

### Results

The table compares the cell of commit d6fc527 (the devices are unchanged since) with the
previous cell (5 um pairs, as in commit a4c841e). Every figure is from `signoff sim signoff/ringadc.toml BENCH --samples 0` on the
extracted core, with the other cells as schematics, unless it is marked as a hand run.

| Run | Corner | Figure | 5 um pairs | Bridge |
|---|---|---|---|---|
| `convert --at lp=0` | tt | `sndr_db` | 48.1 dB (first section, schematic) | 59.3 dB |
| `convert --at lp=0` | tt | `max_err_lsb` | not rerun | 0.68 LSB |
| `convert --at lp=1` | tt | `sndr_db` | not rerun | 60.2 dB |
| `convert --at lp=1` | tt | `max_err_lsb` | not rerun | 0.33 LSB |
| `bias` | tt | `cm_err_mv` | 10.2 mV | 7.1 mV |
| `bias` | ff_hot | `cm_err_mv` | 6.0 mV (hand run of the bias deck) | 5.0 mV |
| `bias` | ss_cold | `cm_err_mv` | 34.1 mV | 36.2 mV |
| `bias` | ss_hot | `cm_err_mv` | 33.7 mV (hand run of the bias deck) | 29.0 mV |
| `settle` | tt | `err_mv` | 1.93 mV | 1.91 mV |
| `settle` | tt | `offset_mv` | 3.30 mV | 3.09 mV |
| `settle` | tt | `lin_mv` | 0.17 mV | 0.18 mV |

Both speeds now meet `convert_sndr` with more than 3 dB to spare, and the two samples nearest
mid-scale (codes 529 and 493 at 20 MS/s) are within 0.26 LSB of the sine fit. The output common
mode improves at tt, ff_hot and ss_hot, but the first amplify phase after enable at ss_cold is
2.1 mV further from VCM than before. Both cells miss `cmfb_startup` at ss_cold and ss_hot, on
that first phase, while the ring-amplifier bias starts. `settle.err_mv` misses its 1 mV limit at
tt with either cell.

Dummy width trades ff_hot against ss_cold. In hand runs of the bias deck (extracted core,
uncommitted working tree), 3.8 um dummies bring ss_cold to 34.2 mV, but the ff_hot common mode
rises by about 11 mV for each micrometre of dummy width removed, so ff_hot would rise above its
previous 6.0 mV (not run at 3.8 um). Neither a two-unit `smpet` buffer (36.3 mV)
nor a one-unit dummy inverter (36.8 mV) moves the ss_cold figure, and 2 um pairs make both corners
worse (37.5 mV at ss_cold, 7.7 mV at ff_hot).

### Attempts

Each variant was screened with a hand deck, `benches/bias.sp` with the first sample taken on a
40 mV/ns differential ramp, on the extracted core (uncommitted working tree). It reports the
top-plate difference where `smpet` crosses VDD/2 and the largest output common mode at the end of
the first four amplify phases. Without the ramp it reproduces `bias` to 0.1 mV, and at ss_cold
the ramp adds 2 to 5 mV to the first phase. Widths are per
device, L = 0.3 um throughout, and the `smpet` buffer is one unit unless noted.

| Top-plate switches | Corner | Top-plate difference | Output common mode |
|---|---|---|---|
| 5 um pairs to VCM (previous cell) | tt | 38.3 mV | 10.2 mV |
| 5 um pairs to VCM (previous cell) | ff_hot | 28.2 mV | 6.0 mV |
| 5 um pairs to VCM (previous cell) | ss_cold | 62.1 mV | 39.4 mV |
| 20 um pairs to VCM | tt | 19.5 mV | 48.7 mV (two phases) |
| 2.5 um pairs, 7.5 um transmission-gate bridge | tt | 16.0 mV | 8.8 mV (two phases) |
| 2.5 um pairs, 15 um transmission-gate bridge | tt | 13.0 mV | 20.8 mV (two phases) |
| 1 um pairs, 10 um transmission-gate bridge | tt | 13.4 mV | 17.8 mV |
| 1 um pairs, bridge NMOS 10 um and PMOS 15 um | tt | 13.7 mV | 4.9 mV |
| 1 um pairs, bridge NMOS 10 um and PMOS 20 um | tt | 14.1 mV | 14.0 mV |
| as above with PMOS 15 um and a four-unit buffer | tt | 11.7 mV | 4.4 mV |
| as above with PMOS 15 um and a four-unit buffer | ff_hot | 8.9 mV | 14.1 mV |
| 1 um pairs, 10 um NMOS bridge, 5 um dummies on `smpeb`, four-unit buffer | tt | 11.6 mV | 6.4 mV |
| as above | ff_hot | 9.1 mV | 9.4 mV |
| as above with 3.5 um dummies | tt | 11.3 mV | 16.6 mV |
| as above with 3.5 um dummies | ff_hot | 8.9 mV | 14.6 mV |
| 1 um pairs, 10 um NMOS bridge, 5 um dummies one gate after `smpet`, four-unit buffer | tt | 10.8 mV | 10.7 mV |
| as above | ff_hot | 8.5 mV | 14.3 mV |
| as above with 3.5 um dummies | tt | 10.8 mV | 11.1 mV |
| as above with 3.5 um dummies | ff_hot | 8.6 mV | 10.4 mV |
| as above with 4 um dummies (built) | tt | 10.8 mV | 7.2 mV |
| as above with 4 um dummies (built) | ff_hot | 8.6 mV | 5.0 mV |
| as above with 4 um dummies (built) | ss_cold | 16.5 mV | 38.4 mV |

The PMOS bridge partner can be balanced at one corner only. The dummies on `smpeb` switch about
80 ps before the bridge, so part of their charge is lost in the auto-zero, and the output common
mode doubled for the same injected charge. With the dummies after the bridge, the common mode moves
by about 8 mV (tt), 11 mV (ff_hot) and 10 mV (ss_cold) for each micrometre of dummy width, so the
dummies must be drawn to 0.1 um.

Of the 10.8 mV that remain at tt, about 6 mV is the drop across the bridge, and the rest is the
input moving the floating plates for the 140 ps between the bridge opening and the auto-zero. A
stage-1 comparator that auto-zeroes with the ring amplifier would remove both. It was not needed
for `convert_sndr`, and it is the next step if the ss_cold common mode must not rise at all.
