* StrongARM comparator

.subckt strongarm inp inn clk outp outn vdd vss

* clock buffer
Xck1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage, one gate load on the pin, table inv_delay_ss_cold
Xck1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xck2n clki clkb vss vss sg13_lv_nmos w=4u ng=2 l=0.13u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; drives the tail and four precharge gates, about 40 fF, table inv_delay_ss_cold
Xck2p clki clkb vdd vdd sg13_lv_pmos w=8u ng=2 l=0.13u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; 2:1 for equal edges, table inv_delay_tt

* tail
Xtail tail clki vss vss sg13_lv_nmos w=12u ng=4 l=0.13u ad=2.04p as=3.06p pd=13.36u ps=20.04u ; triode switch, minimum L for speed, table gmid_nmos

* input pair
Xinp dp inp tail vss sg13_lv_nmos w=40u ng=8 l=0.5u ad=6.8p as=8.5p pd=42.72u ps=53.4u ; WL 20 um2 for 1.2 mV sigma on the pair, long L keeps the length spread small, Vth 0.29 V at L=0.5u, table gmid_nmos
Xinn dn inn tail vss sg13_lv_nmos w=40u ng=8 l=0.5u ad=6.8p as=8.5p pd=42.72u ps=53.4u ; matched to Xinp

* cross-coupled latch
Xlnp latn latp dp vss sg13_lv_nmos w=8u ng=2 l=0.4u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; WL 3.2 um2, its offset reaches the input divided by about 3, table gmid_nmos
Xlnn latp latn dn vss sg13_lv_nmos w=8u ng=2 l=0.4u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; matched to Xlnp
Xlpp latn latp vdd vdd sg13_lv_pmos w=4u ng=2 l=0.2u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; its offset reaches the input divided by about 40, so L=0.2u is enough, table gmid_pmos
Xlpn latp latn vdd vdd sg13_lv_pmos w=4u ng=2 l=0.2u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; matched to Xlpp

* precharge
Xpln latn clki vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; resets 15 fF well inside 1.25 ns, table gmid_pmos
Xplp latp clki vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as Xpln
Xpdp dp clki vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; resets the pair drains, table gmid_pmos
Xpdn dn clki vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as Xpdp

* latch node inverters
Xiln sn latn vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; low trip point so the common-mode dip of both latch nodes never sets both sides, table gmid_nmos
Xilp sn latn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2:1 NMOS-heavy for a low trip point, table gmid_pmos
Xirn rn latp vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror of Xiln
Xirp rn latp vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xilp

* set-reset latch
Xsb1n qb sn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR pull-down, table inv_delay_tt
Xsb2n qb q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NOR pull-down
Xsb1p qb sn sbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; set input next to the output, series pair
Xsb2p sbp q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair of the NOR
Xsq1n q rn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xsb1n
Xsq2n q qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xsb2n
Xsq1p q rn sqp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror of Xsb1p
Xsq2p sqp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror of Xsb2p

* output buffers
Xbpn outp qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives a bridge input and a short wire, table inv_delay_ss_cold
Xbpp outp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xbnn outn q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror of Xbpn
Xbnp outn q vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror of Xbpp

.ends strongarm
