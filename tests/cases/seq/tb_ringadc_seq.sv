// Closed-loop sequencer testbench

`timescale 1ps / 1ps

module tb_ringadc_seq;

  localparam real FULL_SCALE = 1.5;
  localparam real STEP1 = FULL_SCALE / 32.0;
  localparam real STEP2 = FULL_SCALE / 64.0;
  localparam real LSB = FULL_SCALE / 1024.0;
  localparam real GAIN = 16.0;
  localparam int HALF_PERIOD = 1250;
  localparam int SETTLE = 100;
  localparam int RECORDS = 256;

  // Sequencer
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       lp = 1'b0;
  logic       cal = 1'b0;
  logic [4:0] cal_code = 5'd0;
  logic       cmp1 = 1'b0;
  logic       cmp2 = 1'b0;
  wire        smp, smpe, az, rst, amp, en, smp2, cmp1clk, cmp2clk, valid, done;
  wire  [4:0] d1, raw1;
  wire  [5:0] d2, raw2;
  wire  [9:0] code;

  ringadc_seq dut (
      .clk(clk), .rst_n(rst_n), .lp(lp), .cal(cal), .cal_code(cal_code),
      .cmp1(cmp1), .cmp2(cmp2), .smp(smp), .smpe(smpe), .az(az), .rst(rst),
      .amp(amp), .en(en), .smp2(smp2), .d1(d1), .d2(d2), .cmp1clk(cmp1clk),
      .cmp2clk(cmp2clk), .code(code), .raw1(raw1), .raw2(raw2), .valid(valid),
      .done(done)
  );

  always #HALF_PERIOD clk = ~clk;

  // Check bookkeeping
  int passed = 0;
  int failed = 0;
  int section_passed = 0;
  int section_failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      section_passed++;
    end else begin
      failed++;
      section_failed++;
      if (failed <= 30) $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic report(input string section);
    $display("%s: %0d passed, %0d failed", section, section_passed, section_failed);
    section_passed = 0;
    section_failed = 0;
  endtask

  // Stage models with ideal comparators
  real vin = 0.0;
  real comparator_offset_next = 0.0;
  bit  invert_next = 1'b0;
  real held_input = 0.0;
  real held_comparator_offset = 0.0;
  bit  held_invert = 1'b0;
  real residue = 0.0;

  function automatic real dac1(input logic [4:0] word);
    dac1 = -FULL_SCALE / 2.0 + word * STEP1;
  endfunction

  function automatic real dac2(input logic [5:0] word);
    dac2 = -FULL_SCALE / 2.0 + word * STEP2;
  endfunction

  function automatic int clamp(input int value, input int low, input int high);
    clamp = value < low ? low : (value > high ? high : value);
  endfunction

  always @(negedge smp) begin
    held_input = vin;
    held_comparator_offset = comparator_offset_next;
    held_invert = invert_next;
  end

  always @(negedge smp2) residue = GAIN * (held_input - dac1(d1) - STEP1 / 2.0);

  always @(posedge cmp1clk) cmp1 <= #300 held_invert ^ (held_input + held_comparator_offset >= dac1(d1));
  always @(posedge cmp2clk) cmp2 <= #300 (residue >= dac2(d2));

  // Expected results, one record per sample
  real rec_input [RECORDS];
  int  rec_raw1 [RECORDS];
  int  rec_raw2 [RECORDS];
  int  rec_code [RECORDS];
  int  rec_ideal [RECORDS];
  bit  rec_valid [RECORDS];
  bit  rec_cal [RECORDS];
  bit  got_valid [RECORDS];
  bit  got_done [RECORDS];
  bit  rec_sweep [RECORDS];
  bit  sweeping = 1'b0;
  bit  seen [1024];
  int  rec_head = 0;
  int  rec_tail = 0;

  // Reference timeline from the phase table
  int  edge_index = 0;
  bit  synced = 1'b0;
  int  local_edge = 0;
  bit  slow = 1'b0;
  bit  slow_next = 1'b0;
  bit  slow_changed = 1'b0;
  bit  cal_on = 1'b0;
  bit  cal_next = 1'b0;
  int  cal_word = 0;
  int  cal_word_next = 0;
  int  stage2_left = 0;
  int  en_rise_edge = -1000;
  int  az_fall_edge = -1000;
  int  smpe_fall_edge = -1000;
  int  smp_fall_edge = -1000;
  int  smp_rise_edge = -1000;
  bit  reset_seen = 1'b1;
  bit  checking = 1'b0;

  logic [6:0]  phases_before = 7'bx;
  logic [35:0] data_before = 36'bx;
  logic [6:0]  phases_now;
  logic [35:0] data_now;
  logic [6:0]  phase_change;
  logic [35:0] data_change;
  bit          usable;
  bit          done_expected;
  int          offset;

  // Spot X or Z by reduction, because $isunknown misreads concatenations in Icarus
  function automatic bit known(input logic [63:0] value);
    known = (^value) !== 1'bx;
  endfunction

  function automatic int offset_of(input bit mode);
    offset_of = mode ? 60 : 0;
  endfunction

  function automatic int last_of(input bit mode);
    last_of = mode ? 79 : 19;
  endfunction

  // Expected phase word {smp, smpe, az, rst, amp, en, smp2}
  function automatic logic [6:0] expected_phases(input int edge_number, input bit mode);
    int  offset;
    bit  boundary;
    offset = offset_of(mode);
    boundary = edge_number == last_of(mode);
    expected_phases[6] = boundary || edge_number < offset + 6;
    expected_phases[5] = boundary || edge_number < offset + 5;
    expected_phases[4] = boundary || edge_number < offset + 5;
    expected_phases[3] = boundary || edge_number < offset + 11;
    expected_phases[2] = edge_number >= offset + 11 && edge_number < offset + 18;
    expected_phases[1] = mode ? (edge_number >= 45 && edge_number < 79) : 1'b1;
    expected_phases[0] = edge_number >= offset + 6 && edge_number < offset + 18;
  endfunction

  task automatic push_record();
    int  first;
    int  fine;
    real amplified;
    rec_input[rec_tail % RECORDS] = held_input;
    rec_cal[rec_tail % RECORDS] = cal_on;
    first = cal_on ? cal_word : clamp($rtoi($floor((held_input + held_comparator_offset + FULL_SCALE / 2.0) / STEP1)), 0, 31);
    amplified = GAIN * (held_input - dac1(first[4:0]) - STEP1 / 2.0);
    fine = clamp($rtoi($floor((amplified + FULL_SCALE / 2.0) / STEP2)), 0, 63);
    rec_raw1[rec_tail % RECORDS] = first;
    rec_raw2[rec_tail % RECORDS] = fine;
    rec_code[rec_tail % RECORDS] = clamp(32 * first + fine - 16, 0, 1023);
    rec_ideal[rec_tail % RECORDS] = clamp($rtoi($floor((held_input + FULL_SCALE / 2.0) / LSB)), 0, 1023);
    rec_valid[rec_tail % RECORDS] = !slow_changed && !(!slow && az_fall_edge - en_rise_edge < 40);
    got_done[rec_tail % RECORDS] = 1'b0;
    rec_sweep[rec_tail % RECORDS] = sweeping;
    rec_tail++;
  endtask

  task automatic pop_record();
    int slot;
    check(rec_head < rec_tail, "done without a pending sample");
    if (rec_head < rec_tail) begin
      slot = rec_head % RECORDS;
      check(raw1 == rec_raw1[slot], $sformatf("raw1 %0d, expected %0d (input %f V)", raw1, rec_raw1[slot], rec_input[slot]));
      check(raw2 == rec_raw2[slot], $sformatf("raw2 %0d, expected %0d (input %f V)", raw2, rec_raw2[slot], rec_input[slot]));
      check(code == rec_code[slot], $sformatf("code %0d, model %0d (input %f V)", code, rec_code[slot], rec_input[slot]));
      check(code == rec_ideal[slot], $sformatf("code %0d, ideal %0d (input %f V)", code, rec_ideal[slot], rec_input[slot]));
      check(valid == rec_valid[slot], $sformatf("valid %0d, expected %0d (input %f V)", valid, rec_valid[slot], rec_input[slot]));
      got_valid[slot] = valid;
      got_done[slot] = 1'b1;
      if (rec_sweep[slot] && valid) seen[code] = 1'b1;
      rec_head++;
    end
  endtask

  // Follow the outputs on every rising edge
  always @(posedge clk) begin
    #SETTLE;
    edge_index++;
    phases_now = {smp, smpe, az, rst, amp, en, smp2};
    data_now = {d1, d2, code, raw1, raw2, valid, done, cmp1clk, cmp2clk};
    phase_change = phases_now ^ phases_before;
    data_change = data_now ^ data_before;
    usable = rst_n && !reset_seen;

    if (checking) check(known({phases_now, data_now}), "unknown output after a rising edge");

    // Log phase edges
    if (usable) begin
      if (phase_change[1] && en) en_rise_edge = edge_index;
      if (phase_change[4] && !az) az_fall_edge = edge_index;
      if (phase_change[5] && !smpe) smpe_fall_edge = edge_index;
      if (phase_change[6] && smp) smp_rise_edge = edge_index;
    end

    // Advance the reference timeline
    if (synced) begin
      if (local_edge == last_of(slow)) begin
        local_edge = 0;
        slow_changed = slow != slow_next;
        slow = slow_next;
        cal_on = cal_next;
        cal_word = cal_word_next;
      end else begin
        local_edge++;
      end
      if (local_edge == last_of(slow)) begin
        slow_next = lp;
        cal_next = cal;
        cal_word_next = cal_code;
      end
    end

    // Take the sample at smp falling
    if (usable && phase_change[6] && !smp) begin
      if (!synced) begin
        check(edge_index - smp_rise_edge == 6,
              $sformatf("first tracking phase after reset %0d cycles", edge_index - smp_rise_edge));
        synced = 1'b1;
        local_edge = 6;
      end
      check(smpe_fall_edge == edge_index - 1, "smpe must fall one edge before smp");
      check(az_fall_edge == edge_index - 1, "az must fall with smpe");
      check(phase_change[0] && smp2, "smp2 must rise with smp falling");
      check(d1 == 5'b10000, "stage-1 start code");
      if (smp_fall_edge > 0)
        check(edge_index - smp_fall_edge == (slow ? 80 : 20),
              $sformatf("conversion period %0d cycles", edge_index - smp_fall_edge));
      if (slow) check(en_rise_edge == edge_index - 21, "en must rise 20 cycles before az falls");
      smp_fall_edge = edge_index;
      push_record();
    end

    if (usable && synced) begin
      offset = offset_of(slow);
      check(phases_now === expected_phases(local_edge, slow),
            $sformatf("phases %b, expected %b at edge %0d (%s)", phases_now,
                      expected_phases(local_edge, slow), local_edge, slow ? "slow" : "fast"));
      check(!cmp1clk && !cmp2clk, "comparator clock high while clk is high");

      // Edge 18: only amp and smp2
      if (local_edge == offset + 18) begin
        check(phase_change == 7'b0000101, $sformatf("phase changes %b on the smp2 edge", phase_change));
        check(data_change == 36'd0, $sformatf("data changes %h on the smp2 edge", data_change));
      end

      // Edge 19: bottom plates, reset and auto-zero together
      if (local_edge == last_of(slow)) begin
        check(phase_change[6:3] == 4'b1111, "smp, smpe, az and rst must rise at the boundary");
        check(phase_change[1] == slow, "en must fall at the boundary of a slow conversion only");
      end

      if (local_edge == offset + 11) check(phase_change[3:2] == 2'b11, "rst falls and amp rises together");
      if (local_edge >= offset + 5 && local_edge <= offset + 18) check(d2 == 6'b100000, "stage-2 start code");
      if (local_edge > offset + 11 && local_edge <= last_of(slow)) check(data_change[35:31] == 5'd0, "d1 held");

      // Stage 2 and the code
      done_expected = 1'b0;
      if (local_edge == offset + 18) stage2_left = 6;
      else if (stage2_left > 0) begin
        stage2_left--;
        done_expected = stage2_left == 0;
      end
      check(done == done_expected, $sformatf("done %b at edge %0d", done, local_edge));
      if (done) pop_record();
    end else if (usable && done) begin
      pop_record();
    end

    phases_before = phases_now;
    data_before = data_now;
    reset_seen = !rst_n;
  end

  // Check the comparator clocks in the low half
  always @(negedge clk) begin
    #SETTLE;
    if (checking) check(known({cmp1clk, cmp2clk}), "unknown comparator clock");
    if (rst_n && !reset_seen && synced) begin
      offset = offset_of(slow);
      check(cmp1clk == (local_edge >= offset + 6 && local_edge <= offset + 10),
            $sformatf("cmp1clk %b at edge %0d", cmp1clk, local_edge));
      check(cmp2clk == (stage2_left > 0),
            $sformatf("cmp2clk %b at edge %0d", cmp2clk, local_edge));
    end
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    synced = 1'b0;
    stage2_left = 0;
    slow = 1'b0;
    slow_changed = 1'b0;
    cal_on = 1'b0;
    smp_fall_edge = -1000;
    rec_head = rec_tail;
  end

  // Stimulus helpers
  task automatic convert(input real input_volts, input real comparator_volts, input bit cal_in,
                         input int word, input bit lp_in, input bit invert);
    @(negedge clk);
    vin = input_volts;
    comparator_offset_next = comparator_volts;
    invert_next = invert;
    cal = cal_in;
    cal_code = word[4:0];
    lp = lp_in;
    @(negedge smp);
  endtask

  // Let the pipeline empty, then stop just after a sample
  task automatic drain();
    repeat (100) @(posedge clk);
    @(negedge smp);
    @(negedge clk);
  endtask

  task automatic check_reset_state(input string when);
    check({smp, smpe, az, rst, amp, en, smp2} === 7'b0111000, {"reset phases ", when});
    check({cmp1clk, cmp2clk} === 2'b00, {"reset comparator clocks ", when});
    check(d1 === 5'd0 && d2 === 6'b100000, {"reset DAC codes ", when});
    check(code === 10'd0 && raw1 === 5'd0 && raw2 === 6'd0, {"reset code ", when});
    check(valid === 1'b0 && done === 1'b0, {"reset valid and done ", when});
  endtask

  task automatic reset_now(input string when);
    #600;
    rst_n = 1'b0;
    #50;
    check_reset_state(when);
    repeat (3) @(posedge clk);
    check_reset_state({when, ", held"});
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  function automatic real edge_volts(input int boundary);
    edge_volts = -FULL_SCALE / 2.0 + boundary * STEP1;
  endfunction

  function automatic real code_volts(input int value);
    code_volts = -FULL_SCALE / 2.0 + (value + 0.5) * LSB;
  endfunction

  // Stage-1 offsets from -20 to +20 mV, inside the 23.4 mV overlap
  function automatic real offset_pattern(input int value);
    offset_pattern = 0.001 * ((value * 37) % 41 - 20);
  endfunction

  localparam logic [6:0] LP_PATTERN = 7'b1100110;
  localparam logic [5:0] RESET_PATTERN = 6'b100100;

  int  first_record;
  int  pattern_errors;
  real volts;
  int  boundary;

  task automatic check_pattern(input int count, input logic [6:0] pattern, input string what);
    pattern_errors = 0;
    for (int index = 0; index < count; index++) begin
      if (!got_done[(first_record + index) % RECORDS]) pattern_errors++;
      else if (got_valid[(first_record + index) % RECORDS] != pattern[index]) pattern_errors++;
    end
    check(pattern_errors == 0, what);
  endtask

  initial begin
    // Power-on reset
    #3000;
    check_reset_state("at power-on");
    @(negedge clk);
    rst_n = 1'b1;
    checking = 1'b1;
    report("reset");

    // Convert at 20 MS/s
    first_record = rec_tail;
    convert(-0.8, 0.0, 0, 0, 0, 0);
    convert(0.8, 0.0, 0, 0, 0, 0);
    convert(-FULL_SCALE / 2.0 + 0.3 * LSB, 0.0, 0, 0, 0, 0);
    convert(FULL_SCALE / 2.0 - 0.3 * LSB, 0.0, 0, 0, 0, 0);
    convert(0.25 * LSB, 0.0, 0, 0, 0, 0);
    convert(-0.25 * LSB, 0.0, 0, 0, 0, 0);
    convert(edge_volts(8) + 0.25 * LSB, 0.0, 0, 0, 0, 0);
    convert(edge_volts(8) - 0.25 * LSB, 0.0, 0, 0, 0, 0);
    convert(0.1234, 0.0, 0, 0, 0, 0);
    convert(-0.5432, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    check_pattern(3, 7'b100, "first two conversions after reset flagged");
    report("codes");

    // Shift stage-1 decisions across the bin edges
    convert(0.25 * LSB, 0.015, 0, 0, 0, 0);
    convert(-0.25 * LSB, 0.015, 0, 0, 0, 0);
    convert(0.25 * LSB, -0.015, 0, 0, 0, 0);
    convert(-0.25 * LSB, -0.015, 0, 0, 0, 0);
    convert(edge_volts(24) - 0.0215, 0.022, 0, 0, 0, 0);
    convert(edge_volts(24) + 0.0215, -0.022, 0, 0, 0, 0);
    convert(edge_volts(1) - 0.01, 0.012, 0, 0, 0, 0);
    convert(edge_volts(31) + 0.01, -0.012, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    report("overlap");

    // Inject stage-1 codes with the comparator inverted
    first_record = rec_tail;
    for (int index = 1; index <= 3; index++) begin
      boundary = 8 * index;
      volts = edge_volts(boundary) + 0.3 * LSB;
      convert(volts, 0.0, 1, boundary - 1, 0, 1);
      convert(volts, 0.0, 1, boundary, 0, 1);
    end
    convert(0.0, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    for (int index = 0; index < 6; index++)
      check(rec_cal[(first_record + index) % RECORDS], "calibration sample flagged as such");
    report("cal");

    // Change speed and back
    first_record = rec_tail;
    convert(0.3, 0.0, 0, 0, 1, 0);
    convert(-0.3, 0.0, 0, 0, 1, 0);
    convert(0.05, 0.0, 0, 0, 1, 0);
    convert(-0.05, 0.0, 0, 0, 0, 0);
    convert(0.6, 0.0, 0, 0, 0, 0);
    convert(-0.6, 0.0, 0, 0, 0, 0);
    convert(0.01, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    check_pattern(7, LP_PATTERN, "valid pattern across the speed changes");
    report("lp");

    // Reset in the stage-1 SAR at 20 MS/s
    convert(0.2, 0.0, 0, 0, 0, 0);
    wait (synced && local_edge == 9);
    reset_now("in the stage-1 SAR");
    first_record = rec_tail;
    convert(0.4, 0.0, 0, 0, 0, 0);
    convert(-0.4, 0.0, 0, 0, 0, 0);
    convert(0.7, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    check_pattern(3, 7'b100, "first two conversions after reset flagged");

    // Reset in stage 2 at 5 MS/s
    convert(0.1, 0.0, 0, 0, 1, 0);
    convert(-0.1, 0.0, 0, 0, 1, 0);
    convert(0.2, 0.0, 0, 0, 1, 0);
    wait (synced && slow && stage2_left > 0 && local_edge == 1);
    reset_now("in stage 2");
    first_record = rec_tail;
    convert(-0.2, 0.0, 0, 0, 1, 0);
    convert(0.33, 0.0, 0, 0, 1, 0);
    convert(0.38, 0.0, 0, 0, 1, 0);
    convert(0.44, 0.0, 0, 0, 0, 0);
    convert(0.55, 0.0, 0, 0, 0, 0);
    convert(0.66, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    check_pattern(6, {1'b0, RESET_PATTERN}, "valid pattern after a reset with lp high");
    report("reset mid-conversion");

    // Sweep every code at 20 MS/s, first with ideal comparators, then with stage-1 offsets
    sweeping = 1'b1;
    for (int value = 0; value < 1024; value++) convert(code_volts(value), 0.0, 0, 0, 0, 0);
    for (int value = 0; value < 1024; value++) convert(code_volts(value), offset_pattern(value), 0, 0, 0, 0);
    drain();
    sweeping = 1'b0;
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    for (int value = 0; value < 1024; value++) check(seen[value], $sformatf("code %0d never appeared", value));
    report("sweep");

    // Sweep every eighth code at 5 MS/s
    for (int value = 3; value < 1024; value += 8) convert(code_volts(value), offset_pattern(value), 0, 0, 1, 0);
    convert(0.0, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    report("sweep at 5 MS/s");

    // Force every stage-1 word in cal mode
    first_record = rec_tail;
    for (int word = 0; word < 32; word++)
      convert(edge_volts(word) + STEP1 / 2.0 + 0.002 * (word % 7 - 3), 0.0, 1, word, 0, 0);
    convert(0.0, 0.0, 0, 0, 0, 0);
    drain();
    check(rec_tail - rec_head == 1, "only the latest sample still in flight");
    for (int index = 0; index < 32; index++) begin
      check(rec_cal[(first_record + index) % RECORDS], "calibration sample flagged as such");
      check(rec_raw1[(first_record + index) % RECORDS] == index, "calibration word reaches raw1");
    end
    report("cal words");

    $display("seq_rtl: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #1_000_000_000;
    $display("FAIL: timeout");
    $display("seq_rtl: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
