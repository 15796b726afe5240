# prowl-ringadc datasheet

prowl-ringadc converts a ±0.75 V differential input to a 10-bit code at 20 MS/s, or at 5 MS/s with
`lp` high. Stage 1 is a 5-bit SAR whose 32 Cu array samples the input on its bottom plates. A fully
differential ring amplifier, closed around Cf = 2 Cu, multiplies the residue by 16 into a 6-bit SAR
that also samples on its bottom plates. A half-step dummy centres the residue, so stage 2 has half a
stage-1 step of range on each side to absorb stage-1 decision errors. The sequencer combines the two
codes as 32 D1 + D2 - 16, clipped to 0 to 1023.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Differential input, common mode VCM |
| vrefp, vrefn | analog in | VCM + 0.375 V and VCM - 0.375 V |
| vcm | analog in | VDD/2 |
| vdd, vss | supply | 1.2 V (1.14 to 1.26 V) |
| clk | in | 400 MHz, 20 cycles a conversion at 20 MS/s, 80 at 5 MS/s |
| rst_n | in | Asynchronous reset, active low |
| lp | in | 1 selects 5 MS/s, taken at a conversion boundary |
| cal, cal_code[4:0] | in | 1 replaces the stage-1 decisions by cal_code, taken at a conversion boundary |
| trim[2:0] | in | Dead-zone trim word, 7 is the widest dead zone |
| code[9:0] | out | Output code with the nominal weight |
| raw1[4:0], raw2[5:0] | out | Stage codes D1 and D2 of the same sample |
| valid | out | Low for a conversion taken before the bias settled or just after a change of lp |
| done | out | One-cycle strobe when code, raw1, raw2 and valid change |

The analog block is `cells/ringadc.spice`; `rtl/ringadc_seq.sv` is the sequencer.

## Timing

| Edge (20 MS/s) | Stage 1 | Ring amplifier | Stage 2 |
|---|---|---|---|
| 19 to 4 | Tracks the input, top plates at VCM | Auto-zero, outputs held at VCM | Converts the previous residue |
| 5 | Top-plate switch opens: the sampling instant | Auto-zero opens | DAC back to 100000 |
| 6 | Bottom plates leave the input | | Tracks the residue |
| 6 to 10 | Five decisions, one each falling edge | | |
| 11 | Last DAC update, dummy to VCM | Amplifies for 17.5 ns | |
| 18 | | Stops | Top-plate switch opens: residue sampled |

At 5 MS/s the same sequence runs in edges 65 to 79 of an 80-cycle conversion, and the ring
amplifier is enabled from edge 45 to edge 79.

After reset the first two conversions are flagged invalid while the bias settles. After a change
of `lp` the first conversion is flagged, and after a change to 20 MS/s every conversion whose
auto-zero opens less than 100 ns after the bias was enabled is flagged too (the first two).

## Trim and calibration

Each die is trimmed and calibrated at power-up and again when its temperature has moved.

1. Load a dead-zone code. `cal/dz_trim.sp` records the code that the settle bench chose at each
   corner. A die does not know its corner, so a die-level search that uses only `cal` and `raw2`
   is required. It is not built yet and stands in `signoff/pending`.
2. Fit the stage-1 weight. Hold the input at two DC levels half an LSB apart near each of the
   stage-1 boundaries 7/8, 15/16 and 23/24. Convert each level twice with `cal` high, once with
   `cal_code` = k and once with k + 1. For each pair, W (D1b - D1a) = D2a - D2b. Take W by least
   squares over the six pairs (`ringadc.backend.fit_weight`).
3. Convert with `cal` low and compute the calibrated code (W D1 + D2 - 16) 32 / W, clipped to 0 to
   1023 (`ringadc.backend.calibrated`). The factor 32 / W keeps full scale at 1024 codes.

The `code` output uses the nominal weight 32, which the sine bench judges directly.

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
