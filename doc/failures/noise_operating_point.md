# Noise bench without an operating point

The noise estimate had no figure at fs_cold, and at the other corners its operating point was not
a DC solution either. A hand run of the noise deck with `op` in place of `.noise` (schematic)
showed dynamic gmin stepping, true gmin stepping and source stepping all failing, after which
ngspice fell back to a transient operating point, at fs_cold and at tt alike. Seeding the
comparator latches alone did not help.

## Cause

The deck holds the converter in its reset phase with `smp2` low, so the stage-2 top plates float:
they connect only to capacitors, the comparator input gates and the open top-plate switches. Their
DC voltage is set by leakage alone and the Newton iteration has nothing to converge to. The idle
StrongARM comparators add a second problem, because their output latch holds either state with the
clock low, and without a seed the iteration settles with both latch outputs at mid-rail.

## Fix

The deck now holds stage 2 in tracking (`smp2` high), which ties its top plates to VCM and its
bottom plates to the ring-amplifier outputs, themselves held at VCM by `rst`, so the auto-zero
nodes whose noise is integrated see the same circuit as before. A `.nodeset` seeds one state of each comparator latch. The
operating point then converges by dynamic gmin stepping at every corner, with no transient
fallback.

Note that the boosted gate of the input switches has no DC value of its own while `smp` is high.
In the operating point it sits at about 1.18 V, set by leakage, where in operation it is near the
input plus 1 V, so the bottom-plate switches are weaker than in operation. Their noise reaches the
auto-zero nodes only through the array and the top-plate switches, and the deck keeps the tracking
configuration that the auto-zero phase has.

## Figures

Run with `signoff sim signoff/ringadc.toml noise --corner CORNER`, schematic, as an estimate from
`.noise` plus kT/C.

| Corner | az_noise_uv | input_uv |
|---|---|---|
| tt | 235.1 | 404.6 |
| ss_hot | 257.2 | 442.6 |
| ss_cold | 212.0 | 367.1 |
| ff_hot | 283.7 | 484.7 |
| fs_cold | 230.3 | 396.0 |

The stretch row `noise_input` (250 uV) is missed at every corner. The two auto-zero terms, the
stored noise on CC and the amplification term taken equal to it, dominate.

## Crash with the extracted core

Once every converter row ran on the drawn core, the noise bench ended with ngspice exit code -11 at
every corner and printed no figure. The deck probed `xadc.xramp.xhp.g1`, the schematic's
hierarchical name, while the extracted netlist is flat and names that net `xhp_g1`, and ngspice's
noise analysis crashes on an output node that does not exist. The deck now probes
`xadc.xramp.xhp_g1` and `xadc.xramp.xhn_g1`, and the estimate has a figure at every corner
(399 uV at tt and 392 uV at fs_cold in the clean-clone run of commit e27155a, extracted core).
With `--schematic` the same probe names a missing node, so a schematic run of this bench needs the
hierarchical names back.
