* SAR bit cell

.subckt sarbit dzb rdy ptr clk smp cal calw tinb toutb bit d vdd vss

* Buffer the shared inputs
* clk reaches the gates through two inverters, so each cell loads the comparator clock with one
* small gate. The decision latch then closes two gates after the clock falls, well before the
* comparator's reset returns dzb high.
Xckbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit inverter, 1.5 um on the shared clock net
Xckbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, about 6 fF of gates, 55 ps at ss_cold, table inv_delay_ss_cold
Xckdp clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x, 4.5 um of enable and arming gates, about 45 ps at ss_cold
Xckdn clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x, as Xckdp
Xcabp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, static in a conversion
Xcabn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, static in a conversion

* Select the decision
* zero goes high to clear the bit: dzb low, or a low cal bit in cal mode. dzb is high while the
* comparator resets, so zero never holds a decision of an earlier bit when the latch opens.
Xzn1 zero cal zn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal branch, static in a conversion
Xzn2 zn1 calw vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal branch, static in a conversion
Xzn3 zero calb zn3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair at the unit pull-down, returns zero low in reset
Xzn4 zn3 dzb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xzn3
Xzp1 zp1 cal vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in series with Xzp4, about 1.3 times the unit pull-up into 10 fF through the pass gate, on the clearing path
Xzp2 zp1 calw vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cal branch, static in a conversion
Xzp3 zero calb zp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cal branch, static in a conversion
Xzp4 zero dzb zp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um keeps dzb at 3 um of gate a cell

* Enable the decision latch
* enb falls when the pointer, the clock and rdy (or cal) are all high.
Xen1 enb ptr en1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stack of three at 1.5 um, the unit pull-down, about 55 ps into 5 fF at ss_cold, table inv_delay_ss_cold
Xen2 en1 clkd en2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as Xen1
Xen3 en2 rdy vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as Xen1, on the decision path
Xen4 en2 cal vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; cal mode takes the cal bit without rdy
Xep1 enb ptr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, closes the latch when the pointer leaves
Xep2 enb clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, closes the latch when the clock falls
Xep3 ep3 rdy vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, only rdy falling under a high clock needs it, and it keeps the load on rdy low
Xep4 enb cal ep3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, as Xep3
Xeip en enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, 2 um of pass and keeper gates, en is not on the clearing path
Xein en enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, as Xeip

* Hold the decision
* zq goes high once the bit has been decided low and is cleared while the input is tracked. The
* keeper is a clocked NOR of zs and smp, so the reset needs no ratio against it.
Xtgp zq enb zero vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pass gate, carries the rising zero of a clearing decision into 10 fF as soon as enb falls
Xtgn zq en zero vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pass gate partner for a falling zero
Xzsp zs zq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, drives the keeper alone
Xzsn zs zq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, as Xzsp
Xkp1 kp1 zs vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper, stack of three at 1 um
Xkp2 kp2 smp kp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper, as Xkp1
Xkp3 zq en kp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper off while the pass gate drives
Xkn3 zq enb kn1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper off while the pass gate drives
Xkn1 kn1 zs vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
Xkn2 kn1 smp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears zq while smp is high

* Arm on the first clock with the pointer
* ab falls when the pointer and the clock are high together, a then holds it low until smp rises.
Xan1 ab ptr an1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair at the unit drive, not timed
Xan2 an1 clkd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xan1
Xan3 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold, minimum
Xap1 ap ptr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, releases ab while tracking
Xap2 ap clkd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xap1
Xap3 ab a ap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xap1
Xarn1 a ab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2 at the unit drive
Xarn2 a smp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the arming while tracking
Xarp1 arp smp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair at twice the unit PMOS
Xarp2 a ab arp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as Xarp1

* Set the next trial on rdy, or when the clock falls
* toutb falls once the cell is armed and rdy (or cal) is high, or at the latest when the clock
* falls, so a comparator that never resolves still passes the trial on. t then holds it low.
Xtn1 toutb a tn1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair at 2 um, twice the unit pull-down into the next cell's 5 um NOR and 3 fF of wire, about 60 ps at ss_cold
Xtn2 tn1 rdy vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as Xtn1, on the trial path
Xtn3 tn1 cal vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cal mode passes the trial on when the cell arms
Xtn4 tn1 clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the fallback when the clock falls, not timed against rdy
Xtn5 toutb t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold, minimum
Xtp1 tp1 a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, releases toutb while tracking
Xtp2 tp2 rdy vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, only keeps toutb static before the trial
Xtp3 tp3 cal tp2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, as Xtp2
Xtp4 tp1 clkb tp3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, as Xtp2
Xtp5 toutb t tp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, rises only while tracking
Xthn1 t toutb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; NOR2 at the unit drive
Xthn2 t smp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears the trial while tracking
Xthp1 thp smp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair at twice the unit PMOS
Xthp2 t toutb thp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as Xthp1

* Drive the DAC bit
* bit is high while the trial stands (tinb low) and the bit has not been decided low.
Xbtn1 bit tinb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x unit, holds the bit low while the trial is cleared, not timed
Xbtn2 bit zq vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4x unit, clears the bit on a low decision, about 45 ps into 15 fF at ss_cold
Xbtp1 btp tinb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair at 4 um, twice the unit pull-up, sets the trial into about 15 fF at the MSB (cdac1's 6 um buffer, read-back and wire), 65 ps at ss_cold
Xbtp2 bit zq btp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as Xbtp1

* Read the applied bit back
* d is taken from the node that drives the DAC, so it cannot differ from the applied bit.
Xrbp1 bitb bit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, 1.5 um on the bit node
Xrbn1 bitb bit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, as Xrbp1
Xrbp2 d bitb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit into 10 fF (sequencer pin and wire), 74 ps at ss_cold, read a cycle later
Xrbn2 d bitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit, as Xrbp2

.ends sarbit

* Detect the comparator decision
* The two decision detectors of the StrongARM (sn, rn) are low while it resets and one of them
* rises when it decides. dzb falls on a low decision, and rdy rises on either. The cell is placed
* beside the comparator and drives the dzb and rdy nets of every bit cell of the stage.
.subckt sarrdy sn rn rdy dzb vdd vss
Xrn1 rdyb sn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3x unit pull-down into the 9 um inverter, on the decision path
Xrn2 rdyb rn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as Xrn1
Xrp1 rp1 sn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, only resets rdy, 2.5 um on each detector beside its 8 um
Xrp2 rdyb rn rp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as Xrp1
Xrip rdy rdyb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6x, five cells at 4.5 um and 8 fF of wire, about 40 fF, 65 ps at ss_cold
Xrin rdy rdyb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 6x, as Xrip
Xzp dzb rn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only resets, 1 um keeps rn at 5.5 um of added gate
Xzn dzb rn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4x unit pull-down into five cells at 3 um and 8 fF of wire (about 30 fF), 80 ps at ss_cold
.ends sarrdy
