`timescale 1ns/1ps
// Edge-by-edge sequencing: reset values, TAP steps, CAL_DONE edge, reset phases and restarts.
module tb_sequence;

  localparam real PERIOD = 2.5;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic [59:0] Q = '0;
  wire  [64:0] TAP;
  wire  [15:1] PARK_LO, PARK_HI;
  wire  [59:0] EN;
  wire         CALMODE, CAL_DONE, CAL_ERR;
  wire  [3:0]  D;

  adc4_logic dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  `include "reference.svh"

  integer seed = 7;
  int     passed = 0;
  int     failed = 0;
  int     errors = 0;

  // comparator array: tap decisions in calibration, random decisions of clocked comparators after
  logic [59:0] decision = '0;
  int          decided_tap;

  always @(posedge CLK) begin
    decided_tap = tap_index(TAP);
    for (int i = 0; i < 60; i++)
      if (CALMODE) decision[i] = (trip[i] != NEVER) && (decided_tap >= trip[i]);
      else if (EN[i]) decision[i] = $dist_uniform(seed, 0, 1);
    Q <= #1.0 decision;
  end

  // a tap one-hot at every half cycle, independent of the cases below
  int tap_glitches = 0;
  always @(CLK) begin
    #0.6;
    if (tap_index(TAP) < 0) tap_glitches++;
  end

  task automatic expect_bit(input string what, input logic got, input logic want, input int edge_number);
    if (got !== want) begin
      errors++;
      if (errors < 20) $display("  edge %0d: %s is %b, expected %b", edge_number, what, got, want);
    end
  endtask

  // park lines of every group for a given selected tap
  task automatic expect_parks(input int selected, input int edge_number);
    for (int g = 1; g <= 15; g++) begin
      expect_bit($sformatf("PARK_LO[%0d]", g), PARK_LO[g], selected < window_low(4 * g - 4), edge_number);
      expect_bit($sformatf("PARK_HI[%0d]", g), PARK_HI[g], selected > window_high(4 * g - 4), edge_number);
    end
  endtask

  task automatic check_reset_state(input int edge_number);
    expect_bit("TAP at tap 0", TAP === 65'd1, 1'b1, edge_number);
    expect_parks(0, edge_number);
    expect_bit("EN all ones", EN === {60{1'b1}}, 1'b1, edge_number);
    expect_bit("CALMODE", CALMODE, 1'b1, edge_number);
    expect_bit("CAL_DONE", CAL_DONE, 1'b0, edge_number);
    expect_bit("CAL_ERR", CAL_ERR, 1'b0, edge_number);
    expect_bit("D zero", D === 4'd0, 1'b1, edge_number);
  endtask

  // outputs 0.3 ns after edge n, counted from the first edge after RST_N rises
  task automatic check_edge(input int n);
    int want_tap;
    want_tap = (n < 2) ? 0 : (n - 2 > 64) ? 64 : n - 2;
    expect_bit("TAP index", tap_index(TAP) == want_tap, 1'b1, n);
    expect_parks(want_tap, n);
    expect_bit("CALMODE", CALMODE, n < 72, n);
    expect_bit("CAL_DONE", CAL_DONE, n >= 72, n);
    expect_bit("CAL_ERR", CAL_ERR, (n >= 72) && expected_err, n);
    expect_bit("EN", EN === ((n < 72) ? {60{1'b1}} : expected_mask()), 1'b1, n);
    if (n < 76) expect_bit("D zero", D === 4'd0, 1'b1, n);
  endtask

  task automatic release_and_check(input real phase, input int last_edge);
    @(posedge CLK);
    #(phase) RST_N = 1'b1;
    for (int n = 1; n <= last_edge; n++) begin
      @(posedge CLK);
      #0.3 check_edge(n);
    end
  endtask

  task automatic finish_case(input string name);
    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s (%0d mismatches)", name, errors);
    end
    errors = 0;
  endtask

  task automatic hold_reset(input int cycles);
    RST_N = 1'b0;
    #0.1 check_reset_state(0);
    repeat (cycles) begin
      @(posedge CLK);
      #0.3 check_reset_state(0);
    end
  endtask

  real phases [8] = '{0.05, 0.3, 0.6, 1.0, 1.25, 1.7, 2.1, 2.45};

  initial begin
    for (int i = 0; i < 60; i++)
      trip[i] = (i % 4 == 3) ? NEVER : 4 * (i / 4 + 1) - 1 + i % 4;
    reference();

    // release at different phases of the clock
    foreach (phases[p]) begin
      hold_reset(3);
      release_and_check(phases[p], 78);
      finish_case($sformatf("release %.2f ns after an edge", phases[p]));
    end

    // asynchronous reset in conversion, then the shortest allowed reset
    @(negedge CLK);
    #0.4 RST_N = 1'b0;
    #0.1 check_reset_state(0);
    repeat (2) @(posedge CLK);
    #0.2 check_reset_state(0);
    release_and_check(1.1, 78);
    finish_case("reset in conversion, two-cycle reset");

    // short reset pulse in the middle of the ramp, then a clean second run
    hold_reset(3);
    release_and_check(0.7, 31);
    #0.9 RST_N = 1'b0;
    #0.1 check_reset_state(0);
    @(posedge CLK);
    @(posedge CLK);
    #0.2 check_reset_state(0);
    release_and_check(1.9, 78);
    finish_case("reset pulse at tap 29");

    // reset pulse one edge before CAL_DONE
    hold_reset(3);
    release_and_check(0.2, 71);
    #0.5 RST_N = 1'b0;
    #0.1 check_reset_state(0);
    repeat (3) @(posedge CLK);
    release_and_check(2.3, 78);
    finish_case("reset pulse at edge 71");

    // a second trip set with fewer than 15 comparators, so CAL_ERR is raised on edge 72
    for (int i = 0; i < 60; i++) trip[i] = (i < 12) ? 5 * i : NEVER;
    reference();
    hold_reset(3);
    release_and_check(1.4, 78);
    finish_case($sformatf("CAL_ERR set (expected CAL_ERR %0d)", expected_err));

    if (tap_glitches == 0) passed++;
    else begin
      failed++;
      $display("FAIL TAP one-hot at every half cycle (%0d violations)", tap_glitches);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #(PERIOD * 20000);
    $display("FAIL watchdog: simulation did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
