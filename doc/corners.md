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

The last run took 31 minutes on 8 cores that it shared with a CI run. Each corner reads
the trim code of the nearest signed-off corner from `cal/dz_trim.sp` through `corner_id`.

| Corner | Process | Supply | Temperature | Passives | Trim code from |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.14 V | 0 C | bcs | ss_cold |
| ff_hot_low | ff | 1.14 V | 100 C | bcs | ff_hot |
| ff_hot_wcs | ff | 1.26 V | 100 C | wcs | ff_hot |
| sf_cold | sf | 1.14 V | 0 C | typical | tt |
| sf_hot | sf | 1.26 V | 100 C | typical | tt |
| fs_hot | fs | 1.26 V | 100 C | typical | fs_cold |

## Results

All figures come from `signoff run corners/crossed.toml -j 5` on 2026-12-20 (commit 324536d of the
circuits, extracted core). Limits are the block budgets, and the settle and bias limits are the
specification's. Figures outside their limit are in bold.

| Bench | Figure (limit) | ss_cold_bcs | ff_hot_low | ff_hot_wcs | sf_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|
| boot | ron_max_ohm (150) | 79.4 | 66.1 | 50.4 | 69.7 | 57.6 | 53.4 |
| boot | track_err_mv (0.146) | 0.000 | 0.003 | 0.003 | 0.000 | 0.000 | 0.001 |
| boot | vmax_stress_v (VDD + 0.1) | 1.204 | 1.213 | 1.345 | 1.203 | 1.339 | 1.324 |
| cmp | tdec_ps (1000) | 627 | 413 | 357 | 494 | 418 | 414 |
| cmp | kick_diff_mv (2) | 1.56 | 1.42 | 1.34 | 1.62 | 1.59 | 1.21 |
| ramp_step | err_mv (1) | **3.57** | **8.94** | **1.35** | 0.72 | **1.16** | **20.9** |
| ramp_step | ripple_mv (0.5) | **3.56** | **9.61** | **1.48** | **0.71** | **1.54** | **21.8** |
| ramp_step | hold_pp_mv (0.5) | 0.001 | 0.017 | 0.012 | 0.000 | 0.000 | 0.071 |
| settle | err_mv (1) | **10.5** | **7.85** | **1.27** | 0.44 | **1.11** | **13.8** |
| settle | ripple_mv (0.5) | **10.3** | **8.57** | **1.23** | 0.43 | **2.02** | **14.0** |
| settle | hold_pp_mv (0.5) | 0.015 | 0.009 | 0.001 | 0.007 | 0.006 | 0.150 |
| settle | lin_mv (5.9) | 0.70 | 0.72 | 0.41 | 0.34 | 0.15 | 3.84 |
| settle | offset_mv (23.4) | 3.06 | 3.31 | 3.10 | 3.47 | 3.67 | 3.41 |
| bias | err_pct (1) | 0.034 | 0.206 | 0.159 | 0.019 | 0.157 | 0.273 |
| bias | cm_err_mv (20) | 15.3 | 4.1 | 4.6 | 15.3 | 3.9 | 3.9 |

The bootstrapped switch, the comparator and the bias work at every crossing. The stress figure
stays under VDD + 0.1 V at each corner's own supply. The comparator's single-ended kick (44 to
65 mV) misses its 2 mV budget here as at the signed-off corners, as the comparator's notes say.

The residue loop misses its settling limits at five of the six crossings, as it does at the
signed-off corners with the extracted core (residue_settle and residue_ripple stand in
`signoff/pending`). fs_hot is the worst case found: 13.8 mV in settle with the fs_cold code, and
no code was searched there. The crossings are not separate rows yet. Once the core settles at the
signed-off corners, fs_hot and ff_hot_low are the cases to add as rows, and the trim search must
then cover them. No block stopped working at any crossing: every residue reached its line within
4 mV (lin_mv), with no limit cycle.
