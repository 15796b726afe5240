Input-referred noise estimate
* ngspice has no periodic noise analysis, so the clocked noise is estimated. .noise runs at the
* reset operating point (auto-zero closed, output held at VCM, top plates at VCM) and its integral
* across the first-stage gates is the noise that CC stores when the auto-zero opens.
* benches/noise_post.py adds the sampling kT/C terms and refers everything to the input.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

.param vcm = {vdd/2}

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5

* Input at mid-scale
Vinps inps 0 dc {vcm} ac 1
Vinns inns 0 {vcm}
Rinp inps vinp 50
Rinn inns vinn 50

* Reset phase held
Vhi hi 0 {vdd}
Rhi hi high 100
Rlo low 0 100
Vt2 t2s 0 {vdd*trim_b2}
Vt1 t1s 0 {vdd*trim_b1}
Vt0 t0s 0 {vdd*trim_b0}
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100

* Stage 2 is held in tracking (smp2 high), because its top plates float while it converts and the
* operating point then has no solution. The ring-amplifier outputs are held at VCM by rst either way.
Xadc vinp vinn vrefp vrefn vcm high high high low low low low low
+ high high low high high high low low low low low low trim2 trim1 trim0 c1p c1n c2p c2n vdd 0 ringadc

* Seed the idle comparator latches
* The set-reset latch of an idle StrongARM holds either state, and without a seed the operating
* point settles with both outputs at mid-rail. The nodeset only picks a state for the iteration.
.nodeset v(xadc.xcmp1.q)=0 v(xadc.xcmp1.qb)=1.2 v(xadc.xcmp2.q)=0 v(xadc.xcmp2.qb)=1.2

.control
* Integrate from 1 MHz: slower noise is the same at the auto-zero and at the end of amplification,
* some 30 ns later, so the auto-zero cancels it. onoise_total is already an rms voltage.
* The probe takes the extracted core's flat net names (xhp/g1 becomes xhp_g1), because every
* converter row runs on the drawn core. A missing node crashes ngspice's noise analysis.
noise v(xadc.xramp.xhp_g1, xadc.xramp.xhn_g1) Vinps dec 20 1meg 100G
setplot noise2
let vaz = onoise_total*1e6
echo "az_noise_uv = $&vaz"
.endc
.end
