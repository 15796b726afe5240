# Stage-2 gain error from top-plate sampling

The first cut sampled the residue on the top plates of cdac2, as the comparator reads them. The
first whole-converter run at typical (`signoff sim signoff/ringadc.toml dc16 --corner tt`,
schematic) fitted a stage-1 weight of 37.5 against the nominal 32, and the sine bench with the
nominal weight missed its 3 LSB row by far.

## Cause

A top-plate sampled array attenuates its DAC steps by C_array / (C_array + C_par) but not the
sampled residue. The stage-1-sized comparator puts about 0.1 pF of input-pair gate on a 0.32 pF
array, so every stage-2 step was about 16% short and stage 2 read the residue 19% large.

## Fix

cdac2 now samples the residue on its bottom plates through transmission gates, with its top plates
held at VCM until smp2 falls, as stage 1 does. Residue and DAC then see the same attenuation and
the stage gain no longer depends on the comparator. The hold signal for the bottom-plate switches
trails smp2 by three gates, so the top-plate switch sets the sampling instant.
