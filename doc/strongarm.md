# StrongARM comparator (strongarm)

The strongarm cell makes the SAR decisions of both stages. It is a StrongARM latch with an NMOS
input pair, followed by a set-reset latch that holds the decision while the StrongARM precharges,
and output inverters that drive the sequencer bridges. The cell buffers its own clock with two
inverters, so the bridge that drives `clk` sees one small gate.

## Design

While `clk` is low, four PMOS devices precharge the input-pair drains (`dp`, `dn`) and the latch
nodes (`latn`, `latp`) to VDD. When `clk` rises, the tail switch turns on, the input pair discharges
its drains at a rate set by the input difference, and the cross-coupled NMOS and PMOS pairs
regenerate once the drains have fallen by about a threshold voltage. The latch node on the side
with the higher input falls, so `outp` goes high when v(inp) > v(inn).

An NMOS input pair is used because the input common mode is VDD/2. At ss_cold (1.14 V) that leaves
about 0.57 V of gate drive above the tail for an NMOS pair, against about 0.54 V of source-gate
voltage for a PMOS pair with a much lower current density (tables gmid_nmos and gmid_pmos).

Each latch node drives an inverter with a low trip point before the set-reset latch (NOR gates).
The inverters keep the load on `latn` and `latp` equal whatever state the set-reset latch holds,
which would otherwise add a memory of the last decision to the offset. Their low trip point also
keeps the common-mode dip of both latch nodes, which is deepest at ff_hot, from setting both sides
of the set-reset latch at once.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input (DAC top plates), common mode VDD/2 |
| clk | input | High to evaluate, low to precharge |
| outp | output | High when v(inp) > v(inn) at the last evaluation |
| outn | output | Complement of `outp` |
| vdd | supply | 1.2 V |
| vss | supply | Ground |

The outputs change only during evaluation and hold through precharge.

## Sizing

| Device | Size | Reason |
|---|---|---|
| Xinp, Xinn | 40/0.5 µm, 8 fingers | 1.2 mV sigma of threshold difference, small spread from the length |
| Xlnp, Xlnn | 8/0.4 µm | Their offset reaches the input divided by about 3 |
| Xlpp, Xlpn | 4/0.2 µm PMOS | Their offset reaches the input divided by about 40 |
| Xtail | 12/0.13 µm | Triode switch, sets the integration current |
| Precharge | 1.5/0.13 µm PMOS | Reset well within the 1.25 ns precharge |
| Latch node inverters | 2 µm NMOS, 1 µm PMOS | Trip point well below the common-mode dip |
| Clock buffer | 1/2 µm, then 4/8 µm | Drives about 40 fF of tail and precharge gates |

Every device that sets the offset is a separate instance. The cell has 31 MOS devices (15 NMOS,
16 PMOS).

The noise estimate uses the integration phase of the input pair. The input-referred noise is about
4kTγ/((gm/ID)·Cx·Vthn), with gm/ID = 6 (table gmid_nmos, L = 0.5 µm, VGS = 0.6 V), Cx ≈ 30 fF on
each drain and Vthn ≈ 0.45 V, which gives 0.45 mV rms. Adding about 40% of noise power for the
latch devices gives 0.55 mV rms at 27 C and about 0.6 mV rms at 100 C. This is a hand estimate,
because ngspice has no periodic noise analysis.

## Verification

The testbench `benches/cmp.sp` feeds each input from a 1 pF cap_cmim top-plate node through 1 kΩ,
and drives `clk` through 100 Ω with 50 ps edges (1.25 ns high). Each case makes two decisions at
±5 mV to set the history, waits 11 ns for the inputs to settle, and then makes the decision under
test. The thresholds after a negative and after a positive history are found by bisection (12
steps, 6 µV resolution). The decision time is then measured 0.5 mV beyond each threshold, and the
kickback and energy are taken from those two decisions.

| Figure | Meaning | Limit |
|---|---|---|
| tdec_ps | `clk` 50% to output 50%, worst of both outputs and both polarities, 0.5 mV input | 1000 ps at ss_cold |
| offset_mv | Mean of the two thresholds | 6 mV for 3 sigma |
| hyst_mv | Threshold after a negative history minus the one after a positive history | none |
| kick_mv | Peak disturbance of either input node from its source | 2 mV |
| kick_diff_mv | Peak disturbance of the input difference | none |
| energy_fj | Supply energy per decision, clock buffer included | none |

## Results

Run with `signoff sim signoff/ringadc.toml cmp --corner CORNER`, schematic. The mismatch row used
`--samples 6` at tt.

| Corner | tdec_ps | offset_mv | hyst_mv | kick_mv | kick_diff_mv | energy_fj |
|---|---|---|---|---|---|---|
| tt | 644 | 0.00 | −0.43 | 53.1 | 3.67 | 535 |
| ss_cold | 893 | 0.00 | −0.17 | 37.0 | 3.02 | 408 |
| ff_hot | 556 | 0.00 | −0.63 | 74.3 | 4.95 | 744 |
| tt, 6 samples | 643 to 652 | −2.32 to 3.85, sigma 2.08 | −0.46 to −0.42 | 52.9 to 53.2 | 3.67 to 3.99 | 533 to 537 |

The decision time meets its limit at ss_cold but not the aim of about 600 ps.

The offset from six samples has a sigma of 2.08 mV, so 3 sigma is 6.2 mV against the 6 mV limit.
The Pelgrom estimate for these sizes is 1.66 mV (5.0 mV for 3 sigma), but six samples do not
resolve the difference. Larger input and latch NMOS devices would lower the offset and slow the
decision at ss_cold, which already takes 893 ps.

The kickback limit is not met. The single-ended disturbance is the common-mode charge of the input
pair (20 µm² of gate on each side) as its source falls at the start of evaluation and its drains
fall into triode. The offset limit sets that gate area, and a StrongARM without a preamplifier
cannot keep the charge below 2 fC on 1 pF with it. The differential disturbance stays below about
0.4 mV until the latch nodes separate (tt), and the peaks of 3 to 5 mV come from regeneration and
reset, after the decision has been made.
