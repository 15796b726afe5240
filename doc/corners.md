# Crossed corners

The signed-off corners pair slow devices with low supply and cold, and fast devices with high
supply and heat. A die can also see the crossings that the specification's ranges allow (1.14 to
1.26 V, 0 to 100 C, any process and passive corner). `corners/crossed.toml` runs each block's
shortest bench once at six of them, on the schematic of every block except the ring-amplifier
core, which is extracted. It stays out of `signoff/`, so CI does not run it. Run it after any change
to a block:

```
signoff run corners/crossed.toml -j 5
```

The last run took 15 minutes on 8 cores. Each corner reads the trim code of the nearest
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

All figures come from `signoff run corners/crossed.toml -j 6` on 2026-12-21 (commit e27155a of the
circuits, extracted core, the trim codes that `make trim` chose for this core). Limits are the block
budgets, and the settle and bias limits are the specification's. Figures outside their limit are in
bold.

| Bench | Figure (limit) | ss_cold_bcs | ff_hot_low | ff_hot_wcs | sf_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| boot | ron_max_ohm (150) | 79.4 | 66.1 | 50.4 | 69.7 | 57.6 | 53.4 |
| boot | track_err_mv (0.146) | 0.000 | 0.003 | 0.003 | 0.000 | 0.000 | 0.001 |
| boot | vmax_stress_v (VDD + 0.1) | 1.204 | 1.213 | 1.345 | 1.203 | 1.339 | 1.324 |
| cmp | tdec_ps (1000) | 627 | 413 | 357 | 494 | 418 | 414 |
| cmp | kick_diff_mv (2) | 1.56 | 1.42 | 1.34 | 1.62 | 1.59 | 1.21 |
| ramp_step | err_mv (1) | 0.97 | **1.59** | 0.44 | **2.94** | 0.64 | **1.30** |
| ramp_step | ripple_mv (0.5) | **0.96** | **1.76** | **0.55** | **2.92** | **0.64** | **3.14** |
| ramp_step | hold_pp_mv (0.5) | 0.000 | 0.015 | 0.011 | 0.000 | 0.000 | 0.009 |
| settle | err_mv (1) | **2.26** | **1.31** | 0.58 | **3.41** | 0.46 | **2.42** |
| settle | ripple_mv (0.5) | **2.20** | **1.33** | **0.71** | **3.33** | 0.47 | **2.39** |
| settle | hold_pp_mv (0.5) | 0.010 | 0.002 | 0.002 | 0.004 | 0.005 | 0.002 |
| settle | lin_mv (5.9) | 1.07 | 0.15 | 0.11 | 2.93 | 0.23 | 0.37 |
| settle | offset_mv (23.4) | 3.48 | 3.43 | 3.04 | 1.57 | 3.48 | 3.44 |
| bias | err_pct (1) | 0.033 | 0.256 | 0.175 | 0.006 | 0.192 | 0.267 |
| bias | cm_err_mv (20) | 7.3 | 6.3 | 5.8 | 5.7 | 7.2 | 9.6 |

The bootstrapped switch, the comparator and the bias work at every crossing. The stress figure
stays under VDD + 0.1 V at each corner's own supply. The comparator's single-ended kick (44 to
65 mV) misses its 2 mV budget here as at the signed-off corners, as the comparator's notes say.

The residue loop misses its settling limits at four of the six crossings and its ripple limit at
five, as it misses them at ss_hot, ss_cold and ff_hot among the signed-off corners
(residue_settle and residue_ripple stand in `signoff/pending`). sf_cold is the worst case found:
3.41 mV in settle with the tt code, and no code was searched there. Against the previous core
(13.8 mV at fs_hot) every crossing improved. The crossings are not separate rows yet. Once the
core settles at the signed-off corners, sf_cold and fs_hot are the cases to add as rows, and the
trim search must then cover them. No block stopped working at any crossing: every residue reached
its line within 3 mV (lin_mv), with no limit cycle, and the output common mode stayed within
10 mV.
