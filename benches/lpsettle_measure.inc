* Residue settling figures at 5 MS/s
* Runs after the transient of benches/lpsettle.sp, and in tests/test_settle_measure.py on PWL
* waveforms. Needs v(xadc.outp), v(xadc.outn), v(vcm) and the csparams of lpsettle.sp.

.control
let vres = v(xadc.outp) - v(xadc.outn)

* first amplification after enable
let t15 = tone + 11*tclk + 15n
let tend = tone + 18*tclk - 50p
meas tran vat15 find vres at=$&t15
meas tran vend1 find vres at=$&tend
meas tran vmax max vres from=$&t15 to=$&tend
meas tran vmin min vres from=$&t15 to=$&tend
let err = abs(vat15 - vend1)*1000
let rip = (vmax - vmin)*1000

* settled conversion of the same input
let tend2 = ttwo + 18*tclk - 50p
meas tran vend2 find vres at=$&tend2
let shift = abs(vend1 - vend2)*1000

* output common mode at the end of both amplify phases
let vcmo = (v(xadc.outp) + v(xadc.outn))/2 - v(vcm)
meas tran cm1 find vcmo at=$&tend
meas tran cm2 find vcmo at=$&tend2
let cm1mv = abs(cm1)*1000
let cm2mv = abs(cm2)*1000
echo "first amplify phase ends with the common mode $&cm1mv mV from VCM, the settled one $&cm2mv mV"
let cmmax = max(cm1mv, cm2mv)

* common mode of the first phase against its own end value
meas tran cmhigh max vcmo from=$&t15 to=$&tend
meas tran cmlow min vcmo from=$&t15 to=$&tend
let cmsettle = max(cmhigh - cm1, cm1 - cmlow)*1000
echo "first amplify phase common mode is at most $&cmsettle mV from its end value after 15 ns"

echo "err_mv = $&err"
echo "ripple_mv = $&rip"
echo "lead_shift_mv = $&shift"
echo "cm_err_mv = $&cmmax"
echo "cm_settle_mv = $&cmsettle"
.endc
