# Ring-amplifier core layout

The ring-amplifier core (`ramp_core`) is drawn by `layout/ramp_core.py` about a vertical mirror
axis at x = 0. The half XHP (`inp` to `outp`) lies left of the axis and XHN (`inn` to `outn`) right
of it. Every device is a kit PCell, placed and wired by the script from `cells/ramp_core.spice`, so
a change of size or connection in the netlist needs only a rebuild.

![Core layout](ramp_core_layout.png)

The picture is drawn by `layout/plot.py` from the GDS of commit 42a6b96.

## Floorplan

The core has two device rows with one routing channel between them.

| Region | Contents |
|---|---|
| Top row | p-channel transistors in one n-well with n-taps; the offset capacitors CC and the common-mode capacitors CM of each half at the outer ends, CM outermost |
| Channel | one horizontal Metal3 track per net |
| Bottom row | n-channel transistors with p-taps; the R_OS segments and their dummies of each half at the outer ends |

The shared controls (the input buffers, the bias with its enable, and the common-mode precharge)
straddle the axis, their p-channel devices in the top row and their n-channel devices in the
bottom row. Stage 1 of both halves sits on either side of them. The other devices of each half
follow outwards in netlist order, so the output devices are near the capacitors.

## Symmetry and matching

Every device of XHN is drawn as the mirror image of its XHP twin. The exception is stage 1
(MP1, MN1, MT1A and MT1B), which is common-centroid. Each of these devices is split into an even
number of fingers, half of them on each side of the axis and alternating with the fingers of the
other half's device, so the centroids of both halves lie on the axis.

Each half's four R_OS segments (RB, R2, R1 and R0) form one array of parallel rppd strips between
that half's two dummy segments. The dummies have both ends on vss, so LVS drops them as shorted
dummies.

Transistors wider than 5 um are split into fingers of equal width, and LVS merges the parallel
fingers again. Every finger has its own source, drain and gate pin. The gate is contacted on the
channel side, and its pin sits beside the source, because a gate strap beside the drain strap adds
Miller capacitance.

## Routing

Top-row pins reach their track on Metal2 and bottom-row pins on Metal4, so the straps of the two
rows never meet. Tracks of nets that do not overlap share a line. The stage-1 nets of both halves
(g1, o1 and s1) run in the middle of the channel, each between ground tracks (vss and shields tied
to vss at both channel ends). The vcmfb and vbn tracks follow, with an empty track on each side,
because a shield's capacitance would slow their start-up.

| Label | Layer | Use |
|---|---|---|
| inp inn outp outn vcm az rst amp en trim2 trim1 trim0 vdd vss | Metal3 pin | ports, on their own tracks |
| vbn | Metal3 text | bias node, for benches that probe `xramp.vbn` |

## Rebuilding

`make` (or `make gds`) runs `layout/ramp_core.py`, which needs gdstk and `$PYTHON_EXE` with the
klayout module. The script flattens the netlist, generates each distinct device size once with the
kit's PCells into `build/gds/ramp_core_devices.gds` (again only when the sizes change) and writes
`build/gds/ramp_core.gds`. It finds stage 1 by the present device names in `ramp_half`, and it
stops with a message if a p-channel bulk is not on vdd or an n-channel or resistor bulk is not on
vss. New devices are placed by type.

The gates of the R_OS trim switches (XMB2, XMB1 and XMB0) take their net from the netlist in
`gate_of`, like every other gate.

To check the core, run `signoff extract signoff/ramp_core.toml ramp_core` for a quick LVS and
extraction, or `signoff run signoff/ramp_core.toml` for DRC, LVS, extraction, the corebias row at
every corner and the planted fault `dummy_short`. To redraw the picture, run
`python3 layout/plot.py`.

## Results

All figures come from `signoff run signoff/ramp_core.toml` on commit 42a6b96, which ended in
SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit KLayout deck | no violation |
| LVS | 87 devices and 14 ports match |
| Area | 7080 um² (129.6 um by 54.6 um) |
| Extracted wiring | 777 fF |
| Fault dummy_short | caught by LVS (one rppd more in the layout) |

The corebias bench enables the core from off with the input switches and both capacitor arrays as
loads, and runs four conversions. It is simulated on the extracted core.

| Corner | err_pct (limit 1 %) | err50_pct | vbn_final (V) |
|---|---|---|---|
| tt | 0.10 | 0.12 | 0.541 |
| ss_hot | 0.31 | 0.51 | 0.536 |
| ss_cold | 0.19 | 0.34 | 0.574 |
| ff_hot | 0.21 | 0.22 | 0.501 |
| fs_cold | 0.08 | 0.08 | 0.535 |

Note that the output common mode of the extracted core ends amplification 28 to 52 mV from VCM,
about 20 mV further than the schematic's, because of the wiring capacitance on the inner nodes. The
failure note on the output common mode of the drawn core has the figures.

## Limits

Wire resistance is not extracted, and antenna and density rules are not checked. The corebias
bench leaves out the comparators' input gates, a few fF on each top plate.
