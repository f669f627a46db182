// Controller behind packed vectors for ngspice d_cosim.
module adc_cosim #(
  parameter logic [9:0] W_RESET = 10'd270
) (
  input  logic [15:0] inputs,
  output logic [31:0] outputs_lower,  // output word bits 31 to 0
  output logic [29:0] outputs_upper   // output word bits 61 to 32
);

  // The d_cosim shim tests output bits with an int-sized mask, so a port wider
  // than 32 bits mirrors bits 32 and up onto the low ones. The 62-bit output
  // word is therefore split, and both halves stay in Verilator's 32-bit port
  // class so that they keep their declaration order.
  logic [61:0] outputs;

  assign outputs_lower = outputs[31:0];
  assign outputs_upper = outputs[61:32];

  adc_controller #(
    .W_RESET(W_RESET)
  ) controller (
    .clk        (inputs[0]),
    .rst_n      (inputs[1]),
    .decision   (inputs[2]),
    .preload    (inputs[3]),
    .cal_request(inputs[4]),
    .cal_skip   (inputs[5]),
    .word_in    (inputs[15:6]),

    .sample     (outputs[0]),
    .sample_top (outputs[1]),
    .code       (outputs[6:2]),
    .dummy_step (outputs[7]),
    .enable     (outputs[8]),
    .select     (outputs[9]),
    .reset      (outputs[10]),
    .connect    (outputs[11]),
    .refresh    (outputs[12]),
    .track      (outputs[13]),
    .fcode      (outputs[20:14]),
    .dither_p   (outputs[22:21]),
    .dither_n   (outputs[24:23]),
    .data       (outputs[34:25]),
    .valid      (outputs[35]),
    .cal_done   (outputs[36]),
    .gain_word  (outputs[46:37]),
    .over_range (outputs[47]),
    .word_error (outputs[48]),
    .d1         (outputs[53:49]),
    .d2         (outputs[60:54]),
    .preset     (outputs[61])
  );

endmodule
