// Pipelined-SAR sequencer

module ringadc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lp,
    input  logic       cal,
    input  logic [4:0] cal_code,
    input  logic       cmp1,
    input  logic       cmp2,
    output logic       smp,
    output logic       smpe,
    output logic       az,
    output logic       rst,
    output logic       amp,
    output logic       en,
    output logic       smp2,
    output logic [4:0] d1,
    output logic [5:0] d2,
    output logic       cmp1clk,
    output logic       cmp2clk,
    output logic [9:0] code,
    output logic [4:0] raw1,
    output logic [5:0] raw2,
    output logic       valid,
    output logic       done
);

  localparam logic [6:0] FAST_LAST = 7'd19;
  localparam logic [6:0] SLOW_LAST = 7'd79;
  localparam logic [6:0] SLOW_OFFSET = 7'd60;
  localparam logic [6:0] EN_RISE = 7'd45;
  localparam logic [5:0] BIAS_SETTLE = 6'd40;

  // Synchronize reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Conversion state
  logic [6:0] count;
  logic       final_cycle;
  logic       lp_mode;
  logic       cal_mode;
  logic [4:0] cal_word;
  logic       mode_changed;
  logic [5:0] en_cycles;
  logic       sample_invalid;
  logic       cmp1_enable;
  logic       cmp2_enable;
  logic [4:0] pointer1;
  logic [5:0] pointer2;
  logic [4:0] stage2_d1;
  logic       stage2_invalid;

  // Decode the next cycle
  logic [6:0] next;
  logic [6:0] offset;
  logic       boundary;
  logic       keep1;
  logic [4:0] d1_decided;
  logic [5:0] d2_decided;

  always_comb begin
    next = final_cycle ? 7'd0 : count + 7'd1;
    offset = lp_mode ? SLOW_OFFSET : 7'd0;
    boundary = next == (lp_mode ? SLOW_LAST : FAST_LAST);
    keep1 = cal_mode ? |(cal_word & pointer1) : cmp1;
    d1_decided = (keep1 ? d1 : d1 & ~pointer1) | (pointer1 >> 1);
    d2_decided = (cmp2 ? d2 : d2 & ~pointer2) | (pointer2 >> 1);
  end

  // Add the coarse and fine codes with the overlap removed
  function automatic logic [9:0] corrected(input logic [4:0] coarse, input logic [5:0] fine);
    logic [10:0] sum;
    logic [10:0] shifted;
    sum = {1'b0, coarse, 5'd0} + {5'd0, fine};
    shifted = sum - 11'd16;
    if (sum < 11'd16) corrected = 10'd0;
    else if (shifted > 11'd1023) corrected = 10'd1023;
    else corrected = shifted[9:0];
  endfunction

  // Count cycles and take the mode pins at the boundary
  // Reset lands in the boundary cycle of a 20 MS/s conversion, so the first
  // conversion after the release starts tracking on its first edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count        <= FAST_LAST;
      final_cycle  <= 1'b1;
      lp_mode      <= 1'b0;
      cal_mode     <= 1'b0;
      cal_word     <= 5'd0;
      mode_changed <= 1'b0;
    end else begin
      count       <= next;
      final_cycle <= boundary;
      if (boundary) begin
        lp_mode      <= lp;
        cal_mode     <= cal;
        cal_word     <= cal_code;
        mode_changed <= lp != lp_mode;
      end
    end

  // Register the phases
  // The boundary cycle still belongs to the old mode, so en falls there after
  // a slow conversion and changes with the new mode one edge later.
  // smp is held low in reset, because the bootstrap capacitors charge only in
  // hold; the first conversion then tracks from the first edge after release.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      smp         <= 1'b0;
      smpe        <= 1'b1;
      az          <= 1'b1;
      rst         <= 1'b1;
      amp         <= 1'b0;
      smp2        <= 1'b0;
      en          <= 1'b0;
      cmp1_enable <= 1'b0;
    end else begin
      smp         <= boundary || next < offset + 7'd6;
      smpe        <= boundary || next < offset + 7'd5;
      az          <= boundary || next < offset + 7'd5;
      rst         <= boundary || next < offset + 7'd11;
      amp         <= next >= offset + 7'd11 && next < offset + 7'd18;
      smp2        <= next >= offset + 7'd6 && next < offset + 7'd18;
      en          <= !lp_mode || (next >= EN_RISE && next < SLOW_LAST);
      cmp1_enable <= next >= offset + 7'd6 && next < offset + 7'd11;
    end

  // Flag samples taken before the bias has settled
  // en_cycles trails the edge count by one, so az falling on edge b after en
  // rose on edge a sees b - a - 1.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      en_cycles      <= 6'd0;
      sample_invalid <= 1'b0;
    end else begin
      if (!en) en_cycles <= 6'd0;
      else if (en_cycles != 6'h3f) en_cycles <= en_cycles + 6'd1;
      if (next == offset + 7'd5)
        sample_invalid <= mode_changed || (!lp_mode && en_cycles < BIAS_SETTLE - 6'd1);
    end

  // Run the stage-1 SAR
  // The start code is loaded while the input is tracked, so the DAC drivers never see a code
  // change on the edge that enables them.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d1       <= 5'd0;
      pointer1 <= 5'd0;
    end else if (next == offset + 7'd1) begin
      d1       <= 5'b10000;
      pointer1 <= 5'b10000;
    end else if (cmp1_enable) begin
      d1       <= d1_decided;
      pointer1 <= pointer1 >> 1;
    end

  // Run the stage-2 SAR and publish the code
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d2             <= 6'b100000;
      pointer2       <= 6'd0;
      cmp2_enable    <= 1'b0;
      stage2_d1      <= 5'd0;
      stage2_invalid <= 1'b0;
      code           <= 10'd0;
      raw1           <= 5'd0;
      raw2           <= 6'd0;
      valid          <= 1'b0;
      done           <= 1'b0;
    end else begin
      done <= 1'b0;
      if (next == offset + 7'd18) begin
        pointer2       <= 6'b100000;
        cmp2_enable    <= 1'b1;
        stage2_d1      <= d1;
        stage2_invalid <= sample_invalid;
      end else if (cmp2_enable) begin
        d2       <= d2_decided;
        pointer2 <= pointer2 >> 1;
        if (pointer2[0]) begin
          cmp2_enable <= 1'b0;
          code        <= corrected(stage2_d1, d2_decided);
          raw1        <= stage2_d1;
          raw2        <= d2_decided;
          valid       <= !stage2_invalid;
          done        <= 1'b1;
        end
      end else if (next == offset + 7'd5) begin
        d2 <= 6'b100000;
      end
    end

  // Fire the comparators while the clock is low
  assign cmp1clk = cmp1_enable & ~clk;
  assign cmp2clk = cmp2_enable & ~clk;

endmodule
