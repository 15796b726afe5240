* Stage-1 capacitor DAC

* Logic gates and the per-bit bottom-plate driver
.subckt cdac1_inv a y vdd vss wp=1u wn=0.5u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; 2:1 for equal edges, unit 1u/0.5u gives tpd 20 ps into 2 fF, table inv_delay_tt
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; scaled with the load, see the instances
.ends cdac1_inv

.subckt cdac1_nor a b y vdd vss
XPA y a mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, twice the inverter width
XPB mid b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, twice the inverter width
XNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the inverter pull-down
XNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the inverter pull-down
.ends cdac1_nor

* bottom plate to vrefp when hi, to vrefn when not, to the input bus while sampling
* The enable devices sit next to the bottom plate and the data devices next to the references, so
* no gate is needed per bit.
.subckt cdac1_drv bot in gate hi hib smp smpb vrefp vrefn vdd vss wp=1u wn=0.5u ws=0.5u
XPD pm hib vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stacked pair, sized per bit, see the instances
XPE bot smp pm vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stacked pair, sized per bit, see the instances
XND nm hib vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stacked pair, sized per bit, see the instances
XNE bot smpb nm vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stacked pair, sized per bit, see the instances
XS bot gate in vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)} ; boosted gate, VGS near VDD
Cw bot vss 2f ; wire estimate, bottom-plate strap
.ends cdac1_drv

.subckt cdac1 in_p in_n gp gn xp xn outp outn d4 d3 d2 d1 d0 smp smpe rst vrefp vrefn vcm vdd vss

* Input buffers
* The MSB pair drives 24 um of driver gates on each polarity, about 40 fF, so its buffers are four
* units (tpd near 60 ps at tt, table inv_delay_tt at 10 fF a unit).
Xbd4 d4 d4b vdd vss cdac1_inv wp=4u wn=2u
Xtd4 d4b d4t vdd vss cdac1_inv wp=4u wn=2u
Xbd3 d3 d3b vdd vss cdac1_inv wp=2u wn=1u
Xtd3 d3b d3t vdd vss cdac1_inv wp=2u wn=1u
Xbd2 d2 d2b vdd vss cdac1_inv
Xtd2 d2b d2t vdd vss cdac1_inv
Xbd1 d1 d1b vdd vss cdac1_inv
Xtd1 d1b d1t vdd vss cdac1_inv
Xbd0 d0 d0b vdd vss cdac1_inv
Xtd0 d0b d0t vdd vss cdac1_inv
* smpt drives 64 um of enable PMOS and smpb 32 um of enable NMOS over both sides
Xbsmp smp smpb vdd vss cdac1_inv wp=8u wn=4u
Xtsmp smpb smpt vdd vss cdac1_inv wp=16u wn=8u
* smpet drives 12 um of top-plate NMOS at L = 0.3 um (about 40 fF), smped the dummies
Xbsmpe smpe smpeb vdd vss cdac1_inv
Xtsmpe smpeb smpet vdd vss cdac1_inv wp=4u wn=2u
Xdsmpe smpet smped vdd vss cdac1_inv wp=2u wn=1u
Xbrst rst rstb vdd vss cdac1_inv
Xtrst rstb rstt vdd vss cdac1_inv

* Bit drivers, p side follows the code
* Driver widths scale with the capacitor. Each stacked pair is twice the width of a single device,
* so the MSB gives tau of about 0.3 kohm x 0.25 pF (series top-plate load) = 75 ps at ss_cold,
* tables ron_nmos_ss_cold (VGS 0.9) and ron_pmos_ss_cold (VGS 0.9). Note that the loop bench
* shows the stacked PMOS pull-ups far slower than this estimate: the MSB plate is still 0.23 V
* short of vrefp when cmp1 fires at ss_cold.
Xp4 bp4 in_p gp d4t d4b smpt smpb vrefp vrefn vdd vss cdac1_drv wp=16u wn=8u ws=4u
Xp3 bp3 in_p gp d3t d3b smpt smpb vrefp vrefn vdd vss cdac1_drv wp=8u wn=4u ws=2u
Xp2 bp2 in_p gp d2t d2b smpt smpb vrefp vrefn vdd vss cdac1_drv wp=4u wn=2u ws=1u
Xp1 bp1 in_p gp d1t d1b smpt smpb vrefp vrefn vdd vss cdac1_drv wp=2u wn=1u ws=0.5u
Xp0 bp0 in_p gp d0t d0b smpt smpb vrefp vrefn vdd vss cdac1_drv wp=2u wn=1u ws=0.5u

* Bit drivers, n side complementary
Xn4 bn4 in_n gn d4b d4t smpt smpb vrefp vrefn vdd vss cdac1_drv wp=16u wn=8u ws=4u
Xn3 bn3 in_n gn d3b d3t smpt smpb vrefp vrefn vdd vss cdac1_drv wp=8u wn=4u ws=2u
Xn2 bn2 in_n gn d2b d2t smpt smpb vrefp vrefn vdd vss cdac1_drv wp=4u wn=2u ws=1u
Xn1 bn1 in_n gn d1b d1t smpt smpb vrefp vrefn vdd vss cdac1_drv wp=2u wn=1u ws=0.5u
Xn0 bn0 in_n gn d0b d0t smpt smpb vrefp vrefn vdd vss cdac1_drv wp=2u wn=1u ws=0.5u

* Half-step dummy
* It is held complementary during the SAR and parked at VCM from the end of reset until the input
* returns, so it never steps on the edge where stage 2 samples.
Xdsel rstb smpt dref vdd vss cdac1_nor
Xdselb dref drefb vdd vss cdac1_inv
Xdmid rstt smpt dmid vdd vss cdac1_nor
Xdmidb dmid dmidb vdd vss cdac1_inv
XDSP bpd gp in_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the unit bit
XDSN bnd gn in_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the unit bit
XDRP bpd dref vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit bit pull-down
XDRN bnd drefb vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit bit pull-up
XDMPN bpd dmid vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 30 fF at mid-rail, 20 kohm um at ss_cold still gives 0.6 ns
XDMPP bpd dmidb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission-gate partner
XDMNN bnd dmid vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission-gate partner
XDMNP bnd dmidb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission-gate partner
Cwdp bpd vss 2f ; wire estimate
Cwdn bnd vss 2f ; wire estimate

* Capacitor array, top plate on the summing node
* Every capacitor is built from separate 30 fF units (20 um2 at 1.5 fF/um2), because scaled
* squares carry their perimeter capacitance out of ratio and each unit needs its own mismatch draw.
XC4P0 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 1 of 16
XC4P1 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 2 of 16
XC4P2 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 3 of 16
XC4P3 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 4 of 16
XC4P4 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 5 of 16
XC4P5 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 6 of 16
XC4P6 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 7 of 16
XC4P7 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 8 of 16
XC4P8 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 9 of 16
XC4P9 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 10 of 16
XC4P10 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 11 of 16
XC4P11 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 12 of 16
XC4P12 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 13 of 16
XC4P13 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 14 of 16
XC4P14 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 15 of 16
XC4P15 xp bp4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 16 of 16
XC3P0 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 1 of 8
XC3P1 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 2 of 8
XC3P2 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 3 of 8
XC3P3 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 4 of 8
XC3P4 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 5 of 8
XC3P5 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 6 of 8
XC3P6 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 7 of 8
XC3P7 xp bp3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 8 of 8
XC2P0 xp bp2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 1 of 4
XC2P1 xp bp2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 2 of 4
XC2P2 xp bp2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 3 of 4
XC2P3 xp bp2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 4 of 4
XC1P0 xp bp1 cap_cmim w=4.472u l=4.472u ; bit 1, unit 1 of 2
XC1P1 xp bp1 cap_cmim w=4.472u l=4.472u ; bit 1, unit 2 of 2
XC0P0 xp bp0 cap_cmim w=4.472u l=4.472u ; bit 0, unit 1 of 1
XCDP xp bpd cap_cmim w=4.472u l=4.472u ; half-step dummy unit
XC4N0 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 1 of 16
XC4N1 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 2 of 16
XC4N2 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 3 of 16
XC4N3 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 4 of 16
XC4N4 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 5 of 16
XC4N5 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 6 of 16
XC4N6 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 7 of 16
XC4N7 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 8 of 16
XC4N8 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 9 of 16
XC4N9 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 10 of 16
XC4N10 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 11 of 16
XC4N11 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 12 of 16
XC4N12 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 13 of 16
XC4N13 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 14 of 16
XC4N14 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 15 of 16
XC4N15 xn bn4 cap_cmim w=4.472u l=4.472u ; bit 4, unit 16 of 16
XC3N0 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 1 of 8
XC3N1 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 2 of 8
XC3N2 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 3 of 8
XC3N3 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 4 of 8
XC3N4 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 5 of 8
XC3N5 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 6 of 8
XC3N6 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 7 of 8
XC3N7 xn bn3 cap_cmim w=4.472u l=4.472u ; bit 3, unit 8 of 8
XC2N0 xn bn2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 1 of 4
XC2N1 xn bn2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 2 of 4
XC2N2 xn bn2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 3 of 4
XC2N3 xn bn2 cap_cmim w=4.472u l=4.472u ; bit 2, unit 4 of 4
XC1N0 xn bn1 cap_cmim w=4.472u l=4.472u ; bit 1, unit 1 of 2
XC1N1 xn bn1 cap_cmim w=4.472u l=4.472u ; bit 1, unit 2 of 2
XC0N0 xn bn0 cap_cmim w=4.472u l=4.472u ; bit 0, unit 1 of 1
XCDN xn bnd cap_cmim w=4.472u l=4.472u ; half-step dummy unit

* Feedback capacitors, gain 32 Cu / 2 Cu
XCFP0 xp outp cap_cmim w=4.472u l=4.472u ; feedback unit 1 of 2
XCFP1 xp outp cap_cmim w=4.472u l=4.472u ; feedback unit 2 of 2
XCFN0 xn outn cap_cmim w=4.472u l=4.472u ; feedback unit 1 of 2
XCFN1 xn outn cap_cmim w=4.472u l=4.472u ; feedback unit 2 of 2

* Top-plate switches
* The array current while tracking is differential, so it flows through the bridge from xp to xn
* and the pairs to VCM only hold the common mode. The bridge is NMOS alone with a dummy on each
* plate, because its channel charge then splits evenly and a dummy of the same type tracks it over
* the corners, where a PMOS partner balanced at tt left 14 mV of output common mode at ff_hot. The
* dummies turn on one gate after the bridge turns off, so both charges land after the ring
* amplifier's auto-zero. L = 0.3 um lowers Vth by about 0.1 V against minimum length (table
* gmid_nmos), so every switch still conducts at mid-rail at ss_cold.
XTPN xp smpet vcm vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the common mode only, the array current is differential
XTPP xp smpeb vcm vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; transmission-gate partner, small so its early edge injects little
XTNN xn smpet vcm vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XTPN
XTNP xn smpeb vcm vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XTPP
XBR xp smpet xn vss sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 6 mV between the plates at 40 mV/ns at tt, where 5 um pairs alone left 38 mV at the sampling instant
XDBP xp smped xp vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dummy, 4 um rather than half the bridge keeps bias.cm_err_mv under that of 5 um pairs at tt and ff_hot, and each 0.1 um moves it by about 1 mV
XDBN xn smped xn vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XDBP

* Wire loads
Cwxp xp vss 15f ; wire estimate, top-plate bus over the array
Cwxn xn vss 15f ; wire estimate, top-plate bus over the array
Cwip in_p vss 10f ; wire estimate, input bus
Cwin in_n vss 10f ; wire estimate, input bus
.ends cdac1
