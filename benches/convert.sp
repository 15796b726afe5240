Whole converter on a sine near Nyquist
* A -1 dBFS sine is converted at the speed that lp selects: 16 samples at 20 MS/s or 8 at 5 MS/s,
* after the conversions that the sequencer flags while the bias settles or the mode changes.
* benches/convert_post.py reads the codes and the sampling instants.

.param lp = 0
.param amp = {0.75*pwr(10, -1/20)}
.param fin = {lp > 0.5 ? 5e6*3/8 : 20e6*7/16}
.param tstop = {lp > 0.5 ? 1875n : 925n}
.param tstart = {lp > 0.5 ? 261.25n : 111.25n}
.param tend = {lp > 0.5 ? 1861.25n : 911.25n}

.include $ROOT/benches/converter.inc

* Integrate with trap and a looser current tolerance, as dc16
* At tt this flipped two of the sixteen 20 MS/s codes by one LSB, samples that lie within a few
* picoseconds of a code edge; see the failure note on run time.
.options method=trap abstol=1e-10

* Clock through a bridge
* The sampling instants of the sine follow the bridge's view of the ramps, so this bench keeps the
* analog clock. The event clock of dc16 changed codes here and moved max_err_lsb by 0.9 LSB.
Vclk clks 0 pulse(0 {vdd} 1.25n {tedge} {tedge} {1.25n-tedge} 2.5n)
abridgeclk [ clks ] [ dclk ] tobits

* Input
Vinps inps 0 sin({vcm} {amp/2} {fin} 0 0 17)
Vinns inns 0 sin({vcm} {-amp/2} {fin} 0 0 17)

* Speed, no calibration
Vlp lpp 0 {vdd*lp}
Vcal calp 0 0
Vcc4 cc4 0 0
Vcc3 cc3 0 0
Vcc2 cc2 0 0
Vcc1 cc1 0 0
Vcc0 cc0 0 0

.save v(done) v(valid) v(inps) v(inns) v(xadc.xdac1.smpet)
+ v(raw1_4) v(raw1_3) v(raw1_2) v(raw1_1) v(raw1_0)
+ v(raw2_5) v(raw2_4) v(raw2_3) v(raw2_2) v(raw2_1) v(raw2_0)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(Vdd) i(Vrps) i(Vrns) i(Vcms) v(vdd) v(vrps) v(vrns) v(vcms)

.csparam tstop = {tstop}
.csparam tstart = {tstart}
.csparam tend = {tend}

.control
* Start from zero: before the sequencer's first edge its outputs leave floating nodes that the
* operating point cannot solve.
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 200p $&tstop uic

* supply and reference power over the converted samples
let psupply = -v(vdd)*i(Vdd) - v(vrps)*i(Vrps) - v(vrns)*i(Vrns) - v(vcms)*i(Vcms)
meas tran pavg avg psupply from=$&tstart to=$&tend
let pmw = pavg*1000
echo "power_mw = $&pmw"

wrdata convert.txt v(done) v(valid) v(inps) v(inns) v(xadc.xdac1.smpet) v(raw1_4) v(raw1_3) v(raw1_2) v(raw1_1) v(raw1_0) v(raw2_5) v(raw2_4) v(raw2_3) v(raw2_2) v(raw2_1) v(raw2_0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
