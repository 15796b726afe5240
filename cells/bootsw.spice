* Bootstrapped input switch

.subckt bootsw in out smp gate vdd vss

* smp buffers, discharge enable and bottom-plate release
Xi1n smpb smp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; one gate load on the pin, table inv_delay_tt
Xi1p smpb smp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xi2n smpd smpb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; delayed smp for the x node, table inv_delay_tt
Xi2p smpd smpb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xdsn dis smpd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; discharge enable one stage after smpd, table inv_delay_tt
Xdsp dis smpd vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xe1n dl1 smpd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; release delay, three stages loaded by Xcd1 and Xcd2, table inv_delay_ss_cold
Xe1p dl1 smpd vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2:1 for equal edges, table inv_delay_tt
Xe2n dl2 dl1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; release delay
Xe2p dl2 dl1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; release delay
Xe3n rel dl2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; release delay, drives Xrel
Xe3p rel dl2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; release delay, drives Xrel
Xcd1 vss dl1 vss vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; delay capacitor, also damps the overshoot of the fast edges
Xcd2 vss dl2 vss vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; delay capacitor

* main switch
Xsw in gate out vss sg13_lv_nmos w=20u ng=4 l=0.13u ad=3.4p as=5.1p pd=21.36u ps=32.04u ; about 70 ohm at Vin 1.0 V at the slow corners, half the limit, table gmid_nmos

* boost capacitor and its charge path
Xcb cbt cbb cap_cmim w=20u l=20u ; 0.6 pF against about 0.1 pF on the gate node, boost about 0.88 VDD
Xchg vdd gate cbt cbt sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; recharges the capacitor within the 15 ns hold, well on cbt
Xbot cbb smpb vss vss sg13_lv_nmos w=8u ng=2 l=0.13u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; pulls the bottom plate down against Xinb at turn-off
Xrel cbb rel vss vss sg13_lv_nmos w=8u ng=2 l=0.13u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; holds the bottom plate until the gate node is above Vth, so it never floats below ground
Xinb in gate cbb vss sg13_lv_nmos w=4u ng=2 l=0.13u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; lifts the bottom plate to the input, tau about 0.1 ns

* gate drive from the top plate
Xtop gate x cbt cbt sg13_lv_pmos w=8u ng=2 l=0.13u ad=1.36p as=2.72p pd=8.68u ps=17.36u ; charges the gate node within 0.3 ns, table gmid_pmos
Xxon x smpd cbb vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; starts the turn-on from a grounded bottom plate
Xxbt x gate cbb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds x at the input when Xxon runs out of headroom
Xxup x smpd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns Xtop off in hold

* gate discharge
Xdhi gate vdd mid vss sg13_lv_nmos w=4u ng=2 l=0.13u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; limits the drain-source voltage of Xdlo
Xdlo mid dis vss vss sg13_lv_nmos w=4u ng=2 l=0.13u ad=0.68p as=1.36p pd=4.68u ps=9.36u ; takes the gate node below 0.2 V within 0.4 ns
Xmid mid dis vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds mid at VDD while tracking, so Xdhi sees only Vin
Xcm vss mid vss vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; holds mid against the dis edge coupled through Xdlo and Xmid

* Wire loads
Cwt cbt vss 3f ; wire estimate, top-plate strap to Xchg and Xtop
Cwb cbb vss 5f ; wire estimate, bottom-plate strap to Xbot, Xrel, Xinb, Xxon and Xxbt
Cwg gate vss 4f ; wire estimate, boosted gate along the four fingers of Xsw and the drive devices

.ends bootsw
