# Crossed corners

The signed-off corners pair slow devices with low supply and cold, and fast devices with high
supply and heat. A die can also see the crossings that the specification's ranges allow (1.14 to
1.26 V, 0 to 100 C, any process and passive corner). `corners/crossed.toml` runs each block's
shortest bench once at six of them, on the schematic of every block except the ring-amplifier
core, which is extracted. It stays out of `signoff/`, so CI does not run it. Run it after any change
to a block:

```
signoff run corners/crossed.toml -j 8
```

The last run took 11 minutes on 8 cores (`-j 8`). Each corner reads the trim code of the nearest
signed-off corner from `cal/dz_trim.sp` through `corner_id`.

| Corner | Process | Supply | Temperature | Passives | Trim code from |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | 0 C | bcs | ss_cold |
| ff_hot_low | ff | 1.14 V | 100 C | bcs | ff_hot |
| ff_hot_wcs | ff | 1.26 V | 100 C | wcs | ff_hot |
| sf_cold | sf | 1.14 V | 0 C | typical | tt |
| sf_hot | sf | 1.26 V | 100 C | typical | tt |
| fs_hot | fs | 1.26 V | 100 C | typical | fs_cold |

## Results

All figures come from `signoff run corners/crossed.toml -j 8` on 2026-12-21 (the core with the
0.6 um bias PMOS, commit 8e96076, extracted core, the trim codes of `cal/dz_trim.sp` from `make
trim` on that core). Limits are the block budgets, and the settle and bias limits are the
specification's. Figures outside their limit are in bold. `cm_settle_mv` is held to the plan's
common-mode budget, and `cm_zeta` is the damping of the block testbench's common-mode step (1 means
no second peak).

| Bench | Figure (limit) | ss_cold_bcs | ff_hot_low | ff_hot_wcs | sf_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| boot | ron_max_ohm (150) | 79.4 | 66.1 | 50.4 | 69.7 | 57.6 | 53.4 |
| boot | track_err_mv (0.146) | 0.000 | 0.003 | 0.003 | 0.000 | 0.000 | 0.001 |
| boot | vmax_stress_v (VDD + 0.1) | 1.204 | 1.213 | 1.345 | 1.203 | 1.339 | 1.324 |
| cmp | tdec_ps (1000) | 627 | 413 | 357 | 494 | 418 | 414 |
| cmp | kick_diff_mv (2) | 1.56 | 1.42 | 1.34 | 1.62 | 1.60 | 1.21 |
| ramp_step | err_mv (1) | 0.64 | 0.57 | 0.67 | **4.52** | 0.25 | 0.54 |
| ramp_step | ripple_mv (0.5) | **0.64** | **0.57** | **0.67** | **4.49** | 0.25 | **0.84** |
| ramp_step | hold_pp_mv (0.5) | 0.000 | 0.010 | 0.007 | 0.036 | 0.001 | 0.005 |
| ramp_step | cm_zeta | 0.43 | 0.10 | 0.11 | 1 | 0.24 | 0.07 |
| settle | code | 0 | 1 | 1 | 0 | 0 | 0 |
| settle | err_mv (1) | **1.47** | 0.39 | 0.62 | **4.87** | 0.20 | 0.48 |
| settle | ripple_mv (0.5) | **1.42** | 0.43 | **0.62** | **4.76** | 0.20 | **0.92** |
| settle | hold_pp_mv (0.5) | 0.011 | 0.002 | 0.002 | 0.033 | 0.006 | 0.001 |
| settle | lin_mv (5.9) | 0.58 | 0.34 | 0.28 | 5.22 | 0.17 | 0.11 |
| settle | offset_mv (23.4) | 3.00 | 3.31 | 3.01 | 1.28 | 3.47 | 3.23 |
| settle | cm_settle_mv (0.2) | **1.27** | **0.49** | 0.03 | **0.60** | 0.11 | **2.23** |
| bias | err_pct (1) | 0.035 | 0.207 | 0.141 | 0.012 | 0.158 | 0.225 |
| bias | cm_err_mv (20) | 9.6 | 7.5 | 6.4 | 7.8 | 6.8 | 5.5 |

signoff itself did not judge `track_err_mv`, because the figure is printed in mV and is too small
for its unit check; the values above come from the run logs.

The bootstrapped switch, the comparator and the bias work at every crossing. The stress figure
stays under VDD + 0.1 V at each corner's own supply. The comparator's single-ended kick (44 to
65 mV) misses its 2 mV budget here as at the signed-off corners, as the comparator's notes say.

The residue loop misses its settling limit at two of the six crossings and its ripple limit at four
(the core with the 0.5 um bias PMOS missed at four and five). sf_cold, slow NMOS and fast PMOS at
1.14 V and 0 C with the tt code, is the worst case found: 4.87 mV, up from 3.41, with `lin_mv`
5.22 mV close to its limit, and no code was searched there. fs_hot improved from 2.42 to 0.48 mV
and ff_hot_low from 1.31 to 0.39 mV. The crossings are not separate rows yet. Once the core settles
at the signed-off corners, sf_cold and fs_hot are the cases to add as rows, and the trim search
must then cover them. No block stopped working at any crossing: every residue reached its line
within 5.3 mV (`lin_mv`), with no limit cycle, and the output common mode stayed within 10 mV of
VCM.
