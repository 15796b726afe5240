# Supply pin drawn onto the wrong rail

A copy of the core with the three trim-bypass gates tied to vdd (the trim_polarity fault) drew
without an error but failed LVS: "port vdd lacks 6 sg13_lv_nmos gate; port vss also has 6
sg13_lv_nmos gate" (`signoff run signoff/ramp_core.toml --only lvs,drc` on the patched copy).

## Cause

`layout/ramp_core.py` sent every pin on a supply net to the rail of its row. The n-channel row has
only a vss rail, so an NMOS gate on vdd was wired to vss. The product netlist had no such pin, so
the product layout was never wrong.

## Fix

A pin on a supply is taken to the rail only when the rail carries that supply, the net of the row's
taps. Any other supply pin is routed through the channel like a signal net. The patched copy then
passes DRC and LVS, and the product GDS is unchanged apart from its timestamps.
