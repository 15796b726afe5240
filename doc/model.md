# Converter model

The converter model (`ringadc/model.py`) converts a sine record sample by sample with the charge
equations of the two SAR stages, and it judges the record the way the specification's SNDR row
asks: a -1 dBFS sine near Nyquist at 20 MS/s, averaged over 20 fixed capacitor-mismatch seeds. Its
parameters come from the netlist that signoff supplies and from two short block runs at the same
corner, which the `model` bench makes before it runs the model. The row `sndr_model` judges the
bench's `sndr_db`.

## Design

Stage 1 is read from the `cdac1` subcircuit of the netlist, one cap_cmim unit at a time, so a unit
drawn at the wrong size or missing changes the model. Each unit gets its own mismatch draw. The
sampled charge on each top plate is kept separately for the p and n sides, the half-step dummy is
complementary during the search and at VCM for the residue, and the stage-1 comparator decides on
xn - xp with its offset and noise. The residue is what an ideal amplifier would leave with the
drawn capacitors, scaled by the ring amplifier's closed-loop gain error, plus its offset, its static
error and its noise. Stage 2 is an ideal 6-bit binary SAR with its own kT/C, comparator noise and
offset. The backend fits the stage-1 weight from six code pairs at the boundaries 7/8, 15/16 and
23/24 (`ringadc.backend.fit_weight`, the datasheet's procedure) and computes the calibrated code
with `ringadc.backend.calibrated`.

The model also carries the mechanism that the sine record showed at 20 MS/s (see the failure note
on the slope offset). While the input is tracked, the array current leaves a top-plate difference at
the sampling instant in proportion to the input slope. The ring amplifier auto-zeroes with that
difference and cancels it, but the stage-1 comparator decides against zero, so each decision carries
an offset equal to the slope times a delay. A decision error beyond the overlap sends the residue
out of the stage-2 range, and the code is clipped.

The record is 4096 samples of a 9.9561 MHz tone (2039 cycles, coherent), at -1 dBFS. The SNDR of
each seed is the tone's FFT bin over every other bin but DC, and `sndr_db` is the mean over seeds 1
to 20. Each seed draws every unit capacitor, both comparator offsets and every noise sample from
fixed generators, so a run repeats exactly.

## Parameters

| Parameter | Source |
|---|---|
| Stage-1 units, feedback and dummy | `cdac1` in `$SIGNOFF_NETLIST`, C = cap_carea W L + 40 aF/um of perimeter, cap_carea 1.5 fF/um2 at typical, 0.9x at bcs and 1.1x at wcs (the kit's cornerCAP.lib) |
| Top-plate wiring | The fixed capacitors of `cdac1` on xp and xn (15 fF each) |
| Unit mismatch | sigma(C)/C = 1% / sqrt(W L / um2), the kit's `cap_cmim` in capacitors_mod_mismatch.lib (parameter cap_carea_mm, agauss(1, 0.01, 1) scaled by the square root of the area), 0.224% for a 30 fF unit |
| Auto-zero capacitor CC | The cap_cmim on the input of `ramp_core` in the netlist (505 fF) |
| Stage-2 capacitance | Every cap_cmim of `cdac2` on xp (339 fF at typical) |
| Slope delay | Chain run: top-plate difference at the sampling instant of a 40 mV/ns ramp, less the one of a static sample, over the slope |
| Gain error, offset, static error | Chain run: end values of the residues +0.75, -0.75 and 0 V against the ideal residues of the same arrays, a line fitted through the three, the static error interpolated between them |
| Incomplete settling | Chain run: the largest residue ripple from 15 ns to the end of the amplify phase, taken as a random error of ripple / (2 sqrt 2) rms |
| Ring-amplifier noise | Noise run: the noise bench's deck (`.noise` across the stage-1 gates at the reset operating point). The part above the differential kT/CC is counted twice, once stored on CC and once in amplification. This is an estimate, because ngspice has no periodic noise analysis |
| Comparator offset | 1.93 mV sigma, the six-sample run at tt in the StrongARM note (schematic) |
| Comparator noise | 0.9 mV rms, the cell's budget (not simulated) |
| Temperature | The corner's |

The chain run (`benches/model_chain.sp`) is the converter's analog top level with the sequencer's
phases driven from sources. It takes one sample on a rising 40 mV/ns ramp, then three conversions
at stage-1 code 10000. It uses reltol 1e-3 and a 200 ps step. In a hand run of the ss_hot chain
deck with reltol 1e-4 and a 20 ps step (commit df1eed4, schematic with the extracted core), the
residues moved by 0.6 mV at most (0.03 LSB at the output), the ramp's top-plate difference by
0.06 mV and the ripple by up to 0.18 mV, and the run took 130 s against about 30 s.

## Use

Run the bench at one corner:

```
signoff sim signoff/ringadc.toml model --corner tt --samples 0 --out build/model_tt
```

It prints the capacitors that it read, the three residues, the parameters and each seed's SNDR, then
`sndr_db`, and it writes `parameters.json` beside its runs in `build/model_tt/spec/model/tt/`.
`make model RUN=build/model_tt` runs the model again on those parameters and prints the spectrum
summary and the table of terms (add `CORNER=ss_hot` for another corner's run). The bench exits
non-zero when the netlist has no readable `cdac1`, when ngspice fails or when a figure is missing.

A run costs 37 to 41 CPU seconds on one core (`/usr/bin/time` around `signoff sim` at the five
corners, commit df1eed4), 3.3 CPU minutes for the five. The chain run takes about 30 s of each, the
noise run 3 s and the model about 1 s. The planted fault reruns the bench at the five corners, which
took 2.8 CPU minutes in the hand runs below, so the model adds about 6 CPU minutes to CI.
`tests/test_model.py` takes under 2 s.

## Results

Model, `signoff sim signoff/ringadc.toml model --corner CORNER --samples 0 --out
build/model_CORNER`, commit df1eed4 (extracted core, the other cells schematic). The top-plate
offset is the slope delay times the record's peak slope of 41.8 mV/ns. The room is half a stage-1
step at the top plates (23.4 mV times the top-plate attenuation of 0.927). The count of stage-2
codes at 0 or 63 over the 20 seeds of 4096 samples is from `make model RUN=build/model_CORNER
CORNER=CORNER` (commit 203a556) on the same runs.

| Corner | sndr_db | Worst seed | Slope delay | Top-plate offset (room 21.7 mV) | Stage-2 codes at 0 or 63 | Gain error | Ring-amplifier noise |
|---|---|---|---|---|---|---|---|
| tt | 58.13 dB | 57.57 dB | 297 ps | 12.4 mV | 0 | 4.38% | 273 uV |
| ss_hot | 57.87 dB | 57.33 dB | 483 ps | 20.2 mV | 35 | 4.23% | 299 uV |
| ss_cold | 58.55 dB | 57.93 dB | 455 ps | 19.0 mV | 6 | 3.81% | 238 uV |
| ff_hot | 57.51 dB | 56.94 dB | 228 ps | 9.5 mV | 0 | 5.21% | 307 uV |
| fs_cold | 58.13 dB | 57.45 dB | 215 ps | 9.0 mV | 0 | 4.72% | 266 uV |

Every corner meets `sndr_model` (at least 56 dB). ff_hot is the worst, because its auto-zero and
amplifier noise are the largest. At the slow corners the slope offset uses close to all of the
room, and the comparator offset and noise push a few samples over it. Those samples are clipped in
stage 2, which costs little SNDR now but leaves no margin for a slower bridge.

The table below is `make model RUN=build/model_tt` on that tt run (model). Each term is run alone,
with stage 2 unquantized except in the quantization row, and its rms error from the best-fit line
is given in LSB. The formula column is the closed form of the terms that have one.

| Term | LSB rms | Formula |
|---|---|---|
| Quantization | 0.289 | 0.289 |
| Stage-1 capacitor mismatch after the weight fit | 0.087 | |
| Sampling kT/C | 0.066 | 0.065 |
| Auto-zero kT/CC | 0.096 | 0.094 |
| Ring-amplifier noise | 0.205 | 0.201 |
| Stage-2 comparator noise | 0.039 | 0.038 |
| Stage-2 kT/C | 0.007 | 0.007 |
| Stage-1 comparator noise | 0.000 | |
| Comparator offsets | 0.000 | |
| Finite ring-amplifier gain after the weight fit | 0.000 | |
| Incomplete settling | 0.006 | 0.006 |
| Dead-zone static error | 0.001 | |
| Input slope at the sampling instant | 0.000 | |
| Total, root sum of squares | 0.385 (58.47 dB) | |
| Whole model, mean of 20 seeds | 58.13 dB | |

The noise terms read about 2% above their formulas because the weight is fitted from single noisy
conversions. In a hand run of the model on the same parameters with the weight fitted from
noise-free, unquantized pairs of the same draw (uncommitted working tree), sampling kT/C read 0.065
and ring-amplifier noise 0.201 LSB, and the whole model 58.21 dB. The rest of the 0.34 dB between
the whole model and the root sum of squares was not traced. The terms at zero are inside the
overlap or are removed by the weight fit when they act alone.

## Planted fault

`tests/faults/msb_capacitor.patch` types one p-side unit of bit 4 (XC4P3) as 4.742u by 4.742u in
place of 4.472u by 4.472u, 12% too large. The `[[fault]]` entry `msb_capacitor` reruns
`sndr_model` on a patched copy. By hand, on a copy of commit df1eed4 with the patch applied (model,
`signoff sim signoff/ringadc.toml model --corner CORNER --samples 0`):

| Corner | sndr_db | Worst seed |
|---|---|---|
| tt | 54.38 dB | 53.24 dB |
| ss_hot | 54.31 dB | 53.25 dB |
| ss_cold | 54.55 dB | 53.25 dB |
| ff_hot | 54.24 dB | 53.15 dB |
| fs_cold | 54.36 dB | 53.32 dB |

The fault fails the row at every corner. The same unit at 4.742u in one dimension only reads
57.02 dB at tt, which would pass (model, the parameters of the tt run above).

## What the model leaves out

The stage-2 array is ideal. With 5 fF units its MSB mismatch is about 0.03 LSB at the output, so it
is left out. The model also leaves out DAC and reference settling, comparator kickback, clock
jitter, the stage-1 comparator's dependence on the previous residue and the bootstrapped switch's
distortion. The static error of the ring amplifier is known at three residues only.
