# prowl-ringadc

prowl-ringadc is a 10-bit, 20 MS/s pipelined-SAR ADC on IHP SG13G2 for the supply-droop and
telemetry monitor of a processor die. A 5-bit bottom-plate sampled SAR leaves a residue that a
fully differential ring amplifier multiplies by 16 into a 6-bit SAR. One bit of overlap corrects
stage-1 decisions, and a fitted stage-1 weight removes the residue gain error. The `lp` pin selects
5 MS/s, where the ring amplifier is powered only around its amplify phase. Full scale is ±0.75 V
differential at VDD/2 common mode, and the references are VCM ± 0.375 V from the bench. The
ring-amplifier core is drawn (`layout/ramp_core.py`), and every converter bench simulates its
extracted netlist.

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

Figures from the clean-clone run of `.ci/run` on 2026-12-21 (commit af182c0, `signoff run
signoff/ringadc.toml`, `build/signoff/ringadc/spec/table.md`). Every analog row simulates the
blocks' schematics with estimated wire loads and the ring-amplifier core's extracted netlist, with
the trim codes of `cal/dz_trim.sp`. sndr_model comes from the model with parameters from its own
short runs on the same netlists, and the `sar_` rows from the loop bench, whose bit cells are not
yet inside cdac1. The sequencer rows are logic and its flow. The run ended in `SIGNOFF OPEN`: every
miss stands in `signoff/pending` with its reason, so nothing is signed off yet. The core's own
configuration (`signoff/ramp_core.toml`) ended in `SIGNOFF PASS`: DRC and LVS clean, the row
core_bias_startup met at every corner (extracted), and the planted fault dummy_short caught. The
planted faults overlap_sign, msb_capacitor and trim_polarity were caught. Where names the worst
corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| `residue_settle` | at most 1 mV | 1.4796 mV | ss_cold | schematic, core extracted | missed |
| `residue_ripple` | at most 0.5 mV | 1.4389 mV | ss_cold | schematic, core extracted | missed |
| `ramp_stability` | at most 0.5 mV | 0.0084 mV | fs_cold | schematic, core extracted | met |
| `residue_settle_mismatch` | at most 1 mV | 0.523 mV | ff_hot sample 6 | schematic, core extracted | met |
| `residue_ripple_mismatch` | at most 0.5 mV | 0.5108 mV | ff_hot sample 6 | schematic, core extracted | missed |
| `bias_startup` | at most 1 % | 0.15288 % | ff_hot | schematic, core extracted | met |
| `cmfb_startup` | at most 20 mV | 14.437 mV | ss_hot | schematic, core extracted | met |
| `dc_linearity` | at most 3 LSB | 1.6 LSB | ss_hot | schematic, core extracted | met |
| `dc_linearity_mismatch` | at most 3 LSB | 1.0554 LSB | tt sample 1 | schematic, core extracted | met |
| `convert_typical` | at most 3 LSB | 0.6135 LSB | tt lp=0 | schematic, core extracted | met |
| `power_fast` | at most 1 mW | 0.54327 mW | tt lp=0 | schematic, core extracted | met |
| `power_lp` | at most 0.35 mW | 0.18654 mW | tt lp=1 | schematic, core extracted | met (stretch) |
| `noise_input` | at most 250 uV rms | 452.43 uV rms | ff_hot | schematic, core extracted | missed (stretch) |
| `sndr_model` | at least 56 dB | 57.54 dB | ff_hot | model | met |
| `model_agreement` | at most 2 mV | none mV | - | schematic, core extracted | not measured, agree bench not built |
| `seq_bench` | at most 0 | 0 | tt | logic | met |
| `seq_reset` | at most 0 | 0 | tt | logic | met |
| `flow_setup` | at least 0 ns | -1.1073 ns | tt | logic | missed |
| `flow_hold` | at least 0 ns | 0.1161 ns | tt | logic | met |
| `flow_route` | at most 0 | 0 | tt | logic | met |
| `bias_startup_lead` | at most 1 % | 0.14589 % | ff_hot | schematic, core extracted | met |
| `residue_linearity` | at most 5.9 mV | 0.65173 mV | ss_cold | schematic, core extracted | met |
| `residue_offset` | at most 23.4 mV | 3.6566 mV | ff_hot | schematic, core extracted | met |
| `residue_cm_settle` | at most 0.2 mV | 1.8543 mV | ss_hot | schematic, core extracted | missed |
| `residue_linearity_mismatch` | at most 5.9 mV | 0.28209 mV | ff_hot sample 6 | schematic, core extracted | met |
| `residue_settle_lp` | at most 1 mV | 1.0211 mV | ss_hot | schematic, core extracted | missed |
| `residue_lead_lp` | at most 1 mV | 0.0418 mV | ss_cold | schematic, core extracted | met |
| `residue_cm_settle_lp` | at most 0.2 mV | 1.8166 mV | ss_hot | schematic, core extracted | missed |
| `residue_ripple_lp` | at most 0.5 mV | 1.1809 mV | ss_hot | schematic, core extracted | missed |
| `cmfb_startup_lp` | at most 20 mV | 6.5803 mV | ss_cold | schematic, core extracted | met |
| `convert_sndr` | at least 56 dB | 59.43 dB | tt lp=0 | schematic, core extracted | met |
| `sar_margin` | at least 0.3 ns | 0.0053 ns | ss_cold | schematic (loop bench) | missed |
| `sar_readback` | at most 0 | 0 | tt | schematic (loop bench) | met |
| `sar_codes` | at most 0 | 0 | tt | schematic (loop bench) | met |

The run took 2506 s and 231.6 CPU-minutes on 8 cores, over the budget of 200 (see
`signoff/pending`, line `ci_budget`). After that total, `.ci/run` prints a table of the time of each
bench (runs, minutes a run, minutes in all) against it, timed from each run's log files because
signoff records no CPU time of a run. In this run dc16 (8 runs, 78 minutes) and settle (23 runs,
78 minutes) took two thirds of it.

## Use

You need the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, Yosys, KLayout's Python
module in `$PYTHON_EXE`, Magic, Netgen and OpenROAD-flow-scripts), Python 3 with NumPy, pytest,
matplotlib and gdstk, and `signoff`, the project's sign-off command. `.ci/run` installs the Python
packages. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every miss stands in `signoff/pending`, the list of unmet rows and unbuilt parts.

| Command | What it does | Time | Results |
|---|---|---|---|
| `make` | Builds the sequencer's Verilator model and draws the core into `build/gds/ramp_core.gds` | 1 min | `build/` |
| `signoff sim signoff/ringadc.toml convert --corner tt --at lp=0 --samples 0` | One whole conversion of 16 sine samples near Nyquist at 20 MS/s, on the extracted core | 8 to 11 min on one core | `build/signoff/ringadc.sim.convert/spec/convert/tt_lp_0.0/` (deck, log, figures), `spec/table.md` |
| `signoff sim signoff/ringadc.toml settle --corner ss_hot --samples 0` | Residue settling of the interstage loop at one corner | 3 min | `build/signoff/ringadc.sim.settle/` |
| `make check` | Builds everything, runs pytest and `signoff run` on each configuration in `signoff/` | 42 min on 8 cores (232 CPU-minutes) | `build/signoff/ramp_core/` and `build/signoff/ringadc/` (`report.json`), `spec/table.md`, `spec/values.csv` |
| `signoff sim signoff/ringadc.toml model --corner tt --samples 0 --out build/model_tt` | Chain and noise runs at one corner, then the converter model over 20 mismatch seeds (`doc/model.md`) | 40 s on one core | `build/model_tt/spec/model/tt/` (runs, `parameters.json`) |
| `signoff sim signoff/ringadc.toml sarloop --corner ss_cold --samples 0` | The stage-1 loop through the bit cells: cdac1, cmp1 and five cells converting five inputs (`doc/sarbit.md`) | 1 to 1.5 min on one core | `build/signoff/ringadc.sim.sarloop/` (deck, `sarloop.txt`, `post.log`) |
| `make model RUN=build/model_tt` | The model on the parameters of that run: spectrum summary and a table of its terms | 5 s | terminal |
| `make trim` | Trim search at every corner, rewrites `cal/dz_trim.sp`; exits 1 while no code meets the acceptance rule | about 50 min with `TRIM_JOBS=8` (eight settle runs at each corner, and eighteen sample runs at tt, ff_hot and fs_cold) | `build/trim/`, `cal/dz_trim.sp` |
| `signoff run corners/crossed.toml` | Each block's shortest bench at the crossed corners, outside CI | 15 min on 8 cores | `doc/corners.md` holds the last figures |
| `python3 tools/cpu_table.py ramp_core ringadc` | The time of each bench of the last `signoff run` of each configuration, from the run folders' log files (wall time); exits 1 on a missing or damaged result | seconds | terminal |
| `make tables` | Regenerates the gm/ID, switch-resistance and inverter-delay tables | 5 min | `doc/tables/` |
| `make clock` | Regenerates the event clock of the dc16 bench | seconds | `benches/clock.txt` |

Start a long run in the background. signoff prints each bench as it finishes.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `ringadc.spice`, the top level that only wires them |
| `layout/` | The core's layout script, its device-library helper and its plot script |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the measurement includes of settle and lpsettle, the post scripts, the model bench and the trim search |
| `ringadc/` | Residue extraction, weight fit, sine fit, linearity and SNDR code, and the converter model |
| `cal/dz_trim.sp` | Dead-zone trim code of each corner, written by `make trim` |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `corners/` | The crossed-corner configuration, kept out of CI |
| `flow/` | The sequencer's stock OpenROAD flow: configuration, constraints and timing script |
| `doc/` | Datasheet, block notes, layout, crossed corners, design review (`design_review.rst`) and design-failure notes (`failures/`) |
| `tools/` | Generators of the sizing tables and the bench clock, and the time table of a sign-off run |
| `tests/` | pytest tests, their synthetic cases (`cases/`), the planted slips that the tests must catch (`cases/slips/`) and the planted faults of `signoff` (`faults/`) |
