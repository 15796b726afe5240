# StrongARM comparator (strongarm)

The strongarm cell makes the SAR decisions of both stages. It is a StrongARM latch with an NMOS
input pair, followed by two decision detectors, a set-reset latch that holds the decision while the
StrongARM resets, and output gates that drive the sequencer bridges. The `clk` pin drives the tail
and the reset devices directly.

## Design

While `clk` is low, four PMOS devices precharge the input-pair drains (`dp`, `dn`) and the latch
nodes (`latn`, `latp`) to VDD, and a fifth PMOS ties `dp` to `dn`. When `clk` rises, the tail switch
turns on, the input pair discharges its drains at a rate set by the input difference, and the
cross-coupled NMOS and PMOS pairs regenerate. The latch node on the side with the higher input
falls, so `outp` goes high when v(inp) > v(inn).

An NMOS input pair is used because the input common mode is VDD/2. At ss_cold (1.14 V) that leaves
about 0.57 V of gate drive above the tail for an NMOS pair, against about 0.54 V of source-gate
voltage for a PMOS pair with a much lower current density (tables gmid_nmos and gmid_pmos).

The cell has no clock buffer. The pin carries about 25 fF, which the sequencer's 500 Ω driver
charges in about 15 ps, and the decision no longer waits for two inverter delays (about 110 ps at
ss_cold).

Each latch node drives an NMOS-heavy inverter (trip point 0.5 V at every corner) whose output (`sn`,
`rn`) sets the set-reset latch. The inverters keep the load on `latn` and `latp` equal whatever state
the set-reset latch holds, which would otherwise add a memory of the last decision to the offset.
Both latch nodes dip together before they separate, deepest at ff_hot. During that dip the detector
of the losing side stays below 0.6 V at ff_hot and below 0.25 V at ss_cold.

The set-reset latch is made of NOR gates. Each output is a NOR gate of the latch output and the
detector of its own side (`outp` from `qb` and `rn`, `outn` from `q` and `sn`). The output that
falls switches one gate after the detector and the one that rises two gates after it, so neither
waits for the slow rising edge of the set-reset latch. When the detectors are low, the outputs
follow the latch, so they change only during evaluation and hold through reset.

### Kickback

The differential kick of the first cut came mainly from regeneration. The winning latch node
discharges through its latch NMOS into the drain of an input device that is already in deep
triode, where its gate couples to the drain with about half of its channel capacitance. The drain
rises by the latch current times the triode resistance, so at a given current the kick scales
with the square of the channel length. The pair therefore uses L = 0.25 µm instead of 0.5 µm at a
smaller gate area (16 µm² instead of 20 µm²). The latch PMOS devices are weak (3 µm), so little
crowbar current flows through the winning side while it switches. During reset, the equalizing
PMOS makes both drains rise together while the pair leaves triode.

The common-mode kick is the channel charge that the pair takes from its gates when the tail pulls
its source down and the drains fall, plus the charge through the drain overlap. Both are set by the
gate area and width that the offset needs, so the common-mode kick is about the same as in the first
cut. It is equal on both inputs to within the pair's mismatch.

The wider pair has more overlap capacitance. At tt, with both inputs at VDD/2, the input
capacitance is 58 fF in reset (first cut 49 fF) and 184 fF at the end of evaluation (first cut
233 fF).

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input (DAC top plates), common mode VDD/2 |
| clk | input | High to evaluate, low to reset, about 25 fF |
| outp | output | High when v(inp) > v(inn) at the last evaluation |
| outn | output | Complement of `outp` |
| vdd | supply | 1.2 V |
| vss | supply | Ground |

## Sizing

| Device | Size | Reason |
|---|---|---|
| Xinp, Xinn | 64/0.25 µm, 8 fingers | 1.4 mV sigma of threshold difference, low triode resistance |
| Xlnp, Xlnn | 10/0.3 µm | Their offset reaches the input divided by about 3.7 |
| Xlpp, Xlpn | 3/0.2 µm PMOS | Little crowbar current, offset divided by about 25 |
| Xtail | 12/0.13 µm | Triode switch, 65 Ω at ss_cold |
| Precharge | 1/0.13 µm PMOS | Resets about 30 fF in 0.35 ns of the 1.25 ns reset |
| Xeqd | 2/0.13 µm PMOS | Ties `dp` to `dn` during reset |
| Detectors | 5 µm NMOS, 1.5 µm PMOS | Trip point 0.5 V |
| Set-reset latch | 2 µm set NMOS, 1 µm otherwise | Only the falling edge is on the decision path |
| Output gates | 1 µm NMOS, 4 µm series PMOS | Bridge input and a short wire |

Every device that sets the offset is a separate instance. The cell has 32 MOS devices (15 NMOS,
17 PMOS).

The offset was budgeted by shifting the threshold voltage (5 mV) or the length (10 nm) of one
device at a time, finding the new threshold, and scaling the shift by the kit's mismatch
parameters. The pair gives 1.38 mV from its threshold and 0.29 mV from its length, the latch NMOS
0.85 mV and 0.14 mV, the detector NMOS 0.45 mV from its length and the latch PMOS 0.26 mV in all,
which adds up to 1.74 mV. Note that at L = 0.25 µm the length spread of the pair moves the threshold
voltage and the current factor in opposite directions, so its share is small there and grows fast
at shorter lengths.

## Noise

The testbench prints `noise_estimate_uv`, an estimate of the input-referred noise of the pair. It
integrates the gm of one input device from the 50% point of `clk` until the latch nodes reach VDD/2
and reports sqrt(4kT / ∫gm dt), with a noise factor of 1. The latch devices are left out, and so is
the noise of the pair after its drains have collapsed, so the true figure is higher. You should
treat it as a lower bound, because ngspice has no periodic noise analysis.

## Verification

The testbench `benches/cmp.sp` feeds each input from a 1 pF cap_cmim top-plate node through 1 kΩ,
and drives `clk` through 500 Ω (the sequencer's output driver) with 50 ps edges (1.25 ns high).
Each case makes two decisions at ±5 mV to set the history, waits 11 ns for the inputs to settle,
and then makes the decision under test. The thresholds after a negative and after a positive
history are found by bisection (12 steps, 6 µV resolution). The decision time is then measured
0.5 mV beyond each threshold, and the kickback, energy and noise estimate are taken from those
decisions.

Run it with `signoff sim signoff/ringadc.toml cmp --corner CORNER`, and add `--samples 6` at tt
for mismatch.

| Figure | Meaning | Limit |
|---|---|---|
| tdec_ps | `clk` 50% to output 50%, worst of both outputs and both polarities, 0.5 mV input | 900 ps at ss_cold |
| offset_mv | Mean of the two thresholds | 6 mV for 3 sigma |
| hyst_mv | Threshold after a negative history minus the one after a positive history | none |
| kick_mv | Peak disturbance of either input node from its source | 2 mV |
| kick_diff_mv | Peak disturbance of the input difference | 2 mV |
| energy_fj | Supply energy per decision | none |
| noise_estimate_uv | Input-referred noise of the pair, estimate | none |

## Results

Schematic, signoff sim. The first-cut columns were run with a 100 Ω clock driver and the cell's
own clock buffer.

| Corner | tdec_ps | offset_mv | hyst_mv | kick_mv | kick_diff_mv | energy_fj | noise_estimate_uv |
|---|---|---|---|---|---|---|---|
| tt | 429 | 0.00 | −0.03 | 53.3 | 1.32 | 488 | 147 |
| ss_cold | 622 | 0.00 | −0.01 | 38.2 | 1.30 | 374 | 128 |
| ff_hot | 357 | 0.00 | −0.08 | 73.1 | 1.61 | 684 | 183 |
| ss_hot | 617 | 0.00 | −0.03 | 43.0 | 1.11 | 424 | 172 |
| fs_cold | 378 | 0.00 | −0.02 | 65.1 | 1.35 | 547 | 139 |
| tt, 6 samples | 427 to 441 | −2.87 to 2.14, sigma 1.93 | −0.04 to −0.03 | 53.1 to 53.7 | 1.39 to 1.85 | 487 to 489 | 147 to 148 |

| Corner | tdec_ps | kick_mv | kick_diff_mv | energy_fj |
|---|---|---|---|---|
| tt, first cut | 644 | 53.1 | 3.67 | 535 |
| ss_cold, first cut | 893 | 37.0 | 3.02 | 408 |
| ff_hot, first cut | 556 | 74.3 | 4.95 | 744 |
| tt, 6 samples, first cut | 643 to 652 | 52.9 to 53.2 | 3.67 to 3.99 | 533 to 537 |

The decision takes 622 ps at ss_cold, inside the 900 ps limit. The differential kick is below 2 mV
at every corner, and mismatch raises it to 1.85 mV at tt. The energy per decision is 8 to 9% below
the first cut's.

The offset from six samples has a sigma of 1.93 mV (3 sigma 5.8 mV against the 6 mV limit), and the
budget above gives 1.74 mV. Six samples do not resolve the two, so treat the margin as thin.

The single-ended kick limit is not met. The common-mode kick is set by the pair's gate area and
width, as described under Kickback, and a StrongARM without a preamplifier cannot keep the charge
below 2 fC on 1 pF with the area that the offset needs.
