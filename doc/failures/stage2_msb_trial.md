# Stage-2 MSB decided on an unsettled DAC at ss_hot

The dc16 bench at ss_hot (`signoff sim signoff/ringadc.toml dc16 --corner ss_hot`, schematic) read
4.2 LSB against the 3 LSB row. The two highest inputs, +0.624 V and +0.72 V, gave stage-2 codes of
32 where 26 and 27 were due. Every other input, and every input at tt, was within half an LSB.

## Cause

The residue was right. A hand run of the same deck with the inner nodes saved showed the ring
amplifier ending the amplify phase at -0.1375 V and -0.1017 V for those two inputs, within 4 mV
of 16 times the sampled stage-1 error. Stage 2 then decided its MSB wrongly (1 where the residue
is negative) and, having no redundancy, set every later bit to 0.

The MSB trial in cdac2 had not settled when cmp2 fired, half a cycle after `smp2` fell. The
top-plate difference of stage 2 first moved the wrong way by up to 53 mV and was still 33 mV on the
wrong side when the comparator clock rose, against a settled value of about +110 mV. Two things in
cdac2 made that transient:

- The hold chain drove about 70 um of enable and sampling gates on `holdb` and 40 um on `hold`
  from unit inverters, so the drivers and the bottom-plate sampling gates switched over more than
  1 ns at ss_hot.
- The drivers of bits 5 and 4 were 2 and 1 units wide for 32 and 16 capacitor units, while bits 3
  to 0 had 2 units for 8 units or fewer. The lower half of the array reached its reference first,
  which pulls the top plates the opposite way to the MSB.

A residue more negative than about -0.15 V outran the transient and read correctly, so the fault
showed only near the top of full scale at ss_hot, where the slow corner and the small negative
residues meet.

## Fix

In cdac2, `Xh2` and `Xh3` are now 12 and 6 units, so `holdb` and `hold` switch within about
100 ps at ss_hot, and `Xh1` stays at 2 units to keep the delay that lets the top plates open
first. The bit drivers are unchanged.

With this fix, `signoff sim signoff/ringadc.toml dc16 --corner ss_hot --samples 0` (schematic)
reads 25 and 27 for the two inputs, and the worst endpoint error falls from 4.2 to 1.40 LSB
(weight 32.0). The same command gives 0.39 LSB at tt, 1.40 LSB at ss_cold, 0.50 LSB at ff_hot and 0.58 LSB at
fs_cold.
The largest error left
comes from the -0.72 V endpoint, whose residue ends about 26 mV short of its ideal +0.107 V with
the output common mode 37 mV above VCM, so the ring amplifier loses accuracy at the negative end
of the range at ss_hot.

A first version also scaled the drivers of bits 5 and 4 with their 32 and 16 units (8 and 4 um),
which took the stage-2 top-plate difference of the +0.624 V input to +113 mV 0.2 ns before cmp2
fired, never on the wrong side, and gave 1.31 LSB. The wider drivers added their junctions to the
ring-amplifier load while stage 2 tracks, and the settle bench at ss_hot (hand runs, schematic)
read 0.541 mV of ripple against 0.516 mV with the drivers as before and 0.515 mV with the hold
chain alone, so that part was dropped. `residue_ripple` misses at ss_hot in all three cases.
