# Ring-amplifier core (ramp_core)

`ramp_core` is the only interstage amplifier of the converter. It is a fully differential ring
amplifier built as two single-ended halves of three inverter stages each, after the fully
differential ring amplifier of the doctoral thesis on a second-order feed-forward delta-sigma
modulator with ring amplifiers (section 3.3.1, Figure 3.3). Each half closes the gain-of-16
residue loop through its own feedback capacitor Cf, so each half is inverting.

## Design

Each half contains the following, in signal order:

- An input offset capacitor CC (0.5 pF cap_cmim) from the stage-1 top plate `inp` to the gate
  `g1` of stage 1. While `az` is high a transmission gate shorts `g1` to the stage-1 output `o1`,
  so CC stores the trip point of stage 1 against VCM.
- Stage 1, an inverter whose NMOS side is limited by a tail. Part of the tail is biased from the
  bias voltage `vbn` and part from the common-mode feedback node `vcmfb`. The NMOS of the inverter
  is wide, so the tail stays in saturation at tt and keeps about 70 mV at ss_cold, and the stage
  current follows the bias current rather than the trip point of the inverter.
- Stage 2, a 0.6x copy of stage 1 with its own tail from `vbn` (0.3x until attempt 16). Because it is a scaled copy, it
  balances at the voltage that the auto-zero stores, at every corner.
- The dead-zone resistor R_OS (rppd) between the stage-2 PMOS drain `o2p` and the stage-2 NMOS
  drain `o2n`. The stage-2 current through R_OS separates the gate voltages of the two output
  devices, so near balance both are in weak inversion and the output settles without a limit
  cycle.
- The output devices MCP (gate `o2p`) and MCN (gate `o2n`), drains at `out`.

Outside amplification (`amp` low) `o2p` is pulled to vdd, `o2n` is pulled to vss and a
transmission gate in series with R_OS opens, so the output devices are off and R_OS carries no
current. While `rst` is high a transmission gate shorts the output to `vcm`. Between the fall of
`amp` and the rise of `rst` the output devices stay off and the output holds its value on the
stage-2 sampling capacitors.

The common-mode feedback senses both outputs with a 22 fF cap_cmim each onto `vcmfb`. While `rst`
is high `vcmfb` is precharged to `vbn` and both outputs sit at VCM. During amplification a rise of
the output common mode raises `vcmfb`, adds current to both stage-1 tails and pulls both outputs
down.

The bias is one PMOS with its gate driven by the inverted `en`, feeding one diode-connected NMOS
that gives `vbn` at about 23 uA (14 % above the 0.5 um PMOS of attempt 16). A small NMOS grounds `vbn` while `en` is low, so the core then
draws only leakage. The PMOS works at full gate drive, and its current falls at the slow and hot
corners and rises at the fast ones by less than 2x, which is what the stages need. A bias that
replicates the stage-1 inverter, or a stage 1 without a tail, would follow the trip-point current
of an inverter instead, which spreads 3.4x to 11x over the corners (see the design attempts). Every
control input drives only the gate of the core's own inverter.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | in | Stage-1 top plates (virtual ground during amplification) |
| `outp`, `outn` | out | Residue outputs, held at `vcm` during reset |
| `vcm` | in | Common-mode reference, VDD/2 |
| `az` | in | Auto-zero, high shorts `g1` to `o1` on both halves |
| `rst` | in | Reset, high shorts the outputs to `vcm` and precharges the common-mode feedback |
| `amp` | in | Amplify, high enables the output devices and closes R_OS |
| `en` | in | Bias enable, low removes every static current |
| `trim2`, `trim1`, `trim0` | in | Dead-zone trim word, `trim2` is the MSB |
| `vdd`, `vss` | supply | 1.2 V nominal |

## Timing

At 20 MS/s `az` and `rst` rise on edge 19, `az` falls on edge 5, `rst` falls and `amp` rises on
edge 11, and `amp` falls on edge 18. The amplify phase is 17.5 ns. At 5 MS/s `en` rises 50 ns
before `az` falls, and `vbn` must then be within 1% of its final value.

## Sizing

| Device | Size | Reason |
|---|---|---|
| CC | 18.3 x 18.3 um cap_cmim, 502 fF | kT/C of the auto-zero |
| MP1 | 12/0.13 um | Sets the trip point, 10 uA/um at VSG 0.58 V at tt |
| MN1 | 18/0.2 um | 6.6 uA/um at VGS 0.45 V, leaves the tail its headroom |
| MT1A, MT1B | 6.2/0.5 um, 5/0.5 um | Tail, 5.6x the bias diode, fixed share and common-mode share |
| MPB, MNB | 0.6/0.75 um, 2/0.5 um | Bias, about 23 uA at tt (20 uA until attempt 17), the diode at 11 uA/um so the tails saturate at a low VDS; more bias current speeds up o1 and o2 at ss_hot and slows the negative residues at ss_cold (attempt 17) |
| MP2, MN2, MT2 | 0.6x stage 1: 7.2/0.13, 10.8/0.2, 6.8/0.5 um | Stage 2 balances at the auto-zero point; about 70 uA at tt (estimate, twice the 0.3x core's 34 uA), so o2p and o2n keep up with their drawn wiring (attempts 14 to 16) |
| R_OS | rppd 0.5 um wide, 0.55 kOhm fixed plus 4, 2 and 1 kOhm trim segments | Dead zone at half the resistance for twice the stage-2 current; the fixed part is small enough that with the segments removed (1 Ohm each) the core limit-cycles at ff_hot, while code 0, with the segments shorted through their switches, does not |
| Trim bypass switches | NMOS 2, 2 and 4 um (trim2, trim1, trim0), L = 0.13 um | Twice the 0.3x core's widths, in step with the halved segments |
| MCP, MCN | 4/0.13 um, 2/0.13 um | About 700 uA each at full drive, twice the first cut to damp ff_hot |
| Reset and auto-zero switches | L = 0.3 um | Lower threshold, they must conduct at mid-rail at ss_cold |
| Series R_OS switch | 4/0.13 um NMOS and PMOS | Opens R_OS outside amplification |
| CMFB precharge switches | 1/0.13 um NMOS, 2/0.13 um PMOS | `vcmfb` follows `vbn` within a few mV by the first auto-zero, 12.5 ns after enable, and the two channel charges roughly cancel |

The sizes come from the gm/ID and on-resistance tables in `doc/tables/`. Estimated wire loads are
explicit capacitors on `g1`, `o1`, `o2p`, `o2n`, `out` and `vcmfb`.

## Dead-zone trim

A trim bit at 1 inserts its segment into R_OS and a bit at 0 bypasses it with an NMOS switch whose
gate is at VDD. Code 7 is therefore the widest dead zone and code 0 the narrowest. Note that the
steps are not binary. The resistor chain sits between 0.4 and 0.8 V, where a bypass switch still has
several kOhm (18 to 26 kOhm um at VGS 0.5 to 0.55 V, tables ron_nmos_tt and ron_nmos_ss_cold), so
the switches set much of the dead zone of the low codes, most of all at the slow corners. A wider
dead zone is not always more stable either, because R_OS is also the only pull-up of `o2n`. At tt
code 7 holds a limit cycle (`hold_pp_mv` 1.63 in settle, extracted, `signoff sim
signoff/ringadc.toml settle --corner tt --samples 0 --at trim_code=7`), so a trim word applied
the wrong way round fails `ramp_stability`, which the planted fault `trim_polarity` relies on.

The code for each corner is therefore found by simulation. `make trim` runs the trim search
(`benches/trim.py`) through `signoff sim` at each corner, one corner at a time, and rewrites
`cal/dz_trim.sp`, which every converter bench includes. The search sweeps the eight codes with the
settling bench (`benches/settle.sp`, the bench of the residue rows), checks the three best codes
at tt, ff_hot and fs_cold against the six mismatch
samples, and accepts a code only if its nominal run and every sample meet every limit with half of
it to spare and the next narrower code meets the ripple limit. Code 0 has no narrower neighbour and
is never accepted. The survivors are ranked by `lin_mv`. The search takes the samples from signoff
itself: it calls `signoff sim signoff/ringadc.toml trim --samples 6 --at trim_code=A,B,C`, and in
each of those runs signoff supplies the mismatch models and the sample's seed in
`$SIGNOFF_HEADER` (and `SIGNOFF_SEED`) and the code in `SIGNOFF_TRIM_CODE`. The record names each
corner's run and lists every figure it used.

Until attempt 17 the search swept the block testbench (`benches/ramp_step.sp`), which is slower
to run than the settling bench and ranked the codes differently from it. On the present core at
ss_cold it read 1.57, 1.13 and 1.06 mV for codes 0, 1 and 2 where the settling bench reads 1.48,
1.87 and 2.40 mV (harness runs, attempt 17h), so it would have chosen the worst of the three.

## Results

All figures in this section are schematic simulations with estimated wire loads, made on
2026-12-20 with the core described above.

### Current

The core's supply current in auto-zero (`az`, `rst` and `en` high, `amp` low, both inputs at VCM)
comes from an operating point of the core alone with each corner's models. Stage 2 and the output
devices draw no static current in this phase.

| Corner | Supply current (uA) | Stage-1 tail VDS (mV) | vbn (mV) |
|---|---|---|---|
| tt | 259 | 201 | 458 |
| ss_hot | 170 | 170 | 448 |
| ss_cold | 161 | 79 | 497 |
| ff_hot | 314 | 399 | 404 |
| fs_cold | 298 | 203 | 454 |

The current stays within 1.95x from ss_cold to ff_hot and under 350 uA at tt. The bias and both
stage-1 tails take it, about 20 uA and 120 uA per half at tt. At ss_cold the tail is close to the
edge of saturation.

The extracted core, measured the same way but in a 400 ns transient of the core alone (inputs on
VCM through 1 kOhm, 0.4 pF on each output, the last 100 ns averaged; a hand run on the netlist
that signoff extracted), gives the following with the 0.5 um bias PMOS of attempt 16 and the
0.6 um one of attempt 17h:

| Corner | 0.5 um: current (uA) | 0.6 um: current (uA) | 0.6 um: vbn (mV) | 0.6 um: stage-1 tail VDS (mV) |
|---|---|---|---|---|
| tt | 230 | 263 | 474 | 185 |
| ss_hot | 150 | 171 | 465 | 156 |
| ss_cold | 142 | 154 | 512 | 72 |
| ff_hot | 289 | 332 | 424 | 376 |
| fs_cold | 265 | 305 | 469 | 187 |

The wider PMOS raises the current by 9 to 15 %, least at ss_cold, where the tails have 72 mV left.
The spread from ss_cold to ff_hot grows from 2.04x to 2.16x, over the plan's factor of 2, and
stands in `signoff/pending`.

### Block testbench

The block testbench `benches/ramp_step.sp` is run with
`signoff sim signoff/ringadc.toml ramp_step --corner CORNER --at trim_code=CODE`. It loads each half
with a 32-unit stage-1 array driven through 100 Ohm, Cf, the idle stage-1 comparator (a
`strongarm` instance on the top plates), 20 fF of wire, cdac1's own top-plate switches (the bridge,
the pairs to VCM and the delayed dummies), and a `cdac2` instance on the outputs holding the code
100000. It walks the stage-1 bottom plates through the SAR search of residues +0.75, -0.75, +0.375,
0 and -0.375 V in five consecutive conversions and holds one more amplification for 150 ns. It
prints `err_mv`, `ripple_mv`, `hold_pp_mv`, `lin_mv` and `offset_mv` exactly as the settle bench
does, and reads its trim code from `cal/dz_trim.sp`. One run takes about 3 minutes alone.

The last 50 ns of the held amplification give you the common-mode step response. At 380 ns, once
`hold_pp_mv` has been read, two ideal current sources put 0.3 fC into each top plate (what 100 mV
puts through 3 fF), so every earlier figure stays as it was. `cm_step_mv` is the first peak of the
output common mode after the injection, taken from its final value (the average over 420 to
430 ns), `cm_period_ns` and `cm_zeta` are the period and the damping ratio from the first and third
peaks, and `cm_to_diff_mv` is the differential output's peak-to-peak over 380 to 430 ns, which shows
how much of the common-mode ring turns differential. When no second peak of the first one's sign
appears, the run prints a line that says so and reads `cm_zeta` as 1 and `cm_period_ns` as 0.

| Corner | Code | cm_step_mv | cm_period_ns | cm_zeta | cm_to_diff_mv |
|---|---|---|---|---|---|
| ss_hot, bias of attempt 16 | 7 | 0.818 | 9.1 | 0.137 | 0.622 |
| ss_hot | 0 | 0.668 | 5.34 | 0.257 | 1.21 |
| ss_hot | 7 | 0.704 | 10.8 | 0.211 | 0.550 |
| ss_cold | 0 | 0.206 | 10.9 | 0.533 | 0.973 |
| ss_cold | 2 | 0.219 | overdamped | 1 | 0.773 |
| tt | 0 | 0.570 | 3.82 | 0.272 | 1.04 |
| ff_hot | 0 | 1.43 | 1.74 | 0.072 | 0.519 |

The first row comes from `signoff sim signoff/ringadc.toml ramp_step --corner ss_hot --samples 0`
on the core with the 0.5 um bias PMOS (commit f554ecb, extracted core). The others are the
ramp_step runs of a `make trim` on the present core (commit 997c56a, extracted core), made before
the trim search moved to the settling bench. At ff_hot the common mode rings at 2 ns on top of a
slower creep of about 0.2 mV that is still moving at 430 ns, so its peaks are read against a moving
level and `cm_zeta` there is only approximate. The common-mode ring at ss_hot went from a damping
of 0.14 to 0.26 with the wider bias PMOS.

### Trim record

`make trim` on the present core (extracted, 2026-12-21, sweep on the settling bench) recorded the
codes below, each with its nominal settle figures, and for the corners with samples the worst of
the six samples of that code. No code met the acceptance rule at any corner: the residue line's
intercept (`offset_mv`) with mismatch reaches 18 to 26 mV, over half of its 23.4 mV limit, and
ss_hot and ss_cold miss the settling limits at every code. `cal/dz_trim.sp` lists every figure.

| Corner | Code | err_mv | ripple_mv | hold_pp_mv | lin_mv | offset_mv | worst sample err_mv, ripple_mv |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.343 | 0.341 | 0.0068 | 0.162 | 3.08 | 0.367, 0.362 |
| ss_hot | 0 | 1.27 | 1.25 | 0.0072 | 0.113 | 2.54 | |
| ss_cold | 0 | 1.48 | 1.44 | 0.0056 | 0.652 | 0.304 | |
| ff_hot | 1 | 0.348 | 0.352 | 0.0028 | 0.240 | 3.66 | 0.523, 0.511 |
| fs_cold | 0 | 0.114 | 0.137 | 0.0084 | 0.102 | 3.38 | 0.149, 0.179 |

The five corners took about 48 minutes with `TRIM_JOBS=8`. tt and ss_hot were then run again
(19 minutes), because the search began to check three codes with the samples instead of two while
it ran; ss_cold, ff_hot and fs_cold already checked three.

### Full chain

The settle figures below come from the runs of `make trim` at the recorded codes, which are the
same deck, netlist and code as the settle bench in CI (`benches/settle.sp`, the whole converter,
extracted core, 2026-12-21). The 5 MS/s figures come from `signoff sim signoff/ringadc.toml
lpsettle --corner CORNER --samples 0 --at trim_code=CODE` on the same core. `cm_settle_mv` is the
output common mode's largest distance from its end value after 15 ns.

| Corner | Code | err_mv | ripple_mv | hold_pp_mv | lin_mv | offset_mv | cm_settle_mv | lpsettle err_mv, ripple_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.343 | 0.341 | 0.0068 | 0.162 | 3.08 | 0.131 | 0.102, 0.102 |
| ss_hot | 0 | 1.27 | 1.25 | 0.0072 | 0.113 | 2.54 | 1.85 | 1.02, 1.18 |
| ss_cold | 0 | 1.48 | 1.44 | 0.0056 | 0.652 | 0.304 | 0.941 | 0.682, 0.672 |
| ff_hot | 1 | 0.348 | 0.352 | 0.0028 | 0.240 | 3.66 | 0.235 | 0.306, 0.303 |
| fs_cold | 0 | 0.114 | 0.137 | 0.0084 | 0.102 | 3.38 | 0.143 | 0.107, 0.104 |

The limits are 1 mV for `err_mv`, 0.5 mV for `ripple_mv` and `hold_pp_mv`, 5.9 mV for `lin_mv`,
23.4 mV for `offset_mv` and 0.2 mV for `cm_settle_mv` (the plan's budget).

The core meets every settling row at tt, ff_hot and fs_cold, and `ramp_stability`,
`residue_linearity` and `residue_offset` at every corner. It misses `residue_settle` and
`residue_ripple` at ss_hot and ss_cold, where the differential approach after slewing is slow and
a common-mode ring rides on it (the note on the common-mode ring). With the 0.5 um bias PMOS the
worst corner read 2.47 mV (ss_hot) and ff_hot missed the ripple limit with 0.73 mV.

The planted fault `trim_polarity` (`tests/faults/trim_polarity.patch`) wires the bypass gates to
the buffered trim bits instead of their complements, so code c acts as code 7 - c. tt's code 0
then acts as code 7, which holds a limit cycle (`hold_pp_mv` 1.63), so `ramp_stability` fails. The
patched core was drawn with `make gds` and settle at tt read 1.63 mV of hold ripple (`signoff sim
signoff/ringadc.toml settle --corner tt --samples 0` in a patched copy). Attempts 16d to 16g tried
stronger bypass switches for the earlier form of this fault, which tied every bypass on and so
equalled the legal code 0.

### Extracted core

The converter benches simulate the drawn core's extracted netlist. Two changes came with it. CC and
the common-mode sense capacitors have g1 and vcmfb on their top plates, away from the Metal5
plate's substrate capacitance, and the layout keeps each output off the tracks beside the stage-1
nets. Settle then gives, extracted with the same trim codes (`signoff sim signoff/ringadc.toml
settle --samples 0`):

| Corner | err_mv | ripple_mv | hold_pp_mv | lin_mv | offset_mv | fit_gain_err_pct |
|---|---|---|---|---|---|---|
| tt | 1.93 | 1.91 | 0.0072 | 0.17 | 3.3 | -4.2 |
| ss_hot | 9.75 | 10.7 | 0.035 | 1.52 | 5.2 | -2.7 |

These figures are of the 0.3x-stage-2 core. Both miss residue_settle and residue_ripple, against 0.32 and 1.49 mV on the schematic. The wiring
on o2p, o2n and the R_OS taps (4 to 9 fF against the 3 fF estimates) slows the final approach, and
the remaining output-to-g1 coupling lowers the gain. The design-failure note on the extracted
core's settling gives the runs that separate the two. Attempt 16 (below) doubles the stage-2
current and halves R_OS, and the full-chain table above gives its figures with the codes that
`make trim` chose for it.

## Design attempts

Every attempt below was run on the schematic with estimated wire loads. Unless a row says
otherwise the figures come from the block testbench (`signoff sim signoff/ringadc.toml ramp_step
--corner CORNER --at trim_code=CODE`, with the loads described under Results) at code 0, as
`err_mv` (and `hold_pp_mv` where a limit cycle showed). The currents are the whole core's supply
current in auto-zero from an operating point at each corner.

| Attempt | Change against the previous core | Current in auto-zero | Block testbench figures | Finding |
|---|---|---|---|---|
| First cut | | 143 uA at ss_cold to 454 uA at ff_hot (3.2x) | tt 0.17, ss_cold 0.68 (lin_mv 11.3), ff_hot 0.013 | Tail in triode at ss_cold (39 mV), current set by the inverter there |
| First cut, settle bench | | | settle, code 0: ss_cold 1.76 (lin_mv 0.69), ss_hot 0.53 (ripple_mv 0.52) | The settle bench sees a slower ss_cold than the block testbench |
| Bias choice | Operating points of two-transistor references alone | Inverter with input and output shorted: 3.4x (both L = 0.5 um) to 11.4x (both 0.13 um); full-drive PMOS into an NMOS diode: 1.7x (L = 0.5 um) to 2.0x (0.13 um) | | A replica of the stage-1 inverter, or a stage 1 without a tail, cannot stay within 2x, so the full-drive PMOS bias stays |
| 1 | MP1 12/0.2 um, MN1 20/0.3 um, tails 5x a 4 um diode, stage 2 0.3x | 172 to 314 uA (1.8x) | tt 10.4, ss_cold 1.83 (lin_mv 11.6), ff_hot 32 with hold_pp_mv 21.8 | Higher stage-1 gain rings at tt and limit-cycles at ff_hot |
| 2 | 1 with stage 2 without its tail | | tt hold_pp_mv 8.5, ff_hot hold_pp_mv 9.8, cm_err_mv up to 132 | Stage 2 no longer balances at the auto-zero point |
| 3 | 1 with a PMOS beside each trim bypass | | tt 110, ss_cold 36, ff_hot 299 | The real code-0 dead zone is far narrower than the first cut's |
| 4 | First-cut MP1, MN1 20/0.3 um, tails 5x a 4 um diode, stage 2 0.3x (30 uA) | 174 to 320 uA (1.8x) | tt 0.32, ss_hot 1.98, ss_cold 2.84, ff_hot 2.19 (2.25, 2.74 and 9.3 at codes 1, 2 and 4), fs_cold 0.98 (0.22 at code 1) | Less stage current than the first cut at ff_hot, rings there at every code |
| 5 | 4 with a PMOS beside each first-cut bypass (2 to 4 um), then 6/4 um transmission gates and an 8/4 um series switch | | tt 23.9 and 22.1 (31.8 at code 2), ss_cold 1.07 and 10.9, ff_hot 41.5 at code 2 | As 3 |
| 6 | 4 with twice the stage-2 tail, MN2 6/0.3 or 3/0.2 um | | tt hold_pp_mv 27.2 or tt 3.96 with ff_hot 0.38 and cm_err_mv 58 | More stage-2 current widens the dead zone and detunes the common mode |
| 7 | 4 with stage 2 at 0.5x and R_OS at 0.6x, or R_OS at 0.5x alone | | tt 12.8, ff_hot 1.82, or tt 2.16, ff_hot 4.92 | A narrower R_OS rings at both corners |
| 8 | 4 with the tails 7x and 6x a 2 um diode | 199 to 395 uA at 7x (2.0x) | 7x: tt 10.9, ff_hot 0.68. 6x: tt 1.20, ff_hot 1.60 | More current damps ff_hot and rings at tt |
| 9 | 8 (6x) with R_OS of 5 kOhm plus 5, 2.5 and 1.25 kOhm segments and 8 um transmission-gate bypasses | | tt 37.5 (12.7 at code 3), ss_cold 8.4 and ff_hot 9.3 at code 3; a 20% common-mode share or 11 fF sense capacitors 13.1 and 6.6 at tt, code 3 | An rppd-dominated R_OS rings at every corner |
| 10 | First cut with MN1 15/0.2 um, tails 7x a 1 um diode | 146 to 339 uA (2.3x) | tt 0.22, ss_hot 1.11, ss_cold 0.98, ff_hot 0.45, fs_cold 0.13 | Close to the first cut's settling, current spread still over 2x |
| 11 | 10 with MP1 12/0.13 um, MN1 18/0.2 um, tails 5.6x a 2 um diode | 161 to 314 uA (1.95x) | tt 0.21, ff_hot 1.34 (1.70, 1.45, 5.55 and 4.73 at codes 1, 2, 4 and 6) | Within 2x, rings at ff_hot |
| 12 | 11 with stage 2 at 0.45x | | tt hold_pp_mv 24, ff_hot 1.90 | As 6 |
| 13 | 11 with the output devices at 0.5x, 1.5x, 2x and 3x the first cut | as 11 | 0.5x: tt 11.6, ff_hot 3.67. 1.5x: tt 0.47, ff_hot 0.60. 2x: tt 0.32, ss_hot 3.65 (1.67, 0.66 and 1.84 at codes 1, 2 and 4), ss_cold 0.29, ff_hot 0.39 (ripple_mv 0.64), fs_cold 0.16. 3x: tt 0.29, ss_cold 0.53, ff_hot 0.55 (ripple_mv 1.18), fs_cold 0.27 | 2x is the core described here, with a 3 fF wire estimate added on `o1` |
| Testbench check | First cut with 20 um top-plate switches in the testbench | | ss_cold 0.68 with lin_mv 0.16 instead of 11.3 | The slow-corner lin_mv of the testbench comes from the top-plate reset, not from the core |

### Attempts on the extracted core

From attempt 14 on, every figure is extracted unless marked. Rows marked "harness" come from a copy
of the settle deck that signoff wrote for `signoff sim signoff/ringadc.toml settle --corner ss_hot
--samples 0` (build/, not committed), with the core's subcircuit replaced by the output of `signoff
extract signoff/ramp_core.toml ramp_core` or an edited copy of it, the corner's model sections,
temperature and supply swapped in, and the trim code set in the copy; it reproduces the signoff
figures of the same netlist exactly (ss_hot, code 3: residues 0 and 1 at 0.259 and 0.181 mV in
both). "Short" means the first two conversions only (residues +0.75 and -0.75 V), so `err_mv` is the
worse of those two and no hold is run. Rows marked "signoff" are `signoff sim signoff/ringadc.toml
settle --corner CORNER --samples 0 --at trim_code=CODE` on the drawn core. Stage-2 scale k means
MP2, MN2, MT2 and the trim bypass switches k times wider and every rppd k times shorter, so the
dead-zone voltage stays put.
For 16d to 16g the harness is the corner's own settle deck from the clean-clone CI run of commit
21d5927, and a drawn variant's netlist is what `signoff run signoff/ramp_core.toml --only lvs,pex`
extracted from a copy of the project with the edited cell, redrawn by `make gds`.

| Attempt | Change | Figures (err_mv unless named) | Finding |
|---|---|---|---|
| 14 | None: the committed core, drawn (0.3x stage 2, 2.1 kOhm fixed part) | signoff, ss_hot code 2: 9.75, ripple 10.7, hold 0.035, lin 1.52, offset 5.22, gain -2.7% (as CI). Waveform (harness, saved): both halves and vcmfb (0.449 to 0.464 V) ring with a 5 to 6 ns period that decays slowly | A ring, not a slow creep; attempt 17a found it mostly common mode, on a slow differential approach |
| 14a | Old drawn netlist, stage-2 scale k (edited netlist, old wiring) | harness short, ss_hot code 2: k = 1.5: 4.62; k = 2: 1.22 (residue 1 0.30); k = 3: 2.17 (residue 1 0.09) | More stage-2 current at the same dead zone damps the approach; 2x is enough |
| 14b | 14a at k = 2, rppd a further 0.6x or 1.4x | harness short, ss_hot code 2: 2.52 (ripple 3.30), 4.80 | The dead zone of code 2 at k = 2 is near the best at ss_hot |
| 14c | 14a at k = 2, common-mode sense capacitors 11 fF | harness short, ss_hot code 2: 1.61 | Not the lever |
| 14d | 14a at k = 2, every extracted capacitor on o2p, o2n and r1 to r4 halved | harness short, ss_hot code 2: 1.48 (residue 1 0.27) | With twice the stage-2 current the second-stage wiring no longer sets the settling |
| 14e | 14a at k = 2, ff_hot | harness, ff_hot code 1, full: 0.53, ripple 0.59, hold 0.0012, lin 0.34, offset 4.22, gain -5.2%. rppd a further 0.5x: 1.46, ripple 4.0, hold 0.018 | Halving R_OS rings but holds no limit cycle |
| 14f | 14a at k = 2 with every trim segment replaced by 1 Ohm (fixed part 1.05 kOhm and the series switch left) | harness, ff_hot, full: 39.9, ripple 75.6, hold_pp_mv 53.1 | With the segments shorted the core limit-cycles at ff_hot, as design review R16 wants |
| 15 | Drawn: stage 2 0.6x; R_OS from o2p: 4.8 kOhm trim2 with a 4 um PMOS bypass (gate trim2_buf), 1.05 kOhm fixed, 2.4 and 1.2 kOhm trim1 and trim0 with 4 um NMOS bypasses, each switch at the end of the chain where it has gate drive | harness short: ss_hot codes 3 to 7: 8.45, 1.32, 4.20, 4.03, 2.47; tt codes 2 to 5: 6.52, 3.89, 2.44, 4.51; ff_hot codes 2 and 3: 11.7, 9.75; ff_hot code 4, full: 4.06, hold 0.0012; ff_hot code 3 with the o2p, o2n and tap capacitors halved: 5.79 | Worse than 14a at every corner; rejected |
| 16 | Drawn: stage 2 0.6x (k = 2); R_OS 0.55 kOhm fixed plus 4, 2 and 1 kOhm, NMOS bypasses 2, 2 and 4 um, in the first cut's order. Area 6423 um2 (135.3 by 47.5 um) | harness short: ss_hot codes 2 to 5: 3.44, 0.26 (ripple 0.84), 3.85, 1.79; ff_hot codes 2 to 4: 0.37 (ripple 0.85), 1.18, 3.31; tt codes 2 to 4: 1.13, 0.78 (ripple 0.76), 1.68; ss_cold codes 3 and 4: 0.99, 1.01; fs_cold codes 2 and 3: 0.62 (ripple 0.63), 1.64. Signoff, ss_hot code 3, full: 4.40 (residue +0.375 V; the others 0.18 to 0.95), ripple 4.31, hold 0.017, lin 2.21, offset 2.64, gain -3.8%. Signoff, tt code 3, full: 0.78, ripple 0.76, hold 0.0056, lin 0.44, offset 3.70, gain -4.1%. Signoff, ff_hot code 2, full: 0.67, ripple 0.85, hold 0.0010, lin 0.33, offset 4.03, gain -5.2% | The core described here. Better than 14 at every corner tried, but not yet within 1 mV and 0.5 mV at any corner; the best code shifts by one between residues, so two-residue sweeps mislead |
| 16c | 16 with every trim segment replaced by 1 Ohm (0.55 kOhm fixed part and the series switch left), the planted fault's condition | harness, ff_hot, full: 67.7, ripple 98.0, hold_pp_mv 80.6 | Limit cycle at ff_hot, so ramp_stability can catch a short of every segment |
| 16a | 16 with the output devices 0.75x | harness short, code 3: tt 1.84, ss_hot 1.05 | Worse |
| 16b | 16 with the series R_OS switches 2 um | harness short, code 3: tt 4.87, ss_hot 1.68 | Worse |
| 16d | 16 with transmission-gate bypasses, NMOS 4, 4 and 8 um with PMOS 8, 8 and 16 um beside them (gates trim2_buf to trim0_buf), schematic core | harness, ff_hot, full, codes 0, 2, 4 and 7: 7.90 (ripple 13.2, hold 0.0010), 9.04, 6.07, 7.57; the committed core on the same harness: 0.053, 0.57, 1.32, 3.58 | The switch junctions on r1 to r4 double the error even at code 7, where every bypass is off |
| 16e | 16 with ideal resistors in place of the bypass switches, schematic core, code 0 | harness, ff_hot, full: 1 Ohm: hold_pp_mv 4.29 (ripple 37.7); 500 Ohm: 0.30, ripple 2.20, hold 0.0011; 1.5 kOhm: 0.18, hold 0.0007 | The schematic core limit-cycles only when the shorted chain is near its fixed part alone |
| 16f | 16 with NMOS bypasses 4, 4 and 8 um (16f1), or 3, 3 and 6 um with a 0.2 kOhm fixed part (16f2), drawn and extracted | harness, ff_hot, full: 16f1 code 0: 4.59, ripple 6.45, hold 0.265; code 1: 0.57, ripple 1.38. 16f2 code 0: 4.88, hold 0.214; codes 1 to 3: 0.76 (ripple 1.30), 0.80 (ripple 0.86), 1.07; tt codes 2 to 4: 1.04, 0.74 (ripple 0.73), 2.11 | Neither limit-cycles with every segment shorted (hold_pp_mv under 0.5), so the fault would still not be caught. The 16f2 drawing fails DRC (salicide-block and extraction-block spacing at the 1 by 0.7 um fixed resistor) and was simulated only |
| 16g | 16 with NMOS bypasses 4, 4 and 8 um and a 0.2 kOhm fixed part (1 by 0.7 um), drawn (the fixed resistor as in 16f2, DRC not run) and extracted | harness, ff_hot, full, code 0: 9.29, ripple 9.95, hold_pp_mv 2.03; codes 1 to 5: 0.99 (ripple 2.42), 1.18, 1.41, 4.08, 4.96. tt codes 0 to 2: 0.28 (ripple 1.14), 0.34 (ripple 0.36), 1.28 | Limit cycle with every segment shorted, so the fault would be caught, but the best ff_hot code now settles to 0.99 mV (0.77 mV with 16) and its ripple grows; rejected as a weaker design |
| 17a | 16, settle harness with the output common mode, vcmfb, vbn and every stage node saved | ss_hot code 7: 2.47 (as signoff); common mode 2.4 to 3.4 mV from its end after 15 ns, ring of 7.2 ns, damping 0.16. Residue 20 to 50 mV off 5 ns into amplification, then a time constant of 3.5 to 4.5 ns | A slow approach after slewing with a common-mode ring on top, see the note on the common-mode ring |
| 17b | 16 with the common-mode feedback opened (MT1B gates on vbn) | harness, ss_hot codes 1, 3, 5: 2.83, 1.63, 3.38; ring 5.2 to 7 ns, damping 0.23 to 0.30; common mode 10 to 19 mV high | The ring stays without the feedback, so each half's own loop rings in common mode |
| 17c | 16 with the common-mode sense capacitors 5.5 fF | harness, ss_hot codes 1, 3, 7: 2.32, 4.35, 6.20; ss_cold codes 0, 1: 2.92, 2.77 | Less feedback lengthens the ring, damps nothing |
| 17d | 16 with MT1B halved and MT1A 1.4x | harness, ss_hot code 7: 3.65, damping 0.22 | Worse |
| 17e | 16 with vbn from an ideal source, or the stage-2 tails behind 30 kOhm from vbn | harness, ss_hot code 7: 2.52 and 4.01; code 3 with the ideal source 3.56 | The bias node is not the path |
| 17f | 16 with the CMFB precharge switched by az, released 17.5 ns before amp | harness, ss_hot code 7: 2.47; ss_cold code 1: 1.68; vcmfb still ends 9 to 11 mV above vbn | No change, because that offset is the feedback's own correction, not the precharge |
| 17g | 16 with stage 2 at k = 1.5 (0.9x of stage 1) | harness, ss_hot codes 3 to 7: 3.52, 4.86, 3.95, 4.17, 4.48; damping 0.26 to 0.33 | Damps the ring, slows the approach |
| 17h | 16 with the bias PMOS 1.2, 1.35 and 1.6 times wider | harness, best code: 1.2x: ss_hot 1.46 (code 1), ss_cold 1.48 (code 0), tt 0.27, ff_hot 0.35, fs_cold 0.11. 1.35x: ss_hot 1.26, ss_cold 2.45, tt 0.18, ff_hot 0.23, fs_cold 0.04. 1.6x: ss_hot 0.70 (code 6), ss_cold 3.65 | More stage current damps ss_hot and slows the negative residues at ss_cold; 1.2x is the core described here |
| 17i | 17h at 1.2x with the trim2 segment shorted, or every segment shorted, at ss_cold | harness, code 0: 5.55 (ring), 165 (limit cycle) | At ss_cold a narrower dead zone than code 0 rings |
| 17j | 16 without the 1.98 fF from the p half's o1 to the n half's g1 (0.105 fF the other way) | harness, ss_cold code 1: 1.30, the five residues 0.77 to 1.30; ss_hot code 7: 2.78 | The layout's one large cross-coupling makes the halves unequal at ss_cold; not yet redrawn |
| 17k | 16 and 17h (1.2x) with the output devices at L = 0.2 um, 1.5x wide | harness, ss_cold code 1: 27.2 (16), 8.97 (1.2x); ss_hot code 7: 12.0 (16), code 2: 3.24 (1.2x) | The heavier o2 nodes ring |
| 17l | 17h at 1.2x without the 1.98 fF cross-coupling of 17j, or with every rppd 0.83x long | harness: without the coupling, ss_cold code 0 2.00, ss_hot code 1 1.39; rppd 0.83x, ss_cold code 0 1.70 | Neither moves the slow corners below 1.3 mV |
