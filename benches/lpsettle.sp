Residue settling at 5 MS/s from enable
* The first amplification runs with the 5 MS/s enable lead, the bias switched on 20 cycles before
* the auto-zero opens. A second conversion of the same input follows once the bias has settled,
* so their difference is the error that the short lead leaves.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

.param tclk = 2.5n
.param tedge = 50p
.param ten = 20n
.param tone = {ten + 20*tclk - 5*tclk}
.param ttwo = 200n
.param vcm = {vdd/2}
.param vin = {0.75/32 + 0.75/16}

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5

* Input, a +0.75 V residue
Vinps inps 0 {vcm+vin/2}
Vinns inns 0 {vcm-vin/2}
Rinp inps vinp 50
Rinn inns vinn 50

* Enable from off, then two conversions
* smp starts low for one hold phase, because the bootstrap capacitors charge only in hold.
.param thold0 = 15n
Vens ens 0 pulse(0 {vdd} {ten} {tedge} {tedge} 1u 2u 1)
Vsmp0 smp0 0 pulse({-vdd} 0 {thold0} {tedge} {tedge} 1u 2u 1)
Vsmp1 smpa smp0 pulse({vdd} 0 {tone+6*tclk} {tedge} {tedge} {13*tclk-tedge} 1u 1)
Vsmp2 smps smpa pulse(0 {-vdd} {ttwo+6*tclk} {tedge} {tedge} {13*tclk-tedge} 1u 1)
Vsmpe1 smpea 0 pulse({vdd} 0 {tone+5*tclk} {tedge} {tedge} {14*tclk-tedge} 1u 1)
Vsmpe2 smpes smpea pulse(0 {-vdd} {ttwo+5*tclk} {tedge} {tedge} {14*tclk-tedge} 1u 1)
Vaz1 aza 0 pulse({vdd} 0 {tone+5*tclk} {tedge} {tedge} {14*tclk-tedge} 1u 1)
Vaz2 azs aza pulse(0 {-vdd} {ttwo+5*tclk} {tedge} {tedge} {14*tclk-tedge} 1u 1)
Vrst1 rsta 0 pulse({vdd} 0 {tone+11*tclk} {tedge} {tedge} {8*tclk-tedge} 1u 1)
Vrst2 rsts rsta pulse(0 {-vdd} {ttwo+11*tclk} {tedge} {tedge} {8*tclk-tedge} 1u 1)
Vamp1 ampa 0 pulse(0 {vdd} {tone+11*tclk} {tedge} {tedge} {7*tclk-tedge} 1u 1)
Vamp2 amps ampa pulse(0 {vdd} {ttwo+11*tclk} {tedge} {tedge} {7*tclk-tedge} 1u 1)
Vsmp2a smp2a 0 pulse(0 {vdd} {tone+6*tclk} {tedge} {tedge} {12*tclk-tedge} 1u 1)
Vsmp2b smp2s smp2a pulse(0 {vdd} {ttwo+6*tclk} {tedge} {tedge} {12*tclk-tedge} 1u 1)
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

.save v(xadc.outp) v(xadc.outn) v(vcm)

.csparam tone = {tone}
.csparam ttwo = {ttwo}
.csparam tclk = {tclk}

.control
* Start from zero: the idle comparators' latches leave the operating point without a unique
* solution at the cold corners, and enable comes at 20 ns. A 30 ps step limit reads the same
* figures as 20 ps to within 0.02 mV; 40 ps moved ripple_mv at ff_hot by 0.05 mV.
tran 30p 250n uic
.endc

* Figures
.include $ROOT/benches/lpsettle_measure.inc
.end
