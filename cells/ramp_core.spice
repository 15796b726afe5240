* Ring amplifier core

.subckt ramp_inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5u/1.0u inverter, 26 ps into 2 fF, table inv_delay_tt
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5u/1.0u inverter, table inv_delay_tt
.ends ramp_inv

.subckt ramp_drv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the table inverter for about 20 fF of switch gates
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 86 ps into 20 fF at 1x, about 45 ps here, table inv_delay_tt
.ends ramp_drv

.subckt ramp_half in out vcm vbn vcmfb az_buf az_bar amp_buf amp_bar rst_buf rst_bar
+ trim2_buf trim2_bar trim1_buf trim1_bar trim0_buf trim0_bar vdd vss

* Store the offset on CC
XCC g1 in cap_cmim w=18.3u l=18.3u ; 502 fF at 1.5 fF/um^2, the auto-zero kT/C needs 0.5 pF; g1 on the top plate, away from the Metal5 plate's substrate capacitance
XMAZN g1 az_buf o1 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; L=0.3u for VTH 0.33 V against 0.46 V at 0.13u, table gmid_nmos, conducts at 0.53 V at ss_cold
XMAZP g1 az_bar o1 vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same area as the NMOS so their injection roughly cancels

* Stage 1, current limited
XMP1 o1 g1 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; sets the trip point, 10 uA/um at VSG 0.58 V leaves mid-rail for MN1 and the tail, gm/ID 10, table gmid_pmos L=0.13u
XMN1 o1 g1 s1 vss sg13_lv_nmos w=18u l=0.2u as=6.12p ad=6.12p ps=36.68u pd=36.68u ; 6.6 uA/um at VGS 0.45 V, wide so the tail keeps 70 mV at ss_cold and stays in saturation at tt, table gmid_nmos L=0.2u
XMT1A s1 vbn vss vss sg13_lv_nmos w=6.2u l=0.5u as=2.11p ad=2.11p ps=13.08u pd=13.08u ; fixed share of the tail, 3.1x MNB
XMT1B s1 vcmfb vss vss sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; common-mode share, 2.5x MNB, sets the common-mode loop gain

* Stage 2 as a 0.6x copy of stage 1, so it balances at the auto-zero point
XMP2 o2p o1 vdd vdd sg13_lv_pmos w=7.2u l=0.13u as=2.45p ad=2.45p ps=15.08u pd=15.08u ; 0.6x MP1, twice the first cut's 0.3x so o2p and o2n keep up with their drawn wiring
XMN2 o2n o1 s2 vss sg13_lv_nmos w=10.8u l=0.2u as=3.67p ad=3.67p ps=22.28u pd=22.28u ; 0.6x MN1
XMT2 s2 vbn vss vss sg13_lv_nmos w=6.8u l=0.5u as=2.31p ad=2.31p ps=14.28u pd=14.28u ; 0.6x the stage-1 tail, about 70 uA at tt

* Set the dead zone with R_OS
XRB o2p r1 vss rppd w=0.5u l=1u ; 0.55 kOhm at 260 Ohm/sq, fixed part, small enough that with the segments removed (1 Ohm each) the core limit-cycles at ff_hot; the bypass switches leave kOhms, so code 0 does not
XR2 r1 r2 vss rppd w=0.5u l=7.7u ; 4.0 kOhm, trim2
XR1 r2 r3 vss rppd w=0.5u l=3.85u ; 2.0 kOhm, trim1
XR0 r3 r4 vss rppd w=0.5u l=1.95u ; 1.0 kOhm, trim0
XRD1 vss vss vss rppd w=0.5u l=1.95u ; dummy
XRD2 vss vss vss rppd w=0.5u l=1.95u ; dummy
XMB2 r1 trim2_bar r2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bypass of trim2, 9 kOhm at VGS 0.5 V (18 kOhm um, table ron_nmos_tt), so a shorted segment still adds kOhms at mid-rail
XMB1 r2 trim1_bar r3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bypass of trim1, as XMB2
XMB0 r3 trim0_bar r4 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; bypass of trim0, twice as wide beside the smallest segment
XMSN r4 amp_buf o2n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens R_OS outside amplification, wide to keep R_OS linear
XMSP r4 amp_bar o2n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; passes o2n when it rises to turn MCN fully on

* Hold the output devices off
XMOFFP o2p amp_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the MCP gate to vdd
XMOFFN o2n amp_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the MCN gate to vss

* Drive the output
XMCP out o2p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 690 uA at full drive, 173 uA/um, table gmid_pmos L=0.13u, twice the first cut to damp ff_hot
XMCN out o2n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 700 uA at full drive, table gmid_nmos L=0.13u, kept at half of MCP

* Reset the output and sense its common mode
XMRN out rst_buf vcm vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; L=0.3u for a lower VTH, resets 0.4 pF in 12 ns at ss_cold
XMRP out rst_bar vcm vdd sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; L=0.3u for a lower VTH, table gmid_pmos
XCM vcmfb out cap_cmim w=3.8u l=3.8u ; 22 fF, with the MT1B gates about half of each output step reaches vcmfb; vcmfb on the top plate

.ends ramp_half

.subckt ramp_core inp inn outp outn vcm az rst amp en trim2 trim1 trim0 vdd vss

* Buffer the controls
XIAZ1 az az_bar vdd vss ramp_inv
XIAZ2 az_bar az_buf vdd vss ramp_drv
XIRST1 rst rst_bar vdd vss ramp_inv
XIRST2 rst_bar rst_buf vdd vss ramp_drv
XIAMP1 amp amp_bar vdd vss ramp_inv
XIAMP2 amp_bar amp_buf vdd vss ramp_drv
XITRIM21 trim2 trim2_bar vdd vss ramp_inv
XITRIM22 trim2_bar trim2_buf vdd vss ramp_inv
XITRIM11 trim1 trim1_bar vdd vss ramp_inv
XITRIM12 trim1_bar trim1_buf vdd vss ramp_inv
XITRIM01 trim0 trim0_bar vdd vss ramp_inv
XITRIM02 trim0_bar trim0_buf vdd vss ramp_inv
XIEN en en_bar vdd vss ramp_inv

* Bias
XMPB vbn en_bar vdd vdd sg13_lv_pmos w=0.6u l=0.75u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 23 uA at full gate drive, also the enable; 0.5 um left ss_hot too slow and 0.8 um slowed the negative residues at ss_cold
XMNB vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode, 10 uA/um at VGS 0.46 V so the tails saturate with less headroom, table gmid_nmos L=0.5u
XMNOFF vbn en_bar vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; grounds vbn while disabled

* Precharge the common-mode feedback
XMPRN vcmfb rst_buf vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vcmfb must follow vbn within 5 mV by the first auto-zero, 12.5 ns after enable
XMPRP vcmfb rst_bar vbn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the NMOS, so their channel charges at rst fall roughly cancel

* Two halves
XHP inp outp vcm vbn vcmfb az_buf az_bar amp_buf amp_bar rst_buf rst_bar
+ trim2_buf trim2_bar trim1_buf trim1_bar trim0_buf trim0_bar vdd vss ramp_half
XHN inn outn vcm vbn vcmfb az_buf az_bar amp_buf amp_bar rst_buf rst_bar
+ trim2_buf trim2_bar trim1_buf trim1_bar trim0_buf trim0_bar vdd vss ramp_half
.ends ramp_core
