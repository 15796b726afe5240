* Stage-2 capacitor DAC

.subckt cdac2_inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2:1 for equal edges, tpd 20 ps into 2 fF, table inv_delay_tt
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum useful width
.ends cdac2_inv

* bottom-plate driver, output vrefp when its gate is low
.subckt cdac2_drv bot a vrefp vrefn vdd vss wp=1u wn=0.5u
XP bot a vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; sized per bit, see the instances
XN bot a vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; sized per bit, see the instances
Cw bot vss 1f ; wire estimate, bottom-plate strap
.ends cdac2_drv

.subckt cdac2 inp inn xp xn d5 d4 d3 d2 d1 d0 smp2 vrefp vrefn vdd vss

* Input buffers
Xbd5 d5 d5b vdd vss cdac2_inv
Xtd5 d5b d5t vdd vss cdac2_inv
Xbd4 d4 d4b vdd vss cdac2_inv
Xtd4 d4b d4t vdd vss cdac2_inv
Xbd3 d3 d3b vdd vss cdac2_inv
Xtd3 d3b d3t vdd vss cdac2_inv
Xbd2 d2 d2b vdd vss cdac2_inv
Xtd2 d2b d2t vdd vss cdac2_inv
Xbd1 d1 d1b vdd vss cdac2_inv
Xtd1 d1b d1t vdd vss cdac2_inv
Xbd0 d0 d0b vdd vss cdac2_inv
Xtd0 d0b d0t vdd vss cdac2_inv
Xbs smp2 smp2b vdd vss cdac2_inv
Xts smp2b smp2t vdd vss cdac2_inv

* Bit drivers
* A set bit pulls the p-side bottom plate to vrefn, so it subtracts its weight from the held residue
* and the comparator reads the top plates directly. MSB tau is 0.6 kohm x 0.1 pF at ss_cold
* (tables ron_nmos_ss_cold and ron_pmos_ss_cold at VGS 0.9).
Xp5 bp5 d5t vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u
Xp4 bp4 d4t vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xp3 bp3 d3t vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xp2 bp2 d2t vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xp1 bp1 d1t vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xp0 bp0 d0t vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xn5 bn5 d5b vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u
Xn4 bn4 d4b vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xn3 bn3 d3b vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xn2 bn2 d2b vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xn1 bn1 d1b vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u
Xn0 bn0 d0b vrefp vrefn vdd vss cdac2_drv wp=1u wn=0.5u

* Capacitor array
* A 5 fF unit (3.33 um2) keeps the load on the ring amplifier near 0.35 pF per side; its mismatch
* acts after the gain of 16.
XC5P xp bp5 cap_cmim w=10.33u l=10.33u ; 32 units
XC4P xp bp4 cap_cmim w=7.303u l=7.303u ; 16 units
XC3P xp bp3 cap_cmim w=5.164u l=5.164u ; 8 units
XC2P xp bp2 cap_cmim w=3.651u l=3.651u ; 4 units
XC1P xp bp1 cap_cmim w=2.582u l=2.582u ; 2 units
XC0P xp bp0 cap_cmim w=1.826u l=1.826u ; 1 unit
XCDP xp vrefp cap_cmim w=1.826u l=1.826u ; dummy unit, a bit that is never set
XC5N xn bn5 cap_cmim w=10.33u l=10.33u ; 32 units
XC4N xn bn4 cap_cmim w=7.303u l=7.303u ; 16 units
XC3N xn bn3 cap_cmim w=5.164u l=5.164u ; 8 units
XC2N xn bn2 cap_cmim w=3.651u l=3.651u ; 4 units
XC1N xn bn1 cap_cmim w=2.582u l=2.582u ; 2 units
XC0N xn bn0 cap_cmim w=1.826u l=1.826u ; 1 unit
XCDN xn vrefn cap_cmim w=1.826u l=1.826u ; dummy unit, a bit that is never set

* Top-plate sampling switches
* Transmission gates at mid-rail: 12 kohm um at ss_cold (tables ron_nmos/ron_pmos, VGS 0.57), so
* 4 um each gives 3 kohm and tau 1 ns on the array, inside the 17.5 ns of tracking.
XSPN inp smp2t xp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XSPP inp smp2b xp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XSNN inn smp2t xn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XSNP inn smp2b xn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above

* Wire loads
Cwxp xp vss 8f ; wire estimate, top-plate bus
Cwxn xn vss 8f ; wire estimate, top-plate bus
.ends cdac2
