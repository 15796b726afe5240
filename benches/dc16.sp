Whole converter at 16 DC inputs
* Stage 1's weight is fitted from twelve conversions with injected codes, then sixteen DC inputs
* are converted; benches/dc16_post.py reads the codes that the sequencer published.

.param tconv = 50n
.param step = 46.875m
.param lsb = {1.5/1024}

.include $ROOT/benches/converter.inc

* Integrate with trap and a looser current tolerance
* A run takes most of its steps at clock and switch edges, so TSTEP barely matters. Trapezoidal
* steps are about 16% fewer than gear's at the same truncation tolerance, and abstol 1e-10 needs
* fewer iterations a step. The codes match a 50 ps gear run, see the failure note on run time.
.options method=trap abstol=1e-10

* Drive the clock as events
* An analog clock put four breakpoints into every cycle, and a third of the run's steps went to
* its ramps, which nothing analog sees. benches/clock.txt keeps the edges where the bridge saw
* the 50 ps ramps cross its threshold (26 ps late) and lasts 2 us.
aclock [ dclk ] clocksource
.model clocksource d_source input_file="$ROOT/benches/clock.txt"

* Input of each conversion: two to settle the bias, twelve for the weight fit (pairs at the
* stage-1 boundaries 7/8, 15/16 and 23/24, two levels half an LSB apart), sixteen across full
* scale with two on the bin edges next to zero, one to finish stage 2
.param u0 = 0
.param u1 = 0
.param u2 = {-8*step-0.25*lsb}
.param u3 = {-8*step-0.25*lsb}
.param u4 = {-8*step+0.25*lsb}
.param u5 = {-8*step+0.25*lsb}
.param u6 = {0*step-0.25*lsb}
.param u7 = {0*step-0.25*lsb}
.param u8 = {0*step+0.25*lsb}
.param u9 = {0*step+0.25*lsb}
.param u10 = {8*step-0.25*lsb}
.param u11 = {8*step-0.25*lsb}
.param u12 = {8*step+0.25*lsb}
.param u13 = {8*step+0.25*lsb}
.param u14 = -0.72
.param u15 = -0.624
.param u16 = -0.528
.param u17 = -0.432
.param u18 = -0.336
.param u19 = -0.24
.param u20 = -0.144
.param u21 = -0.046875
.param u22 = 0.046875
.param u23 = 0.144
.param u24 = 0.24
.param u25 = 0.336
.param u26 = 0.432
.param u27 = 0.528
.param u28 = 0.624
.param u29 = 0.72
.param u30 = 0

* Input, stepped just after tracking starts
Vinps inps 0 pwl(0 {vcm+u0/2}
+ {10n+1*tconv} {vcm+u0/2} {10n+1*tconv+tedge} {vcm+u1/2}
+ {10n+2*tconv} {vcm+u1/2} {10n+2*tconv+tedge} {vcm+u2/2}
+ {10n+3*tconv} {vcm+u2/2} {10n+3*tconv+tedge} {vcm+u3/2}
+ {10n+4*tconv} {vcm+u3/2} {10n+4*tconv+tedge} {vcm+u4/2}
+ {10n+5*tconv} {vcm+u4/2} {10n+5*tconv+tedge} {vcm+u5/2}
+ {10n+6*tconv} {vcm+u5/2} {10n+6*tconv+tedge} {vcm+u6/2}
+ {10n+7*tconv} {vcm+u6/2} {10n+7*tconv+tedge} {vcm+u7/2}
+ {10n+8*tconv} {vcm+u7/2} {10n+8*tconv+tedge} {vcm+u8/2}
+ {10n+9*tconv} {vcm+u8/2} {10n+9*tconv+tedge} {vcm+u9/2}
+ {10n+10*tconv} {vcm+u9/2} {10n+10*tconv+tedge} {vcm+u10/2}
+ {10n+11*tconv} {vcm+u10/2} {10n+11*tconv+tedge} {vcm+u11/2}
+ {10n+12*tconv} {vcm+u11/2} {10n+12*tconv+tedge} {vcm+u12/2}
+ {10n+13*tconv} {vcm+u12/2} {10n+13*tconv+tedge} {vcm+u13/2}
+ {10n+14*tconv} {vcm+u13/2} {10n+14*tconv+tedge} {vcm+u14/2}
+ {10n+15*tconv} {vcm+u14/2} {10n+15*tconv+tedge} {vcm+u15/2}
+ {10n+16*tconv} {vcm+u15/2} {10n+16*tconv+tedge} {vcm+u16/2}
+ {10n+17*tconv} {vcm+u16/2} {10n+17*tconv+tedge} {vcm+u17/2}
+ {10n+18*tconv} {vcm+u17/2} {10n+18*tconv+tedge} {vcm+u18/2}
+ {10n+19*tconv} {vcm+u18/2} {10n+19*tconv+tedge} {vcm+u19/2}
+ {10n+20*tconv} {vcm+u19/2} {10n+20*tconv+tedge} {vcm+u20/2}
+ {10n+21*tconv} {vcm+u20/2} {10n+21*tconv+tedge} {vcm+u21/2}
+ {10n+22*tconv} {vcm+u21/2} {10n+22*tconv+tedge} {vcm+u22/2}
+ {10n+23*tconv} {vcm+u22/2} {10n+23*tconv+tedge} {vcm+u23/2}
+ {10n+24*tconv} {vcm+u23/2} {10n+24*tconv+tedge} {vcm+u24/2}
+ {10n+25*tconv} {vcm+u24/2} {10n+25*tconv+tedge} {vcm+u25/2}
+ {10n+26*tconv} {vcm+u25/2} {10n+26*tconv+tedge} {vcm+u26/2}
+ {10n+27*tconv} {vcm+u26/2} {10n+27*tconv+tedge} {vcm+u27/2}
+ {10n+28*tconv} {vcm+u27/2} {10n+28*tconv+tedge} {vcm+u28/2}
+ {10n+29*tconv} {vcm+u28/2} {10n+29*tconv+tedge} {vcm+u29/2}
+ {10n+30*tconv} {vcm+u29/2} {10n+30*tconv+tedge} {vcm+u30/2})
Vinns inns 0 pwl(0 {vcm-u0/2}
+ {10n+1*tconv} {vcm-u0/2} {10n+1*tconv+tedge} {vcm-u1/2}
+ {10n+2*tconv} {vcm-u1/2} {10n+2*tconv+tedge} {vcm-u2/2}
+ {10n+3*tconv} {vcm-u2/2} {10n+3*tconv+tedge} {vcm-u3/2}
+ {10n+4*tconv} {vcm-u3/2} {10n+4*tconv+tedge} {vcm-u4/2}
+ {10n+5*tconv} {vcm-u4/2} {10n+5*tconv+tedge} {vcm-u5/2}
+ {10n+6*tconv} {vcm-u5/2} {10n+6*tconv+tedge} {vcm-u6/2}
+ {10n+7*tconv} {vcm-u6/2} {10n+7*tconv+tedge} {vcm-u7/2}
+ {10n+8*tconv} {vcm-u7/2} {10n+8*tconv+tedge} {vcm-u8/2}
+ {10n+9*tconv} {vcm-u8/2} {10n+9*tconv+tedge} {vcm-u9/2}
+ {10n+10*tconv} {vcm-u9/2} {10n+10*tconv+tedge} {vcm-u10/2}
+ {10n+11*tconv} {vcm-u10/2} {10n+11*tconv+tedge} {vcm-u11/2}
+ {10n+12*tconv} {vcm-u11/2} {10n+12*tconv+tedge} {vcm-u12/2}
+ {10n+13*tconv} {vcm-u12/2} {10n+13*tconv+tedge} {vcm-u13/2}
+ {10n+14*tconv} {vcm-u13/2} {10n+14*tconv+tedge} {vcm-u14/2}
+ {10n+15*tconv} {vcm-u14/2} {10n+15*tconv+tedge} {vcm-u15/2}
+ {10n+16*tconv} {vcm-u15/2} {10n+16*tconv+tedge} {vcm-u16/2}
+ {10n+17*tconv} {vcm-u16/2} {10n+17*tconv+tedge} {vcm-u17/2}
+ {10n+18*tconv} {vcm-u17/2} {10n+18*tconv+tedge} {vcm-u18/2}
+ {10n+19*tconv} {vcm-u18/2} {10n+19*tconv+tedge} {vcm-u19/2}
+ {10n+20*tconv} {vcm-u19/2} {10n+20*tconv+tedge} {vcm-u20/2}
+ {10n+21*tconv} {vcm-u20/2} {10n+21*tconv+tedge} {vcm-u21/2}
+ {10n+22*tconv} {vcm-u21/2} {10n+22*tconv+tedge} {vcm-u22/2}
+ {10n+23*tconv} {vcm-u22/2} {10n+23*tconv+tedge} {vcm-u23/2}
+ {10n+24*tconv} {vcm-u23/2} {10n+24*tconv+tedge} {vcm-u24/2}
+ {10n+25*tconv} {vcm-u24/2} {10n+25*tconv+tedge} {vcm-u25/2}
+ {10n+26*tconv} {vcm-u25/2} {10n+26*tconv+tedge} {vcm-u26/2}
+ {10n+27*tconv} {vcm-u26/2} {10n+27*tconv+tedge} {vcm-u27/2}
+ {10n+28*tconv} {vcm-u27/2} {10n+28*tconv+tedge} {vcm-u28/2}
+ {10n+29*tconv} {vcm-u28/2} {10n+29*tconv+tedge} {vcm-u29/2}
+ {10n+30*tconv} {vcm-u29/2} {10n+30*tconv+tedge} {vcm-u30/2})

* Injected codes 7 8 7 8 15 16 15 16 23 24 23 24 in conversions 2 to 13
* The pins change mid-conversion, away from the boundary where the sequencer takes them.
Vcal calp 0 pwl(0 0
+ {31.25n+1*tconv} 0 {31.25n+1*tconv+tedge} {vdd}
+ {31.25n+13*tconv} {vdd} {31.25n+13*tconv+tedge} 0)
Vcc4 cc4 0 pwl(0 0
+ {31.25n+6*tconv} 0 {31.25n+6*tconv+tedge} {vdd}
+ {31.25n+7*tconv} {vdd} {31.25n+7*tconv+tedge} 0
+ {31.25n+8*tconv} 0 {31.25n+8*tconv+tedge} {vdd}
+ {31.25n+13*tconv} {vdd} {31.25n+13*tconv+tedge} 0)
Vcc3 cc3 0 pwl(0 0
+ {31.25n+2*tconv} 0 {31.25n+2*tconv+tedge} {vdd}
+ {31.25n+3*tconv} {vdd} {31.25n+3*tconv+tedge} 0
+ {31.25n+4*tconv} 0 {31.25n+4*tconv+tedge} {vdd}
+ {31.25n+6*tconv} {vdd} {31.25n+6*tconv+tedge} 0
+ {31.25n+7*tconv} 0 {31.25n+7*tconv+tedge} {vdd}
+ {31.25n+8*tconv} {vdd} {31.25n+8*tconv+tedge} 0
+ {31.25n+10*tconv} 0 {31.25n+10*tconv+tedge} {vdd}
+ {31.25n+11*tconv} {vdd} {31.25n+11*tconv+tedge} 0
+ {31.25n+12*tconv} 0 {31.25n+12*tconv+tedge} {vdd}
+ {31.25n+13*tconv} {vdd} {31.25n+13*tconv+tedge} 0)
Vcc2 cc2 0 pwl(0 0
+ {31.25n+1*tconv} 0 {31.25n+1*tconv+tedge} {vdd}
+ {31.25n+2*tconv} {vdd} {31.25n+2*tconv+tedge} 0
+ {31.25n+3*tconv} 0 {31.25n+3*tconv+tedge} {vdd}
+ {31.25n+4*tconv} {vdd} {31.25n+4*tconv+tedge} 0
+ {31.25n+5*tconv} 0 {31.25n+5*tconv+tedge} {vdd}
+ {31.25n+6*tconv} {vdd} {31.25n+6*tconv+tedge} 0
+ {31.25n+7*tconv} 0 {31.25n+7*tconv+tedge} {vdd}
+ {31.25n+8*tconv} {vdd} {31.25n+8*tconv+tedge} 0
+ {31.25n+9*tconv} 0 {31.25n+9*tconv+tedge} {vdd}
+ {31.25n+10*tconv} {vdd} {31.25n+10*tconv+tedge} 0
+ {31.25n+11*tconv} 0 {31.25n+11*tconv+tedge} {vdd}
+ {31.25n+12*tconv} {vdd} {31.25n+12*tconv+tedge} 0)
Vcc1 cc1 0 pwl(0 0
+ {31.25n+1*tconv} 0 {31.25n+1*tconv+tedge} {vdd}
+ {31.25n+2*tconv} {vdd} {31.25n+2*tconv+tedge} 0
+ {31.25n+3*tconv} 0 {31.25n+3*tconv+tedge} {vdd}
+ {31.25n+4*tconv} {vdd} {31.25n+4*tconv+tedge} 0
+ {31.25n+5*tconv} 0 {31.25n+5*tconv+tedge} {vdd}
+ {31.25n+6*tconv} {vdd} {31.25n+6*tconv+tedge} 0
+ {31.25n+7*tconv} 0 {31.25n+7*tconv+tedge} {vdd}
+ {31.25n+8*tconv} {vdd} {31.25n+8*tconv+tedge} 0
+ {31.25n+9*tconv} 0 {31.25n+9*tconv+tedge} {vdd}
+ {31.25n+10*tconv} {vdd} {31.25n+10*tconv+tedge} 0
+ {31.25n+11*tconv} 0 {31.25n+11*tconv+tedge} {vdd}
+ {31.25n+12*tconv} {vdd} {31.25n+12*tconv+tedge} 0)
Vcc0 cc0 0 pwl(0 0
+ {31.25n+1*tconv} 0 {31.25n+1*tconv+tedge} {vdd}
+ {31.25n+2*tconv} {vdd} {31.25n+2*tconv+tedge} 0
+ {31.25n+3*tconv} 0 {31.25n+3*tconv+tedge} {vdd}
+ {31.25n+4*tconv} {vdd} {31.25n+4*tconv+tedge} 0
+ {31.25n+5*tconv} 0 {31.25n+5*tconv+tedge} {vdd}
+ {31.25n+6*tconv} {vdd} {31.25n+6*tconv+tedge} 0
+ {31.25n+7*tconv} 0 {31.25n+7*tconv+tedge} {vdd}
+ {31.25n+8*tconv} {vdd} {31.25n+8*tconv+tedge} 0
+ {31.25n+9*tconv} 0 {31.25n+9*tconv+tedge} {vdd}
+ {31.25n+10*tconv} {vdd} {31.25n+10*tconv+tedge} 0
+ {31.25n+11*tconv} 0 {31.25n+11*tconv+tedge} {vdd}
+ {31.25n+12*tconv} {vdd} {31.25n+12*tconv+tedge} 0)

* Fast speed
Vlp lpp 0 0

.save v(done) v(valid) v(inps) v(inns)
+ v(raw1_4) v(raw1_3) v(raw1_2) v(raw1_1) v(raw1_0)
+ v(raw2_5) v(raw2_4) v(raw2_3) v(raw2_2) v(raw2_1) v(raw2_0)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* Start from zero: before the sequencer's first edge its outputs leave floating nodes that the
* operating point cannot solve.
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 500p 1.53u uic
wrdata dc16.txt v(done) v(valid) v(inps) v(inns) v(raw1_4) v(raw1_3) v(raw1_2) v(raw1_1) v(raw1_0) v(raw2_5) v(raw2_4) v(raw2_3) v(raw2_2) v(raw2_1) v(raw2_0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
echo "conversions = 30"
.endc
.end
