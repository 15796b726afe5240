# Whole-converter run time

At the block benches' tolerances a dc16 run (1.53 us, about 400 MOS) was heading for 40 minutes on
one core, against the 9 minutes planned.

## Cause

ngspice lowers the truncation tolerance trtol from 7 to 1 whenever XSPICE devices are present, and
the decks also carried reltol 1e-4. A 60 ns sample took 2669 accepted and 713 rejected steps.

## Fix

`benches/converter.inc` sets `reltol=1e-3 xtrtol=7`. The same 60 ns sample then took 1043 accepted
and 121 rejected steps, three times faster. The settle, bias and noise benches keep reltol 1e-4,
because their figures are sub-millivolt waveforms.

## Second cut

A dc16 run at tt took 10 min 9 s (609 s of CPU) with `signoff sim`, and the CI budget has no room
for the blocks still to come. An accepted-step histogram of a dc16 run at ss_hot (hand run,
schematic) showed why a coarser TSTEP alone gains little: of 32156 steps, only 1879 sat at the
200 ps limit, and 21500 were shorter than 50 ps, around the clock and switch edges.

Three hand runs of the dc16 deck at tt, on the same schematic with the sequencer holding `smp` low
in reset, compare the settings. Every one published the same 30 codes, so the same weight (33),
endpoint error (0.58 LSB) and gain error.

| Settings | Steps | CPU time |
|---|---|---|
| gear, TSTEP 50 ps (reference) | 46446 | 874 s |
| gear, TSTEP 500 ps, abstol 1e-10 | 32260 | 613 s |
| trap, TSTEP 500 ps, abstol 1e-10 | 27014 | 440 s |

The dc16 deck now uses trap, a 500 ps TSTEP and abstol 1e-10 on top of the converter harness's
reltol 1e-3. The convert deck keeps gear until a run of its own has been checked the same way.

With `signoff sim signoff/ringadc.toml dc16 --corner CORNER --samples 0` on the final schematic,
the new deck took 26847 steps at tt against 33220 for the previous deck, and 26285 to 27233 at
ss_hot, ss_cold and ff_hot. Its CPU times there, 602 to 656 s, were taken with five to seven of
the machine's eight cores busy, against 609 s for the previous deck at tt on a quieter machine, so
compare the step counts or the hand runs above, which shared one load.

## Step limits and the event clock

The clean-clone run took about 250 CPU-minutes against a budget of 200, so every converter bench
was timed again on the extracted core. The runs below are hand runs of the deck that `signoff sim`
wrote at commit a4c841e (`ngspice -b run.sp` in a copy of the run folder, with `rusage all`
added), or `signoff sim` runs where marked. A change was accepted when every printed figure moved
by less than 5% of its limit at tt, and for settle and dc16 also at ss_hot.

Note that the machine was shared with other simulations, and two runs of exactly the same deck
differed by up to 16% in CPU time. Compare the timepoints (accepted plus rejected) and the Newton
iterations first. A profile of the first 160 ns of dc16 put half of the samples in the PSP model's
evaluation and another 15% in the math library under it, so the cost of a run is set by the
model evaluations, and neither the saved vectors nor the output size matter.

### Bias

The bias bench ran its last 200 ns, where nothing switches, at the 50 ps step limit. With a 500 ps
limit the solver crosses that stretch in long steps.

| Run (bias, tt) | Timepoints | Iterations | CPU time | err_pct | err50_pct | cm_err_mv |
|---|---|---|---|---|---|---|
| 50 ps, `signoff sim` at a4c841e | | | 128 s | 0.14717 | 0.14086 | 10.221 |
| 500 ps, hand run | 2788 | 9163 | 47 s | 0.14817 | 0.14173 | 10.064 |
| 500 ps, `signoff sim` at 8770deb | | | 56 s | 0.14817 | 0.14173 | 10.064 |

### Core bias

The core's own bias bench (corebias) ran its 420 ns at the 50 ps step limit, as bias once did. Hand
runs of the deck that `signoff run signoff/ramp_core.toml` wrote in the clean-clone run of commit
21d5927 (extracted core) compare the two limits.

| Run (corebias) | CPU time | err_pct | err50_pct | cm_err_mv |
|---|---|---|---|---|
| tt, 50 ps | 130 s | 0.13294 | 0.08408 | 67.69 |
| tt, 500 ps, accepted | 55 s | 0.12776 | 0.07870 | 66.96 |
| ff_hot, 50 ps | 127 s | 0.18423 | 0.24046 | 36.76 |
| ff_hot, 500 ps, accepted | 46 s | 0.18057 | 0.23845 | 38.30 |

Only err_pct is judged (core_bias_startup, at most 1%), and it moved by less than 0.01%.

### Settling at 5 MS/s

The lpsettle bench ran at a 20 ps step limit. Its figures depend on the limit through the
solution itself, not only through the interpolation of the measures, because breakpoints placed
exactly at the measured instants left the 50 ps run's figures where they were.

| Run (lpsettle, tt) | Timepoints | Iterations | CPU time | err_mv | ripple_mv | lead_shift_mv | cm_err_mv |
|---|---|---|---|---|---|---|---|
| 20 ps, `signoff sim` at a4c841e | | | 142 s | 1.8621 | 1.8502 | 0.0331 | 11.242 |
| 25 ps | 10656 | 24653 | 116 s | 1.8660 | 1.8553 | 0.0329 | 11.279 |
| 30 ps, accepted | 9059 | 21266 | 110 s | 1.8754 | 1.8676 | 0.0330 | 11.267 |
| 30 ps, `signoff sim` at b7c01bb | | | 92 s | 1.8754 | 1.8676 | 0.0330 | 11.267 |
| 50 ps | 5842 | 14463 | 75 s | 1.9280 | 1.9066 | 0.0309 | 11.255 |
| 50 ps, breakpoints at the measured instants | 5847 | 14454 | 62 s | 1.9283 | 1.9174 | 0.0317 | 11.277 |

On the drawn core of attempt 16 a 40 ps limit was checked against 30 ps, by hand runs of the deck
that the clean-clone run of commit 21d5927 wrote (extracted core).

| Run (lpsettle) | CPU time | err_mv | ripple_mv | lead_shift_mv | cm_err_mv |
|---|---|---|---|---|---|
| tt, 30 ps | 129 s | 0.1307 | 0.1684 | 0.0245 | 3.619 |
| tt, 40 ps | 104 s | 0.1306 | 0.1686 | 0.0258 | 3.648 |
| ss_hot, 30 ps | 133 s | 1.5471 | 1.5116 | 0.0170 | 6.545 |
| ss_hot, 40 ps | 105 s | 1.5475 | 1.5119 | 0.0190 | 6.543 |

The 40 ps limit passed at tt and ss_hot, but the clean-clone run of commit a29a100 showed it at
ff_hot, where the amplifier is fastest: ripple_mv went from 0.63 to 0.68 mV (10% of its 0.5 mV
limit) and err_mv from 0.66 to 0.68 mV. The deck went back to 30 ps.

### Residue settling

Nothing was accepted for the settle bench, which stays at gear, reltol 1e-4 and a 50 ps step
limit. Its steps sit at that limit almost everywhere (the median step is 50 ps), and every way of
taking fewer of them moved ripple_mv or err_mv by more than 5% of its limit.

| Run (settle, tt) | Timepoints | Iterations | CPU time | err_mv | ripple_mv | lin_mv | offset_mv |
|---|---|---|---|---|---|---|---|
| gear, 50 ps (deck of a4c841e) | 10788 | 28120 | 125 s | 1.9273 | 1.9079 | 0.1660 | 3.2982 |
| trap | 10095 | 25840 | 119 s | 1.8663 | 1.8471 | 0.1663 | 3.3033 |
| reltol 1e-3 | 9377 | 22530 | 116 s | 1.9656 | 1.9449 | 0.1665 | 3.3000 |
| abstol 1e-10 | 10788 | 26739 | 127 s | 1.9266 | 1.9074 | 0.1661 | 3.2979 |
| KLU in place of Sparse 1.3 | 10784 | 28129 | 147 s | 1.9273 | 1.9079 | 0.1664 | 3.2983 |
| 60 ps | 9390 | 25041 | 140 s | 1.9655 | 1.9474 | 0.1663 | 3.2935 |
| 100 ps, breakpoints at the measured instants | 6684 | 18947 | 106 s | 2.1505 | 2.1505 | 0.1758 | 3.2705 |
| 200 ps | 4658 | 14504 | 80 s | 2.1903 | 1.9675 | 0.1991 | 3.2539 |

hold_pp_mv read 0.0072 mV in every run. The settle bench is now the largest share of a whole run
(23 runs for its rows and 5 more for the planted fault trim_polarity), and its cost is set by the
50 ps limit that its figures need.

### Whole converter

The sequencer's clock was an analog pulse read through an adc_bridge. Its two ramps put four
breakpoints into every 2.5 ns cycle, and after a breakpoint ngspice cuts the next step to a tenth
of the time to the one after. Binned by clock phase, the first 360 ns of dc16 at tt took 1009 of
its 7002 timepoints within 100 ps of the rising ramp and 1096 at the falling ramp, although the
converter only sees the sequencer's outputs, 200 ps later. The dc16 deck now drives the clock
from a d_source that reads `benches/clock.txt`, and the harness leaves the clock to the deck. The
file's edges lie where the bridge had detected the ramps (26 ps into each), so the sequencer runs
on the same instants to within a few picoseconds.

| Run (dc16, first 360 ns, tt) | Timepoints | Iterations | CPU time | Codes |
|---|---|---|---|---|
| analog clock (deck of a4c841e) | 7002 | 24339 | 116 s | reference |
| analog clock, result bridges with 50 ps edges | 7002 | 24339 | 134 s | same |
| d_source clock | 4809 | 18902 | 116 s, 102 s | same |

Setting itl4 to 40 left the counts unchanged, so the rejected steps are truncation-error
rejections. The first 200 ns alone took 86 s with the analog clock and 58 s with the d_source
clock, timed back to back.

Whole dc16 runs with `signoff sim` gave the same figures with both clocks. The d_source runs were
made on the working tree that became commit 7c427bd.

| Run (dc16) | CPU time | weight | max_err_lsb | gain_err_pct | code_low | code_high |
|---|---|---|---|---|---|---|
| tt, analog clock (a4c841e) | 507 s | 31.833 | 0.6143 | -0.0089 | 20 | 1003 |
| tt, d_source clock | 480 s | 31.833 | 0.6143 | -0.0089 | 20 | 1003 |
| tt, d_source clock in dc16.sp (bbc68c3) | 459 s | 31.833 | 0.6143 | -0.0089 | 20 | 1003 |
| ss_hot, analog clock (a4c841e) | 542 s | 32 | 1.2 | 0.0977 | 19 | 1003 |
| ss_hot, d_source clock | 322 s | 32 | 1.2 | 0.0977 | 19 | 1003 |

The convert bench keeps the analog clock. With the d_source clock (commit 7c427bd, tt, lp 0) the
codes of its sine record changed and max_err_lsb moved by 0.88 LSB, because a sample of the
moving input lies close enough to a code edge for a few picoseconds to matter. The hand run below
is the 7c427bd deck with the analog clock put back, which is the deck of a4c841e.

| Run (convert, tt, lp 0) | CPU time | max_err_lsb | sndr_db | power_mw | aperture_ps |
|---|---|---|---|---|---|
| analog clock, hand run | 449 s | 2.8643 | 48.51 | 0.46477 | -360.0 |
| d_source clock, `signoff sim` at 7c427bd | 334 s | 1.9831 | 50.81 | 0.46461 | -365 |
| analog clock in convert.sp, `signoff sim` at bbc68c3 | 406 s | 2.8643 | 48.51 | 0.46477 | -360 |

### Sine record

The convert deck kept gear after dc16 moved to trap. Hand runs of the deck that the clean-clone run
of commit 21d5927 wrote (extracted core, tt), with `.options method=trap abstol=1e-10` added,
compare the two. The figures of the gear rows are those of that CI run.

| Run (convert, tt) | Timepoints | CPU time | max_err_lsb | sndr_db | aperture_ps | power_mw |
|---|---|---|---|---|---|---|
| lp 0, gear | 24211 | 529 s | 0.4661 | 59.46 | -275 | 0.4988 |
| lp 0, trap, accepted | 19326 | 429 s | 0.4922 | 60.65 | -270 | 0.5005 |
| lp 1, gear (CI run) | | | 0.3090 | 60.66 | -325 | 0.1684 |
| lp 1, trap, accepted | 27127 | 458 s | 0.3163 | 60.66 | -330 | 0.1689 |

At 5 MS/s every code stayed. At 20 MS/s two of the sixteen codes moved by one LSB (846 to 847
and 321 to 320), because those samples lie within a few picoseconds of a code edge, and the
sampling instants moved by 3 to 4 ps. Every figure moved by less than 5% of its limit (convert_typical
at most 3 LSB, convert_sndr at least 56 dB, power_fast at most 1 mW), so trap was accepted.

### Parallel runs

The clean-clone run of commit a29a100 took 219.0 CPU-minutes, against 197 for the run of 21d5927,
although most decks were unchanged: settle and dc16 each took about 20% longer per run. Hand runs
of the settle deck of that CI run at tt on the otherwise idle machine show why.

| Copies run at once | CPU time of each |
|---|---|
| 1 | 161 s |
| 4 | 161 to 174 s |
| 8 | 183 to 190 s |

With every core busy a run costs about 15% more CPU than alone, so the CPU figure of `.ci/run`
rises with the number of benches that overlap, not only with their count.
