* prowl-ringadc top level

.subckt ringadc vinp vinn vrefp vrefn vcm smp smpe d1_4 d1_3 d1_2 d1_1 d1_0 cmp1clk
+ az rst amp en smp2 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 cmp2clk trim2 trim1 trim0 c1p c1n c2p c2n vdd vss

* Input switches
Xbootp vinp busp smp gp vdd vss bootsw
Xbootn vinn busn smp gn vdd vss bootsw

* Stage 1
Xdac1 busp busn gp gn xp xn outp outn d1_4 d1_3 d1_2 d1_1 d1_0 smp smpe rst vrefp vrefn vcm vdd vss cdac1

* Both comparators take the n-side top plate on their positive input, because each array samples
* on its bottom plates and a positive input lowers the p-side top plate
Xcmp1 xn xp cmp1clk c1p c1n vdd vss strongarm

* Residue amplifier
Xramp xp xn outp outn vcm az rst amp en trim2 trim1 trim0 vdd vss ramp_core

* Stage 2
Xdac2 outp outn x2p x2n d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 smp2 vrefp vrefn vcm vdd vss cdac2
Xcmp2 x2n x2p cmp2clk c2p c2n vdd vss strongarm

* Reference decoupling
* The references see every bit trial of both stages. About 2 pF of MIM on each supplies the MSB
* charge while the bench's 5 ohm source recovers.
XDRP vrefp vss cap_cmim w=36u l=36u ; 1.9 pF
XDRN vrefn vss cap_cmim w=36u l=36u ; 1.9 pF
XDCM vcm vss cap_cmim w=36u l=36u ; 1.9 pF

* Wire loads
Cwop outp vss 20f ; wire estimate, ring-amplifier output to stage 2
Cwon outn vss 20f ; wire estimate, ring-amplifier output to stage 2
Cwgp gp vss 5f ; wire estimate, boosted gate across the array
Cwgn gn vss 5f ; wire estimate, boosted gate across the array
.ends ringadc
