// Self-checking testbench of trim_search against a behavioural replica and comparator.
`timescale 1ns / 1ps

module trim_search_tb;

  localparam int  DONE_EDGE = 17;           // rising edges from release to cal_done
  localparam int  EXTRA_EDGES = 6;          // edges run after cal_done
  localparam real RESOLVE_START = 1.0;      // ns after the strobe

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       high = 1'b0;
  logic [3:0] trim;
  logic       enable;
  logic       cal_done;
  logic       run;

  trim_search dut (.*);

  // CLOCK
  real high_time = 5000.0;
  real low_time = 5000.0;

  always begin
    #(low_time) clk = 1'b1;
    #(high_time) clk = 1'b0;
  end

  // REPLICA AND COMPARATOR
  // gain(c) rises with c by 4.2 % at code 0 and 2.7 % at code 15, and the
  // divider threshold of 102 lies between codes 7 and 8.
  function automatic real gain(input logic [3:0] code);
    return 78.0 + 3.3 * code;
  endfunction

  real threshold = 102.0;
  real decision_delay = 5.0;                // StrongARM and SR latch, from the rising edge
  bit  flip_after_fall = 1'b0;
  real flip_delay = 0.1;                    // from the falling edge
  integer seed = 7;

  // At each strobe the latch shows the opposite of its new decision from
  // RESOLVE_START until decision_delay, the worst a resolving StrongARM can do.
  // While the comparator is disabled its output is random.
  always @(posedge clk) begin : comparator
    logic decision;
    if (enable === 1'b1) decision = gain(trim) > threshold;
    else                 decision = $random(seed) & 1;
    if (decision_delay > RESOLVE_START) high <= #(RESOLVE_START) !decision;
    high <= #(decision_delay) decision;
  end

  // A late change of the latch just after the falling edge must not be taken.
  always @(negedge clk) begin
    if (flip_after_fall) high <= #(flip_delay) !high;
  end

  // REFERENCE SEQUENCE
  // The search keeps the largest code whose gain does not exceed the
  // threshold, or code 0 when every code exceeds it.
  function automatic logic [3:0] expected_code(input real level);
    logic [3:0] chosen = '0;
    for (int c = 0; c < 16; c++)
      if (gain(c) <= level) chosen = c;
    return chosen;
  endfunction

  // Trial codes 1000, then a kept prefix and the next bit, two edges each.
  function automatic logic [3:0] expected_trim(input int count, input logic [3:0] chosen);
    logic [3:0] kept;
    int decided;
    if (count < 9) return '0;
    if (count >= DONE_EDGE) return chosen;
    decided = (count - 9) / 2;
    kept = 4'hF << (4 - decided);
    return (chosen & kept) | (4'b1000 >> decided);
  endfunction

  // CHECKS
  int    failures = 0;
  int    searches = 0;
  string case_name = "";
  int    edges = 0;                         // rising edges since rst_n rose
  int    done_rises = 0;
  logic [3:0] code = '0;
  realtime last_edge = -1.0;
  realtime last_reset = -1.0;

  function automatic string bits(input logic [3:0] value);
    return $sformatf("%b", value);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s, threshold %.3f, edge %0d, %.4f us: %s",
             case_name, threshold, edges, $realtime / 1000.0, message);
  endtask

  task automatic check_reset_values(input string when);
    if (trim !== 4'b0000 || enable !== 1'b0 || cal_done !== 1'b0 || run !== 1'b0)
      fail($sformatf("%s: trim %b enable %b cal_done %b run %b, expected the reset values",
                     when, trim, enable, cal_done, run));
  endtask

  always @(posedge clk) begin
    last_edge = $realtime;
    if (rst_n === 1'b1) edges++;
    #0.001;
    if (rst_n !== 1'b1 || edges == 0) begin
      check_reset_values("clock edge in reset");
    end else begin
      if (trim !== expected_trim(edges, code))
        fail($sformatf("trim %b, expected %b", trim, expected_trim(edges, code)));
      if (enable !== (edges < DONE_EDGE))
        fail($sformatf("enable %b, expected %b", enable, edges < DONE_EDGE));
      if (cal_done !== (edges >= DONE_EDGE))
        fail($sformatf("cal_done %b, expected %b", cal_done, edges >= DONE_EDGE));
      if (run !== cal_done)
        fail($sformatf("run %b with cal_done %b", run, cal_done));
    end
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    edges = 0;
    done_rises = 0;
    #0.001 check_reset_values("rst_n asserted");
  end

  always @(posedge cal_done) done_rises++;

  // Outputs may change only on a rising clock edge or when rst_n is asserted.
  always @(trim, enable, cal_done, run) begin
    if ($realtime != last_edge && $realtime != last_reset)
      fail($sformatf("outputs changed between clock edges (trim %b enable %b cal_done %b run %b)",
                     trim, enable, cal_done, run));
  end

  // STIMULUS
  task automatic assert_reset;
    @(negedge clk);
    #(low_time / 2.0) rst_n = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // release_offset is the release time before (negative) or after (positive)
  // a rising edge; 0 releases in the middle of the low phase.
  task automatic release_reset(input real release_offset);
    if (release_offset < 0.0) begin
      @(negedge clk);
      #(low_time + release_offset) rst_n = 1'b1;
    end else if (release_offset > 0.0) begin
      @(posedge clk);
      #(release_offset) rst_n = 1'b1;
    end else begin
      @(negedge clk);
      #(low_time / 2.0) rst_n = 1'b1;
    end
  endtask

  task automatic finish_search;
    while (edges < DONE_EDGE + EXTRA_EDGES) @(posedge clk);
    #0.01;
    if (done_rises != 1)
      fail($sformatf("cal_done rose %0d times, expected once", done_rises));
    if (trim !== code)
      fail($sformatf("chosen code %b, expected %s", trim, bits(code)));
    searches++;
  endtask

  task automatic search(input real level, input real release_offset = 0.0);
    assert_reset();
    threshold = level;
    code = expected_code(level);
    release_reset(release_offset);
    finish_search();
  endtask

  // rst_n falls pulse_delay after rising edge pulse_edge and stays low for
  // pulse_width; the search restarts from that release.
  task automatic search_with_pulse(input real level, input int pulse_edge,
                                   input real pulse_delay, input real pulse_width);
    assert_reset();
    threshold = level;
    code = expected_code(level);
    release_reset(0.0);
    while (edges < pulse_edge) @(posedge clk);
    #(pulse_delay) rst_n = 1'b0;
    #(pulse_width) rst_n = 1'b1;
    finish_search();
  endtask

  // THRESHOLDS
  // Just below, at and just above the gain of every code, and the design's 102.
  real levels[$];

  initial begin
    for (int c = 0; c < 16; c++) begin
      levels.push_back(gain(c) - 0.01);
      levels.push_back(gain(c));
      levels.push_back(gain(c) + 0.01);
    end
    levels.push_back(102.0);
  end

  task automatic sweep(input string name, input real release_offset = 0.0);
    case_name = name;
    foreach (levels[i]) search(levels[i], release_offset);
  endtask

  task automatic sweep_with_pulse(input string name, input int pulse_edge,
                                  input real pulse_delay, input real pulse_width);
    case_name = name;
    foreach (levels[i]) search_with_pulse(levels[i], pulse_edge, pulse_delay, pulse_width);
  endtask

  // CASES
  // Legal clock at 100 kHz: period 10 us, high and low times 4.5 to 5.5 us.
  initial begin
    #1;

    // NORMAL OPERATION
    sweep("nominal clock, decision 5 ns");
    decision_delay = 3.0;
    sweep("decision 3 ns after the rising edge");
    decision_delay = 7.0;
    sweep("decision 7 ns after the rising edge");

    // CLOCK HIGH AND LOW TIMES
    high_time = 4500.0;
    low_time = 5500.0;
    sweep("high 4.5 us, low 5.5 us");
    high_time = 5500.0;
    low_time = 4500.0;
    sweep("high 5.5 us, low 4.5 us");
    high_time = 5000.0;
    low_time = 5000.0;

    // DECISION AT THE FALLING EDGE
    decision_delay = high_time - 0.1;
    sweep("decision settles 0.1 ns before the falling edge");
    high_time = 4500.0;
    low_time = 5500.0;
    decision_delay = high_time - 0.1;
    sweep("high 4.5 us, decision settles 0.1 ns before the falling edge");
    high_time = 5000.0;
    low_time = 5000.0;
    decision_delay = 5.0;
    flip_after_fall = 1'b1;
    sweep("latch flips 0.1 ns after the falling edge");
    flip_after_fall = 1'b0;

    // RESET RELEASE AT A RISING EDGE
    sweep("rst_n released 1 ns before a rising edge", -1.0);
    sweep("rst_n released 1 ns after a rising edge", 1.0);

    // RESET DURING THE SEARCH
    sweep_with_pulse("rst_n low for 5 us in the wait", 4, 7500.0, 5000.0);
    for (int comparison = 1; comparison <= 4; comparison++)
      sweep_with_pulse($sformatf("rst_n low for 5 us across comparison %0d", comparison),
                       9 + 2 * (comparison - 1), 7500.0, 5000.0);
    sweep_with_pulse("rst_n low for 20 ns just before the second decision", 12,
                     9900.0, 20.0);
    sweep_with_pulse("rst_n low for 20 ns across the last decision", 16,
                     9990.0, 20.0);
    sweep_with_pulse("rst_n low for 5 us after cal_done", 19, 2500.0, 5000.0);

    $display("trim_search_tb: %0d searches", searches);
    if (searches == 0) fail("no search ran");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
