`timescale 1ns/1ps
// Conversion code: D held at 0 until the first conversion, then the masked count of decision n - 3.
module tb_encoder;

  localparam real PERIOD = 2.5;
  localparam int CONVERSIONS = 300;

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

  integer seed = 99;
  int     passed = 0;
  int     failed = 0;
  int     errors = 0;

  // Comparators decide on the ladder in calibration. In conversion only the enabled ones are
  // clocked; they compare a random input level with their group's nominal threshold and flip now
  // and then, the others keep whatever they latched last.
  logic [59:0] decision = '0;
  logic [59:0] history [0:511];
  int          edge_count = 0;
  int          decided_tap, level;

  always @(posedge CLK) begin
    decided_tap = tap_index(TAP);
    level = $dist_uniform(seed, 0, 16);
    for (int i = 0; i < 60; i++)
      if (CALMODE) decision[i] = (trip[i] != NEVER) && (decided_tap >= trip[i]);
      else if (EN[i]) decision[i] = (level >= i / 4 + 1) ^ ($dist_uniform(seed, 0, 7) == 0);
    if (edge_count < 512) history[edge_count] = decision;
    Q <= #1.0 decision;
  end

  always @(posedge CLK) if (RST_N) edge_count <= edge_count + 1;

  function automatic int masked_count(logic [59:0] bits, logic [59:0] mask);
    return $countones(bits & mask);
  endfunction

  // run from reset release; edge n is the n-th rising edge after RST_N rises
  task automatic run_case(input string name, input real phase);
    reference();
    RST_N = 1'b0;
    #0.1;
    if (D !== 4'd0) begin
      errors++;
      $display("  D is %0d while RST_N is low", D);
    end
    repeat (3) @(posedge CLK);
    #(phase) RST_N = 1'b1;
    edge_count = 1;
    for (int n = 1; n <= 78 + CONVERSIONS; n++) begin
      @(posedge CLK);
      #0.3;
      if (n < 76) begin
        if (D !== 4'd0) begin
          errors++;
          if (errors < 10) $display("  edge %0d: D is %0d before the first conversion", n, D);
        end
      end else if (D !== 4'(masked_count(history[n - 3], EN))) begin
        errors++;
        if (errors < 10)
          $display("  edge %0d: D is %0d, expected %0d (decision of edge %0d)", n, D,
                   masked_count(history[n - 3], EN), n - 3);
      end
    end
    if (EN !== expected_mask()) begin
      errors++;
      $display("  EN %h, expected %h", EN, expected_mask());
    end
    if (errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL %s (%0d mismatches)", name, errors);
    end
    errors = 0;
  endtask

  initial begin
    for (int i = 0; i < 60; i++) begin
      trip[i] = 4 * (i / 4 + 1) + $dist_uniform(seed, -3, 4);
      if (trip[i] > 64) trip[i] = 64;
    end
    run_case("nominal spread", 1.3);

    for (int i = 0; i < 60; i++) trip[i] = (i < 9) ? 7 * i : NEVER;
    run_case("nine comparators trip (CAL_ERR)", 0.4);

    for (int i = 0; i < 60; i++) trip[i] = 64;
    run_case("all trip at tap 64", 2.2);

    for (int i = 0; i < 60; i++) trip[i] = 0;
    run_case("all trip at tap 0", 0.9);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #(PERIOD * 10000);
    $display("FAIL watchdog: simulation did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
