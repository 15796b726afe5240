# Output common mode of the drawn core

The extracted core meets its own row (core_bias_startup), but its output common mode at the end of
each amplify phase lies further from VCM than the schematic's. The corebias bench prints it for
each of its four amplify phases. The table gives phases 2 to 4, which follow a settled bias.

| Corner | Schematic (mV) | Extracted (mV) |
|---|---|---|
| tt | 14.6 | 37.7 to 37.8 |
| ss_hot | 9.3 to 10.1 | 29.4 to 32.0 |
| ss_cold | 7.9 to 12.3 | 27.9 to 35.3 |
| ff_hot | 10.5 | 29.0 |
| fs_cold | 25.8 to 25.9 | 52.4 |

The schematic figures come from `signoff sim signoff/ramp_core.toml corebias --schematic` and the
extracted ones from `signoff run signoff/ramp_core.toml`, both on the layout of commit 42a6b96.

## Cause

The wiring capacitance, about 20 to 65 fF on every inner node of a half (g1, o1, s1, o2p, o2n and
the R_OS taps) and on vcmfb and vbn, against the 2 to 5 fF wire estimates that the schematic was
sized with. No single node explains it. Rerunning the ss_hot deck of that run with every extracted
capacitor removed gives 16 to 17 mV, so the finger geometry of the drawn devices accounts for about
7 mV and the wiring for the rest.

The first cut (commit 8f6f30c) packed the channel tracks without regard to their neighbours. There,
g1 of one half ran beside o2p of the same half (6 fF of positive feedback) and the other half's g1
did not, and `signoff run` gave 142 to 146 mV at ss_hot (extracted). Shielding the stage-1 tracks,
spacing the vcmfb and vbn tracks, and taking each gate pin beside its source rather than its drain
(commit b62fcf9) brought that down to 44 to 47 mV, from the ss_hot deck rerun on its extraction.
Wider fingers and a narrower row then gave the figures above. Moving the shared controls off the
axis in a trial layout, so that the stage-1 nets got shorter, did not help, because the control
nets grew instead.

## Fix

None yet. A more compact core (stage 1, CC and the R_OS array closer together, fewer pins per
device) would lower the wiring, and the common-mode loop could be made stronger against it. The
converter's own rows (residue settling and cmfb_startup) will show the effect once they simulate
the extracted core.
