Stage-1 SAR loop through the bit cells

.include $ROOT/cells/sarbit.spice

.param tper = 2.5n
.param tedge = 50p
.param ncycle = 9
.param tconv = {ncycle*tper}
.param nconv = 5
.param vcm = {vdd/2}
.param lsb = {1.5/1024}

* Sequencer output timing
* Pointers and phases reach the cells tptr after the rising edge, and the comparator clock lags
* the falling edge by the routed clock path tclk. The slow corners take the slow Liberty figures
* of the sequencer's flow, ff_hot and fs_cold the fast ones, so a fast pointer meets a slow reset.
.param fast = {corner_id > 2.5 ? 1 : 0}
.param tptr = {fast ? 0.35n : 1.0n}
.param tclk = {fast ? 0.19n : 0.44n}

* Supplies and references as in the converter
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5
XDRP vrefp 0 cap_cmim w=36u l=36u
XDRN vrefn 0 cap_cmim w=36u l=36u
XDCM vcm 0 cap_cmim w=36u l=36u

* Input of each conversion, changed on its first edge before smp rises
* The bottom of the range, a quarter LSB above the MSB edge, a mid-range input in cal mode, zero
* with the top plates shorted, and the bottom again with cmp1 held in reset.
.param u0 = -0.72
.param u1 = {0.25*lsb}
.param u2 = 0.2
.param u3 = 0
.param u4 = -0.72
.param tin = {tper - tedge}
Vinps inps 0 pwl(0 {vcm+u0/2}
+ {tin+1*tconv} {vcm+u0/2} {tin+1*tconv+tedge} {vcm+u1/2}
+ {tin+2*tconv} {vcm+u1/2} {tin+2*tconv+tedge} {vcm+u2/2}
+ {tin+3*tconv} {vcm+u2/2} {tin+3*tconv+tedge} {vcm+u3/2}
+ {tin+4*tconv} {vcm+u3/2} {tin+4*tconv+tedge} {vcm+u4/2})
Vinns inns 0 pwl(0 {vcm-u0/2}
+ {tin+1*tconv} {vcm-u0/2} {tin+1*tconv+tedge} {vcm-u1/2}
+ {tin+2*tconv} {vcm-u1/2} {tin+2*tconv+tedge} {vcm-u2/2}
+ {tin+3*tconv} {vcm-u2/2} {tin+3*tconv+tedge} {vcm-u3/2}
+ {tin+4*tconv} {vcm-u3/2} {tin+4*tconv+tedge} {vcm-u4/2})
Rinp inps in_p 50
Rinn inns in_n 50

* Bootstrapped gates of the input switches
* The gate follows the input bus plus VDD while smp is high, as the bootstrap switch delivers it.
Bgp gp 0 V = v(smpraw)*(v(in_p)+{vdd})/{vdd}
Bgn gn 0 V = v(smpraw)*(v(in_n)+{vdd})/{vdd}
Cwgp gp 0 5f
Cwgn gn 0 5f

* Phases of each conversion
* Cycle 0 starts tracking, smpe opens at edge 2 and smp at edge 3, bits 4 to 0 are decided in
* cycles 3 to 7, and the word is read just before smp rises again. rst stays high, so the
* half-step dummy stays complementary throughout.
Vsmp smpraw 0 pulse(0 {vdd} {tper+tptr} {tedge} {tedge} {3*tper-tedge} {tconv})
Vsmpe smperaw 0 pulse(0 {vdd} {tper+tptr} {tedge} {tedge} {2*tper-tedge} {tconv})
Rsmp smpraw smp 500
Rsmpe smperaw smpe 500
Vrst rst 0 {vdd}

* Pointers, one cycle each
Vp4 praw4 0 pulse(0 {vdd} {4*tper+tptr} {tedge} {tedge} {tper-tedge} {tconv})
Vp3 praw3 0 pulse(0 {vdd} {5*tper+tptr} {tedge} {tedge} {tper-tedge} {tconv})
Vp2 praw2 0 pulse(0 {vdd} {6*tper+tptr} {tedge} {tedge} {tper-tedge} {tconv})
Vp1 praw1 0 pulse(0 {vdd} {7*tper+tptr} {tedge} {tedge} {tper-tedge} {tconv})
Vp0 praw0 0 pulse(0 {vdd} {8*tper+tptr} {tedge} {tedge} {tper-tedge} {tconv})
Rp4 praw4 p4 500
Rp3 praw3 p3 500
Rp2 praw2 p2 500
Rp1 praw1 p1 500
Rp0 praw0 p0 500

* Comparator clock in the low half of cycles 3 to 7
* One pulse train a bit, in series, so the clock has no edges outside the SAR.
.param tfire = {tper/2+tclk}
Vck4 ck4 0 pulse(0 {vdd} {4*tper+tfire} {tedge} {tedge} {tper/2-tedge} {tconv})
Vck3 ck3 ck4 pulse(0 {vdd} {5*tper+tfire} {tedge} {tedge} {tper/2-tedge} {tconv})
Vck2 ck2 ck3 pulse(0 {vdd} {6*tper+tfire} {tedge} {tedge} {tper/2-tedge} {tconv})
Vck1 ck1 ck2 pulse(0 {vdd} {7*tper+tfire} {tedge} {tedge} {tper/2-tedge} {tconv})
Vck0 ckraw ck1 pulse(0 {vdd} {8*tper+tfire} {tedge} {tedge} {tper/2-tedge} {tconv})
Rck ckraw cmpclk 500

* Cal mode in conversion 2 with the word 01011, which differs from the input's 10100 in every bit
Vcal cal 0 pwl(0 0 {tin+2*tconv} 0 {tin+2*tconv+tedge} {vdd} {tin+3*tconv} {vdd} {tin+3*tconv+tedge} 0)
Vcw4 cw4 0 0
Vcw3 cw3 0 {vdd}
Vcw2 cw2 0 0
Vcw1 cw1 0 {vdd}
Vcw0 cw0 0 {vdd}

* Short the top plates in conversion 3
* A 0.1 ohm conductance from the start of its tracking leaves cmp1 a zero input at every bit.
Vshort shortc 0 pwl(0 0 {tin+3*tconv} 0 {tin+3*tconv+tedge} 1 {tin+4*tconv} 1 {tin+4*tconv+tedge} 0)
Bshort xp xn I = 10*v(shortc)*(v(xp)-v(xn))

* Hold cmp1 in reset in conversion 4
* Its clock pin leaves the shared net through a 0.1 ohm conductance, which opens in conversion 4
* while a second one holds the pin low. The cells still see the clock, rdy never rises, and every
* bit must keep its trial and pass the next one on when the clock falls.
Vhold holdc 0 pwl(0 0 {tin+4*tconv} 0 {tin+4*tconv+tedge} 1)
Bpass cmpclk ckcmp I = 10*(1-v(holdc))*(v(cmpclk)-v(ckcmp))
Bhold ckcmp 0 I = 10*v(holdc)*v(ckcmp)

* Stage-1 DAC
* The ring-amplifier outputs are held at VCM in reset, and its inputs load the top plates with CC
* in series with the first-stage gates, about 45 fF each.
Xdac in_p in_n gp gn xp xn vcm vcm b4 b3 b2 b1 b0 smp smpe rst vrefp vrefn vcm vdd 0 cdac1
Cramp_p xp 0 45f
Cramp_n xn 0 45f

* Comparator and its ready detector
* The strongarm cell has no ports for its decision detectors yet, so the ready detector taps them
* by name. The comparator outputs drive only their wire stubs.
Xcmp1 xn xp ckcmp c1p c1n vdd 0 strongarm
Xrdy xcmp1.sn xcmp1.rn rdy dzb vdd 0 sarrdy

* Bit cells, MSB first; the MSB's trial input is tied low, so its trial stands while tracking
Xb4 dzb rdy p4 cmpclk smp cal cw4 0 t3b b4 d4 vdd 0 sarbit
Xb3 dzb rdy p3 cmpclk smp cal cw3 t3b t2b b3 d3 vdd 0 sarbit
Xb2 dzb rdy p2 cmpclk smp cal cw2 t2b t1b b2 d2 vdd 0 sarbit
Xb1 dzb rdy p1 cmpclk smp cal cw1 t1b t0b b1 d1 vdd 0 sarbit
Xb0 dzb rdy p0 cmpclk smp cal cw0 t0b tnone b0 d0 vdd 0 sarbit

* Wire estimates
* The five cells sit in a row of about 50 um beside cdac1's input buffers.
Cwc1p c1p 0 3f
Cwc1n c1n 0 3f
Cwrdy rdy 0 8f
Cwdzb dzb 0 8f
Cwck cmpclk 0 10f
Cwsmp smp 0 8f
Cwcal cal 0 8f
Cwp4 p4 0 5f
Cwp3 p3 0 5f
Cwp2 p2 0 5f
Cwp1 p1 0 5f
Cwp0 p0 0 5f
Cwb4 b4 0 5f
Cwb3 b3 0 5f
Cwb2 b2 0 5f
Cwb1 b1 0 5f
Cwb0 b0 0 5f
Cwt3 t3b 0 3f
Cwt2 t2b 0 3f
Cwt1 t1b 0 3f
Cwt0 t0b 0 3f
Cwtn tnone 0 3f
Cwd4 d4 0 10f
Cwd3 d3 0 10f
Cwd2 d2 0 10f
Cwd1 d1 0 10f
Cwd0 d0 0 10f

* Start from zero with the top plates at VCM
* The latches of five cells leave the operating point without a solution, so the run starts from
* zero as the converter benches do, and the first conversion begins 2.5 ns later.
.ic v(xp)={vcm} v(xn)={vcm}

* Integrate at the converter benches' tolerance
* Gear stays, because trap stopped on a too-small step in the shorted conversion at ss_cold.
.options reltol=1e-3
.tran 200p {tper+nconv*tconv+tptr} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xp) v(xn) v(ckraw) v(smpraw) v(inps) v(inns) v(cal) v(shortc) v(holdc) v(vcm)
+ v(cw4) v(cw3) v(cw2) v(cw1) v(cw0) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdac.bp4) v(xdac.bp3) v(xdac.bp2) v(xdac.bp1) v(xdac.bp0)
+ v(xdac.bn4) v(xdac.bn3) v(xdac.bn2) v(xdac.bn1) v(xdac.bn0)
echo "sarloop: transient"
run
wrdata sarloop.txt v(xp) v(xn) v(ckraw) v(smpraw) v(inps) v(inns) v(cal) v(shortc) v(holdc) v(vcm)
+ v(cw4) v(cw3) v(cw2) v(cw1) v(cw0) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdac.bp4) v(xdac.bp3) v(xdac.bp2) v(xdac.bp1) v(xdac.bp0)
+ v(xdac.bn4) v(xdac.bn3) v(xdac.bn2) v(xdac.bn1) v(xdac.bn0)
echo "sarloop: waveform written"
.endc

.end
