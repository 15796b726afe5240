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

At 5 MS/s `en` rises 50 ns before `az` falls. In a hand run (not yet a testbench) `vbn` was within
0.1% of its final value 50 ns after `en` rose at every corner. The auto-zero itself is slower at
ss_cold, where `g1` was still 0.5 mV from its final value at that time, so the first conversion
after enable carries that offset at ss_cold.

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

The figures come from the testbench `benches/ramp_step.sp`, run with
`signoff sim signoff/ringadc.toml ramp_step --corner CORNER` on the schematic with estimated wire
loads. The testbench loads each half with a 32-unit stage-1 array driven through 100 Ohm, Cf,
10 fF of comparator input, 20 fF of wire, a top-plate reset switch, and 0.32 pF of stage-2 array
behind its sampling switch. It amplifies residues of +0.75, -0.75, +0.375, 0 and -0.375 V in five
consecutive conversions and holds one more amplification for 100 ns. One run takes about 35 s.

| Corner | Trim code | err_mv | ripple_mv | hold_pp_mv | idd_ua | cm_err_mv |
|---|---|---|---|---|---|---|
| tt | 1 | 0.062 | 0.062 | 0.0001 | 326 | 7.0 |
| ss_hot | 0 | 0.78 | 0.90 | 0.0002 | 199 | 4.7 |
| ss_cold | 1 | 2.47 | 2.45 | 0.006 | 152 | 8.2 |
| ff_hot | 2 | 0.074 | 0.074 | 0.001 | 492 | 6.3 |
| fs_cold | 2 | 0.057 | 0.057 | 0.00001 | 380 | 15.0 |

The targets are 1 mV for `err_mv`, 0.5 mV for `ripple_mv` and `hold_pp_mv`, 350 uA for `idd_ua`
at tt and 20 mV for `cm_err_mv`. The schematic meets them at tt, ff_hot and fs_cold. It misses
the settling targets at ss_hot (ripple) and ss_cold (error and ripple) with every trim code tried.
At the slow corners the bias current drops to about half of its tt value, the stage-2 pole falls
to about 100 MHz, and the loop can no longer be both fast and well damped. A narrower dead zone
rings and a wider one still creeps at the end of the phase.

The gain error against an ideal gain of 16 is -0.7% to -0.8% at tt, -2.0% at ff_hot and -0.7% at
fs_cold, and the zero residue ends within 0.4 mV of zero at those corners. The gain error comes
from the finite loop gain and is removed by the backend weight fit.

Note that the output common-mode error is dominated by the charge that the stage-1 top-plate
switch injects when `smpe` falls. Each millivolt on the top plates moves the output common mode by
about 20 mV before the common-mode feedback and about 10 mV after it.
