* Converter harness
* Shared by the whole-converter benches: supplies and references through their source
* impedances, reset, the sequencer in d_cosim with its bridges, and the converter. The including
* deck drives the digital clock dclk, inps/inns (input sources), calp/cc4..cc0 (cal and cal_code)
* and lpp (lp), and sets tstop.

.include $ROOT/cells/ringadc.spice
.include $ROOT/cal/dz_trim.sp

* Loosen the tolerances for the whole converter
* reltol 1e-3 and the stock truncation tolerance (xtrtol) make a run three times faster than the
* 1e-4 and 1 that the block benches use; a code needs no sub-millivolt waveform.
.options reltol=1e-3 xtrtol=7

.param tedge = 50p
.param vcm = {vdd/2}

* Supplies and references
Vdd vdd 0 {vdd}
Vcms vcms 0 {vcm}
Vrps vrps 0 {vcm+0.375}
Vrns vrns 0 {vcm-0.375}
Rcm vcms vcm 5
Rrp vrps vrefp 5
Rrn vrns vrefn 5
Rinp inps vinp 50
Rinn inns vinn 50

* Reset
* Rising clock edges fall at 1.25 ns + k x 2.5 ns; reset releases at 5 ns, so the sequencer's
* first conversion starts on the edge at 11.25 ns. Reset starts high for a moment because the
* model's outputs stay at zero until it sees an edge. smp is low until that edge, which gives the
* bootstrap capacitors 11.25 ns of hold before the first sample.
Vrstn rstns 0 pwl(0 {vdd} 0.3n {vdd} {0.3n+tedge} 0 5n 0 {5n+tedge} {vdd})

* Trim word
Vt2 t2s 0 {vdd*trim_b2}
Vt1 t1s 0 {vdd*trim_b1}
Vt0 t0s 0 {vdd*trim_b0}
Rt2 t2s trim2 100
Rt1 t1s trim1 100
Rt0 t0s trim0 100

* Sequencer
* The bridges carry no delay of their own; d_cosim adds a register's clock-to-output.
abridgein [ cc4 cc3 cc2 cc1 cc0 calp lpp c2p c1p rstns ]
+ [ dcc4 dcc3 dcc2 dcc1 dcc0 dcal dlp dcmp2 dcmp1 drstn ] tobits
.model tobits adc_bridge in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p
aseq [ dcc4 dcc3 dcc2 dcc1 dcc0 dcal dlp dcmp2 dcmp1 drstn dclk ]
+ [ dsmp dsmpe daz drst damp den dsmp2 dcmp1clk dcmp2clk
+   dd1_4 dd1_3 dd1_2 dd1_1 dd1_0 dd2_5 dd2_4 dd2_3 dd2_2 dd2_1 dd2_0
+   dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+   draw1_4 draw1_3 draw1_2 draw1_1 draw1_0 draw2_5 draw2_4 draw2_3 draw2_2 draw2_1 draw2_0
+   dvalid ddone ] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ringadc_cosim.so" delay=200p
abridgeout [ dsmp dsmpe daz drst damp den dsmp2 dcmp1clk dcmp2clk
+   dd1_4 dd1_3 dd1_2 dd1_1 dd1_0 dd2_5 dd2_4 dd2_3 dd2_2 dd2_1 dd2_0 ]
+ [ smpo smpeo azo rsto ampo eno smp2o cmp1clko cmp2clko
+   d1_4o d1_3o d1_2o d1_1o d1_0o d2_5o d2_4o d2_3o d2_2o d2_1o d2_0o ] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Sequencer output drivers, a small standard cell's resistance
Rsmp smpo smp 500
Rsmpe smpeo smpe 500
Raz azo az 500
Rrst rsto rst 500
Ramp ampo amp 500
Ren eno en 500
Rsmp2 smp2o smp2 500
Rcmp1clk cmp1clko cmp1clk 500
Rcmp2clk cmp2clko cmp2clk 500
Rd14 d1_4o d1_4 500
Rd13 d1_3o d1_3 500
Rd12 d1_2o d1_2 500
Rd11 d1_1o d1_1 500
Rd10 d1_0o d1_0 500
Rd25 d2_5o d2_5 500
Rd24 d2_4o d2_4 500
Rd23 d2_3o d2_3 500
Rd22 d2_2o d2_2 500
Rd21 d2_1o d2_1 500
Rd20 d2_0o d2_0 500

* Sequencer input pins on the comparator outputs
Cc1p c1p 0 3f
Cc1n c1n 0 3f
Cc2p c2p 0 3f
Cc2n c2n 0 3f

* Results for the bench, observed only
abridgeobs [ dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+   draw1_4 draw1_3 draw1_2 draw1_1 draw1_0 draw2_5 draw2_4 draw2_3 draw2_2 draw2_1 draw2_0
+   dvalid ddone ]
+ [ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+   raw1_4 raw1_3 raw1_2 raw1_1 raw1_0 raw2_5 raw2_4 raw2_3 raw2_2 raw2_1 raw2_0
+   valid done ] observe
.model observe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

* Converter
Xadc vinp vinn vrefp vrefn vcm smp smpe d1_4 d1_3 d1_2 d1_1 d1_0 cmp1clk
+ az rst amp en smp2 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 cmp2clk trim2 trim1 trim0 c1p c1n c2p c2n vdd 0 ringadc
