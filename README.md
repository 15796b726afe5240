# prowl-ringadc

prowl-ringadc is a 10-bit, 20 MS/s pipelined-SAR ADC on IHP SG13G2 for the supply-droop and
telemetry monitor of a processor die. A 5-bit bottom-plate sampled SAR leaves a residue that a
fully differential ring amplifier multiplies by 16 into a 6-bit SAR. One bit of overlap corrects
stage-1 decisions, and a fitted stage-1 weight removes the residue gain error. The `lp` pin selects
5 MS/s, where the ring amplifier is powered only around its amplify phase. Full scale is ±0.75 V
differential at VDD/2 common mode, and the references are VCM ± 0.375 V from the bench.

```
            lp cal cal_code  clk (400 MHz)                          code[9:0] raw1 raw2 valid
               |                |                                        ^
        +------v----------------v----------------------------------------+------+
        |        ringadc_seq (SystemVerilog, d_cosim via Verilator)              |
        +--+--------+-------------+-----------+-------------+---------+---------+
           | smp    | d1[4:0]     | cmp1clk   | az rst amp  | smp2    | d2[5:0] cmp2clk
           v        v             v           | en trim     v         v
 vin --> bootsw --> cdac1 ---x--> strongarm   v            cdac2 ---x--> strongarm
 (x2)              (5b, Cf)  |    (cmp1) ---> ramp_core -----^       |    (cmp2) ---> seq
                             +--------------> (x16 loop) ---out      +
```

## Results

RESULTS_TABLE

## Use

You need the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, Yosys and
OpenROAD-flow-scripts for the sequencer's flow, Python 3 with NumPy and pytest) and `signoff`, the
project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that every miss stands in `signoff/pending`, the list of unmet rows and unbuilt parts.

Build the sequencer model and run one whole conversion bench at typical (16 samples of a sine near
Nyquist at 20 MS/s):

```
make
signoff sim signoff/ringadc.toml convert --corner tt --at lp=0
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make trim` sweeps the dead-zone trim at every corner and rewrites `cal/dz_trim.sp`. `make tables`
regenerates the gm/ID, switch-resistance and inverter-delay tables in `doc/tables/` from ngspice
sweeps.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `ringadc.spice`, the top level that only wires them |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and their post scripts |
| `ringadc/` | Residue extraction, weight fit, linearity and SNDR code |
| `cal/dz_trim.sp` | Dead-zone trim code of each corner, written by `make trim` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `flow/` | The sequencer's stock OpenROAD flow: configuration, constraints and timing script |
| `doc/` | Datasheet, block notes, design review (`design_review.rst`) and design-failure notes (`failures/`) |
| `tools/` | Generators of the sizing tables and the trim record |
