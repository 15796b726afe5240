Converter model: sampling slope and residue transfer
* Run by benches/model.py with the corner's header and netlist. One sample is taken on an input
* ramp, then three conversions hold stage-1 code 10000 and leave residues of +0.75, -0.75 and 0 V
* at the ring-amplifier output. The first conversion's static sample is the ramp's reference.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

* Loosen the tolerances as in the converter harness
* Against reltol 1e-4 and a 20 ps step at ss_hot, the residues move by 0.6 mV at most (0.03 LSB
* at the output) and the top-plate difference by 0.06 mV, and the run is four times faster.
.options reltol=1e-3

.param tclk = 2.5n
.param tedge = 50p
.param tfirst = 25n
.param tconv = {20*tclk}
.param vcm = {vdd/2}
.param slope = 40e6
.param vdac = {0.75/32}
.param r1 = 0.75
.param r2 = -0.75
.param r3 = 0

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5

* Input: a rising ramp through the first sampling instant at 17.5 ns, then the three conversions'
* levels, each stepped when its tracking starts
.param ts1 = {tfirst - tclk}
Vinps inps 0 pwl(0 {vcm-slope*5n/2}
+ 12.5n {vcm-slope*5n/2} 20n {vcm+slope*2.5n/2}
+ {ts1} {vcm+slope*2.5n/2} {ts1+tedge} {vcm+(vdac+r1/16)/2}
+ {ts1+1*tconv} {vcm+(vdac+r1/16)/2} {ts1+1*tconv+tedge} {vcm+(vdac+r2/16)/2}
+ {ts1+2*tconv} {vcm+(vdac+r2/16)/2} {ts1+2*tconv+tedge} {vcm+(vdac+r3/16)/2})
Vinns inns 0 pwl(0 {vcm+slope*5n/2}
+ 12.5n {vcm+slope*5n/2} 20n {vcm-slope*2.5n/2}
+ {ts1} {vcm-slope*2.5n/2} {ts1+tedge} {vcm-(vdac+r1/16)/2}
+ {ts1+1*tconv} {vcm-(vdac+r1/16)/2} {ts1+1*tconv+tedge} {vcm-(vdac+r2/16)/2}
+ {ts1+2*tconv} {vcm-(vdac+r2/16)/2} {ts1+2*tconv+tedge} {vcm-(vdac+r3/16)/2})
Rinp inps vinp 50
Rinn inns vinn 50

* Phases of the ramp sample
* smp starts low for one hold phase, because the bootstrap capacitors charge only in hold. The ramp
* sample tracks for 7.5 ns, and az opens with smpe as in the converter.
.param e5 = {5*tclk}
.param e6 = {6*tclk}
.param e11 = {11*tclk}
.param e18 = {18*tclk}
Vsmp smps 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 20n {vdd} {20n+tedge} 0
+ {ts1} 0 {ts1+tedge} {vdd} {tfirst+e6} {vdd} {tfirst+e6+tedge} 0
+ {tfirst+tconv-tclk} 0 {tfirst+tconv-tclk+tedge} {vdd} {tfirst+tconv+e6} {vdd} {tfirst+tconv+e6+tedge} 0
+ {tfirst+2*tconv-tclk} 0 {tfirst+2*tconv-tclk+tedge} {vdd} {tfirst+2*tconv+e6} {vdd} {tfirst+2*tconv+e6+tedge} 0)
Vsmpe smpes 0 pwl(0 {vdd} 17.5n {vdd} {17.5n+tedge} 0
+ {ts1} 0 {ts1+tedge} {vdd} {tfirst+e5} {vdd} {tfirst+e5+tedge} 0
+ {tfirst+tconv-tclk} 0 {tfirst+tconv-tclk+tedge} {vdd} {tfirst+tconv+e5} {vdd} {tfirst+tconv+e5+tedge} 0
+ {tfirst+2*tconv-tclk} 0 {tfirst+2*tconv-tclk+tedge} {vdd} {tfirst+2*tconv+e5} {vdd} {tfirst+2*tconv+e5+tedge} 0)
Vrst rsts 0 pwl(0 {vdd} {tfirst+e11} {vdd} {tfirst+e11+tedge} 0
+ {tfirst+tconv-tclk} 0 {tfirst+tconv-tclk+tedge} {vdd} {tfirst+tconv+e11} {vdd} {tfirst+tconv+e11+tedge} 0
+ {tfirst+2*tconv-tclk} 0 {tfirst+2*tconv-tclk+tedge} {vdd} {tfirst+2*tconv+e11} {vdd} {tfirst+2*tconv+e11+tedge} 0)
Vamp amps 0 pwl(0 0 {tfirst+e11} 0 {tfirst+e11+tedge} {vdd} {tfirst+e18} {vdd} {tfirst+e18+tedge} 0
+ {tfirst+tconv+e11} 0 {tfirst+tconv+e11+tedge} {vdd} {tfirst+tconv+e18} {vdd} {tfirst+tconv+e18+tedge} 0
+ {tfirst+2*tconv+e11} 0 {tfirst+2*tconv+e11+tedge} {vdd} {tfirst+2*tconv+e18} {vdd} {tfirst+2*tconv+e18+tedge} 0)
Vsmp2 smp2s 0 pwl(0 0 {tfirst+e6} 0 {tfirst+e6+tedge} {vdd} {tfirst+e18} {vdd} {tfirst+e18+tedge} 0
+ {tfirst+tconv+e6} 0 {tfirst+tconv+e6+tedge} {vdd} {tfirst+tconv+e18} {vdd} {tfirst+tconv+e18+tedge} 0
+ {tfirst+2*tconv+e6} 0 {tfirst+2*tconv+e6+tedge} {vdd} {tfirst+2*tconv+e18} {vdd} {tfirst+2*tconv+e18+tedge} 0)
Rsmp smps smp 100
Rsmpe smpes smpe 100
Raz smpes az 100
Rrst rsts rst 100
Ramp amps amp 100
Rsmp2 smp2s smp2 100

* Static controls: stage-1 code 10000, stage-2 code 100000, comparators idle, bias on
Vhi hi 0 {vdd}
Rhi hi high 100
Rlo low 0 100
Ven en 0 {vdd}
Vt2 t2s 0 {vdd*trim_b2}
Vt1 t1s 0 {vdd*trim_b1}
Vt0 t0s 0 {vdd*trim_b0}
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100

Xadc vinp vinn vrefp vrefn vcm smp smpe high low low low low low
+ az rst amp en smp2 high low low low low low low trim2 trim1 trim0 c1p c1n c2p c2n vdd 0 ringadc

.save v(xadc.outp) v(xadc.outn) v(xadc.xp) v(xadc.xn) v(xadc.xdac1.smpet)

.csparam tfirst = {tfirst}
.csparam tconv = {tconv}
.csparam tclk = {tclk}
.csparam half = {vdd/2}
.csparam slope = {slope}
.csparam trimcode = {trim_code}

.control
* Start from zero: the idle comparators' latches leave the operating point without a unique
* solution at the cold corners.
tran 200p 171n uic

* Top-plate difference at the ramp sample and at the first static one
let vtop = v(xadc.xp) - v(xadc.xn)
meas tran tramp when v(xadc.xdac1.smpet)=half fall=1
meas tran tstatic when v(xadc.xdac1.smpet)=half fall=2
meas tran topramp find vtop at=tramp
meas tran topstatic find vtop at=tstatic
let slopemv = slope*1e-9*1000
let rampmv = topramp*1000
let staticmv = topstatic*1000
echo "slope_mv_per_ns $&slopemv"
echo "top_ramp_mv $&rampmv"
echo "top_static_mv $&staticmv"

* Residue at 15 ns and at the end of each amplify phase
let vres = v(xadc.outp) - v(xadc.outn)
let k = 0
while k < 3
  let tamp = tfirst + k*tconv + 11*tclk
  let t15 = tamp + 15n
  let tend = tamp + 7*tclk - 50p
  meas tran vat15 find vres at=$&t15
  meas tran vend find vres at=$&tend
  meas tran vmax max vres from=$&t15 to=$&tend
  meas tran vmin min vres from=$&t15 to=$&tend
  let endmv = vend*1000
  let ripmv = (vmax - vmin)*1000
  echo "residue $&k end_mv $&endmv ripple_mv $&ripmv"
  let k = k + 1
end
echo "trim_code = $&trimcode"
.endc
.end
