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
  bias voltage `vbn` and part from the common-mode feedback node `vcmfb`.
- Stage 2, a 0.3x copy of stage 1 with its own tail from `vbn`. Because it is a scaled copy, it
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
down. The loop reduces the common-mode error at the end of the phase by a factor of about two.

The bias is one PMOS (gate driven by the inverted `en`) feeding one diode-connected NMOS, which
gives `vbn` at 20 uA. A small NMOS grounds `vbn` while `en` is low, so the core then draws only
leakage (9 nA at tt). Every control input drives only the gate of the core's own inverter.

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
edge 11, and `amp` falls on edge 18. The amplify phase is 17.5 ns.

At 5 MS/s `en` rises 50 ns before `az` falls. At that time `vbn` is within 0.11% of its final
value at ss_cold and 0.03% at tt (`benches/bias.sp`). The auto-zero itself is slower, so the first
conversion after enable still carries part of the stage-1 offset (`lead_shift_mv` in
`benches/lpsettle.sp`).

## Sizing

| Device | Size | Reason |
|---|---|---|
| CC | 18.3 x 18.3 um cap_cmim, 502 fF | kT/C of the auto-zero |
| MP1, MN1 | 10/0.13 um, 10/0.2 um | 144 uA per half at tt, gm/ID 9, stage gain about 16 |
| MT1A, MT1B | 5.5/0.5 um, 4.5/0.5 um | Tail, fixed share and common-mode share |
| MP2, MN2, MT2 | 0.3x stage 1 | Stage 2 balances at the auto-zero point, about 35 uA |
| R_OS | rppd 0.5 um wide, 2.1 kOhm fixed plus 8, 4 and 2 kOhm trim segments | Dead zone |
| MCP, MCN | 2/0.13 um, 1/0.13 um | About 350 uA each at full drive |
| Reset and auto-zero switches | L = 0.3 um | Lower threshold, they must conduct at mid-rail at ss_cold |
| Series R_OS switch | 4/0.13 um NMOS and PMOS | Wide so that R_OS stays linear in amplification |

Estimated wire loads are explicit capacitors on `g1`, `o2p`, `o2n`, `out` and `vcmfb`.

## Dead-zone trim

A trim bit at 1 inserts its segment into R_OS and a bit at 0 bypasses it with an NMOS switch.
Code 7 is therefore the widest dead zone (about 16 kOhm) and code 0 the narrowest (the 2.1 kOhm
fixed part plus the switch resistance). A wider dead zone is more stable and settles more slowly.
The codes used at each corner are listed with the results below.

## Results

### Block testbench

The testbench `benches/ramp_step.sp` is run with
`signoff sim signoff/ringadc.toml ramp_step --corner CORNER --at trim_code=CODE` on the schematic
with estimated wire loads. It loads each half with a 32-unit stage-1 array driven through 100 Ohm,
Cf, 0.2 pF for the comparator input pair, 20 fF of wire, a top-plate reset switch, and 0.35 pF of
stage-2 array behind its sampling switch. It amplifies residues of +0.75, -0.75, +0.375, 0 and
-0.375 V in five consecutive conversions and holds one more amplification for 100 ns. One run
takes under a minute. With the 0.2 pF comparator load it predicts the full-chain ranking of the
trim codes, and its error figures lie within a factor of about three of the full chain.

`err_mv` by trim code, with `idd_ua` at code 0:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | idd_ua |
|---|---|---|---|---|---|
| tt | 0.060 | 0.66 | 0.64 | | 329 |
| ss_hot | 2.8 | 2.1 | 1.9 | 0.64 | 200 |
| ss_cold | 3.8 | 4.6 | 5.2 | 5.6 | 153 |
| ff_hot | 0.008 | 0.17 | 0.74 | 14 (limit cycle) | 499 |
| fs_cold | 0.046 | 0.034 | 0.076 | 0.52 | 384 |

`cm_err_mv` stays below 16 mV at every corner and code.

### Full chain

These figures come from `benches/settle.sp`, `benches/bias.sp` and `benches/lpsettle.sp`, which
instantiate the whole converter. The trim code is given with `--at trim_code=CODE`.

| Corner | Trim code | settle err_mv | settle ripple_mv | hold_pp_mv |
|---|---|---|---|---|
| tt | 0 | 0.17 | 0.17 | 0.0008 |
| tt | 1 | 1.16 | 1.16 | 0.0001 |
| ss_hot | 1 | 0.55 | 0.54 | |
| ss_hot | 3 | 0.63 | 0.61 | |
| ss_cold | 0 | 1.59 | 1.55 | |
| ss_cold | 1 | 1.64 | 1.60 | |
| ff_hot | 0 | 0.014 | 0.014 | 0.0007 |
| fs_cold | 1 | 0.026 | 0.025 | 0.0016 |

| Corner | Trim code | bias err_pct | bias err50_pct | bias cm_err_mv | lpsettle err_mv | lpsettle ripple_mv | lead_shift_mv |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.026 | 0.026 | 17.5 | 0.054 | 0.053 | 1065 |
| ss_cold | 0 | 0.028 | 0.11 | 56.9 | 1.28 | 1.27 | 1119 |

The targets are 1 mV for `err_mv`, 0.5 mV for `ripple_mv` and `hold_pp_mv`, 1% for the bias
errors and 20 mV for `cm_err_mv`. Use code 0 at tt, ss_cold and ff_hot, code 1 at ss_hot and
fs_cold. The core then meets the settling targets at tt, ff_hot and fs_cold. It misses the ripple
target at ss_hot and both settling targets at ss_cold. At ss_cold the common mode at the end of the
first amplify phase after enable is 57 mV from VCM, and it is below 11 mV from the second phase on.

Note that the first amplification after power-up does not reach the right residue in most of
these runs. In `benches/lpsettle.sp` at code 0 it ends near -0.3 V against +0.77 V for the settled
conversion, so `lead_shift_mv` exceeds 1 V at tt and ss_cold (30 mV at tt with code 1). The first
residue of `benches/settle.sp` shows the same at code 0 (tt, ss_cold), code 1 (ss_cold, fs_cold) and
code 3 (ss_hot), but not at tt with code 1 or at ff_hot with code 0. Because the wrong value is
reached and then held, `err_mv` does not show it. Every later conversion is correct. These full-chain
runs start the transient from zero initial conditions (`uic`), so every floating node, including
CC and the bootstrap capacitors, starts uncharged. The cause has not been isolated between that
start and the ring amplifier, so check the first conversion after power-up before you rely on the
code-0 setting.

### Slow corners

At ss_cold the stage-1 tail is left with about 40 mV during auto-zero (0.1 V at tt), so it is in
triode and the stage-1 current (64 uA per half against 147 uA at tt) is set by the trip point of
the inverter itself, not by `vbn`. In the first amplify phase at ss_cold the differential output
overshoots by about 17%, undershoots and then creeps with a time constant of about 2.3 ns while
`o2p` and `o2n` drift together. The following sizings were simulated in the block testbench and
are not used:

| Change | tt err_mv (code) | ss_cold err_mv (code) | Finding |
|---|---|---|---|
| MN1, MN2 at L = 0.3 um | 0.63 (0) | 1.68 (1) | Lower NMOS threshold gives the tail headroom |
| As above, tails and MNB 1.5x wider | 3.5 to 4.9 (0 to 3) | 0.42 (1) | Rings at tt with every code, limit cycle at codes 1 to 3 |
| Tails and MNB 1.5x wider, L = 0.2 um | 0.16 (0) | 4.6 (0) | Tail width alone does not help |
| Stage 2 at 0.5x of stage 1 | | 2.3 (0) | 4 mV limit cycle at ss_cold |
| MN1, MN2 at L = 0.3 um, MCP and MCN 1.5x | | 1.9 (0) | Output size is not the limit |

The tail headroom at ss_cold is set by the stage-1 NMOS threshold, not by the tail size. Every
change that restores the stage-1 current at ss_cold also raises the loop speed at tt beyond what the
dead-zone trim can damp. Note that a wider dead zone does not damp this loop. Code 3 gives a limit
cycle at ff_hot, probably because `o2n` is pulled up only through R_OS, so a large R_OS adds a pole
at the gates of MCN. A trim that moves the stage currents with the corner, not only R_OS, is needed
to meet ss_cold without breaking tt.

The gain error against an ideal gain of 16 is about -0.9% at tt, -2.0% at ff_hot, -0.8% at fs_cold
and -2.5% at ss_hot and ss_cold. It comes from the finite loop gain and is removed by the backend
weight fit.

Note that the output common-mode error is dominated by the charge that the stage-1 top-plate
switch injects when `smpe` falls. Each millivolt on the top plates moves the output common mode by
about 20 mV before the common-mode feedback and about 10 mV after it.
