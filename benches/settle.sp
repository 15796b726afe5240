Residue settling of the interstage loop
* The whole analog chain is instantiated with both comparators idle as loads. Stage 1 holds the
* code 10000 and the input is chosen so that five conversions leave residues of +0.75, -0.75,
* +0.375, 0 and -0.375 V, then a sixth amplification is held for 100 ns.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

.param tclk = 2.5n
.param tedge = 50p
.param tfirst = 60n
.param tconv = {20*tclk}
.param vcm = {vdd/2}

* Residues and the stage-1 level of code 10000 with the dummy at VCM
.param vdac = {0.75/32}
.param r1 = 0.75
.param r2 = -0.75
.param r3 = 0.375
.param r4 = 0
.param r5 = -0.375
.param r6 = 0.75

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5

* Input, stepped when tracking starts
.param ts1 = {tfirst - tconv + 19*tclk}
Vinps inps 0 pwl(0 {vcm+(vdac+r1/16)/2}
+ {ts1+1*tconv} {vcm+(vdac+r1/16)/2} {ts1+1*tconv+tedge} {vcm+(vdac+r2/16)/2}
+ {ts1+2*tconv} {vcm+(vdac+r2/16)/2} {ts1+2*tconv+tedge} {vcm+(vdac+r3/16)/2}
+ {ts1+3*tconv} {vcm+(vdac+r3/16)/2} {ts1+3*tconv+tedge} {vcm+(vdac+r4/16)/2}
+ {ts1+4*tconv} {vcm+(vdac+r4/16)/2} {ts1+4*tconv+tedge} {vcm+(vdac+r5/16)/2}
+ {ts1+5*tconv} {vcm+(vdac+r5/16)/2} {ts1+5*tconv+tedge} {vcm+(vdac+r6/16)/2})
Vinns inns 0 pwl(0 {vcm-(vdac+r1/16)/2}
+ {ts1+1*tconv} {vcm-(vdac+r1/16)/2} {ts1+1*tconv+tedge} {vcm-(vdac+r2/16)/2}
+ {ts1+2*tconv} {vcm-(vdac+r2/16)/2} {ts1+2*tconv+tedge} {vcm-(vdac+r3/16)/2}
+ {ts1+3*tconv} {vcm-(vdac+r3/16)/2} {ts1+3*tconv+tedge} {vcm-(vdac+r4/16)/2}
+ {ts1+4*tconv} {vcm-(vdac+r4/16)/2} {ts1+4*tconv+tedge} {vcm-(vdac+r5/16)/2}
+ {ts1+5*tconv} {vcm-(vdac+r5/16)/2} {ts1+5*tconv+tedge} {vcm-(vdac+r6/16)/2})
Rinp inps vinp 50
Rinn inns vinn 50

* Phases, five fast conversions and one held amplification
* Each phase is a five-pulse train in series with the held conversion's own pulse.
.param tc5 = {tfirst + 5*tconv}
.param thold = 100n
* smp starts low for one hold phase, because the bootstrap capacitors charge only in hold.
.param thold0 = 15n
Vsmp0 smp0 0 pulse({-vdd} 0 {thold0} {tedge} {tedge} 1u 2u 1)
Vsmpa smpa smp0 pulse({vdd} 0 {tfirst+6*tclk} {tedge} {tedge} {13*tclk-tedge} {tconv} 5)
Vsmpb smps smpa pulse(0 {-vdd} {tc5+6*tclk} {tedge} {tedge} {thold+13*tclk} 1u 1)
Vsmpea smpea 0 pulse({vdd} 0 {tfirst+5*tclk} {tedge} {tedge} {14*tclk-tedge} {tconv} 5)
Vsmpeb smpes smpea pulse(0 {-vdd} {tc5+5*tclk} {tedge} {tedge} {thold+14*tclk} 1u 1)
Vaza aza 0 pulse({vdd} 0 {tfirst+5*tclk} {tedge} {tedge} {14*tclk-tedge} {tconv} 5)
Vazb azs aza pulse(0 {-vdd} {tc5+5*tclk} {tedge} {tedge} {thold+14*tclk} 1u 1)
Vrsta rsta 0 pulse({vdd} 0 {tfirst+11*tclk} {tedge} {tedge} {8*tclk-tedge} {tconv} 5)
Vrstb rsts rsta pulse(0 {-vdd} {tc5+11*tclk} {tedge} {tedge} {thold+8*tclk} 1u 1)
Vampa ampa 0 pulse(0 {vdd} {tfirst+11*tclk} {tedge} {tedge} {7*tclk-tedge} {tconv} 5)
Vampb amps ampa pulse(0 {vdd} {tc5+11*tclk} {tedge} {tedge} {thold} 1u 1)
Vsmp2a smp2a 0 pulse(0 {vdd} {tfirst+6*tclk} {tedge} {tedge} {12*tclk-tedge} {tconv} 5)
Vsmp2b smp2s smp2a pulse(0 {vdd} {tc5+6*tclk} {tedge} {tedge} {thold+5*tclk} 1u 1)
Rsmp smps smp 100
Rsmpe smpes smpe 100
Raz azs az 100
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

.save v(xadc.outp) v(xadc.outn) i(Vdd)
.options method=gear reltol=1e-4

* Sample instants
.csparam tfirst = {tfirst}
.csparam tconv = {tconv}
.csparam tclk = {tclk}
.csparam tc5 = {tc5}
.csparam thold = {thold}
.csparam trimcode = {trim_code}
.csparam r1 = {r1}
.csparam r2 = {r2}
.csparam r3 = {r3}
.csparam r4 = {r4}
.csparam r5 = {r5}

.control
* Start from zero: the idle comparators' latches leave the operating point without a unique
* solution at the cold corners, and the first conversion starts at 60 ns.
tran 50p 440n uic
.endc

* Figures
.include $ROOT/benches/settle_measure.inc
.end
