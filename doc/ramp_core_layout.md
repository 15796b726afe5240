# Ring-amplifier core layout

The ring-amplifier core (`ramp_core`) is drawn by `layout/ramp_core.py` about a vertical mirror
axis at x = 0. The half XHP (`inp` to `outp`) lies left of the axis and XHN (`inn` to `outn`) right
of it. Every device is a kit PCell, placed and wired by the script from `cells/ramp_core.spice`, so
a change of size or connection in the netlist needs only a rebuild.

![Core layout](ramp_core_layout.png)

The picture is drawn by `layout/plot.py` from the GDS of commit f58f2ec.

## Floorplan

The core has two device rows with one routing channel between them and the capacitor plates
above the top row.

| Region | Contents |
|---|---|
| Plates | MIM plates of CC and CM of each half, the CM plates nearest the axis |
| Top row | p-channel transistors in one n-well with n-taps, and the pins of the capacitors |
| Channel | one horizontal Metal3 track per net that has pins in both rows |
| Bottom row | n-channel transistors with p-taps, and the R_OS array of each half |

Each row is built outwards from the axis in signal order, so the nets of a half stay within a
short span.

| Position from the axis | Top row | Bottom row |
|---|---|---|
| On the axis | MPB and MPRP | MNB, MNOFF and MPRN |
| Input pair of stage 1 | MP1 of both halves | MN1 of both halves |
| Next to the input pair | CM pins, MAZP, MP2 and CC pins | MAZN and MN2 |
| Tails of stage 1 | | MT1A and MT1B of both halves |
| Outer devices | MCP, MOFFP, MSP and MRP | MT2, MCN, MOFFN, MSN, MRN and the trim switches |
| End of the half | | R_OS array |
| Ends of the core | control buffers | control buffers |

The order of the outer devices follows their distance in nets from stage 1, so a new device finds
its place without a change to the script. The capacitors whose nets include a bias net (CM, on
vcmfb) sit between the input pair and the other devices. The control buffers are split between
the two ends of the core by chain (an inverter chain is never split), and the buffers of both rows
start at the same place, so each inverter's n-channel device lies under its p-channel twin.

## Symmetry and matching

Every device of XHN is drawn as the mirror image of its XHP twin. The exception is stage 1
(MP1, MN1, MT1A and MT1B), which is common-centroid. Each of these devices is split into an even
number of fingers, half of them on each side of the axis and alternating with the fingers of the
other half's device, so the centroids of both halves lie on the axis. The input pair is innermost
and the tails lie outside it. The plates of CC and CM are mirrored with their pins.

Each half's four R_OS segments (RB, R2, R1 and R0) form one array of parallel rppd strips between
that half's two dummy segments. The dummies have both ends on vss, so LVS drops them as shorted
dummies.

Transistors wider than 9 um are split into fingers of equal width, and LVS merges the parallel
fingers again. Every finger has its own source, drain and gate pin. The gate is contacted on the
channel side, and its pin sits beside the source, because a gate strap beside the drain strap adds
Miller capacitance.

## Routing

A net is routed in one of four ways.

| Net | Route |
|---|---|
| vdd, vss | Metal1 rail along the far edge of each row, reached by every source, tap and dummy on Metal1 |
| Pins in one row only (s1, s2, the R_OS taps, `inp`, `inn`) | Metal3 lane inside that row, reached on Metal2 |
| Control nets (az, rst, amp, en and trim buffers) | lanes in both rows, and a short channel track at the buffers |
| `vcm` | lanes in both rows, joined by a Metal2 crossing beyond the left end |
| Every other net | channel track, reached on Metal2 from the top row and on Metal4 from the bottom row |

The lanes lie between the pin pads and the far edge of a row, so they take no room in the channel.
The far heads of the R_OS segments are brought up on Metal2 to the pin pads to keep their pads out
of the lanes. Only the leftmost tap of each row has a channel track, which carries the vdd or vss
port label.

The stage-1 nets (g1, o1 and s1), the stage-2 outputs (o2p and o2n) and the bias nets (vbn and
vcmfb) never lie on a track beside another one of them, and on a lane they have no neighbour at
all. Each net takes the free track nearest the row that holds most of its pins, which keeps its
straps short.

The capacitor pins sit in the top row like a narrow device. The bottom plate reaches down to its
pin on a Metal5 strap and the top plate on a TopMetal1 strap. The plates are laid from the axis
outwards above the top row and its lanes, each over its own pins. Where a plate cannot lie over
its pins, the straps turn outwards under the plate's edge, and the script stops if a strap would
run under another plate.

| Label | Layer | Use |
|---|---|---|
| inp inn outp outn vcm az rst amp en trim2 trim1 trim0 vdd vss | Metal3 pin | ports, on their track or lane |
| vbn | Metal3 text | bias node, for benches that probe `xramp.vbn` |

## Rebuilding

`make` (or `make gds`) runs `layout/ramp_core.py`, which needs gdstk and `$PYTHON_EXE` with the
klayout module. The script flattens the netlist, generates each distinct device size once with the
kit's PCells into `build/gds/ramp_core_devices.gds` (again only when the sizes change) and writes
`build/gds/ramp_core.gds`. It finds stage 1 by the present device names in `ramp_half`, and it
stops with a message if a p-channel bulk is not on vdd or an n-channel or resistor bulk is not on
vss. The bias devices are the shared devices on a gate net of stage 1, and the control buffers are
the other shared devices.

The gates of the R_OS trim switches (XMB2, XMB1 and XMB0) take their net from the netlist in
`gate_of`, like every other gate.

To check the core, run `signoff extract signoff/ramp_core.toml ramp_core` for a quick LVS and
extraction, or `signoff run signoff/ramp_core.toml -j 1` for DRC, LVS, extraction, the corebias
row at every corner and the planted fault `dummy_short`. To redraw the picture, run
`python3 layout/plot.py`.

## Results

The figures come from the clean-clone CI run on commit 4e4700e (`signoff run
signoff/ramp_core.toml`, SIGNOFF PASS, corebias at a 500 ps step limit) and from the extraction of
the same layout. Each output is
kept off the tracks beside the stage-1 nets, because an output-to-g1 coupling lowers the residue
gain (see the design-failure note on the extracted core's settling).

| Check | Result |
|---|---|
| DRC, kit KLayout deck | no violation |
| LVS | 87 devices and 14 ports match |
| Area | 6423 um² (135.3 um by 47.5 um) |
| Extracted wiring | 427 fF |
| core_bias_startup | 0.181 % at ff_hot, at most 1 % (extracted) |
| Fault dummy_short | caught by LVS (one rppd more in the layout) |

The table below still describes the earlier core (stage 2 at 0.3x, 7007 um²), before attempt 16
of `doc/ramp_core.md` doubled the stage-2 devices.

The wiring capacitance of each inner node is the sum of every extracted capacitor on it, to the
substrate and to other nets (extracted).

| Node | XHP (fF) | XHN (fF) |
|---|---|---|
| g1 | 15.9 | 17.0 |
| o1 | 15.8 | 14.0 |
| s1 | 10.8 | 9.1 |
| o2p | 5.1 | 5.0 |
| o2n | 8.9 | 8.9 |
| r1 | 3.6 | 3.5 |
| r2 | 7.1 | 7.0 |
| r3 | 6.3 | 5.8 |
| r4 | 7.5 | 7.4 |
| vcmfb (shared) | 16.5 | 16.5 |
| vbn (shared) | 14.1 | 14.1 |


The corebias bench enables the core from off with the input switches and both capacitor arrays as
loads, and runs four conversions. It is simulated on the extracted core. The last two columns give
the output common mode at the end of the first amplify phase and of phases 2 to 4, after the bias
has settled (CI run on commit 324536d, extracted).

| Corner | err_pct (limit 1 %) | err50_pct | vbn_final (V) | Common mode, phase 1 (mV) | Common mode, phases 2 to 4 (mV) |
|---|---|---|---|---|---|
| tt | 0.13 | 0.09 | 0.458 | 1.6 | 11.3 |
| ss_hot | 0.06 | 0.03 | 0.448 | 51.1 | 9.4 to 9.8 |
| ss_cold | 0.05 | 0.02 | 0.497 | 49.0 | 14.2 to 15.2 |
| ff_hot | 0.16 | 0.18 | 0.404 | 17.8 | 6.0 to 6.1 |
| fs_cold | 0.14 | 0.12 | 0.454 | 8.5 | 16.7 |

The failure note on the output common mode of the drawn core compares the earlier layouts with the
schematic.

## Limits

Wire resistance is not extracted, and antenna and density rules are not checked. The corebias
bench leaves out the comparators' input gates, a few fF on each top plate. The control buffers at
the ends are not mirrored, so the control nets reach the two halves over different lengths.
