* Residue settling figures
* Runs after the transient of benches/settle.sp, and in tests/test_settle_measure.py on PWL
* waveforms. Needs v(xadc.outp), v(xadc.outn) and the csparams of settle.sp.

.control
let vres = v(xadc.outp) - v(xadc.outn)
let vcmo = (v(xadc.outp) + v(xadc.outn))/2
let errmax = 0
let ripmax = 0
let cmmax = 0
let ends = vector(5)
let ideal = vector(5)
let ideal[0] = r1
let ideal[1] = r2
let ideal[2] = r3
let ideal[3] = r4
let ideal[4] = r5
let k = 0
while k < 5
  let tamp = tfirst + k*tconv + 11*tclk
  let t15 = tamp + 15n
  let tend = tamp + 7*tclk - 50p
  meas tran vat15 find vres at=$&t15
  meas tran vend find vres at=$&tend
  meas tran vmax max vres from=$&t15 to=$&tend
  meas tran vmin min vres from=$&t15 to=$&tend
  let err = abs(vat15 - vend)*1000
  let rip = (vmax - vmin)*1000
  let ends[k] = vend
  echo "residue $&k ends at $&vend V, error after 15 ns $&err mV, ripple $&rip mV"

  * common mode against its own end value
  meas tran cmend find vcmo at=$&tend
  meas tran cmhigh max vcmo from=$&t15 to=$&tend
  meas tran cmlow min vcmo from=$&t15 to=$&tend
  let cmdev = max(cmhigh - cmend, cmend - cmlow)*1000
  echo "residue $&k common mode ends at $&cmend V, largest distance after 15 ns $&cmdev mV"

  if err > errmax
    let errmax = err
  end
  if rip > ripmax
    let ripmax = rip
  end
  if cmdev > cmmax
    let cmmax = cmdev
  end
  let k = k + 1
end

* Fit a line to the five end values
* err_mv compares each residue with its own end value only, so a wrong or offset residue needs
* this check against the line through all five.
let xm = mean(ideal)
let ym = mean(ends)
let slope = mean((ideal - xm)*(ends - ym))/mean((ideal - xm)*(ideal - xm))
let icpt = ym - slope*xm
let dev = abs(ends - (slope*ideal + icpt))
let linmv = vecmax(dev)*1000
let offmv = abs(icpt)*1000
let gainpct = (slope - 1)*100

* hold
let th0 = tc5 + 11*tclk + thold - 50n
let th1 = tc5 + 11*tclk + thold - 50p
meas tran hmax max vres from=$&th0 to=$&th1
meas tran hmin min vres from=$&th0 to=$&th1
let holdpp = (hmax - hmin)*1000

echo "trim_code = $&trimcode"
echo "err_mv = $&errmax"
echo "ripple_mv = $&ripmax"
echo "hold_pp_mv = $&holdpp"
echo "lin_mv = $&linmv"
echo "offset_mv = $&offmv"
echo "fit_gain_err_pct = $&gainpct"
echo "cm_settle_mv = $&cmmax"
.endc
