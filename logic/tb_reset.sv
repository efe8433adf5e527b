`timescale 1ns / 1ps

module tb_reset;

  localparam time PERIOD = 40;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        manual = 1'b0;
  logic [3:0]  code_in = 4'd0;
  logic        cmp = 1'b0;
  logic [3:0]  code;
  logic [15:0] en;
  logic        cmpclk;
  logic        done;

  int passed = 0;
  int failed = 0;
  int unknown_after_reset = 0;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  always @(posedge cmpclk)
    cmp <= #2 (code > 4'd9);

  function automatic int unknown_bits();
    logic [21:0] outputs;
    int count;

    outputs = {code, en, cmpclk, done};
    count = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic check_known(input string what);
    int count;

    count = unknown_bits();
    unknown_after_reset += count;
    if (count == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s: %0d unknown output bits (code %b en %b cmpclk %b done %b)",
               $time, what, count, code, en, cmpclk, done);
    end
  endtask

  task automatic check_reset_state(input string what);
    if (code === 4'd0 && en === 16'h0001 && cmpclk === 1'b0 && done === 1'b0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s: code %b en %b cmpclk %b done %b in reset", $time, what, code, en,
               cmpclk, done);
    end
  endtask

  // Asserts reset now, holds it for three clocks and releases it a quarter period after a rising
  // edge, then checks every clock for a while.
  task automatic reset_now(input string what, input int clocks);
    rst_n = 1'b0;
    #1;
    check_known({what, ", reset asserted"});
    check_reset_state({what, ", reset asserted"});
    repeat (3) @(posedge clk);
    #1;
    check_known({what, ", reset held"});
    check_reset_state({what, ", reset held"});
    #(PERIOD / 4 - 1);
    rst_n = 1'b1;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      check_known({what, ", after release"});
    end
  endtask

  task automatic reset_and_run(input string what, input int clocks);
    @(posedge clk);
    #(PERIOD / 4);
    reset_now(what, clocks);
  endtask

  // Starts a search from idle and asserts reset offset after the rising edge that comes the given
  // number of clocks after the sampled start edge. start falls while reset is held, so the logic
  // is idle again when the next call raises it.
  task automatic reset_in_search(input int clocks, input time offset);
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    repeat (clocks) @(posedge clk);
    #offset;
    fork
      reset_now($sformatf("search clock %0d, %s", clocks,
                          offset < PERIOD / 2 ? "clk high" : "clk low"), 4);
      #(PERIOD / 8) start = 1'b0;
    join
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up with the clock stopped
    #1;
    rst_n = 1'b0;
    #1;
    check_known("power-up, clock stopped");
    check_reset_state("power-up, clock stopped");
    #(2 * PERIOD);
    clock_on = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      check_known("power-up, after release");
    end

    // input states
    start = 1'b1;
    code_in = 4'd15;
    cmp = 1'b1;
    reset_and_run("start high", 20);

    manual = 1'b1;
    code_in = 4'd10;
    reset_and_run("manual high", 20);

    start = 1'b0;
    manual = 1'b0;
    cmp = 1'b0;
    code_in = 4'd0;
    reset_and_run("all inputs low", 20);

    // reset during a strobe
    start = 1'b0;
    repeat (2) @(negedge clk);
    start = 1'b1;
    wait (cmpclk === 1'b1);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_known("during a strobe, reset asserted");
    check_reset_state("during a strobe, reset asserted");
    #(PERIOD);
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      check_known("during a strobe, after release");
    end

    // unknown inputs while in reset
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    start = 1'bx;
    manual = 1'bx;
    code_in = 4'bxxxx;
    cmp = 1'bx;
    repeat (3) begin
      @(posedge clk);
      #1;
      check_known("unknown inputs, reset held");
      check_reset_state("unknown inputs, reset held");
    end
    start = 1'b1;
    manual = 1'b0;
    code_in = 4'd3;
    cmp = 1'b0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      check_known("unknown inputs, after release");
    end

    // every clock of a search and the clocks after done, in both halves of the clock
    start = 1'b0;
    repeat (20) @(posedge clk);
    for (int clock = 0; clock < 19; clock++) begin
      reset_in_search(clock, PERIOD / 4);
      reset_in_search(clock, 3 * PERIOD / 4);
    end

    // done
    start = 1'b0;
    repeat (2) @(negedge clk);
    start = 1'b1;
    for (int clock = 0; clock < 40 && done !== 1'b1; clock++)
      @(posedge clk);
    check_known("done, before reset");
    if (done === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: done did not rise before the reset", $time);
    end
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    reset_now("done", 20);

    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

  final begin
    $display("unknown output bits after reset: %0d", unknown_after_reset);
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
