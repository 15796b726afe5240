// Sequencer wrapper for d_cosim

// d_cosim maps the first node of each bracket list to the most significant bit.
// pins_in[10:6] is cal_code[4:0].
// pins_in[5:4] is cal, lp.
// pins_in[3:2] is cmp2, cmp1.
// pins_in[1:0] is rst_n, clk.
// pins_out[42:36] is smp, smpe, az, rst, amp, en, smp2.
// pins_out[35:34] is cmp1clk, cmp2clk.
// pins_out[33:29] is d1[4:0].
// pins_out[28:23] is d2[5:0].
// pins_out[22:13] is code[9:0].
// pins_out[12:8] is raw1[4:0].
// pins_out[7:2] is raw2[5:0].
// pins_out[1:0] is valid, done.

module ringadc_cosim (
    input  logic [10:0] pins_in,
    output logic [42:0] pins_out
);

  ringadc_seq sequencer (
      .clk     (pins_in[0]),
      .rst_n   (pins_in[1]),
      .cmp1    (pins_in[2]),
      .cmp2    (pins_in[3]),
      .lp      (pins_in[4]),
      .cal     (pins_in[5]),
      .cal_code(pins_in[10:6]),
      .smp     (pins_out[42]),
      .smpe    (pins_out[41]),
      .az      (pins_out[40]),
      .rst     (pins_out[39]),
      .amp     (pins_out[38]),
      .en      (pins_out[37]),
      .smp2    (pins_out[36]),
      .cmp1clk (pins_out[35]),
      .cmp2clk (pins_out[34]),
      .d1      (pins_out[33:29]),
      .d2      (pins_out[28:23]),
      .code    (pins_out[22:13]),
      .raw1    (pins_out[12:8]),
      .raw2    (pins_out[7:2]),
      .valid   (pins_out[1]),
      .done    (pins_out[0])
  );

endmodule
