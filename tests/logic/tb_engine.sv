`timescale 1ns/1ps
// Calibration result against the sequential reference on directed and random trip sets.
module tb_engine;

  localparam real PERIOD = 2.5;
  int random_sets = 2400;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic [59:0] Q = '0;
  wire  [64:0] TAP;
  wire  [15:1] PARK_LO, PARK_HI;
  wire  [59:0] EN;
  wire         CALMODE, CAL_DONE, CAL_ERR;
  wire  [3:0]  D;

  adc4_logic dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  `include "reference.svh"

  integer seed = 20240611;
  bit     flicker = 0;
  int     passed = 0;
  int     failed = 0;

  // comparator array: each group decides on its CAL node at the edge, output settles 1 ns later
  // The node is the selected tap inside the window and the parked end outside it. A group whose
  // park lines disagree with TAP fails the case.
  logic [59:0] decision;
  int          decided_tap;
  int          seen_tap [16];
  bit          park_wrong;

  always @(posedge CLK) begin
    decided_tap = tap_index(TAP);
    for (int g = 1; g <= 15; g++) begin
      if (PARK_LO[g] !== (decided_tap < window_low(4 * g - 4))
          || PARK_HI[g] !== (decided_tap > window_high(4 * g - 4))) park_wrong = 1;
      seen_tap[g] = PARK_LO[g] ? window_low(4 * g - 4)
                  : PARK_HI[g] ? window_high(4 * g - 4) : decided_tap;
    end
    for (int i = 0; i < 60; i++) begin
      decision[i] = (trip[i] != NEVER) && (seen_tap[i / 4 + 1] >= trip[i]);
      if (flicker && decision[i] && seen_tap[i / 4 + 1] > trip[i]
          && seen_tap[i / 4 + 1] > window_low(i) && $dist_uniform(seed, 0, 3) == 0)
        decision[i] = 1'b0;
    end
    Q <= #1.0 decision;
  end

  function automatic int clamp_tap(int t);
    return (t < 0) ? 0 : (t > 64) ? 64 : t;
  endfunction

  int error_sets = 0;

  task automatic run_case(input string name, input real phase);
    bit ok;
    reference();
    error_sets += expected_err;
    RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    park_wrong = 0;
    #(phase) RST_N = 1'b1;
    repeat (71) @(posedge CLK);
    #0.4;
    ok = (CAL_DONE === 1'b0) && (CALMODE === 1'b1) && (EN === {60{1'b1}});
    @(posedge CLK);
    #0.4;
    ok = ok && (CAL_DONE === 1'b1) && (CALMODE === 1'b0) && (CAL_ERR === expected_err)
            && (EN === expected_mask()) && !park_wrong;
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: EN %h expected %h, CAL_ERR %b expected %b, CAL_DONE %b, park lines %s",
               name, EN, expected_mask(), CAL_ERR, expected_err, CAL_DONE,
               park_wrong ? "wrong" : "right");
      $write("  trips:");
      for (int i = 0; i < 60; i++) $write(" %0d", trip[i]);
      $write("\n");
    end
  endtask

  task automatic random_set(input int kind);
    int group, span, k;
    span = $dist_uniform(seed, 10, 25);
    for (int i = 0; i < 60; i++) begin
      group = i / 4 + 1;
      case (kind)
        0: trip[i] = clamp_tap($dist_normal(seed, 4 * group, 2) + $dist_uniform(seed, 0, 1));
        1: begin
          trip[i] = $dist_uniform(seed, 0, 65);
          if (trip[i] == 65) trip[i] = NEVER;
        end
        2: case ($dist_uniform(seed, 0, 5))
          0: trip[i] = NEVER;
          1: trip[i] = 0;
          2: trip[i] = 64;
          3: trip[i] = 4 * group;
          4: trip[i] = 4 * group + 1;
          default: trip[i] = $dist_uniform(seed, 0, 64);
        endcase
        3: trip[i] = ($dist_uniform(seed, 0, 6) == 0) ? $dist_uniform(seed, 0, 64) : NEVER;
        4: case ($dist_uniform(seed, 0, 9))
          0: trip[i] = NEVER;
          1, 2, 3, 4: trip[i] = $dist_uniform(seed, 0, 3);
          default: trip[i] = $dist_uniform(seed, 60, 64);
        endcase
        5: trip[i] = ($dist_uniform(seed, 0, 9) < 3) ? NEVER
                     : clamp_tap($dist_normal(seed, 4 * group, 6) + $dist_uniform(seed, 0, 1));
        6: trip[i] = 8 * $dist_uniform(seed, 0, 8);
        7: trip[i] = (i < span) ? $dist_uniform(seed, 0, 64) : NEVER;
        8: begin
          k = $dist_uniform(seed, 0, 3);
          trip[i] = clamp_tap($dist_uniform(seed, 0, 1) ? 4 * group - k : 4 * group + 1 + k);
        end
        default: trip[i] = clamp_tap($dist_normal(seed, 4 * group, 3) + $dist_uniform(seed, 0, 1));
      endcase
    end
  endtask

  function automatic int beyond(int t);
    return (t > 64) ? NEVER : t;
  endfunction

  task automatic directed_set(input int kind);
    for (int i = 0; i < 60; i++) begin
      case (kind)
        0: trip[i] = 0;
        1: trip[i] = NEVER;
        2: trip[i] = 64;
        3: trip[i] = 4 * (i / 4 + 1) - 1 + i % 4;
        4: trip[i] = (i % 4 == 0) ? 4 * (i / 4 + 1) : NEVER;
        5: trip[i] = (i % 4 == 0 && i < 56) ? 4 * (i / 4 + 1) : NEVER;
        6: trip[i] = (i < 15) ? i : NEVER;
        7: trip[i] = (i < 4) ? NEVER : 4 * (i / 4 + 1) + (i % 2);
        8: trip[i] = 32;
        9: trip[i] = (i < 15) ? 64 - i : NEVER;
        10: trip[i] = 59 - i;
        // window edges: high at the lowest tap, low at the highest, and both ends
        11: trip[i] = (i % 4 == 0) ? window_low(i) + 1 : window_low(i);
        12: trip[i] = (i % 4 == 0) ? window_high(i) : beyond(window_high(i) + 1);
        13: case (i % 4)
          0: trip[i] = window_low(i);
          1: trip[i] = window_low(i) + 1;
          2: trip[i] = window_high(i);
          default: trip[i] = beyond(window_high(i) + 1);
        endcase
        default: trip[i] = (i % 4 == 0) ? 4 * (i / 4 + 1) : (window_low(i) < 4 ? 0 : window_low(i) - 4);
      endcase
    end
  endtask

  string directed_names [15] = '{"all at tap 0", "none trips", "all at tap 64", "nominal spread",
                                 "one per threshold", "fourteen trip", "taps 0 to 14",
                                 "group 1 dead", "all at tap 32", "taps 64 down to 50",
                                 "descending", "high at the window's lowest tap",
                                 "low at the window's highest tap", "at both window ends",
                                 "below the window"};

  initial begin
    for (int k = 0; k < 15; k++) begin
      directed_set(k);
      run_case(directed_names[k], 0.3 + 0.2 * k);
    end
    if ($value$plusargs("sets=%d", random_sets)) ;
    for (int n = 0; n < random_sets; n++) begin
      random_set(n % 10);
      flicker = (n % 10 == 9);
      run_case($sformatf("random set %0d (kind %0d)", n, n % 10), 0.1 + 0.1 * (n % 23));
    end
    flicker = 0;
    $display("coverage: %0d sets with CAL_ERR, ties settled by the side rule %0d times, by index %0d times",
             error_sets, ties_by_side, ties_by_index);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

  initial begin
    #(PERIOD * 1.0e6);
    $display("FAIL watchdog: simulation did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $stop(0);
  end

endmodule
