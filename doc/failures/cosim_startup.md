# Whole-converter runs stalled at the operating point

The first dc16 run solved its operating point 23 times without converging and never started the
transient.

## Cause

Before its first clock edge the sequencer's outputs sit at zero, so smpe, rst and az are all low and
the top plates, the ring-amplifier outputs and the stage-2 array float. The operating point then
has no proper solution, and every gmin and source stepping failed before a transient operating
point was taken, again for each event pass at time zero.

## Fix

The whole-converter benches start from zero with `uic`. Reset is pulsed from high so that the model
sees an edge, and the two conversions that the sequencer flags after reset absorb the start-up.
