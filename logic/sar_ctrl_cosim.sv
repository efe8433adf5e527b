`timescale 1ns / 1ps

// The ivlng bridge maps the first node of each d_cosim vector to the most significant bit.
module sar_ctrl_cosim (
  input  logic [8:0]  inputs,
  output logic [21:0] outputs
);

  logic [3:0]  code;
  logic [15:0] en;
  logic        cmpclk;
  logic        done;

  sar_ctrl core (
    .clk(inputs[8]),
    .rst_n(inputs[7]),
    .start(inputs[6]),
    .manual(inputs[5]),
    .code_in(inputs[4:1]),
    .cmp(inputs[0]),
    .code(code),
    .en(en),
    .cmpclk(cmpclk),
    .done(done)
  );

  assign outputs = {code, en, cmpclk, done};

endmodule
