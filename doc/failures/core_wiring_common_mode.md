# Output common mode of the drawn core

The extracted core meets its own row (core_bias_startup), but its output common mode at the end of
each amplify phase lies further from VCM than the schematic's. The corebias bench prints it for
each of its four amplify phases. The tables give phases 2 to 4, which follow a settled bias.

## Cause

The first layout (commit 42a6b96) carried 20 to 65 fF of wiring on every inner node of a half
and on vcmfb and vbn, against the 2 to 5 fF wire estimates that the schematic was sized with. It
had one routing channel of 32 tracks, the control buffers on the axis between the two halves of
stage 1, the capacitors at the outer ends of the rows and vss shields along the stage-1 tracks over
the full width of the core. The g1 track of each half was 88 um long, and every strap crossed a
channel 15 um high. No single node explains the shift. Rerunning the ss_hot deck of that run with
every extracted capacitor removed gave 16 to 17 mV, so the finger geometry of the drawn devices
accounts for about 7 mV and the wiring for the rest.

An earlier cut (commit 8f6f30c) packed the channel tracks without regard to their neighbours.
There, g1 of one half ran beside o2p of the same half (6 fF of positive feedback), and `signoff run`
gave 142 to 146 mV at ss_hot (extracted).

## Fix

The layout of commit 538242e keeps each half's nets within a short span and takes everything that
does not need the channel out of it.

- Stage 1 sits on the axis with only the bias devices between its halves, the input pair innermost.
- The devices on the stage-1 nets (MAZN, MAZP, MN2, MP2, CC and CM) follow next to the input pair,
  and the other devices follow in order of their distance in nets from stage 1.
- The control buffers moved to the two ends of the core, and the control nets run on lanes inside
  the rows.
- The MIM plates lie above the top row, so the capacitor pins take only a narrow slot in the row.
- Nets of one row (s1, s2 and the R_OS taps) run on lanes inside their row, vdd and vss on a Metal1
  rail along each row, and vcm on lanes with one crossing beyond the left end.
- The shields are gone. The sensitive nets never lie on adjacent tracks instead.

The channel went from 32 tracks to 15 and the extracted wiring of the core from 777 fF to 409 fF.

| Node | 6a44db9, XHP / XHN (fF) | 538242e, XHP / XHN (fF) |
|---|---|---|
| g1 | 51.6 / 54.3 | 16.9 / 18.5 |
| o1 | 45.2 / 43.1 | 13.7 / 12.1 |
| s1 | 37.3 / 36.4 | 9.5 / 7.8 |
| o2p | 17.8 / 12.8 | 6.6 / 6.6 |
| o2n | 18.6 / 24.2 | 8.4 / 8.3 |
| r1 | 18.7 / 19.1 | 3.6 / 3.5 |
| r2 | 25.1 / 23.7 | 7.1 / 7.0 |
| r3 | 21.9 / 21.3 | 6.3 / 5.8 |
| r4 | 23.1 / 24.3 | 7.3 / 7.3 |
| vcmfb (shared) | 37.5 | 15.3 |
| vbn (shared) | 37.1 | 13.5 |

Both columns are extracted. The first comes from `signoff extract signoff/ramp_core.toml ramp_core`
on commit 6a44db9, whose layout is that of 42a6b96, and the second from the extracted netlist of
`signoff run signoff/ramp_core.toml -j 1` on commit 538242e. Each figure is the sum of every
extracted capacitor on the node, to the substrate and to other nets.

| Corner | Schematic (mV) | 42a6b96, extracted (mV) | 538242e, extracted (mV) |
|---|---|---|---|
| tt | 14.6 | 37.7 to 37.8 | 28.3 |
| ss_hot | 9.3 to 10.1 | 29.4 to 32.0 | 21.4 to 22.1 |
| ss_cold | 7.9 to 12.3 | 27.9 to 35.3 | 22.8 to 27.8 |
| ff_hot | 10.5 | 29.0 | 18.1 |
| fs_cold | 25.8 to 25.9 | 52.4 | 41.7 |

The schematic figures come from `signoff sim signoff/ramp_core.toml corebias --schematic` and the
extracted ones from `signoff run signoff/ramp_core.toml` on commits 42a6b96 and 538242e. Rerunning
the ss_hot deck of the run on commit 03972f0, which differs from 538242e only in the fingers of
MRP, with every extracted capacitor removed gives 16.4 to 17.1 mV against 21.4 to 22.1 mV with
them. The wiring now accounts for about 5 mV at ss_hot and the finger geometry still for about
7 mV.

## What remains

The redesigned core (stage-1 tail kept in saturation, doubled output devices) was then given CC
and CM with g1 and vcmfb on their top plates, and the layout kept each output off the tracks beside
the stage-1 nets. On that core (CI run on commit 324536d, extracted) the common mode at the end of
amplify phases 2 to 4 lies 6.0 to 16.7 mV from VCM at every corner, inside the 20 mV of
cmfb_startup. The first amplify phase after enable still ends 49 to 51 mV away at ss_hot and
ss_cold, which is a start-up error of the common-mode loop, not of the wiring, and cmfb_startup
stands in `signoff/pending` for it. g1 still carries 16 to 17 fF and vcmfb 16.5 fF, because they
reach both halves and the bias on the axis.
