# Bootstrapped input switch (bootsw)

The bootsw cell connects one side of the converter input to the stage-1 input bus. It is an NMOS
switch whose gate is lifted to the input voltage plus a stored VDD, so its on-resistance barely
changes over the input range. One cell is placed per side.

## Design

A 0.6 pF boost capacitor (cap_cmim) is charged to VDD while the switch is open, with its bottom
plate at ground and its top plate fed through a PMOS from VDD. When `smp` rises, the node `x` is
pulled to the grounded bottom plate, the top-plate PMOS (Xtop) connects the capacitor to the gate
node, and the gate turns on both the main switch and a small NMOS (Xinb) that lifts the bottom
plate to the input. The gate node then sits about 0.88 VDD above the input. A second NMOS from `x`
to the bottom plate, driven by the gate node, keeps `x` at the input when the input is too high
for the `smp`-driven device.

Two details keep every device within VDD + 0.1 V:

- The bottom plate is held at ground by Xrel for three inverter delays after the turn-on starts.
  Without it the plate floats while Xtop charges the gate node and is pulled about 0.3 V below
  ground.
- At turn-off, Xbot grounds the bottom plate first, which drops the gate node to about VDD plus a
  fraction of the input. Only then does the discharge pair (Xdhi with its gate at VDD, and Xdlo)
  pull the gate node to ground. The node between them is held at VDD by Xmid while tracking, so
  Xdhi never sees more than the input voltage across drain and source.

Note that Xbot and Xinb conduct together for about 0.1 ns at turn-off, so the input and the bus
dip by up to about 75 mV and the bus is left below the input value. This happens after the top-plate
switch has opened, so it does not affect the sampled charge, but you should not read the bus as a
held copy of the input.

The `smp` input drives only the first inverter of the cell, which keeps the load on the sequencer
bridge at one gate.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | Converter input of this side |
| out | output | Stage-1 input bus (bottom plates through their own switches) |
| smp | input | High to track, low to hold |
| gate | output | Boosted gate node, for the bottom-plate switches of the stage-1 DAC (up to 20 fF) |
| vdd | supply | 1.2 V |
| vss | supply | Ground |

## Sizing

| Device | Size | Reason |
|---|---|---|
| Xsw | 20/0.13 µm, 4 fingers | About 70 Ω at 1.0 V input at the slow corners |
| Xcb | 20 × 20 µm cap_cmim, 0.6 pF | Boost of about 0.88 VDD against 0.1 pF on the gate node |
| Xtop | 8/0.13 µm PMOS | Gate node charged within about 0.3 ns |
| Xinb | 4/0.13 µm | Lifts the bottom plate with a time constant near 0.1 ns |
| Xbot, Xrel | 8/0.13 µm each | Hold the bottom plate at ground against the gate charging current |
| Xdhi, Xdlo | 4/0.13 µm each | Gate node below 0.2 V within 0.4 ns of `smp` falling |
| Xcd1, Xcd2, Xcm | 3/0.5 µm MOS capacitors | Release delay, and damping of coupled edges on `dl1`, `dl2` and `mid` |

Wire estimates of 3 fF on the top plate `cbt`, 5 fF on the bottom plate `cbb` and 4 fF on `gate`
stand in for the straps until the cell is drawn. The gate-node load takes from the boost, so
about 5 fF of it costs 1% of the gate overdrive.

The cell has 27 MOS devices (17 NMOS, 10 PMOS) and one cap_cmim.

## Verification

The testbench `benches/boot.sp` drives one cell from a 50 Ω source stepping between 0.225 V and
0.975 V into 0.96 pF of cap_cmim plus 30 fF of wire, with 20 fF on `gate`. Five more cells hold DC
inputs of 0.2 to 1.0 V and draw 20 µA from `out` late in the tracking phase, which gives the
on-resistance. `smp` is high for 35 ns of a 50 ns period with 50 ps edges. The stress figure is the
largest gate-source, gate-drain or drain-source voltage of any device in all six cells over the run.

| Figure | Meaning | Limit |
|---|---|---|
| ron_max_ohm | Worst on-resistance over the five input levels | 150 Ω |
| track_err_mv | Error 10 ns after a full-scale step | 0.15 mV |
| vmax_stress_v | Worst terminal-to-terminal voltage | VDD + 0.1 V |
| idd_ua | Average supply current of the step cell | none |
| toff_ps | `smp` falling to the gate node below 0.2 V | none |

## Results

Run with `signoff sim signoff/ringadc.toml boot --corner CORNER`, schematic.

| Corner | ron_max_ohm | track_err_mv | vmax_stress_v (limit) | idd_ua | toff_ps |
|---|---|---|---|---|---|
| tt | 57.2 | below 0.001 | 1.261 (1.30) | 6.20 | 279 |
| ss_hot | 75.0 | below 0.001 | 1.195 (1.24) | 5.71 | 377 |
| ss_cold | 70.1 | below 0.001 | 1.204 (1.24) | 5.60 | 358 |
| ff_hot | 53.8 | 0.003 | 1.343 (1.36) | 6.98 | 235 |
| fs_cold | 49.6 | below 0.001 | 1.318 (1.36) | 6.57 | 252 |

The tightest margin is the stress at ff_hot, 17 mV below its limit. The wire estimates raised
the on-resistance by 1.5 to 3 Ω against the cell without them.
