# SAR bit cell (sarbit)

The sarbit cell closes the SAR loop inside the DAC, so that no sequencer register sits between a
comparator decision and the next DAC trial. Each bit of a stage has one cell. It holds the decision
latch of its own bit and the trial latch of the next lower bit, drives the bit's input of the DAC
(cdac1's `d4` to `d0`) and gives the applied bit back to the sequencer. A ready detector, `sarrdy`,
is placed beside the comparator and turns its two decision detectors into the `rdy` and `dzb` nets
that every cell of the stage shares. Both subcircuits are in `cells/sarbit.spice`, built from
sg13_lv devices at L = 0.13 µm and sized from the inverter-delay tables in `doc/tables/`.

This first cut is simulated with cdac1 and cmp1 in its own loop bench. The cells are not yet inside
cdac1 or cdac2, and the converter benches still close the loop through the sequencer.

## Design

### Normal operation

While `smp` is high, every cell clears its latches, so each bit is low except the MSB. You tie the
trial input `tinb` of the MSB cell low, so its bit stands while the input is tracked and the DAC
drivers wake into 10000 when `smp` falls.

In the cycle of bit k, the pointer `ptr` of cell k rises about 1 ns after the rising clock edge at
the slow corner, and the comparator clock `clk` rises at the falling edge. The first instant at
which both are high arms the cell. When the comparator decides, `rdy` rises and two things happen
at once:

- The decision latch opens. If the decision is low (`dzb` low), the latch node `zq` rises and the
  bit is cleared. If it is high, `dzb` stays high and the bit keeps its trial.
- The trial latch of the next lower bit is set, and `toutb` falls. The next cell's bit rises as
  soon as its `tinb` falls.

The decision latch closes when `clk` falls, two gate delays inside the cell, and well before the
comparator's reset returns `dzb` high. The bit then holds until `smp` rises again.

`d` is buffered from the same node that drives the DAC input, so the sequencer reads back the bit
that the DAC applies, never a separate copy.

### Comparator that does not decide

If neither detector of the comparator fires, `rdy` stays low, the decision latch never opens and
the bit keeps its trial. The armed cell sets the next trial when `clk` falls at the latest, so the
chain never stalls, and the read-back still equals the applied word. The stage-1 overlap then has to
absorb the error. If both detectors fire (deep metastability), `dzb` falls with `rdy` and the bit is
cleared, which is read back as well. You can see the first case in the loop bench's held conversion
below.

### Fast pointer

The decision latch listens only while `ptr` and `clk` are both high. At ff_hot the next pointer
arrives 0.38 ns after the rising edge, while `rdy` of the previous decision falls only 0.68 ns after
it, but `clk` is already low, so the new cell does not take the old decision (hand run of the loop
deck of commit ac44c9e, schematic).

### Cal mode

With `cal` high the cell takes `calw` in place of the comparator. The latch and the next trial no
longer wait for `rdy` and follow as soon as the cell arms. The comparator still fires.

### Ready detector

The StrongARM holds its last decision on `outp` and `outn` through reset, so `rdy` cannot be taken
from its outputs. `sarrdy` reads the two decision detectors instead (`sn`, `rn`), which are low while
the comparator resets and of which one rises on a decision. `rdy` is their OR through a NOR and a
6x inverter. `dzb` is `rn` inverted by a 2 µm pull-down, and it is high while the comparator resets,
so a cell's data can only move towards "clear" on a low decision of its own bit. The strongarm cell
has no ports for `sn` and `rn` yet, and the loop bench taps them by their hierarchical names.

## Ports

| Port | Direction | Description |
|---|---|---|
| dzb | input | Low on a low decision of the comparator, high while it resets (from `sarrdy`) |
| rdy | input | High once the comparator has decided, low while it resets (from `sarrdy`) |
| ptr | input | One-hot pointer bit of this cell, from the sequencer |
| clk | input | Comparator clock of the stage, one small gate a cell |
| smp | input | High while the input is tracked, clears the cell |
| cal | input | High to take `calw` in place of the comparator |
| calw | input | The cell's bit of the cal word |
| tinb | input | Low once this bit is to be tried, from `toutb` of the cell above; tied low at the MSB |
| toutb | output | Low once the next lower bit is to be tried; left to its wire at the LSB |
| bit | output | Bit value, to the DAC's bit input (cdac1 `d4` to `d0`) |
| d | output | Read-back of `bit`, to the sequencer |
| vdd, vss | supply | 1.2 V and ground |

| Port of sarrdy | Direction | Description |
|---|---|---|
| sn, rn | input | The StrongARM's decision detectors for a high and a low decision |
| rdy | output | OR of `sn` and `rn`, to every cell of the stage |
| dzb | output | `rn` inverted, to every cell of the stage |
| vdd, vss | supply | 1.2 V and ground |

The cell has 66 MOS devices and `sarrdy` 8.

## Timing

The delays below come from hand runs of the loop deck of commit ac44c9e (schematic) with the inner
nodes saved. They are taken from the comparator clock pin at 50% to each node at mid-rail, for the
MSB of the first conversion (input −0.72 V, a low decision), which clears bit 4 and sets the trial
of bit 3. cdac1's own input buffers add the last step.

| Node | ss_cold | ff_hot |
|---|---|---|
| Detector `rn` rises | 0.25 ns | 0.16 ns |
| `dzb` falls | 0.36 ns | 0.22 ns |
| `rdy` rises | 0.42 ns | 0.25 ns |
| Next trial, `toutb` falls | 0.50 ns | 0.30 ns |
| Bit 3 rises (trial) | 0.60 ns | 0.35 ns |
| Decision latch opens, `enb` falls | 0.51 ns | 0.31 ns |
| Bit 4 falls (cleared) | 0.71 ns | 0.42 ns |
| cdac1's buffered bit 4 (`d4t`) | 0.89 ns | 0.52 ns |

The cell itself takes 0.29 ns from `rdy` to a cleared bit and 0.18 ns to the next trial at
ss_cold. The rest of the loop is the comparator and cdac1.

`rdy` must be low again before the next comparator clock edge, because an armed cell passes its trial
on as soon as `rdy` is high. It falls 0.79 ns after the clock at ss_cold, which leaves 0.46 ns, and
the slow edge comes from the weak series pull-up of the NOR in `sarrdy`.

## Loop bench

`benches/sarloop.sp` is a plain ngspice deck with cdac1 and cmp1 (both unchanged), `sarrdy` and five
sarbit cells with wire estimates on every net they share. The references come through 5 Ω with
1.9 pF of decoupling as in the converter, the ring-amplifier outputs are held at VCM and its inputs
load the top plates with 45 fF each. Ideal sources stand in for the sequencer, each through its
500 Ω output driver. A conversion has nine clock cycles of 2.5 ns: tracking from edge 0, `smpe`
falling at edge 2 and `smp` at edge 3, bits 4 to 0 in cycles 3 to 7. Pointers and `smp` arrive
1.0 ns after the rising edge and the comparator clock 0.44 ns after the falling edge at tt, ss_hot
and ss_cold (the flow's slow figures), and 0.35 ns and 0.19 ns at ff_hot and fs_cold (its fast
figures).

The five conversions are the bottom of the range (−0.72 V), a quarter LSB above the MSB edge, a
mid-range input (+0.2 V) in cal mode with the word 01011, zero with the top plates shorted through
0.1 Ω so that cmp1 sees exactly zero at every bit, and −0.72 V again with cmp1's clock pin held low
so that it never decides. `benches/sarloop_post.py` reads the waveform and prints:

| Figure | Meaning | Row |
|---|---|---|
| margin_ns | Worst time from a DAC step's last excursion of 1 mV or more from its final top-plate difference to the next comparator clock edge, over the first three conversions | `sar_margin`, at least 0.3 ns |
| wake_margin_ns | The same for the first step, from the fall of `smp` | |
| decision_margin_ns | The same for the steps after a decision | |
| loop_ns | Worst time from a comparator clock edge to the last 1 mV excursion of the step it causes | |
| readback_errors | Read-back bits that differ from the bits the drivers apply, over all five conversions | `sar_readback`, at most 0 |
| code_errors | Conversions whose applied word is not the ideal code (either neighbour at a bin edge), the cal word in cal mode, or 11111 with cmp1 held | `sar_codes`, at most 0 |

The final top-plate difference of a step is read at the start of the next comparator clock edge,
where the comparator samples it. A step that is still moving there therefore reads close to zero,
never below it. The shorted and the held conversions are not timed.

Run it at one corner with:

```
signoff sim signoff/ringadc.toml sarloop --corner ss_cold --samples 0 --out build/sarloop_ss_cold
```

The run folder holds the deck, the log, the waveform `sarloop.txt` and `post.log`, which lists each
conversion with its applied and read-back words and the margin of every step.
`tests/test_sarloop_post.py` checks the margin and code helpers of the post script, and that a
waveform without the planned edges stops it without figures.

## Results

Schematic, `signoff sim signoff/ringadc.toml sarloop --corner CORNER --samples 0 --out
build/sarloop_CORNER` on the netlist of commit ac44c9e. CPU time is that of the whole `signoff sim`
run, deck and post script, on one core of the shared machine.

| Corner | margin_ns | wake_margin_ns | decision_margin_ns | loop_ns | readback_errors | code_errors | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.020 | 0.020 | 0.490 | 2.01 | 0 | 0 | 87 s |
| ss_hot | 0.006 | 0.006 | 0.239 | 2.26 | 0 | 0 | 64 s |
| ss_cold | 0.005 | 0.005 | 0.209 | 2.29 | 0 | 0 | 70 s |
| ff_hot | 0.517 | 0.517 | 0.661 | 1.84 | 0 | 0 | 71 s |
| fs_cold | 0.115 | 0.115 | 0.473 | 2.03 | 0 | 0 | 94 s |

Every conversion gives its expected word at every corner, and the read-back equals the applied word
in all of them, including the shorted one (00000 at ss_hot, ss_cold and ff_hot, 01010 at tt and
fs_cold) and the held one (11111).

`sar_margin` is met at ff_hot only. The first step is the cause at every other corner. After `smp`
falls and passes cdac1's own buffers, the drivers have about 0.5 ns before cmp1 fires at the slow
corners, and the first step needs a time constant of at most 110 ps to settle to 1 mV in that time.
cdac1's PMOS pull-ups, two in series with their bodies at VDD and their sources at `vrefp`, leave the
MSB bottom plate 0.23 V short of `vrefp` when cmp1 fires at ss_cold (input −0.72 V, hand run of the
loop deck of commit ac44c9e, schematic), so the top-plate difference is still moving then. The steps
after a decision leave 0.21 ns at ss_cold and 0.24 ns at ss_hot. There the same pull-ups settle bits
3 to 0, and the comparator's reset kick (46 mV of top-plate common mode at ss_cold, 77 mV at ff_hot,
same run) returns as a differential error through the unequal pull-up and pull-down of the two
sides.

## What the rest of the converter needs

| Part | Needs |
|---|---|
| cdac1 | Five cells inside, with ports `p[4:0]`, `dzb`, `rdy`, `cal`, `calw[4:0]` and `d[4:0]` in place of the word input; bottom-plate drivers, above all the PMOS pull-ups, that settle the first step with a time constant of at most 110 ps at ss_cold |
| cdac2 | Six cells inside, with `cal` tied low; its own `sarrdy` beside cmp2 |
| strongarm | Ports for its detectors `sn` and `rn`, or `sarrdy` inside the cell; the added load is 2.5 µm on `sn` and 5.5 µm on `rn` |
| ringadc.spice | Wiring of the pointers, `rdy`, `dzb` and the read-back words; cmp1's and cmp2's outputs no longer reach the sequencer |
| Sequencer | One-hot pointer outputs `p1` and `p2` in place of `d1` and `d2`, the read-back inputs taken a full cycle after the last decision of each stage, and `cal` and `cal_code` passed to cdac1 |
| converter.inc, dc16.sp, convert.sp | Bridges for the pointers and the read-back words, and the cells' wire loads |
| Flow constraints | Output constraints for the pointers, and multicycle paths for the read-back words |
