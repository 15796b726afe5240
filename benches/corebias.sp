Ring-amplifier core bias start-up with its arrays as loads
* The core with the input switches and both capacitor arrays around it, as in the converter. The
* comparators' input gates, a few fF, are left out. The bias is enabled from off at 20 ns, four fast
* conversions follow at once, each leaving a +0.375 V residue, and the bias stays on until 420 ns
* for its final value.

.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/cdac1.spice
.include $ROOT/cells/cdac2.spice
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
XDRP vrefp 0 cap_cmim w=36u l=36u
XDRN vrefn 0 cap_cmim w=36u l=36u
XDCM vcm 0 cap_cmim w=36u l=36u

* Input
Vinps inps 0 {vcm+vin/2}
Vinns inns 0 {vcm-vin/2}
Rinp inps vinp 50
Rinn inns vinn 50

* Enable and four fast conversions
Vens ens 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1u 2u 1)
Vsmps smps 0 pulse({vdd} 0 {tfirst+6*tclk} {tedge} {tedge} {13*tclk-tedge} {tconv} 4)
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

* Static codes and trim
Vhi hi 0 {vdd}
Rhi hi high 100
Rlo low 0 100
Vt2 t2s 0 {vdd*trim_b2}
Vt1 t1s 0 {vdd*trim_b1}
Vt0 t0s 0 {vdd*trim_b0}
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100

* Input switches and stage 1
Xbootp vinp busp smp gp vdd 0 bootsw
Xbootn vinn busn smp gn vdd 0 bootsw
Xdac1 busp busn gp gn xp xn outp outn high low low low low smp smpe rst vrefp vrefn vcm vdd 0 cdac1

* Core
Xramp xp xn outp outn vcm az rst amp en trim2 trim1 trim0 vdd 0 ramp_core

* Stage 2
Xdac2 outp outn x2p x2n high low low low low low smp2 vrefp vrefn vcm vdd 0 cdac2

.save v(outp) v(outn) v(xramp.vbn) v(vcm)

.csparam ten = {ten}
.csparam tfirst = {tfirst}
.csparam tconv = {tconv}
.csparam tclk = {tclk}

.control
* Start from zero with the bias off; enable comes at 20 ns
tran 500p 420n uic
let tfinal = ten + 400n
let t100 = ten + 100n
let t50 = ten + 50n
meas tran vfinal find v(xramp.vbn) at=$&tfinal
meas tran v100 find v(xramp.vbn) at=$&t100
meas tran v50 find v(xramp.vbn) at=$&t50
let err = abs(v100 - vfinal)/abs(vfinal)*100
let err50 = abs(v50 - vfinal)/abs(vfinal)*100

* Output common mode at the end of each amplify phase
let vcmo = (v(outp) + v(outn))/2 - v(vcm)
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
