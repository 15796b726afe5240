# Sequencer (ringadc_seq)

`rtl/ringadc_seq.sv` runs the converter. It counts clock cycles through a conversion, drives the
sampling, auto-zero, reset and amplify phases, runs the 5-bit stage-1 SAR and the 6-bit stage-2 SAR
from the comparator decisions, and publishes the corrected code. A conversion takes 20 cycles of the
400 MHz clock at 20 MS/s, or 80 cycles at 5 MS/s when `lp` is high. The ring amplifier is enabled
only from edge 45 to edge 79 at 5 MS/s. Stage 2 converts the residue of one sample while stage 1
tracks the next.

## Design

A 7-bit counter counts the rising edges of a conversion. The last edge (19 at 20 MS/s, 79 at
5 MS/s) is the boundary, at which `lp`, `cal` and `cal_code` are taken for the next conversion. Every phase output comes straight from a register whose next state is decoded from the
count, so the phases change only at rising edges and never glitch. At 5 MS/s the phases run in edges
65 to 79, the same sequence as edges 5 to 19 at 20 MS/s. The edge-by-edge table is in the
datasheet (section Timing).

Each SAR holds its DAC word (`d1`, `d2`) and a one-hot pointer to the bit under test. The
comparator clocks are `cmp1clk = cmp1_enable & ~clk` and `cmp2clk = cmp2_enable & ~clk`, so a
comparator fires at the falling edge of `clk` in every cycle whose enable is set, and the sequencer
captures the decision at the next rising edge. That edge clears the bit under test if the decision
was low and sets the next bit. In cal mode the stage-1 decisions are replaced by the bits of
`cal_code`, and the stage-1 comparator still fires.

When the sixth stage-2 decision is captured, the sequencer adds the codes as 32 D1 + D2 - 16,
clipped to 0 to 1023, and registers `code`, `raw1`, `raw2` and `valid`, with `done` high for that
one cycle. Stage 2 has half a stage-1 step of range on each side, so it corrects a stage-1
decision that was wrong by one step, and the 16 removes that offset.

`valid` is low for a conversion whose ring-amplifier bias may not have settled. At 20 MS/s that is
every conversion whose auto-zero opens less than 40 cycles (100 ns) after `en` rose, which covers
the first two conversions after reset and after a change to 20 MS/s. The first conversion after
any change of `lp` is flagged too. At 5 MS/s `en` rises 20 cycles ahead of the auto-zero, which the
row bias_startup_lead covers.

### Reset

`rst_n` clears every register asynchronously. Its release passes through a two-stage synchroniser,
so the sequencer starts two rising edges after `rst_n` rises. The reset state is the boundary
cycle of a 20 MS/s conversion, except that `smp` is low: the bootstrapped input switches charge
their boost capacitors only in hold, so a conversion that started tracking straight out of a
power-up would sample with empty capacitors. The first conversion starts on the first edge after
the synchroniser releases, where `smp` rises, and tracks for six cycles instead of seven.

| Output | Value in reset |
|---|---|
| smpe, az, rst | 1 |
| smp, amp, en, smp2 | 0 |
| d1 | 00000 |
| d2 | 100000 |
| cmp1clk, cmp2clk | 0 |
| code, raw1, raw2, valid, done | 0 |

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 400 MHz clock |
| rst_n | in | 1 | Asynchronous reset, active low |
| lp | in | 1 | 1 selects 5 MS/s, taken at the boundary |
| cal | in | 1 | 1 replaces the stage-1 decisions by `cal_code`, taken at the boundary |
| cal_code | in | 5 | Stage-1 word used in cal mode |
| cmp1, cmp2 | in | 1 | Stage-1 and stage-2 comparator decisions, high when the input is above the DAC |
| smp | out | 1 | Stage-1 bottom plates on the input |
| smpe | out | 1 | Stage-1 top-plate switch, falls at the sampling instant |
| az | out | 1 | Ring-amplifier auto-zero |
| rst | out | 1 | Ring-amplifier output reset |
| amp | out | 1 | Ring-amplifier amplify phase |
| en | out | 1 | Ring-amplifier bias enable |
| smp2 | out | 1 | Stage-2 tracks the residue |
| d1 | out | 5 | Stage-1 DAC word |
| d2 | out | 6 | Stage-2 DAC word |
| cmp1clk, cmp2clk | out | 1 | Comparator clocks, high in the low half of a decision cycle |
| code | out | 10 | Corrected code with the nominal weight |
| raw1, raw2 | out | 5, 6 | Stage codes D1 and D2 of the same sample |
| valid | out | 1 | Low for a conversion taken before the bias settled |
| done | out | 1 | High for the one cycle after code, raw1, raw2 and valid change |

## Timing

A comparator decision has half a clock period, from the falling edge that fires the comparator to
the next rising edge. In that time the comparator clock must leave the sequencer, the comparator
must decide, and the decision must reach the SAR registers. The decision is budgeted at 0.65 ns,
the cmp bench's worst `tdec_ps` (622 ps at ss_cold) rounded up. Every output that drives the analog blocks changes at a rising
edge and must have settled before the next falling edge, where a comparator may fire.

The constraints are in `flow/constraint.sdc`.

| Constraint | Value | Reason |
|---|---|---|
| Clock | 2.5 ns | 400 MHz |
| Derate | 0.95 early, 1.05 late | Both corners |
| cmp1, cmp2 input delay, max | comparator clock path + 0.65 ns after the falling edge | Decision time at the slow corner |
| cmp1, cmp2 input delay, min | comparator clock path after the falling edge | The decision time is taken as zero for hold |
| lp, cal, cal_code input delay | 0.5 ns | Host registers |
| rst_n | false path | Asynchronous, synchronised inside |
| Phase and DAC outputs | 0.3 ns before the falling edge | Time left for the DAC drivers and the arrays to settle before a comparator fires |
| code, raw1, raw2, valid, done | 0.5 ns output delay | Host registers |
| Output load | 10 fF | One gate of the analog blocks and its wire |

The comparator clock path (from `clk` to `cmp1clk` or `cmp2clk`) depends on the layout. The flow
repairs against an estimate of 0.45 ns, and `flow/timing.tcl` measures the routed path at each
corner and sets the input delays from it before it reports. Note that the decision time of 0.65 ns
is used at the fast corner too, because no fast-corner figure is budgeted.

## Testbench

`tests/cases/seq/tb_ringadc_seq.sv` closes the loop through behavioural models of both stages. An
ideal stage 1 samples the input at the falling edge of `smp` and compares it, with an optional
offset, against its DAC. The residue is amplified by 16 at the falling edge of `smp2`, and stage 2
compares it against its own DAC. Each comparator answers 300 ps after its clock rises. A reference
timeline follows the phase table edge by edge, and every code is compared with the model and with
the ideal 10-bit quantiser.

| Section | What it checks |
|---|---|
| reset | Reset state at power-on, and six cycles of tracking before the first sample |
| codes | Full-scale ends, zero, a stage-1 edge and two arbitrary inputs |
| overlap | Stage-1 decisions pushed across the bin edges by comparator offsets, corrected by stage 2 |
| cal | Stage-1 words forced on both sides of three boundaries, with the comparator inverted |
| lp | Changes of speed and the `valid` pattern across them |
| reset mid-conversion | Reset in the stage-1 SAR at 20 MS/s and in stage 2 at 5 MS/s |
| sweep | Every one of the 1024 codes at 20 MS/s, with ideal comparators and then with stage-1 offsets of up to 20 mV |
| sweep at 5 MS/s | Every eighth code at 5 MS/s |
| cal words | All 32 stage-1 words in cal mode |

The reset test, `tests/cases/seq/tb_ringadc_seq_reset.sv`, runs under Icarus Verilog, because
Verilator has no unknown values. The registers power up unknown, `rst_n` goes from unknown to low
with the clock stopped, and the comparator outputs stay unknown until their clock first rises. The
test samples all 43 output bits 100 ps after every clock edge through power-on reset, 400 cycles
after it, a reset in the middle of a 5 MS/s conversion and 400 cycles after that, while `lp`,
`cal` and `cal_code` change at random (fixed seed). Every output bit that is X or Z in a sample
counts as one unknown output.

Run both as sign-off does:

```
python3 benches/seq.py
```

The script builds the closed-loop bench with `verilator --binary --timing` in `$SIGNOFF_DIR` (or
`build/seq`), runs it, runs the reset test, and prints `failures` (failed checks of the
Verilator run) and `unknown_outputs`. It fails if either simulation does not finish, if a section
has no checks, or if the reset test does not cover every output port of `rtl/ringadc_seq.sv`.
`tests/test_seq_rtl.py` runs the same closed-loop bench under Icarus and shows that both benches
catch a planted fault each.

## Flow

`flow/config.mk` runs the stock OpenROAD flow on IHP SG13G2 (`platform ihp-sg13g2`). Synthesis
uses Yosys with the slang front end. The flow repairs timing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together, with a hold margin of 50 ps. Repair after the clock tree
is done in `flow/post_cts.tcl`, which reads the constraints again with the tree in place.

| Setting | Value | Reason |
|---|---|---|
| CTS_CLUSTER_SIZE | 8 | The library's fanout limit of 8 binds the tree too |
| CTS_BUF_DISTANCE | 40 um | At 100 um the root buffer drove all 16 leaf buffers |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | The platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | Shorter detailed routing |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | Decap cells are left out |
| NUM_CORES | 2 | |

Run the flow and its timing with:

```
python3 benches/flow.py
```

The script runs the flow in `$SIGNOFF_DIR/orfs` (or `build/flow/orfs`), which takes about 7
minutes. It then loads the routed database with the extracted parasitics at each corner alone,
measures the comparator clock path, and prints the worst `setup_slack_ns` and `hold_slack_ns` over
both corners, and `violations`, the sum of detailed-route DRC markers, antenna violations and
global-route overflow. A missing report or a line it cannot read stops it with an error.

## Results

The figures below come from `signoff sim` of the `seq` and `flow` benches at tt, run on this
machine with Verilator 5.046, Icarus Verilog 13.0, Yosys 0.69 and OpenROAD 26Q2. The seq bench
took 20 s and the flow 7.3 minutes.

| Figure | Value | Limit |
|---|---|---|
| seq.failures | 0 of 467,498 checks | at most 0 |
| seq.unknown_outputs | 0 in 1,916 samples of 43 bits | at most 0 |
| flow.setup_slack_ns | -1.349 (slow) | at least 0 |
| flow.hold_slack_ns | 0.121 (fast) | at least 0 |
| flow.violations | 0 | at most 0 |

The routed block has 659 cells, of which 84 are flip-flops and 207 are repair buffers, in 10,997 um2
on a die of 184 um by 184 um. The comparator clock paths measured 0.44 ns (`cmp1clk`) and 0.49 ns
(`cmp2clk`) at the slow corner, and 0.19 ns and 0.21 ns at the fast corner.

The sequencer does not meet 400 MHz at the slow corner. The worst setup slack of each group of
paths is:

The slacks below come from a flow run with a 0.9 ns decision budget, before the comparator was
made faster. With 0.65 ns every comparator path gains 0.25 ns, which still leaves them negative.

| Paths at the slow corner | Worst setup slack (ns) |
|---|---|
| cmp2 to code | -1.35 |
| cmp2 to d2 and raw2 | -1.01 |
| cmp1 to d1 | -0.55 |
| Register to register | -0.28 |
| Registers to the analog outputs | -0.03 |

Three causes stand out.

1. The half period cannot hold the comparator loop. The comparator clock path (0.44 to 0.49 ns)
   and the decision (0.9 ns) already exceed the 1.25 ns from the falling edge to the next rising
   edge, and only the clock tree latency of the capturing registers (about 0.45 ns) gives some of
   it back. The SAR update logic and the enable multiplexer of each register then miss by 0.5 ns
   or more. A decision that is well inside 0.5 ns at the slow corner, or a capture one clock edge
   later, is needed.
2. The last stage-2 decision feeds the code adder in the same cycle (`code <=
   corrected(stage2_d1, d2_decided)`), which adds about 0.35 ns to the worst comparator path.
   Registering `code` one cycle after the last decision, from the registered `d2`, removes it.
3. The phase and enable decodes compare `next`, which is `count + 1` with the speed offset added,
   against constants through a priority chain. At the slow corner (1.08 V, 125 C) with the 5%
   derate, the worst of these paths (`count` to `raw2` through the stage-2 enable) misses by
   0.28 ns.

At the fast corner the worst setup slack is -0.34 ns, on the same comparator paths, because the
0.9 ns decision time is used there too.
