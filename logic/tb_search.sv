`timescale 1ns / 1ps

module tb_search;

  localparam time PERIOD = 40;
  localparam int SEARCH_CLOCKS = 16;
  localparam int HOLD_CLOCKS = 60;

  localparam real TGTREF = 0.9;
  localparam real K_TAP = 0.3265;
  localparam real TRIP_OFFSET_DB = 1.4;
  localparam real DRIVE_DBM = -9.4;

  // target plan
  // Targets keep MARGIN_DB from every code's trip, because the decision there is undefined.
  localparam real MARGIN_DB = 0.05;
  localparam real OUTSIDE_DB = 1.0;
  localparam real LOWEST_DBM = -60.0;
  localparam real HIGHEST_DBM = 40.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        manual = 1'b0;
  logic [3:0]  code_in = 4'd0;
  logic        cmp;
  logic [3:0]  code;
  logic [15:0] en;
  logic        cmpclk;
  logic        done;
  real         rfin_dbm = DRIVE_DBM;
  real         tgt = TGTREF;
  real         tgtref = TGTREF;

  int passed = 0;
  int failed = 0;

  sar_ctrl dut (.*);
  analog_response model (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic logic [15:0] thermometer(input logic [3:0] value);
    return 16'((17'h2 << value) - 17'h1);
  endfunction

  // target transfer
  function automatic real tgt_volts(input real target_dbm);
    return TGTREF + 2.0 * K_TAP * $sqrt(1.0e-3 * 10.0 ** ((target_dbm + TRIP_OFFSET_DB) / 10.0)
                                        * 50.0);
  endfunction

  function automatic bit above(input int n, input real target_dbm);
    return model.detector_volts(n, DRIVE_DBM, tgt_volts(target_dbm), TGTREF) > 0.0;
  endfunction

  // floor search
  function automatic int expected_code(input real target_dbm);
    for (int n = 15; n > 0; n--)
      if (!above(n, target_dbm))
        return n;
    return 0;
  endfunction

  // trip of each code by bisection
  // A code that is never above a target in the range gets a trip far below it, and one that is
  // always above gets a trip far above, which keeps the order of the trips.
  localparam real NO_TRIP_DB = 1.0e9;

  real trip_dbm [16];
  bit  has_trip [16];

  task automatic find_trips();
    real low;
    real high;
    real middle;

    for (int n = 0; n < 16; n++) begin
      has_trip[n] = above(n, LOWEST_DBM) && !above(n, HIGHEST_DBM);
      low = LOWEST_DBM;
      high = HIGHEST_DBM;
      repeat (60) begin
        middle = (low + high) / 2.0;
        if (above(n, middle))
          low = middle;
        else
          high = middle;
      end
      if (has_trip[n]) begin
        trip_dbm[n] = (low + high) / 2.0;
        $display("code %2d: output %6.2f dBm, trips at a target of %6.2f dBm", n,
                 model.output_dbm(n, DRIVE_DBM), trip_dbm[n]);
      end else if (above(n, HIGHEST_DBM)) begin
        trip_dbm[n] = NO_TRIP_DB;
        $display("code %2d: output %6.2f dBm, above every target from %.0f to %.0f dBm", n,
                 model.output_dbm(n, DRIVE_DBM), LOWEST_DBM, HIGHEST_DBM);
      end else begin
        trip_dbm[n] = -NO_TRIP_DB;
        $display("code %2d: output %6.2f dBm, above no target from %.0f to %.0f dBm", n,
                 model.output_dbm(n, DRIVE_DBM), LOWEST_DBM, HIGHEST_DBM);
      end
    end
  endtask

  // one target below the lowest trip, one between each two trips and one above the highest
  real targets [$];

  task automatic plan_targets();
    int previous;
    real nearest;
    int nearest_code;

    previous = -1;
    for (int n = 0; n < 16; n++)
      if (has_trip[n]) begin
        if (previous < 0)
          targets.push_back(trip_dbm[n] - OUTSIDE_DB);
        else
          targets.push_back((trip_dbm[previous] + trip_dbm[n]) / 2.0);
        previous = n;
      end
    if (previous >= 0)
      targets.push_back(trip_dbm[previous] + OUTSIDE_DB);

    foreach (targets[index]) begin
      nearest = NO_TRIP_DB;
      nearest_code = 0;
      for (int n = 0; n < 16; n++)
        if (has_trip[n] && (targets[index] - trip_dbm[n]) ** 2 < nearest ** 2) begin
          nearest = targets[index] - trip_dbm[n];
          nearest_code = n;
        end
      check(nearest ** 2 >= MARGIN_DB ** 2,
            $sformatf("target %.3f dBm is %.3f dB from the trip of code %0d", targets[index],
                      nearest, nearest_code));
    end
  endtask

  // monitors
  int strobes = 0;
  int manual_strobes = 0;
  int done_rises = 0;
  time done_time = 0;
  logic [15:0] results = 16'd0;

  always @(posedge cmpclk) begin
    strobes++;
    if (manual)
      manual_strobes++;
  end

  always @(posedge done) begin
    done_rises++;
    done_time = $time;
  end

  // sequences
  task automatic reset_dut();
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    start = 1'b0;
    manual = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // Raises start at offset after a rising edge, with start low for the two edges before, and
  // returns the time of the rising edge that samples it.
  task automatic raise_start(input time offset, output time edge_time);
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #offset;
    start = 1'b1;
    @(posedge clk);
    edge_time = $time;
  endtask

  task automatic wait_done(input int rises_before);
    for (int clock = 0; clock < 3 * SEARCH_CLOCKS && done_rises == rises_before; clock++)
      @(posedge clk);
    #1;
  endtask

  task automatic check_search(input int goal, input time edge_time, input int strobes_before,
                              input int rises_before, input string label);
    check(done_rises == rises_before + 1 && done_time - edge_time == SEARCH_CLOCKS * PERIOD,
          $sformatf("%s: done rose %0d times, last %0t after the start edge, expected once at %0t",
                    label, done_rises - rises_before, done_time - edge_time,
                    SEARCH_CLOCKS * PERIOD));
    check(code === 4'(goal) && en === thermometer(4'(goal)),
          $sformatf("%s: code %0d en %h, expected code %0d", label, code, en, goal));
    check(strobes - strobes_before == 4,
          $sformatf("%s: %0d strobes, expected 4", label, strobes - strobes_before));
    if (code === 4'(goal))
      results[goal] = 1'b1;
  endtask

  task automatic search(input real target_dbm, input time offset, input string label);
    time edge_time;
    int strobes_before;
    int rises_before;
    int goal;

    tgt = tgt_volts(target_dbm);
    goal = expected_code(target_dbm);
    strobes_before = strobes;
    rises_before = done_rises;
    raise_start(offset, edge_time);
    wait_done(rises_before);
    check_search(goal, edge_time, strobes_before, rises_before, label);
  endtask

  // code and done after a search hold, whether the code was right or not
  task automatic check_hold(input int clocks, input string label);
    logic [3:0] held;
    int strobes_before;
    int moved;

    held = code;
    strobes_before = strobes;
    moved = 0;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (code !== held || done !== 1'b1)
        moved++;
    end
    check(moved == 0 && strobes == strobes_before,
          $sformatf("%s: code or done moved on %0d of %0d clocks, %0d strobes", label, moved,
                    clocks, strobes - strobes_before));
  endtask

  initial begin
    time edge_time;
    time offset;
    bit monotone;
    int strobes_before;
    int rises_before;
    int goal;
    real target;

    $timeformat(-9, 0, " ns", 0);

    // model
    find_trips();
    monotone = 1'b1;
    for (int n = 1; n < 16; n++)
      monotone &= trip_dbm[n] > trip_dbm[n - 1];
    check(monotone, "the model's trips do not rise with the code");
    plan_targets();

    // idle after reset
    reset_dut();
    check(code === 4'd0 && en === 16'h0001 && cmpclk === 1'b0 && done === 1'b0,
          $sformatf("idle after reset: code %0d en %h cmpclk %b done %b", code, en, cmpclk, done));

    // start pulse between two rising edges
    strobes_before = strobes;
    @(posedge clk);
    #(PERIOD / 8);
    start = 1'b1;
    #(PERIOD / 2);
    start = 1'b0;
    repeat (SEARCH_CLOCKS + 4) @(posedge clk);
    #1;
    check(strobes == strobes_before && code === 4'd0 && done === 1'b0,
          $sformatf("unsampled start pulse: %0d strobes, code %0d, done %b",
                    strobes - strobes_before, code, done));

    // every target, start held high after done, then low
    // start rises just after a clock edge, at the falling edge or just before the next edge
    foreach (targets[index]) begin
      offset = index % 3 == 0 ? 1 : index % 3 == 1 ? PERIOD / 2 : PERIOD - 1;
      search(targets[index], offset,
             $sformatf("target %.3f dBm", targets[index]));
      check_hold(HOLD_CLOCKS, $sformatf("target %.3f dBm, start held", targets[index]));
      @(negedge clk);
      start = 1'b0;
      check_hold(5, $sformatf("target %.3f dBm, start low", targets[index]));
    end
    check(results == 16'hffff, $sformatf("codes reached by the searches %h", results));

    // second start edges during a search, the last sampled on the clock before done
    target = targets[targets.size() / 2];
    tgt = tgt_volts(target);
    goal = expected_code(target);
    strobes_before = strobes;
    rises_before = done_rises;
    raise_start(PERIOD / 2, edge_time);
    fork
      begin
        wait_done(rises_before);
        check_search(goal, edge_time, strobes_before, rises_before, "edges during a search");
      end
      begin
        repeat (3) @(negedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b1;
        repeat (8) @(negedge clk);
        start = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b1;
      end
    join
    check_hold(HOLD_CLOCKS, "edges during a search, start held");

    // reset ends the hold
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check(code === 4'd0 && done === 1'b0,
          $sformatf("reset after done: code %0d done %b", code, done));
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    start = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // manual follows code_in
    #(PERIOD / 4);
    manual = 1'b1;
    for (int value = 0; value < 16; value++) begin
      @(negedge clk);
      code_in = 4'(value);
      @(posedge clk);
      #1;
      check(code === 4'(value) && en === thermometer(4'(value)) && done === 1'b0
            && cmpclk === 1'b0,
            $sformatf("manual %0d: code %0d en %h done %b cmpclk %b", value, code, en, done,
                      cmpclk));
    end

    // start edge while manual
    strobes_before = strobes;
    raise_start(PERIOD / 2, edge_time);
    repeat (SEARCH_CLOCKS + 4) @(posedge clk);
    #1;
    check(strobes == strobes_before && code === 4'd15 && done === 1'b0,
          $sformatf("start edge while manual: %0d strobes, code %0d, done %b",
                    strobes - strobes_before, code, done));

    // manual raised inside the first strobe clock, before cmpclk rises
    #(PERIOD / 4);
    manual = 1'b0;
    code_in = 4'd3;
    tgt = tgt_volts(targets[1]);
    raise_start(PERIOD / 2, edge_time);
    strobes_before = strobes;
    rises_before = done_rises;
    repeat (6) @(posedge clk);
    #(PERIOD / 4);
    manual = 1'b1;
    repeat (SEARCH_CLOCKS + 4) @(posedge clk);
    #1;
    check(strobes == strobes_before && done_rises == rises_before && code === 4'd3,
          $sformatf("manual during a search: %0d strobes, %0d done rises, code %0d",
                    strobes - strobes_before, done_rises - rises_before, code));

    // search after manual is released
    #(PERIOD / 4);
    manual = 1'b0;
    repeat (2) @(posedge clk);
    target = targets[targets.size() - 2];
    search(target, PERIOD / 2, "search after manual");
    check_hold(10, "search after manual, start held");

    check(manual_strobes == 0, $sformatf("%0d strobes began while manual was high",
                                         manual_strobes));

    if (failed != 0)
      $fatal(0);
    $finish(0);
  end

  initial begin
    #(40000 * PERIOD);
    check(1'b0, "time-out");
    $fatal(0);
  end

  // The summary is printed from a final block so that it stays the last line after $fatal.
  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
