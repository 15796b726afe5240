* StrongARM comparator bench

.param vcm={vdd/2}
.param hist=-1 vtest=0
.csparam vdd_c={vdd}

* supplies
Vddc vddc 0 {vdd}
Vss vss 0 0

* inputs from the DAC top plates, two decisions at hist*5 mV and then one at vtest
Vsp srcp 0 pwl(0 {vcm+hist*2.5m} 6.4n {vcm+hist*2.5m} 6.45n {vcm+vtest/2})
Vsn srcn 0 pwl(0 {vcm-hist*2.5m} 6.4n {vcm-hist*2.5m} 6.45n {vcm-vtest/2})
Rsp srcp inp 1k
Rsn srcn inn 1k
Xcp inp vss cap_cmim w=25.82u l=25.82u
Xcn inn vss cap_cmim w=25.82u l=25.82u

* clock with two history decisions, 11 ns to settle and the decision under test
Vck ckb 0 pwl(
+ 0 0 2.475n 0 2.525n {vdd} 3.725n {vdd} 3.775n 0
+ 4.975n 0 5.025n {vdd} 6.225n {vdd} 6.275n 0
+ 17.475n 0 17.525n {vdd} 18.725n {vdd} 18.775n 0)
Rck ckb clk 500 ; sequencer output driver

* device under test
Xdut inp inn clk outp outn vddc vss strongarm
Cwp outp vss 5f ; wire estimate to the sequencer bridge
Cwn outn vss 5f ; wire estimate to the sequencer bridge

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(srcp) v(srcn) v(outp) v(outn) i(vddc)
let half = vdd_c/2

* find both thresholds by bisection, after a negative and after a positive history
* The search state is kept in the const plot, because every tran opens a new plot that the next
* iteration cannot see.
echo "cmp: threshold search"
foreach side -1 1
  setplot const
  let low = -12e-3
  let high = 12e-3
  alterparam hist=$side
  repeat 12
    setplot const
    let middle = (low+high)/2
    alterparam vtest=$&middle
    reset
    tran 5p 19.5n
    meas tran vout find v(outp) at=19.4n
    set decision = "$&vout"
    setplot const
    let vout = $decision
    if vout > half
      let high = middle
    else
      let low = middle
    end
  end
  setplot const
  if $side < 0
    let rising = (low+high)/2
  else
    let falling = (low+high)/2
  end
end
setplot const
let offset_mv = 1e3*(rising+falling)/2
let hyst_mv = 1e3*(rising-falling)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
let up = rising + 0.5e-3
let down = falling - 0.5e-3

* decide 0.5 mV beyond each threshold, outp rising first
echo "cmp: decisions at 0.5 mV"
alterparam hist=-1
alterparam vtest=$&up
reset
save v(clk) v(inp) v(inn) v(srcp) v(srcn) v(outp) v(outn) i(vddc) v(xdut.latn) @n.xdut.xinp.nsg13_lv_nmos[gm]
tran 5p 20n
meas tran tc1 when v(clk)=0.5*vdd_c rise=1 from=17n

* estimate the input noise of the pair from its gm integrated until the latch nodes reach VDD/2
* The estimate is 4kT/(integral of gm dt) with a noise factor of 1, and it leaves out the latch.
meas tran tl1 when v(xdut.latn)=0.5*vdd_c fall=1 from=17n
let gmpair = @n.xdut.xinp.nsg13_lv_nmos[gm]
meas tran gmint integ gmpair from=$&tc1 to=$&tl1
let kelvin = @rck[temp] + 273.15
let noise = 1e6*sqrt(4*1.380649e-23*kelvin/gmint)
set noise1 = "$&noise"

meas tran tp1 when v(outp)=0.5*vdd_c rise=1 from=17n
meas tran tn1 when v(outn)=0.5*vdd_c fall=1 from=17n
let kickp = v(inp)-v(srcp)
let kickn = v(inn)-v(srcn)
let kickd = v(inp)-v(inn)-v(srcp)+v(srcn)
meas tran kp1 max kickp from=17n to=20n
meas tran kn1 min kickp from=17n to=20n
meas tran kp2 max kickn from=17n to=20n
meas tran kn2 min kickn from=17n to=20n
meas tran kd1 max kickd from=17n to=20n
meas tran kd2 min kickd from=17n to=20n
meas tran qdd1 integ i(vddc) from=17.3n to=19.8n
set results1 = ( "$&tc1" "$&tp1" "$&tn1" "$&kp1" "$&kn1" "$&kp2" "$&kn2" "$&kd1" "$&kd2" "$&qdd1" )

alterparam hist=1
alterparam vtest=$&down
reset
tran 5p 20n
meas tran tc2 when v(clk)=0.5*vdd_c rise=1 from=17n
meas tran tn2 when v(outn)=0.5*vdd_c rise=1 from=17n
meas tran tp2 when v(outp)=0.5*vdd_c fall=1 from=17n
let kickp = v(inp)-v(srcp)
let kickn = v(inn)-v(srcn)
let kickd = v(inp)-v(inn)-v(srcp)+v(srcn)
meas tran kp3 max kickp from=17n to=20n
meas tran kn3 min kickp from=17n to=20n
meas tran kp4 max kickn from=17n to=20n
meas tran kn4 min kickn from=17n to=20n
meas tran kd3 max kickd from=17n to=20n
meas tran kd4 min kickd from=17n to=20n
meas tran qdd2 integ i(vddc) from=17.3n to=19.8n

* combine both cases
let tdec_ps = 1e12*max(max($results1[2]-$results1[1], $results1[3]-$results1[1]), max(tn2-tc2, tp2-tc2))
let kick_se = max(max(max(abs($results1[4]), abs($results1[5])), max(abs($results1[6]), abs($results1[7]))), max(max(abs(kp3), abs(kn3)), max(abs(kp4), abs(kn4))))
let kick_mv = 1e3*kick_se
let kick_diff_mv = 1e3*max(max(abs($results1[8]), abs($results1[9])), max(abs(kd3), abs(kd4)))
let energy_fj = -1e15*($results1[10]+qdd2)*vdd_c/2
echo "tdec_ps = $&tdec_ps"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "energy_fj = $&energy_fj"
let noise_estimate_uv = $noise1
echo "noise_estimate_uv = $&noise_estimate_uv"
.endc

.end
