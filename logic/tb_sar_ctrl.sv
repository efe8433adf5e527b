`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam time PERIOD = 40;
  localparam int SEARCH_CLOCKS = 16;
  localparam int HOLD_CLOCKS = 100;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        manual = 1'b0;
  logic [3:0]  code_in = 4'd0;
  logic        cmp = 1'b0;
  logic [3:0]  code;
  logic [15:0] en;
  logic        cmpclk;
  logic        done;

  int target = 0;
  int passed = 0;
  int failed = 0;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator model
  // The decision is taken on the strobe and held between strobes, as the SR latch does, so a
  // logic that reads cmp at the start of the strobe sees the previous decision.
  always @(posedge cmpclk)
    cmp <= #2 (code > target);

  function automatic logic [15:0] thermometer(input logic [3:0] value);
    return 16'((17'h2 << value) - 17'h1);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // monitors
  int strobes = 0;
  int strobe_clocks = 0;
  int long_strobes = 0;
  int manual_strobes = 0;
  int done_rises = 0;
  time done_time = 0;
  int en_errors = 0;
  logic [15:0] codes_seen = 16'd0;
  logic cmpclk_last = 1'b0;

  time code_time = 0;
  int early_strobes = 0;

  always @(code)
    code_time = $time;

  // the trial code settles for two clocks and a half before each strobe
  always @(posedge cmpclk) begin
    strobes++;
    if (manual)
      manual_strobes++;
    if ($time - code_time != 5 * PERIOD / 2)
      early_strobes++;
  end

  always @(posedge done) begin
    done_rises++;
    done_time = $time;
  end

  always @(posedge clk) begin
    if (cmpclk) begin
      strobe_clocks++;
      if (cmpclk_last)
        long_strobes++;
    end
    cmpclk_last = cmpclk;
  end

  always @(negedge clk)
    if (rst_n) begin
      codes_seen[code] = 1'b1;
      if (en !== thermometer(code)) begin
        en_errors++;
        if (en_errors <= 5)
          $display("en %h for code %0d at %0t", en, code, $time);
      end
    end

  // sequences
  task automatic reset_dut(input logic start_level);
    @(negedge clk);
    rst_n = 1'b0;
    start = start_level;
    manual = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Raises start at a falling edge and returns the time of the first rising edge that samples it.
  task automatic raise_start(output time edge_time);
    if (start) begin
      @(negedge clk);
      start = 1'b0;
      repeat (2) @(negedge clk);
    end
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    edge_time = $time;
  endtask

  task automatic finish_search(input int goal, input time edge_time, input string label);
    int rises_before;
    int strobes_before;
    int strobe_clocks_before;

    rises_before = done_rises;
    strobes_before = strobes;
    strobe_clocks_before = strobe_clocks;

    @(posedge clk);
    #1;
    check(!done, $sformatf("%s: done low one clock after the start edge", label));

    for (int clock = 0; clock < 3 * SEARCH_CLOCKS && done_rises == rises_before; clock++) begin
      @(posedge clk);
      #1;
    end

    check(done_rises == rises_before + 1,
          $sformatf("%s: done rose %0d times", label, done_rises - rises_before));
    check(done_time - edge_time == SEARCH_CLOCKS * PERIOD,
          $sformatf("%s: done after %0t, expected %0t", label, done_time - edge_time,
                    SEARCH_CLOCKS * PERIOD));
    check(code == goal, $sformatf("%s: code %0d, expected %0d", label, code, goal));
    check(en === thermometer(4'(goal)), $sformatf("%s: en %h after the search", label, en));
    check(strobes - strobes_before == 4,
          $sformatf("%s: %0d strobes, expected 4", label, strobes - strobes_before));
    check(strobe_clocks - strobe_clocks_before == 4,
          $sformatf("%s: cmpclk high for %0d clocks, expected 4", label,
                    strobe_clocks - strobe_clocks_before));
  endtask

  task automatic search(input int goal, input string label);
    time edge_time;

    target = goal;
    raise_start(edge_time);
    finish_search(goal, edge_time, label);
  endtask

  task automatic check_hold(input int goal, input int clocks, input string label);
    int strobes_before;
    int bad;

    strobes_before = strobes;
    bad = 0;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (code !== 4'(goal) || done !== 1'b1)
        bad++;
    end
    check(bad == 0, $sformatf("%s: code or done moved on %0d of %0d clocks", label, bad, clocks));
    check(strobes == strobes_before,
          $sformatf("%s: %0d strobes while holding", label, strobes - strobes_before));
  endtask

  initial begin
    time edge_time;
    int strobes_before;
    int rises_before;

    $timeformat(-9, 0, " ns", 0);

    // idle after reset
    reset_dut(1'b0);
    repeat (2) @(negedge clk);
    check(code == 4'd0 && en == 16'h0001 && !cmpclk && !done,
          $sformatf("idle after reset: code %0d en %h cmpclk %b done %b", code, en, cmpclk, done));

    // every target, start held high afterwards
    for (int goal = 0; goal < 16; goal++) begin
      search(goal, $sformatf("target %0d", goal));
      check_hold(goal, HOLD_CLOCKS, $sformatf("target %0d, start held", goal));
      @(negedge clk);
      start = 1'b0;
      check_hold(goal, 3, $sformatf("target %0d, start low", goal));
    end

    // second rising edge while done is high
    search(9, "first of two");
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    search(4, "second of two");
    check_hold(4, 20, "second of two");

    // start edges during a search
    target = 6;
    raise_start(edge_time);
    fork
      finish_search(6, edge_time, "start toggled during the search");
      begin
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (3) @(negedge clk);
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        start = 1'b1;
      end
    join
    check_hold(6, HOLD_CLOCKS, "start toggled during the search, start held");

    // one-clock start pulse
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    target = 11;
    raise_start(edge_time);
    fork
      finish_search(11, edge_time, "one-clock start pulse");
      begin
        @(negedge clk);
        start = 1'b0;
      end
    join
    check_hold(11, 20, "one-clock start pulse");

    // manual code
    @(negedge clk);
    manual = 1'b1;
    strobes_before = strobes;
    for (int value = 0; value < 16; value++) begin
      @(negedge clk);
      code_in = 4'(value);
      @(posedge clk);
      #1;
      check(code == 4'(value) && en === thermometer(4'(value)) && !done && !cmpclk,
            $sformatf("manual %0d: code %0d en %h done %b cmpclk %b", value, code, en, done,
                      cmpclk));
    end

    // start edge while manual
    code_in = 4'd5;
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    start = 1'b1;
    repeat (SEARCH_CLOCKS + 4) @(negedge clk);
    check(strobes == strobes_before && code == 4'd5 && !done,
          $sformatf("start while manual: %0d strobes, code %0d, done %b",
                    strobes - strobes_before, code, done));

    // leaving manual keeps its code and runs no search
    manual = 1'b0;
    repeat (SEARCH_CLOCKS + 4) @(negedge clk);
    check(strobes == strobes_before && code == 4'd5 && !done,
          $sformatf("after manual: %0d strobes, code %0d, done %b",
                    strobes - strobes_before, code, done));

    // manual during a search
    start = 1'b0;
    repeat (2) @(negedge clk);
    target = 13;
    code_in = 4'd2;
    raise_start(edge_time);
    repeat (6) @(negedge clk);
    manual = 1'b1;
    strobes_before = strobes;
    rises_before = done_rises;
    repeat (SEARCH_CLOCKS + 4) @(negedge clk);
    check(strobes == strobes_before && done_rises == rises_before && code == 4'd2 && !cmpclk,
          $sformatf("manual during a search: %0d strobes, code %0d, cmpclk %b",
                    strobes - strobes_before, code, cmpclk));
    manual = 1'b0;
    start = 1'b0;
    repeat (2) @(negedge clk);
    search(13, "search after manual");

    // start already high at reset release
    target = 7;
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    edge_time = $time;
    finish_search(7, edge_time, "start high at reset release");
    check_hold(7, HOLD_CLOCKS, "start high at reset release");

    // every code decoded
    check(en_errors == 0, $sformatf("en differs from the thermometer decode on %0d clocks",
                                    en_errors));
    check(codes_seen == 16'hffff, $sformatf("codes seen %h", codes_seen));
    check(long_strobes == 0, $sformatf("cmpclk high for more than one clock %0d times",
                                       long_strobes));
    check(manual_strobes == 0, $sformatf("%0d strobes while manual", manual_strobes));
    check(early_strobes == 0, $sformatf("%0d strobes not two clocks and a half after the code",
                                        early_strobes));

    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

  initial begin
    #(20000 * PERIOD);
    check(1'b0, "time-out");
    $fatal(0);
  end

  // The summary is printed from a final block so that it stays the last line after $fatal.
  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
