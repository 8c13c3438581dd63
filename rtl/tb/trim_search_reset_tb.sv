// Reset test of trim_search and its d_cosim wrapper: no output may be unknown once rst_n is asserted.
`timescale 1ns / 1ps

module trim_search_reset_tb;

  localparam int  SCENARIOS = 3;
  localparam real HALF_PERIOD = 5000.0;
  localparam real SAMPLE_STEP = 50.0;
  localparam real RESET_TIME = 100.0;       // rst_n asserted
  localparam real RELEASE_TIME = 42500.0;   // rst_n released
  localparam real END_TIME = 350000.0;      // 30 cycles after the release

  logic clk [SCENARIOS];
  logic rst_n [SCENARIOS];
  logic high [SCENARIOS];

  logic [3:0] trim [SCENARIOS];
  logic       enable [SCENARIOS];
  logic       cal_done [SCENARIOS];
  logic       run [SCENARIOS];
  logic [6:0] out [SCENARIOS];

  // DESIGNS
  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    trim_search search (
      .clk      (clk[s]),
      .rst_n    (rst_n[s]),
      .high     (high[s]),
      .trim     (trim[s]),
      .enable   (enable[s]),
      .cal_done (cal_done[s]),
      .run      (run[s])
    );

    trim_search_cosim cosim (
      .in  ({clk[s], rst_n[s], high[s]}),
      .out (out[s])
    );

    // The comparator latch is unknown until its first strobe with the
    // replica enabled, and again once the search disables it.
    always @(posedge clk[s]) begin
      if (enable[s] === 1'b1) high[s] <= #5.0 (78.0 + 3.3 * trim[s]) > 102.0;
      else                    high[s] <= #5.0 1'bx;
    end
  end

  // STIMULUS
  task automatic run_clock(input int s, input real start, input logic first_level);
    #(start) clk[s] = first_level;
    forever #(HALF_PERIOD) clk[s] = !clk[s];
  endtask

  initial begin
    // Everything unknown, clock resolving low
    clk[0] = 1'bx;
    rst_n[0] = 1'bx;
    high[0] = 1'bx;

    // Clock and comparator low, rst_n unknown
    clk[1] = 1'b0;
    rst_n[1] = 1'bx;
    high[1] = 1'b0;

    // Everything unknown, clock resolving high in reset
    clk[2] = 1'bx;
    rst_n[2] = 1'bx;
    high[2] = 1'bx;

    fork
      run_clock(0, 2000.0, 1'b0);
      #(HALF_PERIOD) run_clock(1, 0.0, 1'b1);
      run_clock(2, 20000.0, 1'b1);
    join_none

    #(RESET_TIME);
    foreach (rst_n[s]) rst_n[s] = 1'b0;
    #(RELEASE_TIME - RESET_TIME);
    foreach (rst_n[s]) rst_n[s] = 1'b1;
  end

  // SAMPLING
  // Every SAMPLE_STEP and 1 ps after every clock edge, from the assertion of
  // rst_n to 30 cycles after its release.
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input int s);
    logic [4:0] unknown;
    unknown = {$isunknown(trim[s]), $isunknown(enable[s]), $isunknown(cal_done[s]),
               $isunknown(run[s]), $isunknown(out[s])};
    samples++;
    if (unknown != 0) begin
      unknown_outputs += $countones(unknown);
      $display("UNKNOWN scenario %0d at %.3f us: trim %b enable %b cal_done %b run %b out %b",
               s, $realtime / 1000.0, trim[s], enable[s], cal_done[s], run[s], out[s]);
    end
  endtask

  for (genvar s = 0; s < SCENARIOS; s++) begin : edges
    always @(clk[s]) if ($realtime > RESET_TIME) #0.001 sample(s);
  end

  initial begin
    #(RESET_TIME + 0.001);
    while ($realtime < END_TIME) begin
      for (int s = 0; s < SCENARIOS; s++) sample(s);
      #(SAMPLE_STEP);
    end
    for (int s = 0; s < SCENARIOS; s++)
      if (cal_done[s] !== 1'b1) $display("trim_search_reset_tb: scenario %0d has no cal_done", s);
    $display("trim_search_reset_tb: %0d samples", samples);
    if (samples == 0) $fatal(1, "trim_search_reset_tb: nothing was sampled");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
