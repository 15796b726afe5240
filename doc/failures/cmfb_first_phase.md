# Common-mode error on the first amplify phase after enable

The bias bench ended the first amplify phase after enable 34.1 mV below VCM at ss_cold and 33.6 mV at
ss_hot, and every later phase within 13 mV (`signoff sim signoff/ringadc.toml bias --corner ss_cold
--samples 0`, extracted core, commit b2e8611).

## Cause

In a fast conversion the auto-zero opens 12.5 ns after `en` rises, both in the bench and in the
sequencer after reset or after a change from 5 MS/s. The bias node `vbn` is then within 3 mV of its
final value, but `vcmfb` is not: it charges through the two minimum-size precharge switches with a
time constant of about 6 ns and sits 23 mV below `vbn` when the auto-zero opens. CC stores the trip
point of stage 1 at that tail current. During amplification `vcmfb` starts from its precharge value,
2.7 mV below `vbn`, and the loop brings the tail back to the current stored at the auto-zero, so
`vcmfb` falls to 0.483 V and the output common mode follows it down by more than 30 mV.

## Fix

The precharge switches are 1 um (NMOS) and 2 um (PMOS) wide instead of 0.3 um, so `vcmfb` follows
`vbn` within a few millivolts by the first auto-zero. The wider pair injects about equal and opposite
channel charge when `rst` falls. Bias bench, extracted core, every corner at the working tree after
commit b2e8611:

| Corner | First phase (mV) | Worst later phase (mV) |
|---|---|---|
| tt | 3.9 | 7.0 |
| ss_cold | 3.1 | 11.6 |
| ss_hot | -17.2 | 7.8 |
| ff_hot | -1.2 | 1.6 |
| fs_cold | 9.8 | 11.8 |

The first phase at ss_hot still carries most of the error and holds 2.8 mV to the 20 mV limit.

## With the top-plate bridge of cdac1

The bridge that fixed the stage-1 slope offset (see the note on stage-1 decisions offset by the
input slope) leaves only 1 um pairs to hold the top-plate common mode. When `en` rises, the
stage-1 gates swing by about 170 mV through CC, and at ss_hot the top plates are still 62 mV below
VCM when the first auto-zero opens. The first amplify phase then starts from a larger common-mode
step, and the common-mode loop still rings at its end (the output common mode swings between -12
and -28 mV over the last 10 ns). Later phases end within 7 mV. Bias bench, extracted core, ss_hot,
hand runs of the deck that signoff wrote, at commit 17411fc:

| Variant | First phase (mV) | Worst later phase (mV) |
|---|---|---|
| As built (precharge 1 and 2 um, pairs 1 um) | -21.0 | 3.5 |
| Precharge 2 and 4 um | -25.2 | 3.0 |
| Precharge 3 and 6 um | -29.9 | 2.5 |
| Pairs to VCM 2 um | -25.9 | 6.3 |
| Pairs to VCM 3 um | -25.7 | 9.5 |

ss_cold reads 9.7 mV (`signoff sim`, same commit). None of the variants brings the first phase at
ss_hot under 20 mV at the old trim code (2). With the code that `make trim` then chose for ss_hot
(7, a wider dead zone), the bias bench reads 19.1 mV at ss_hot, 9.6 at ss_cold, 5.2 at tt, 4.8 at
ff_hot and 4.3 at fs_cold (`signoff sim signoff/ringadc.toml bias --samples 0`, extracted core,
commit 441cff0). `cmfb_startup` is met, with 0.9 mV to spare at ss_hot.
