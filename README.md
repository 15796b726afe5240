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

Figures from the clean-clone run of `.ci/run` on 2026-12-20 (`signoff run signoff/ringadc.toml`,
`build/signoff/ringadc/spec/table.md`), all on the schematic with estimated wire loads; the
sequencer rows are logic and its flow. Its last line was `SIGNOFF OPEN`: every miss stands in
`signoff/pending` with its reason, so nothing is signed off yet. Where names the worst corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| `residue_settle` | at most 1 mV | 1.7501 mV | ss_cold | schematic | missed |
| `residue_ripple` | at most 0.5 mV | 1.7155 mV | ss_cold | schematic | missed |
| `ramp_stability` | at most 0.5 mV | 0.0015 mV | fs_cold | schematic | met |
| `residue_settle_mismatch` | at most 1 mV | 2.1883 mV | tt sample 4 | schematic | missed |
| `residue_ripple_mismatch` | at most 0.5 mV | 2.1607 mV | tt sample 4 | schematic | missed |
| `bias_startup` | at most 1 % | 0.047773 % | ss_hot | schematic | met |
| `cmfb_startup` | at most 20 mV | 75.213 mV | ss_hot | schematic | missed |
| `dc_linearity` | at most 3 LSB | 4.2 LSB | ss_hot | schematic | missed |
| `dc_linearity_mismatch` | at most 3 LSB | 0.7353 LSB | tt sample 3 | schematic | met |
| `convert_typical` | at most 3 LSB | 2.7188 LSB | tt lp=0 | schematic | met |
| `power_fast` | at most 1 mW | 0.53139 mW | tt lp=0 | schematic | met |
| `power_lp` | at most 0.35 mW | 0.19255 mW | tt lp=1 | schematic | met (stretch) |
| `noise_input` | at most 250 uV rms | 405 uV rms at tt (estimate) | - | schematic | not measured at fs_cold, whose operating point failed (stretch) |
| `sndr_model` | at least 56 dB | none | - | model, not built | not measured |
| `model_agreement` | at most 2 mV | none | - | model, not built | not measured |
| `seq_bench` | at most 0  | 0 | tt | logic | met |
| `seq_reset` | at most 0  | 0 | tt | logic | met |
| `flow_setup` | at least 0 ns | -1.0701 ns | tt | logic | missed |
| `flow_hold` | at least 0 ns | 0.1205 ns | tt | logic | met |
| `flow_route` | at most 0  | 0 | tt | logic | met |
| `bias_startup_lead` | at most 1 % | 0.11331 % | ss_cold | schematic | met |
| `residue_settle_lp` | at most 1 mV | 1.4916 mV | ss_cold | schematic | missed |
| `residue_lead_lp` | at most 1 mV | 1126.2 mV | ss_cold | schematic | missed |
| `residue_ripple_lp` | at most 0.5 mV | 1.4735 mV | ss_cold | schematic | missed |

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
