# Wrong first residue after start-up

The trim sweep of the settle bench (`make trim`, schematic) showed the first of its five residues,
+0.75 V, ending near -0.29 V at tt, ss_hot and fs_cold at every code, while the same residue held
100 ns later in the same run ended at +0.77 V. The 5 MS/s bench showed the same: its first
amplification after enable ended about 1 V away from a settled conversion of the same input.

## Cause

The bootstrapped switch charges its boost capacitor only while `smp` is low. Every bench that
starts from zero (`uic`) had `smp` high from t = 0, so the capacitor was empty when the first
sample was taken. The boosted gate then sat near the input, the bottom-plate switches barely
conducted, and the first sample was about 4 mV instead of the 70 mV that the bench applied. The
ring amplifier multiplied that wrong residue correctly, so the settling figures (`err_mv`,
`ripple_mv`) read small while the residue itself was wrong.

Silicon has the same fault. The sequencer held `smp` high in reset, so the first conversion after
power-up could sample with an empty boost capacitor.

## Fix

The sequencer now holds `smp` low in reset, and the first conversion starts tracking on the first
edge after the synchronized release (six cycles of tracking instead of seven). The sequencer bench
checks the reset state and the length of that first tracking phase, and the co-simulation smoke
test times the first rise of `smp`.

Every bench that starts from zero runs one hold phase before its first sample. The settle, bias and
lpsettle decks hold `smp` low for their first 15 ns. The whole-converter benches (dc16, convert)
get their hold from the sequencer's reset, 11.25 ns before the first edge. The boot bench solves
its operating point with `smp` low, so its capacitor starts charged, and the comparator bench has
no input switch.

## Figures

All figures are on the schematic. "Before" is the clean-clone run recorded in the README, "after"
is `signoff sim signoff/ringadc.toml BENCH --corner CORNER --samples 0` on this fix, with the wire
estimates inside bootsw.

| Figure | Corner | Before | After |
|---|---|---|---|
| `lpsettle.lead_shift_mv` | tt | not recorded | 0.039 |
| `lpsettle.lead_shift_mv` | ss_cold | 1126 | 0.136 |
| `lpsettle.err_mv` | ss_cold | 1.49 | 0.327 |
| `lpsettle.ripple_mv` | ss_cold | 1.47 | 0.326 |
| `bias.cm_err_mv` | ss_hot | 75.2 | 49.8 |
| `bias.err50_pct` | ss_cold | 0.113 | 0.104 |

The first amplification after a 5 MS/s enable now settles like any other. Over all five corners,
run with the same command, `residue_lead_lp` reads at most 0.136 mV, `residue_settle_lp` 0.327 mV
and `residue_ripple_lp` 0.326 mV, each worst at ss_cold, so the three rows are met.

## Flag on the first conversions

The sequencer still flags the conversions whose auto-zero opens less than 40 cycles after `en`
rises. After reset at 20 MS/s that is the first two, and they are needed for the bias, not for the
boost capacitor: `bias_startup` allows 100 ns for the bias to come within 1%, and `cmfb_startup`
still misses on the first amplify phase after enable (see below). The dc16 and convert benches skip
the flagged conversions, as before. The dc16 post script prints them: at tt both read 511 for a
zero input, and at ss_hot both read 512, as settled conversions do, so the first sample after reset
no longer depends on the flag.

## Still open

`cmfb_startup` misses at ss_cold (34.5 mV) and ss_hot (49.8 mV) on the first amplify phase after
enable only, which comes 27.5 ns after `en` rises at 20 MS/s; the later phases end within 10.6 mV
there. At 5 MS/s, where `en` leads the auto-zero by 20 cycles, the first phase after enable ends
within 12.6 mV of VCM at tt, ss_hot, ss_cold and ff_hot (`cmfb_startup_lp`). The cause is the
start-up of the ring amplifier's bias and common-mode loop, which is not changed here. A sequencer
that raised `en` 20 cycles before the first auto-zero after reset at 20 MS/s too would give the
fast speed the same lead.

These figures come from the schematic of the first-cut core. With the redesigned core, extracted
(clean-clone CI run on commit 324536d), `bias.cm_err_mv` reads 34.1 mV at ss_cold and 33.6 mV at
ss_hot on the first phase and at most 15.4 mV in the later ones, and `lpsettle.cm_err_mv` reads at
most 16.8 mV at every corner, so `cmfb_startup_lp` is met and the steady 23.8 mV at fs_cold of the
first-cut core is gone.
