# SAR bit cell opened on the previous decision

A hand run of the loop deck (`benches/sarloop.sp`) at ss_cold, schematic, uncommitted working tree,
with the cells' inner nodes saved, showed the MSB cell open its decision latch 85 ps before its
data had settled. The MSB was kept (input a quarter LSB above the MSB edge) after a low LSB decision
in the conversion before, and the latch data still said "clear" when it opened. The bit node did not
cross mid-rail in that run, but nothing held it there.

## Cause

The first cells took the decision from the comparator output `outn`. The StrongARM holds its last
decision on its outputs through reset, and with five cells and their wire on `outn` (about 25 fF)
the output fell 0.18 ns after the detector fired. `rdy`, taken from the two detectors through a
NOR and an inverter, arrived first, and the enable followed one gate later.

## Fix

The decision now comes from the detectors too. `sarrdy` inverts the low-decision detector `rn` into
`dzb`, which is high while the comparator resets, so the data of a cell can only move towards
"clear" on a low decision of its own bit and never carries an earlier one. Hand runs of the loop
deck of commit ac44c9e with the inner nodes saved (schematic) show the MSB latch node `zq` below
40 mV and the MSB bit at its rail through the same kept decision, at ss_cold and at ff_hot.
