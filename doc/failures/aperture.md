# Sampling instant read late

The first sine run at typical (`signoff sim signoff/ringadc.toml convert --corner tt --at lp=0`,
schematic) showed code errors that grew with the input slope, about 10 mV at 37 mV/ns.

## Cause

The bench read the input at the 50% crossing of the top-plate switch gate. The transmission gate
opens earlier, when its PMOS gate rises past VCM - |Vtp| one inverter before, and its NMOS gate
falls past VCM + Vtn. The converter's aperture delay is a constant, so this was an error of the
measurement, not of the converter.

## Fix

`benches/convert_post.py` fits one delay for the whole record (a grid of 5 ps over ±1 ns) and
reads the input at each gate edge plus that delay. It prints the delay as `aperture_ps` (about
-210 ps at typical).
