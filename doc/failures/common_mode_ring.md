# Common-mode ring and slow approach of the residue at the slow corners

With the drawn core (stage 2 at 0.6x, bias PMOS 0.5 um) the settle bench at ss_hot, code 7, read
`err_mv` 2.47 and `ripple_mv` 2.45, and at ss_cold, code 1, 1.66 and 1.63 (`signoff sim
signoff/ringadc.toml settle --samples 0`, extracted core). The output common mode was still
2.4 to 3.4 mV from its end value 15 ns into amplification at ss_hot (`cm_settle_mv` 3.43), and in
the 100 ns held amplification it rang with a 7.2 ns period and a damping ratio of about 0.16.

The runs below are harness runs: the deck that signoff wrote for `signoff sim signoff/ringadc.toml
settle --corner CORNER --samples 0`, rerun with ngspice on an edited copy of the extracted core, with
the output common mode, vcmfb, vbn, o1, o2p, o2n and g1 of both halves saved. The unedited copy
reproduces the signoff figures exactly. The damping ratio comes from the logarithmic decrement of
the common mode's extrema in the held amplification.

## Cause

The ring is not the common-mode feedback loop alone. Each half is a single-ended three-stage loop,
and the start of amplification (the outputs released, the bias node kicked by about 20 mV, the precharge of vcmfb opened) disturbs both halves alike, so each half's own
ring shows up in the common mode. The common-mode feedback adds its gain to that of each half and
raises the ring's frequency.

| Change at ss_hot, code 7 | err_mv | Common-mode ring |
|---|---|---|
| None | 2.47 | 7.2 ns, damping 0.16 |
| Common-mode feedback opened (MT1B gates on vbn), codes 1, 3, 5 | 2.83, 1.63, 3.38 | 5.2 to 7.0 ns, damping 0.23 to 0.30 |
| Common-mode sense capacitors 5.5 fF instead of 22 fF | 6.20 | 9.9 ns, damping 0.17 |
| MT1B halved, MT1A wider for the same tail | 3.65 | 8.6 ns, damping 0.22 |
| vbn held by an ideal source | 2.52 | 7.4 ns, damping 0.22 |
| CMFB precharge switched by az, released 17.5 ns before amp | 2.47 | 7.3 ns, damping 0.16 |
| Stage-2 tails on their own node behind 30 kOhm | 4.01 | 8.3 ns, damping 0.26 |

Less common-mode feedback lengthens the period without damping the ring, and an ideal bias node
changes nothing, so neither the sense gain nor the bias node is the lever.

The differential error is a slow approach after slewing. The residue is 20 to 50 mV from its end
value 4 to 5 ns into amplification and approaches it with a time constant of 3.5 to 4.5 ns. That
matches C_L / (beta A1 A2 gm3) with the output devices in their dead zone, from estimates rather
than runs (about 1 uA each, gm3 near 30 uS, C_L about 0.5 pF, beta about 0.053, A1 A2 about 100). The inner stages are the
limit. A narrower dead zone rings instead, and at ss_cold there is no code in between: with the
trim2 segment shorted (a narrower dead zone than code 0 reaches there) ss_cold read 5.55 mV, and
with every segment shorted it limit-cycled.

## Fix

More current in the inner stages. The bias PMOS sets every stage current, so widening it speeds up
o1 and o2 without moving the dead-zone resistor. Harness runs with the bias PMOS k times wider,
best code of each corner:

| k | ss_hot | ss_cold | tt | ff_hot | fs_cold |
|---|---|---|---|---|---|
| 1 (old core) | 2.47 (code 7) | 1.66 (code 1) | 0.29 | 0.77 (ripple 0.73) | 0.23 |
| 1.2 | 1.46 (code 1) | 1.48 (code 0) | 0.27 (code 1) | 0.35 (code 1) | 0.11 (code 0) |
| 1.35 | 1.26 (code 2) | 2.45 (code 0) | 0.18 (code 0) | 0.23 (code 1) | 0.04 (code 0) |
| 1.6 | 0.70 (code 6) | 3.65 (code 1) | | | |

At ss_hot the ring's damping rises from 0.16 to 0.26 (1.2x), 0.43 to 0.57 (1.35x) and above 0.6
(1.6x). At ss_cold more current slows the negative residues (-0.75 and -0.375 V). At 1.6x (code 1) the
half whose output ends low holds its o2 pair about 0.1 V higher than the other half, so its o2p
comes within 0.25 V of VDD, where stage 2 loses gain. The core now has the bias PMOS at 0.6 um (1.2x), the best
balance of the two slow corners. ss_hot and ss_cold still miss 1 mV and stand in
`signoff/pending` with their figures from the CI run.

Two findings remain open. The drawn core couples the p half's o1 to the n half's g1 by 1.98 fF
(0.105 fF the other way), and removing that capacitor in a harness copy took ss_cold, code 1, from
1.66 to 1.30 mV with the five residues alike. Output devices at L = 0.2 um (W 1.5x) to cut their
drain-voltage dependence loaded o2p and o2n and rang (3.2 to 27 mV at ss_hot and ss_cold).
