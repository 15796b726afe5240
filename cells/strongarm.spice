* StrongARM comparator

.subckt strongarm inp inn clk outp outn vdd vss

* Switch the tail
* The pin drives the tail and the five reset gates directly (about 25 fF), because a clock buffer
* would add two gate delays to every decision. The sequencer's 500 ohm driver charges it in 15 ps.
Xtail tail clk vss vss sg13_lv_nmos w=12u ng=4 l=0.13u ad=2.04p as=3.06p pd=13.36u ps=20.04u ; 65 ohm at ss_cold, well below the pair, table ron_nmos_ss_cold

* Integrate on the pair drains
Xinp dp inp tail vss sg13_lv_nmos w=64u ng=8 l=0.25u ad=10.88p as=13.6p pd=66.72u ps=83.4u ; WL 16 um2 for 1.4 mV sigma of threshold difference, L=0.25u keeps the triode resistance that turns regeneration current into differential kick low, Vth 0.38 to 0.33 V between the L=0.2u and 0.3u rows of table gmid_nmos
Xinn dn inn tail vss sg13_lv_nmos w=64u ng=8 l=0.25u ad=10.88p as=13.6p pd=66.72u ps=83.4u ; matched to Xinp

* Regenerate
Xlnp latn latp dp vss sg13_lv_nmos w=10u ng=2 l=0.3u ad=1.7p as=3.4p pd=10.68u ps=21.36u ; WL 3 um2, its offset reaches the input divided by about 3.7, gm/ID 9.6 at VGS 0.5 V, table gmid_nmos
Xlnn latp latn dn vss sg13_lv_nmos w=10u ng=2 l=0.3u ad=1.7p as=3.4p pd=10.68u ps=21.36u ; matched to Xlnp
Xlpp latn latp vdd vdd sg13_lv_pmos w=3u ng=2 l=0.2u ad=0.51p as=1.02p pd=3.68u ps=7.36u ; weak, so little crowbar current reaches the winning pair drain, offset reaches the input divided by about 25, gm/ID 6.2 at VSG 0.7 V, table gmid_pmos
Xlpn latp latn vdd vdd sg13_lv_pmos w=3u ng=2 l=0.2u ad=0.51p as=1.02p pd=3.68u ps=7.36u ; matched to Xlpp

* Reset both sides
Xpln latn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2.3 kohm, resets about 30 fF in 0.35 ns of the 1.25 ns reset, table ron_pmos_ss_cold
Xplp latp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as Xpln
Xpdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as Xpln, the winning latch node also recharges its drain through Xlnp
Xpdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as Xpdp
Xeqd dp clk dn vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.2 kohm, ties the drains together while the pair leaves triode, table ron_pmos_ss_cold

* Detect the decision
Xiln sn latn vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 3.3:1 NMOS-heavy, trip point 0.5 V at every corner, table gmid_nmos
Xilp sn latn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; weak pull-up for the low trip point, table gmid_pmos
Xirn rn latp vss vss sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; mirror of Xiln
Xirp rn latp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; mirror of Xilp

* Hold the decision
Xsb1n qb sn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; set pull-down on the critical path, about 10 fF load, table inv_delay_ss_cold
Xsb2n qb q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold only
Xsb1p qb sn sbp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold only, small to keep the load on sn low
Xsb2p sbp q vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold only
Xsq1n q rn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror of Xsb1n
Xsq2n q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xsb2n
Xsq1p q rn sqp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xsb1p
Xsq2p sqp qb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xsb2p

* Drive the outputs
* Each output gate also takes the detector of its own side, so the falling output switches one gate
* after the detector and the rising one two, without waiting for the slow edge of the latch.
Xbp1n outp qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a bridge input and a short wire, table inv_delay_ss_cold
Xbp2n outp rn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as Xbp1n
Xbp1p outp qb bpm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair at twice the 2:1 inverter width, table inv_delay_tt
Xbp2p bpm rn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as Xbp1p
Xbn1n outn q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xbp1n
Xbn2n outn sn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xbp2n
Xbn1p outn q bnm vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; mirror of Xbp1p
Xbn2p bnm sn vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; mirror of Xbp2p

.ends strongarm
