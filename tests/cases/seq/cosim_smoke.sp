* Sequencer co-simulation smoke test

* Run from the repository root after make cosim, which builds the library below.

.param vdd=1.2
.csparam vdd={vdd}

* Supplies and pins
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
vrst_n rst_n 0 pwl(0 0 3n 0 3.05n {vdd})
vlp lp 0 pwl(0 0 150n 0 150.05n {vdd} 300n {vdd} 300.05n 0)
vcal cal 0 0
vcal_code4 cal_code4 0 0
vcal_code3 cal_code3 0 0
vcal_code2 cal_code2 0 0
vcal_code1 cal_code1 0 0
vcal_code0 cal_code0 0 0

* Comparators replaced by sources
* cmp1 is high on the even edges of a conversion and cmp2 on the odd ones,
* so every conversion gives raw1 = 01010, raw2 = 101010 and code 346.
vcmp1 cmp1 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vcmp2 cmp2 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)

* Sequencer
abridge_seq_in [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal lp cmp2 cmp1 rst_n clk]
+ [d_cal_code4 d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0 d_cal d_lp d_cmp2 d_cmp1 d_rst_n d_clk]
+ seq_in
aseq [d_cal_code4 d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0 d_cal d_lp d_cmp2 d_cmp1 d_rst_n d_clk]
+ [d_smp d_smpe d_az d_rst d_amp d_en d_smp2 d_cmp1clk d_cmp2clk
+  d_d1_4 d_d1_3 d_d1_2 d_d1_1 d_d1_0 d_d2_5 d_d2_4 d_d2_3 d_d2_2 d_d2_1 d_d2_0
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_raw1_4 d_raw1_3 d_raw1_2 d_raw1_1 d_raw1_0 d_raw2_5 d_raw2_4 d_raw2_3 d_raw2_2 d_raw2_1 d_raw2_0
+  d_valid d_done]
+ seq
abridge_seq_out [d_smp d_smpe d_az d_rst d_amp d_en d_smp2 d_cmp1clk d_cmp2clk
+  d_d1_4 d_d1_3 d_d1_2 d_d1_1 d_d1_0 d_d2_5 d_d2_4 d_d2_3 d_d2_2 d_d2_1 d_d2_0
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_raw1_4 d_raw1_3 d_raw1_2 d_raw1_1 d_raw1_0 d_raw2_5 d_raw2_4 d_raw2_3 d_raw2_2 d_raw2_1 d_raw2_0
+  d_valid d_done]
+ [smp smpe az rst amp en smp2 cmp1clk cmp2clk
+  d1_4 d1_3 d1_2 d1_1 d1_0 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  raw1_4 raw1_3 raw1_2 raw1_1 raw1_0 raw2_5 raw2_4 raw2_3 raw2_2 raw2_1 raw2_0
+  valid done]
+ seq_out

.model seq_in adc_bridge(in_low={vdd/2-0.1} in_high={vdd/2+0.1} rise_delay=1p fall_delay=1p)
.model seq d_cosim(simulation="build/cosim/ringadc_cosim.so" delay=200p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 10p 540n

* Weigh the output words
let half = vdd / 2
let codev = ((code9 gt half) * 512 + (code8 gt half) * 256 + (code7 gt half) * 128
+ + (code6 gt half) * 64 + (code5 gt half) * 32 + (code4 gt half) * 16
+ + (code3 gt half) * 8 + (code2 gt half) * 4 + (code1 gt half) * 2 + (code0 gt half))
let raw1v = ((raw1_4 gt half) * 16 + (raw1_3 gt half) * 8 + (raw1_2 gt half) * 4
+ + (raw1_1 gt half) * 2 + (raw1_0 gt half))
let raw2v = ((raw2_5 gt half) * 32 + (raw2_4 gt half) * 16 + (raw2_3 gt half) * 8
+ + (raw2_2 gt half) * 4 + (raw2_1 gt half) * 2 + (raw2_0 gt half))
let validv = valid gt half

* Time the phases of the first conversion
* Outputs read zero until the first clock edge, so rises are timed from 10 ns. smp is low in reset
* and first rises on edge 3, when the first conversion starts tracking.
meas tran smp_rise_0 when smp=half rise=1
meas tran smpe_fall_1 when smpe=half fall=1
meas tran az_fall_1 when az=half fall=1
meas tran smp_fall_1 when smp=half fall=1
meas tran smp2_rise_1 when smp2=half rise=1
meas tran rst_fall_1 when rst=half fall=1
meas tran amp_rise_1 when amp=half rise=1
meas tran amp_fall_1 when amp=half fall=1
meas tran smp2_fall_1 when smp2=half fall=1
meas tran rst_rise_1 when rst=half rise=1 td=10n
meas tran az_rise_1 when az=half rise=1 td=10n
meas tran smpe_rise_1 when smpe=half rise=1 td=10n
meas tran smp_rise_1 when smp=half rise=1 td=10n
meas tran smp_fall_2 when smp=half fall=2
meas tran cmp1clk_rise_1 when cmp1clk=half rise=1
meas tran cmp1clk_rise_5 when cmp1clk=half rise=5
meas tran cmp1clk_rise_6 when cmp1clk=half rise=6
meas tran cmp2clk_rise_1 when cmp2clk=half rise=1
meas tran cmp2clk_rise_6 when cmp2clk=half rise=6
meas tran cmp2clk_rise_7 when cmp2clk=half rise=7

* Time the slow conversion
meas tran en_rise_1 when en=half rise=1
meas tran en_fall_1 when en=half fall=1
meas tran en_rise_2 when en=half rise=2
meas tran en_fall_2 when en=half fall=2
meas tran en_rise_3 when en=half rise=3
meas tran az_fall_4 when az=half fall=4
meas tran smp_fall_4 when smp=half fall=4
meas tran amp_rise_4 when amp=half rise=4
meas tran amp_fall_4 when amp=half fall=4
meas tran smp2_fall_4 when smp2=half fall=4
meas tran smp_rise_4 when smp=half rise=1 td=330n

* Read the words one nanosecond after each done
meas tran done_rise_1 when done=half rise=1
meas tran done_rise_3 when done=half rise=3
meas tran done_rise_4 when done=half rise=4
meas tran done_rise_7 when done=half rise=7
let probe_time = done_rise_1 + 1n
meas tran valid_1 find validv at=$&probe_time
let probe_time = done_rise_3 + 1n
meas tran code_3 find codev at=$&probe_time
meas tran raw1_3 find raw1v at=$&probe_time
meas tran raw2_3 find raw2v at=$&probe_time
meas tran valid_3 find validv at=$&probe_time
let probe_time = done_rise_4 + 1n
meas tran code_4 find codev at=$&probe_time
meas tran valid_4 find validv at=$&probe_time
let probe_time = done_rise_7 + 1n
meas tran code_7 find codev at=$&probe_time
meas tran valid_7 find validv at=$&probe_time
.endc

.end
