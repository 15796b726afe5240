Ring-amplifier bias and common-mode start-up
* The whole analog chain with idle comparators. The bias is enabled from off at 20 ns and the
* converter runs four fast conversions at once, each leaving a +0.375 V residue; the bias is then
* left on until 420 ns for its final value.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

.param tclk = 2.5n
.param tedge = 50p
.param ten = 20n
.param tfirst = {ten}
.param tconv = {20*tclk}
.param vcm = {vdd/2}
.param vin = {0.75/32 + 0.375/16}

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5

* Input
Vinps inps 0 {vcm+vin/2}
Vinns inns 0 {vcm-vin/2}
Rinp inps vinp 50
Rinn inns vinn 50

* Enable and four fast conversions
* smp starts low for one hold phase, because the bootstrap capacitors charge only in hold.
.param thold0 = 15n
Vens ens 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1u 2u 1)
Vsmp0 smp0 0 pulse({-vdd} 0 {thold0} {tedge} {tedge} 1u 2u 1)
Vsmps smps smp0 pulse({vdd} 0 {tfirst+6*tclk} {tedge} {tedge} {13*tclk-tedge} {tconv} 4)
Vsmpes smpes 0 pulse({vdd} 0 {tfirst+5*tclk} {tedge} {tedge} {14*tclk-tedge} {tconv} 4)
Vazs azs 0 pulse({vdd} 0 {tfirst+5*tclk} {tedge} {tedge} {14*tclk-tedge} {tconv} 4)
Vrsts rsts 0 pulse({vdd} 0 {tfirst+11*tclk} {tedge} {tedge} {8*tclk-tedge} {tconv} 4)
Vamps amps 0 pulse(0 {vdd} {tfirst+11*tclk} {tedge} {tedge} {7*tclk-tedge} {tconv} 4)
Vsmp2s smp2s 0 pulse(0 {vdd} {tfirst+6*tclk} {tedge} {tedge} {12*tclk-tedge} {tconv} 4)
Ren ens en 100
Rsmp smps smp 100
Rsmpe smpes smpe 100
Raz azs az 100
Rrst rsts rst 100
Ramp amps amp 100
Rsmp2 smp2s smp2 100

* Static controls
Vhi hi 0 {vdd}
Rhi hi high 100
Rlo low 0 100
Vt2 t2s 0 {vdd*trim_b2}
Vt1 t1s 0 {vdd*trim_b1}
Vt0 t0s 0 {vdd*trim_b0}
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100

Xadc vinp vinn vrefp vrefn vcm smp smpe high low low low low low
+ az rst amp en smp2 high low low low low low low trim2 trim1 trim0 c1p c1n c2p c2n vdd 0 ringadc

.save v(xadc.outp) v(xadc.outn) v(xadc.xramp.vbn) v(vcm)

.csparam ten = {ten}
.csparam tfirst = {tfirst}
.csparam tconv = {tconv}
.csparam tclk = {tclk}

.control
* Start from zero: the idle comparators' latches leave the operating point without a unique
* solution at the cold corners, and enable comes at 20 ns. The 500 ps step limit lets the solver
* cross the last 200 ns, where nothing switches, in long steps.
tran 500p 420n uic
let tfinal = ten + 400n
let t100 = ten + 100n
let t50 = ten + 50n
meas tran vfinal find v(xadc.xramp.vbn) at=$&tfinal
meas tran v100 find v(xadc.xramp.vbn) at=$&t100
meas tran v50 find v(xadc.xramp.vbn) at=$&t50
let err = abs(v100 - vfinal)/abs(vfinal)*100
let err50 = abs(v50 - vfinal)/abs(vfinal)*100

* output common mode at the end of each amplify phase
let vcmo = (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)
let cmmax = 0
let k = 0
while k < 4
  let tend = tfirst + k*tconv + 18*tclk - 50p
  meas tran cmk find vcmo at=$&tend
  let cmabs = abs(cmk)*1000
  echo "amplify phase $&k ends with the common mode $&cmabs mV from VCM"
  if cmabs > cmmax
    let cmmax = cmabs
  end
  let k = k + 1
end

echo "vbn_final = $&vfinal"
echo "err_pct = $&err"
echo "err50_pct = $&err50"
echo "cm_err_mv = $&cmmax"
.endc
.end
