# Wrong first residue after enable

The trim sweep of the settle bench (`make trim`, schematic) shows the first of its five residues,
+0.75 V, ending near -0.29 V at tt, ss_hot and fs_cold at every code, while the same residue held
100 ns later in the same run ends at +0.77 V. The 5 MS/s bench (`lpsettle`) shows the same at tt:
its first amplification after the bias is enabled ends about 1 V away from a settled conversion of
the same input (`lead_shift_mv`).

## Cause

Not found yet. Both cases are the first amplification after the ring amplifier starts from off
(from zero at power-up in settle, from en low in lpsettle), with a residue at the overlap limit.
The later conversions of the same runs are right, and so are the 20 MS/s and 5 MS/s sine runs at
tt, whose residues stay within ±0.4 V. The settling figures (`err_mv`, `ripple_mv`) miss it,
because the output settles, to the wrong value.

## Fix

None yet. The project's row `residue_lead_lp` holds the 5 MS/s case to 1 mV and stands in
`signoff/pending`. The sequencer flags the first two conversions after reset, which covers the
power-up case only.
