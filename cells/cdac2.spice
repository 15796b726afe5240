* Stage-2 capacitor DAC

.subckt cdac2_inv a y vdd vss wp=1u wn=0.5u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; 2:1 for equal edges, unit 1u/0.5u gives tpd 20 ps into 2 fF, table inv_delay_tt
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; 0.5u is the minimum useful width, scaled with the load, see the instances
.ends cdac2_inv

* bottom plate to the residue while tracking, else to vrefp when hi is high and vrefn when low
* The enable devices sit next to the bottom plate and the data devices next to the references, so
* no gate is needed per bit. The sampling switch is a transmission gate because the residue sits
* near mid-rail.
.subckt cdac2_drv bot in hi hib hold holdb vrefp vrefn vdd vss wp=2u wn=1u ws=1u
XPD pm hib vrefp vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stacked pair, twice the width of a single driver
XPE bot holdb pm vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; stacked pair, twice the width of a single driver
XND nm hib vrefn vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stacked pair, twice the width of a single driver
XNE bot hold nm vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; stacked pair, twice the width of a single driver
XSN bot holdb in vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)} ; sized per bit, see the instances
XSP bot hold in vdd sg13_lv_pmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)} ; sized per bit, see the instances
Cw bot vss 1f ; wire estimate, bottom-plate strap
.ends cdac2_drv

.subckt cdac2 inp inn xp xn d5 d4 d3 d2 d1 d0 smp2 vrefp vrefn vcm vdd vss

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

* Hold follows smp2 two gates late, so the top plates open first and set the sampling instant
* holdb carries about 50 um of enable and sampling gates and hold about 34 um. Unit gates there gave
* edges of over 1 ns at ss_hot, and the MSB trial was still moving when cmp2 fired. Xh1 stays small
* and sets the delay.
Xh1 smp2t hold1 vdd vss cdac2_inv wp=2u wn=1u
Xh2 hold1 holdb vdd vss cdac2_inv wp=12u wn=6u
Xh3 holdb hold vdd vss cdac2_inv wp=6u wn=3u

* Bit drivers
* A set bit takes the p-side bottom plate to vrefp. The residue is sampled on the bottom plates,
* so the comparator's input capacitance attenuates residue and DAC alike and the stage gain stays
* exact. MSB tau is 0.6 kohm x 0.1 pF at ss_cold (tables ron_nmos_ss_cold and ron_pmos_ss_cold at
* VGS 0.9); the sampling gates give 3 kohm at mid-rail (12 kohm um, VGS 0.57).
Xp5 bp5 inp d5t d5b hold holdb vrefp vrefn vdd vss cdac2_drv wp=4u wn=2u ws=4u
Xp4 bp4 inp d4t d4b hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=2u
Xp3 bp3 inp d3t d3b hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=1u
Xp2 bp2 inp d2t d2b hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xp1 bp1 inp d1t d1b hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xp0 bp0 inp d0t d0b hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xpd bpd inp low high hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xn5 bn5 inn d5b d5t hold holdb vrefp vrefn vdd vss cdac2_drv wp=4u wn=2u ws=4u
Xn4 bn4 inn d4b d4t hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=2u
Xn3 bn3 inn d3b d3t hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=1u
Xn2 bn2 inn d2b d2t hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xn1 bn1 inn d1b d1t hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xn0 bn0 inn d0b d0t hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u
Xnd bnd inn high low hold holdb vrefp vrefn vdd vss cdac2_drv wp=2u wn=1u ws=0.5u

* Dummy unit, a bit that is never set
Xlow vdd low vdd vss cdac2_inv
Xhigh low high vdd vss cdac2_inv

* Capacitor array, top plate on the comparator side
* Separate 5 fF units (3.33 um2) keep every weight in ratio and the load on the ring amplifier
* near 0.35 pF per side; their mismatch acts after the gain of 16.
XC5P0 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 1 of 32
XC5P1 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 2 of 32
XC5P2 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 3 of 32
XC5P3 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 4 of 32
XC5P4 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 5 of 32
XC5P5 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 6 of 32
XC5P6 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 7 of 32
XC5P7 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 8 of 32
XC5P8 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 9 of 32
XC5P9 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 10 of 32
XC5P10 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 11 of 32
XC5P11 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 12 of 32
XC5P12 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 13 of 32
XC5P13 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 14 of 32
XC5P14 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 15 of 32
XC5P15 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 16 of 32
XC5P16 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 17 of 32
XC5P17 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 18 of 32
XC5P18 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 19 of 32
XC5P19 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 20 of 32
XC5P20 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 21 of 32
XC5P21 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 22 of 32
XC5P22 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 23 of 32
XC5P23 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 24 of 32
XC5P24 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 25 of 32
XC5P25 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 26 of 32
XC5P26 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 27 of 32
XC5P27 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 28 of 32
XC5P28 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 29 of 32
XC5P29 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 30 of 32
XC5P30 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 31 of 32
XC5P31 xp bp5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 32 of 32
XC4P0 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 1 of 16
XC4P1 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 2 of 16
XC4P2 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 3 of 16
XC4P3 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 4 of 16
XC4P4 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 5 of 16
XC4P5 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 6 of 16
XC4P6 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 7 of 16
XC4P7 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 8 of 16
XC4P8 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 9 of 16
XC4P9 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 10 of 16
XC4P10 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 11 of 16
XC4P11 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 12 of 16
XC4P12 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 13 of 16
XC4P13 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 14 of 16
XC4P14 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 15 of 16
XC4P15 xp bp4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 16 of 16
XC3P0 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 1 of 8
XC3P1 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 2 of 8
XC3P2 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 3 of 8
XC3P3 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 4 of 8
XC3P4 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 5 of 8
XC3P5 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 6 of 8
XC3P6 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 7 of 8
XC3P7 xp bp3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 8 of 8
XC2P0 xp bp2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 1 of 4
XC2P1 xp bp2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 2 of 4
XC2P2 xp bp2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 3 of 4
XC2P3 xp bp2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 4 of 4
XC1P0 xp bp1 cap_cmim w=1.826u l=1.826u ; bit 1, unit 1 of 2
XC1P1 xp bp1 cap_cmim w=1.826u l=1.826u ; bit 1, unit 2 of 2
XC0P0 xp bp0 cap_cmim w=1.826u l=1.826u ; bit 0, unit 1 of 1
XCDP xp bpd cap_cmim w=1.826u l=1.826u ; dummy unit
XC5N0 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 1 of 32
XC5N1 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 2 of 32
XC5N2 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 3 of 32
XC5N3 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 4 of 32
XC5N4 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 5 of 32
XC5N5 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 6 of 32
XC5N6 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 7 of 32
XC5N7 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 8 of 32
XC5N8 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 9 of 32
XC5N9 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 10 of 32
XC5N10 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 11 of 32
XC5N11 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 12 of 32
XC5N12 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 13 of 32
XC5N13 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 14 of 32
XC5N14 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 15 of 32
XC5N15 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 16 of 32
XC5N16 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 17 of 32
XC5N17 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 18 of 32
XC5N18 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 19 of 32
XC5N19 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 20 of 32
XC5N20 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 21 of 32
XC5N21 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 22 of 32
XC5N22 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 23 of 32
XC5N23 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 24 of 32
XC5N24 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 25 of 32
XC5N25 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 26 of 32
XC5N26 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 27 of 32
XC5N27 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 28 of 32
XC5N28 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 29 of 32
XC5N29 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 30 of 32
XC5N30 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 31 of 32
XC5N31 xn bn5 cap_cmim w=1.826u l=1.826u ; bit 5, unit 32 of 32
XC4N0 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 1 of 16
XC4N1 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 2 of 16
XC4N2 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 3 of 16
XC4N3 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 4 of 16
XC4N4 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 5 of 16
XC4N5 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 6 of 16
XC4N6 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 7 of 16
XC4N7 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 8 of 16
XC4N8 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 9 of 16
XC4N9 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 10 of 16
XC4N10 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 11 of 16
XC4N11 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 12 of 16
XC4N12 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 13 of 16
XC4N13 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 14 of 16
XC4N14 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 15 of 16
XC4N15 xn bn4 cap_cmim w=1.826u l=1.826u ; bit 4, unit 16 of 16
XC3N0 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 1 of 8
XC3N1 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 2 of 8
XC3N2 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 3 of 8
XC3N3 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 4 of 8
XC3N4 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 5 of 8
XC3N5 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 6 of 8
XC3N6 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 7 of 8
XC3N7 xn bn3 cap_cmim w=1.826u l=1.826u ; bit 3, unit 8 of 8
XC2N0 xn bn2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 1 of 4
XC2N1 xn bn2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 2 of 4
XC2N2 xn bn2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 3 of 4
XC2N3 xn bn2 cap_cmim w=1.826u l=1.826u ; bit 2, unit 4 of 4
XC1N0 xn bn1 cap_cmim w=1.826u l=1.826u ; bit 1, unit 1 of 2
XC1N1 xn bn1 cap_cmim w=1.826u l=1.826u ; bit 1, unit 2 of 2
XC0N0 xn bn0 cap_cmim w=1.826u l=1.826u ; bit 0, unit 1 of 1
XCDN xn bnd cap_cmim w=1.826u l=1.826u ; dummy unit

* Top-plate switches to VCM, the sampling instant
* 4 um each gives 3 kohm at mid-rail, tau 1.3 ns on the array and the comparator input.
XTPN xp smp2t vcm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XTPP xp smp2b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XTNN xn smp2t vcm vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above
XTNP xn smp2b vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; see above

* Wire loads
Cwxp xp vss 8f ; wire estimate, top-plate bus
Cwxn xn vss 8f ; wire estimate, top-plate bus
Cwip inp vss 6f ; wire estimate, residue bus
Cwin inn vss 6f ; wire estimate, residue bus
.ends cdac2
