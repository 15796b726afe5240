* Ring-amplifier residue steps

* Read the dead-zone trim of the corner
.include $ROOT/cal/dz_trim.sp
.param vc={vdd/2}
.csparam trim_code={trim_code}

* Supply the core apart from the bench switches and loads
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}

* Set the references
Vrefp vrefp_source 0 {vc+0.375}
Rrefp vrefp_source vrefp 5
Vrefn vrefn_source 0 {vc-0.375}
Rrefn vrefn_source vrefn 5

* Drive the common mode
Vcm vcm_source 0 {vc}
Rcm vcm_source vcm 50

* Device under test
XDUT inp inn outp outn vcm az rst amp en trim2 trim1 trim0 vddc 0 ramp_core

* Hold enable and trim
Ven en_source 0 {vdd}
Ren en_source en 100
Vtrim2 trim2_source 0 {vdd*trim_b2}
Rtrim2 trim2_source trim2 100
Vtrim1 trim1_source 0 {vdd*trim_b1}
Rtrim1 trim1_source trim1 100
Vtrim0 trim0_source 0 {vdd*trim_b0}
Rtrim0 trim0_source trim0 100

* Hold the loads' static controls, stage-2 code 100000 and comparator clock low
Vhigh high_source 0 {vdd}
Rhigh high_source high 100
Rlow low 0 100

* Drive the phases, conversion k tracks from 50k ns and the last amplification is held 150 ns
Vaz az_source 0 PWL(
+ 0n {vdd} 15n {vdd} 15.05n 0 50n 0 50.05n {vdd} 65n {vdd}
+ 65.05n 0 100n 0 100.05n {vdd} 115n {vdd} 115.05n 0 150n 0
+ 150.05n {vdd} 165n {vdd} 165.05n 0 200n 0 200.05n {vdd} 215n {vdd}
+ 215.05n 0 250n 0 250.05n {vdd} 265n {vdd} 265.05n 0)
Raz az_source az 100
Rsmpe az_source smpe 100
Vsmpeb smpe_bar_source 0 PWL(
+ 0n 0 15n 0 15.05n {vdd} 50n {vdd} 50.05n 0 65n 0
+ 65.05n {vdd} 100n {vdd} 100.05n 0 115n 0 115.05n {vdd} 150n {vdd}
+ 150.05n 0 165n 0 165.05n {vdd} 200n {vdd} 200.05n 0 215n 0
+ 215.05n {vdd} 250n {vdd} 250.05n 0 265n 0 265.05n {vdd})
Rsmpeb smpe_bar_source smpe_bar 100
Vrst rst_source 0 PWL(
+ 0n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 80n {vdd}
+ 80.05n 0 100n 0 100.05n {vdd} 130n {vdd} 130.05n 0 150n 0
+ 150.05n {vdd} 180n {vdd} 180.05n 0 200n 0 200.05n {vdd} 230n {vdd}
+ 230.05n 0 250n 0 250.05n {vdd} 280n {vdd} 280.05n 0)
Rrst rst_source rst 100
Vamp amp_source 0 PWL(
+ 0n 0 30n 0 30.05n {vdd} 47.5n {vdd} 47.55n 0 80n 0
+ 80.05n {vdd} 97.5n {vdd} 97.55n 0 130n 0 130.05n {vdd} 147.5n {vdd}
+ 147.55n 0 180n 0 180.05n {vdd} 197.5n {vdd} 197.55n 0 230n 0
+ 230.05n {vdd} 247.5n {vdd} 247.55n 0 280n 0 280.05n {vdd} 430n {vdd}
+ 430.05n 0)
Ramp amp_source amp 100
Vsmp2 smp2_source 0 PWL(
+ 0n 0 17.5n 0 17.55n {vdd} 47.5n {vdd} 47.55n 0 67.5n 0
+ 67.55n {vdd} 97.5n {vdd} 97.55n 0 117.5n 0 117.55n {vdd} 147.5n {vdd}
+ 147.55n 0 167.5n 0 167.55n {vdd} 197.5n {vdd} 197.55n 0 217.5n 0
+ 217.55n {vdd} 247.5n {vdd} 247.55n 0 267.5n 0 267.55n {vdd} 430n {vdd}
+ 430.05n 0)
Rsmp2 smp2_source smp2 100

* Walk the stage-1 bottom plates through a SAR search
* Residues are +0.75, -0.75, +0.375, 0 and -0.375 V, then +0.75 V held.
Vbpp bpp_source 0 PWL(
+ 0n {vc+0.10546875} 17.5n {vc+0.10546875} 17.55n {vc+0} 20n {vc+0}
+ 20.05n {vc+0.1875} 22.5n {vc+0.1875} 22.55n {vc+0.09375} 25n {vc+0.09375}
+ 25.05n {vc+0.046875} 27.5n {vc+0.046875} 27.55n {vc+0.0703125} 30n {vc+0.0703125}
+ 30.05n {vc+0.08203125} 50n {vc+0.08203125} 50.05n {vc-0.10546875} 67.5n {vc-0.10546875}
+ 67.55n {vc+0} 70n {vc+0} 70.05n {vc-0.1875} 72.5n {vc-0.1875}
+ 72.55n {vc-0.09375} 75n {vc-0.09375} 75.05n {vc-0.046875} 77.5n {vc-0.046875}
+ 77.55n {vc-0.0703125} 80n {vc-0.0703125} 80.05n {vc-0.08203125} 100n {vc-0.08203125}
+ 100.05n {vc+0.2109375} 117.5n {vc+0.2109375} 117.55n {vc+0} 120n {vc+0}
+ 120.05n {vc+0.1875} 122.5n {vc+0.1875} 122.55n {vc+0.28125} 125n {vc+0.28125}
+ 125.05n {vc+0.234375} 127.5n {vc+0.234375} 127.55n {vc+0.2109375} 130n {vc+0.2109375}
+ 130.05n {vc+0.19921875} 150n {vc+0.19921875} 150.05n {vc-0.24609375} 167.5n {vc-0.24609375}
+ 167.55n {vc+0} 170n {vc+0} 170.05n {vc-0.1875} 172.5n {vc-0.1875}
+ 172.55n {vc-0.28125} 175n {vc-0.28125} 175.05n {vc-0.234375} 177.5n {vc-0.234375}
+ 177.55n {vc-0.2578125} 180n {vc-0.2578125} 180.05n {vc-0.24609375} 200n {vc-0.24609375}
+ 200.05n {vc-0.0234375} 217.5n {vc-0.0234375} 217.55n {vc+0} 220n {vc+0}
+ 220.05n {vc-0.1875} 222.5n {vc-0.1875} 222.55n {vc-0.09375} 225n {vc-0.09375}
+ 225.05n {vc-0.046875} 227.5n {vc-0.046875} 227.55n {vc-0.0234375} 230n {vc-0.0234375}
+ 230.05n {vc-0.01171875} 250n {vc-0.01171875} 250.05n {vc+0.10546875} 267.5n {vc+0.10546875}
+ 267.55n {vc+0} 270n {vc+0} 270.05n {vc+0.1875} 272.5n {vc+0.1875}
+ 272.55n {vc+0.09375} 275n {vc+0.09375} 275.05n {vc+0.046875} 277.5n {vc+0.046875}
+ 277.55n {vc+0.0703125} 280n {vc+0.0703125} 280.05n {vc+0.08203125})
Rbpp bpp_source bpp 100
Vbpn bpn_source 0 PWL(
+ 0n {vc-0.10546875} 17.5n {vc-0.10546875} 17.55n {vc+0} 20n {vc+0}
+ 20.05n {vc-0.1875} 22.5n {vc-0.1875} 22.55n {vc-0.09375} 25n {vc-0.09375}
+ 25.05n {vc-0.046875} 27.5n {vc-0.046875} 27.55n {vc-0.0703125} 30n {vc-0.0703125}
+ 30.05n {vc-0.08203125} 50n {vc-0.08203125} 50.05n {vc+0.10546875} 67.5n {vc+0.10546875}
+ 67.55n {vc+0} 70n {vc+0} 70.05n {vc+0.1875} 72.5n {vc+0.1875}
+ 72.55n {vc+0.09375} 75n {vc+0.09375} 75.05n {vc+0.046875} 77.5n {vc+0.046875}
+ 77.55n {vc+0.0703125} 80n {vc+0.0703125} 80.05n {vc+0.08203125} 100n {vc+0.08203125}
+ 100.05n {vc-0.2109375} 117.5n {vc-0.2109375} 117.55n {vc+0} 120n {vc+0}
+ 120.05n {vc-0.1875} 122.5n {vc-0.1875} 122.55n {vc-0.28125} 125n {vc-0.28125}
+ 125.05n {vc-0.234375} 127.5n {vc-0.234375} 127.55n {vc-0.2109375} 130n {vc-0.2109375}
+ 130.05n {vc-0.19921875} 150n {vc-0.19921875} 150.05n {vc+0.24609375} 167.5n {vc+0.24609375}
+ 167.55n {vc+0} 170n {vc+0} 170.05n {vc+0.1875} 172.5n {vc+0.1875}
+ 172.55n {vc+0.28125} 175n {vc+0.28125} 175.05n {vc+0.234375} 177.5n {vc+0.234375}
+ 177.55n {vc+0.2578125} 180n {vc+0.2578125} 180.05n {vc+0.24609375} 200n {vc+0.24609375}
+ 200.05n {vc+0.0234375} 217.5n {vc+0.0234375} 217.55n {vc+0} 220n {vc+0}
+ 220.05n {vc+0.1875} 222.5n {vc+0.1875} 222.55n {vc+0.09375} 225n {vc+0.09375}
+ 225.05n {vc+0.046875} 227.5n {vc+0.046875} 227.55n {vc+0.0234375} 230n {vc+0.0234375}
+ 230.05n {vc+0.01171875} 250n {vc+0.01171875} 250.05n {vc-0.10546875} 267.5n {vc-0.10546875}
+ 267.55n {vc+0} 270n {vc+0} 270.05n {vc-0.1875} 272.5n {vc-0.1875}
+ 272.55n {vc-0.09375} 275n {vc-0.09375} 275.05n {vc-0.046875} 277.5n {vc-0.046875}
+ 277.55n {vc-0.0703125} 280n {vc-0.0703125} 280.05n {vc-0.08203125})
Rbpn bpn_source bpn 100

* Load the input with the stage-1 array and the idle comparator
XCDP inp bpp cap_cmim w=4.47u l=4.47u m=32
XCDN inn bpn cap_cmim w=4.47u l=4.47u m=32
XCFP inp outp cap_cmim w=4.47u l=4.47u m=2
XCFN inn outn cap_cmim w=4.47u l=4.47u m=2
XCMP inn inp low cmpp cmpn vddb 0 strongarm
CWTP inp 0 20f ; wire estimate
CWTN inn 0 20f ; wire estimate

* Inject an equal common-mode charge at 380 ns
* Current sources carry it because coupling capacitors would load the top plates and move every
* figure read before 380 ns. The 0.3 fC is what 100 mV puts through 3 fF.
.param qcm = 0.3f
.param icm = {qcm/150p}
Icmp 0 inp PWL(0 0 380n 0 380.05n {icm} 380.15n {icm} 380.2n 0)
Icmn 0 inn PWL(0 0 380n 0 380.05n {icm} 380.15n {icm} 380.2n 0)

* Reset the top plates as cdac1 does
* The bridge carries the differential array current and the pairs hold the common mode; the
* dummies turn on one gate after the bridge turns off.
XTPN inp smpe vcm 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPP inp smpe_bar vcm vddb sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTNN inn smpe vcm 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTNP inn smpe_bar vcm vddb sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBR inp smpe inn 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDBP inp smped inp 0 sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDBN inn smped inn 0 sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDIP smped smpe vddb vddb sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDIN smped smpe 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Load the output with the stage-2 array
XDAC2 outp outn top2p top2n high low low low low low smp2 vrefp vrefn vcm vddb 0 cdac2
CWOP outp 0 20f ; wire estimate, as in the top level
CWON outn 0 20f ; wire estimate, as in the top level

* Start the stage-2 top plates at VCM
* They float while smp2 is low at time zero, so without this the operating point fails.
.ic v(top2p)={vc} v(top2n)={vc}

.control
save outp outn vcm vddc#branch
tran 20p 431n

let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn))/2 - v(vcm)
let err = 0
let ripple = 0
let cmerr = 0
let gain = vector(5)
foreach k 0 1 2 3 4
  echo "amplify phase $k"
  let tsettle = $k*50e-9 + 45e-9
  let tend = $k*50e-9 + 47.5e-9
  meas tran vsettle find vod at=$&tsettle
  meas tran vend find vod at=$&tend
  meas tran vpp pp vod from=$&tsettle to=$&tend
  meas tran cmend find voc at=$&tend
  let err = max(err, abs(vsettle - vend))
  let ripple = max(ripple, vpp)
  let cmerr = max(cmerr, abs(cmend))
  let gain[$k] = vend
end
* Fit a line to the five end values
let ideal = vector(5)
let ideal[0] = 0.75
let ideal[1] = -0.75
let ideal[2] = 0.375
let ideal[3] = 0
let ideal[4] = -0.375
let xm = mean(ideal)
let ym = mean(gain)
let slope = mean((ideal - xm)*(gain - ym))/mean((ideal - xm)*(ideal - xm))
let icpt = ym - slope*xm
let dev = abs(gain - (slope*ideal + icpt))
let lin_mv = 1e3*vecmax(dev)
let offset_mv = 1e3*abs(icpt)

meas tran holdpp pp vod from=330n to=380n
meas tran cmhold find voc at=380n
let cmerr = max(cmerr, abs(cmhold))
meas tran iavg avg vddc#branch from=100n to=150n

let err_mv = 1e3*err
let ripple_mv = 1e3*ripple
let hold_pp_mv = 1e3*holdpp
let idd_ua = -1e6*iavg
let cm_err_mv = 1e3*cmerr
let gain_pos750_pct = 100*(gain[0]/0.75 - 1)
let gain_neg750_pct = 100*(gain[1]/(-0.75) - 1)
let gain_pos375_pct = 100*(gain[2]/0.375 - 1)
let zero_err_mv = 1e3*gain[3]
let gain_neg375_pct = 100*(gain[4]/(-0.375) - 1)
echo "trim_code = $&trim_code"
echo "err_mv = $&err_mv"
echo "ripple_mv = $&ripple_mv"
echo "hold_pp_mv = $&hold_pp_mv"
echo "lin_mv = $&lin_mv"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "cm_err_mv = $&cm_err_mv"
echo "gain_pos750_pct = $&gain_pos750_pct"
echo "gain_neg750_pct = $&gain_neg750_pct"
echo "gain_pos375_pct = $&gain_pos375_pct"
echo "zero_err_mv = $&zero_err_mv"
echo "gain_neg375_pct = $&gain_neg375_pct"

* Common-mode step
* The response from 380.5 ns, after the injection, is cut into lobes, each starting where the
* distance from the final value passes 0.1% of its largest value with the other sign, and each lobe
* keeps its own peak. A first lobe that only decays from 380.5 ns is the offset left from before the
* step, not a peak, and is dropped. The damping ratio comes from the logarithmic decrement of the
* first and third peaks, which share a sign: cm_zeta = d/sqrt(4 pi^2 + d^2) with d = ln(peak1/peak3).
meas tran cmfinal avg voc from=420n to=430n
meas tran cmdiffpp pp vod from=380n to=430n
let deviation = voc - cmfinal
let distance = abs(deviation)
meas tran cmlargest max distance from=380.5n to=430n
let band = 0.001*cmlargest
let peak = vector(4)*0
let tpeak = vector(4)*0
let lobes = 0
let side = 0
let slot = 0

* find 380.5 ns
let index = length(time) - 1
while time[index] > 380.5e-9
  let index = index - 1
end
let index = index + 1
let tbegin = time[index]

* walk the lobes to 430 ns
while time[index] <= 430e-9
  let now = deviation[index]
  let flip = 0
  if now > band
    if side < 1
      let flip = 1
    end
  end
  if now < -band
    if side > -1
      let flip = -1
    end
  end
  if flip <> 0
    let side = flip
    let lobes = lobes + 1
    if lobes > 4
      break
    end
    let slot = lobes - 1
    let peak[slot] = now
    let tpeak[slot] = time[index]
  end
  if lobes > 0
    if abs(now) > abs(peak[slot])
      let peak[slot] = now
      let tpeak[slot] = time[index]
    end
  end
  let index = index + 1
end

* drop the offset lobe
let first = 0
if lobes > 0
  if tpeak[0] <= tbegin
    let first = 1
  end
end
let third = first + 2

let cm_to_diff_mv = 1e3*cmdiffpp
if lobes > first
  let cm_step_mv = 1e3*abs(peak[first])
else
  echo "no common-mode peak after the injection, so cm_step_mv is the largest distance from the final value"
  let cm_step_mv = 1e3*cmlargest
end
if lobes > third
  let decrement = ln(peak[first]/peak[third])
  let cm_period_ns = 1e9*(tpeak[third] - tpeak[first])
  let cm_zeta = decrement/sqrt(4*pi*pi + decrement*decrement)
else
  echo "no second common-mode peak of the first one's sign above 0.1% of the largest distance by 430 ns, so the ring counts as overdamped and cm_zeta reads 1, cm_period_ns 0"
  let cm_period_ns = 0
  let cm_zeta = 1
end
echo "cm_step_mv = $&cm_step_mv"
echo "cm_period_ns = $&cm_period_ns"
echo "cm_zeta = $&cm_zeta"
echo "cm_to_diff_mv = $&cm_to_diff_mv"
.endc

.end
