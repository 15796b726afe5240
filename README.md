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

RESULTS_TABLE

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
| `make check` | Builds everything, runs pytest and `signoff run` on each configuration in `signoff/` | CI_TIME | `build/signoff/ramp_core/` and `build/signoff/ringadc/` (`report.json`), `spec/table.md`, `spec/values.csv` |
| `make trim` | Trim search at every corner, rewrites `cal/dz_trim.sp` | about 75 min (eight 1.5-minute block runs and twelve sample runs at each corner) | `build/trim/`, `cal/dz_trim.sp` |
| `signoff run corners/crossed.toml` | Each block's shortest bench at the crossed corners, outside CI | 15 min on 8 cores | `doc/corners.md` holds the last figures |
| `make tables` | Regenerates the gm/ID, switch-resistance and inverter-delay tables | 5 min | `doc/tables/` |

Start a long run in the background. signoff prints each bench as it finishes.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `ringadc.spice`, the top level that only wires them |
| `layout/` | The core's layout script, its device-library helper and its plot script |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts and the trim search |
| `ringadc/` | Residue extraction, weight fit, sine fit, linearity and SNDR code |
| `cal/dz_trim.sp` | Dead-zone trim code of each corner, written by `make trim` |
| `signoff/` | The two sign-off configurations, the locked limits and the pending list |
| `corners/` | The crossed-corner configuration, kept out of CI |
| `flow/` | The sequencer's stock OpenROAD flow: configuration, constraints and timing script |
| `doc/` | Datasheet, block notes, layout, crossed corners, design review (`design_review.rst`) and design-failure notes (`failures/`) |
| `tools/` | Generator of the sizing tables |
