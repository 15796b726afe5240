// Sequencer reset test

`timescale 1ps / 1ps

module tb_ringadc_seq_reset;

  localparam int HALF_PERIOD = 1250;
  localparam int SETTLE = 100;
  localparam int SEED = 20250;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       lp = 1'b0;
  logic       cal = 1'b0;
  logic [4:0] cal_code = 5'd0;
  logic       cmp1 = 1'bx;
  logic       cmp2 = 1'bx;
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

  wire [42:0] outputs = {smp, smpe, az, rst, amp, en, smp2, d1, d2, cmp1clk, cmp2clk,
                         code, raw1, raw2, valid, done};

  bit clock_running = 1'b0;
  always #HALF_PERIOD if (clock_running) clk = ~clk;

  // Count unknown output bits, one at a time
  int samples = 0;
  int unknown_bits = 0;

  task automatic sample(input string when);
    int unknown;
    unknown = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    samples++;
    unknown_bits += unknown;
    if (unknown > 0 && unknown_bits - unknown < 200)
      $display("UNKNOWN at %0t ps, %s: %b", $time, when, outputs);
  endtask

  // Comparators hold no decision until their clock first rises
  int seed = SEED;

  always @(posedge cmp1clk) cmp1 <= #300 $random(seed) & 1;
  always @(posedge cmp2clk) cmp2 <= #300 $random(seed) & 1;

  // Drive the mode pins at random, sample both clock phases
  task automatic run(input int cycles, input string when);
    repeat (cycles) begin
      @(posedge clk);
      #SETTLE sample({when, ", high"});
      @(negedge clk);
      #SETTLE sample({when, ", low"});
      lp = ($random(seed) & 15) == 0 ? ~lp : lp;
      cal = ($random(seed) & 7) == 0 ? ~cal : cal;
      cal_code = $random(seed);
    end
  endtask

  int first_samples;
  int first_unknown;

  initial begin
    $display("outputs %0d bits", $bits(outputs));

    // Power-on reset with the clock stopped
    #500;
    rst_n = 1'b0;
    #SETTLE sample("power-on reset, clock stopped");
    clock_running = 1'b1;
    run(4, "power-on reset, clock running");
    rst_n = 1'b1;
    run(400, "after power-on reset");
    $display("power-on: %0d samples, %0d unknown bits", samples, unknown_bits);
    first_samples = samples;
    first_unknown = unknown_bits;

    // Reset in the middle of a 5 MS/s conversion
    lp = 1'b1;
    run(150, "before reset at 5 MS/s");
    #600 rst_n = 1'b0;
    #50 sample("reset asserted mid-conversion");
    run(3, "reset held");
    rst_n = 1'b1;
    run(400, "after reset mid-conversion");
    $display("mid-conversion: %0d samples, %0d unknown bits", samples - first_samples,
             unknown_bits - first_unknown);

    $display("reset test: %0d samples of %0d bits, %0d unknown", samples, $bits(outputs), unknown_bits);
    $finish;
  end

endmodule
