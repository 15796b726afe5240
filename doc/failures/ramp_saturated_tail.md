# Ringing after the stage-1 tail was saturated

The first step toward stage currents that stay within 2x over the corners gave stage 1 a tail that
saturates at every corner (MN1 20/0.3 um, tails 5x a 4 um diode, stage 2 at 1.5x the diode). The
core current then spread 1.8x (179 to 320 uA in auto-zero), but the block testbench
(`benches/ramp_step.sp`, schematic, code 0) rang at ff_hot (2.2 mV err_mv against 0.013 mV for the
first cut), at fs_cold (0.98 mV) and at ss_hot (2.0 mV), and no code from 1 to 4 helped at ff_hot.

## Cause

The first cut ran 217 uA per half in stage 1 at ff_hot because its tail saturated only there, and
that current is what kept the loop damped at the fast corners. Holding stage 1 at 150 uA and stage
2 at half of the first cut's current left the two inner stages too slow for the output stage at
ff_hot. A wider dead zone does not help, because R_OS is also the only pull-up of `o2n`.

## Fix

MN1 stays at L = 0.2 um but 18 um wide, so the tail keeps its headroom with a lower VGS, the tails
are 5.6x a 2 um diode, stage 2 is again a 0.3x copy of stage 1, and the output devices are twice the
first cut's width. That damps tt, ss_cold, ff_hot and fs_cold at code 0 or 1 with 1.95x spread.
ss_hot still rings, see the results in the core's user guide.
