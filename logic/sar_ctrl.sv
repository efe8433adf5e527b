`timescale 1ns / 1ps

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        manual,
  input  logic [3:0]  code_in,
  input  logic        cmp,
  output logic [3:0]  code,
  output logic [15:0] en,
  output logic        cmpclk,
  output logic        done
);

  logic       start_sample;
  logic       start_last;
  logic       busy;
  logic [1:0] settle;
  logic [3:0] trial;
  logic       start_rise;
  logic       strobe;
  logic       trial_wait;

  // start edge
  // Both samples reset low, so a start that is already high when rst_n is released counts as a
  // rising edge and gives one search at power-up. A start held high never gives a second one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sample <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_sample <= start;
      start_last <= start_sample;
    end

  assign start_rise = start_sample & ~start_last;

  // search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      settle <= 2'd0;
      trial <= 4'd0;
      code <= 4'd0;
      strobe <= 1'b0;
      trial_wait <= 1'b0;
      done <= 1'b0;
    end else if (manual) begin
      busy <= 1'b0;
      settle <= 2'd0;
      trial <= 4'd0;
      code <= code_in;
      strobe <= 1'b0;
      trial_wait <= 1'b0;
      done <= 1'b0;
    end else if (!busy) begin
      if (start_rise) begin
        busy <= 1'b1;
        settle <= 2'd1;
        code <= 4'd0;
        done <= 1'b0;
      end
    end else if (trial == 4'd0) begin
      settle <= settle + 2'd1;
      if (settle == 2'd3) begin
        trial <= 4'b1000;
        code <= 4'b1000;
      end
    end else if (!trial_wait) begin
      // a second clock of settling before the strobe clock: the segment gate bias and the gate
      // feed's dc level take up to about 80 ns to bring the output within 0.2 dB after a code step
      trial_wait <= 1'b1;
    end else if (!strobe) begin
      strobe <= 1'b1;
    end else begin
      // cmp comes from the comparator's SR latch, which holds the decision taken at the middle of
      // the strobe clock, so it is read at the edge that ends the strobe clock
      strobe <= 1'b0;
      trial_wait <= 1'b0;
      code <= (cmp ? code & ~trial : code) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

  // comparator strobe
  // cmpclk follows strobe half a clock late, so the trial code settles for two clocks and a half
  // before the comparator decides, and the latch has half a clock to settle before cmp is read.
  // manual stops a strobe that has not yet begun.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      cmpclk <= 1'b0;
    else
      cmpclk <= strobe & ~manual;

  // thermometer decode
  always_comb
    for (int k = 0; k < 16; k++)
      en[k] = (code >= 4'(k));

endmodule
