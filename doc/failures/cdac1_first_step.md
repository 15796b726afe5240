# Slow first step of cdac1

The loop bench (`sarloop`, schematic, commit ac44c9e) misses `sar_margin` at every corner but
ff_hot: 0.005 ns at ss_cold and ss_hot, 0.020 ns at tt and 0.115 ns at fs_cold, against at least
0.3 ns. The steps after a decision leave 0.21 ns at ss_cold, so the first step sets the figure.

## Cause

After `smp` falls and passes cdac1's own buffers, the drivers have about 0.5 ns before cmp1 fires
at the slow corners, and the first step needs a time constant of at most 110 ps to settle to 1 mV.
The bottom-plate pull-ups are two PMOS in series with their bodies at VDD and their sources at
`vrefp`, so the upper device sees a raised threshold. In a hand run of the loop deck at ss_cold
(input -0.72 V) the MSB bottom plate was still 0.23 V short of `vrefp` when cmp1 fired. The
table estimate in the cell's comment (75 ps) counts neither effect.

## Fix

Not fixed yet. The drivers, above all the pull-ups, must be resized or restructured when the bit
cells move into cdac1, and `sar_margin` stands in `signoff/pending` until then.
