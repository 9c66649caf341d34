`timescale 1ns/1ps
// Reset test of adc4_logic around the real-number model, with X on Q while RST_N is low
module tb_reset;

  localparam real PERIOD = 2.5;
  localparam int LAST_EDGE = 90;

  real  vdd = 1.2, vss = 0.0, vin = 0.8, refp = 1.0, refn = 0.6;
  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  wire  CLKL;
  wire  [64:0] TAP;
  wire  [15:1] PARK_LO, PARK_HI;
  wire  [59:0] EN, Q, q_model;
  wire  CALMODE, CAL_DONE, CAL_ERR;
  wire  [3:0] D;

  // Q is X while reset is held, and the gated comparators' Q is X once calibration is done
  logic q_unknown = 1'b1;
  assign Q = q_unknown ? {60{1'bx}} : (q_model & EN) | ({60{1'bx}} & ~EN);

  adc4_model analog (.VDD(vdd), .VSS(vss), .VIN(vin), .REFP(refp), .REFN(refn), .CLK(CLK),
                     .TAP(TAP), .PARK_LO(PARK_LO), .PARK_HI(PARK_HI), .EN(EN), .CALMODE(CALMODE),
                     .Q(q_model), .CLKL(CLKL));
  adc4_logic logic_part (.CLK(CLKL), .RST_N(RST_N), .Q(Q), .TAP(TAP), .PARK_LO(PARK_LO),
                         .PARK_HI(PARK_HI), .EN(EN), .CALMODE(CALMODE), .CAL_DONE(CAL_DONE),
                         .CAL_ERR(CAL_ERR), .D(D));

  always #(PERIOD / 2) CLK = ~CLK;

  initial forever begin
    #0.1;
    vin = refn + (refp - refn) * (0.5 + 0.5 * $sin(2.0 * 3.14159265358979 * $realtime / 37.9));
  end

  int checks = 0;
  int unknown_bits = 0;

  function automatic int unknowns(input logic [161:0] bits);
    int count;
    count = 0;
    for (int b = 0; b < 162; b++) if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_known(input string when);
    int count;
    checks++;
    count = unknowns({TAP, PARK_LO, PARK_HI, EN, CALMODE, CAL_DONE, CAL_ERR, D});
    unknown_bits += count;
    if (count != 0)
      $display("UNKNOWN %s: %0d bits (TAP %0d, PARK_LO %0d, PARK_HI %0d, EN %0d, CALMODE %b, CAL_DONE %b, CAL_ERR %b, D %b)",
               when, count, unknowns(162'(TAP)), unknowns(162'(PARK_LO)), unknowns(162'(PARK_HI)),
               unknowns(162'(EN)), CALMODE, CAL_DONE, CAL_ERR, D);
  endtask

  // Asserts RST_N `phase` after a logic edge, puts X on Q and checks from the second edge on,
  // just after each edge and at mid-cycle.
  task automatic reset_episode(input string name, input real phase, input int edges);
    @(posedge CLKL);
    #(phase);
    RST_N = 1'b0;
    q_unknown = 1'b1;
    @(posedge CLKL);
    for (int n = 2; n <= edges; n++) begin
      @(posedge CLKL);
      #0.05 check_known($sformatf("%s, edge %0d after RST_N fell", name, n));
      #1.25 check_known($sformatf("%s, mid-cycle after edge %0d", name, n));
    end
  endtask

  // Releases RST_N `phase` after a logic edge, with Q from the model, and checks up to edge last.
  task automatic release_episode(input string name, input real phase, input int last);
    @(posedge CLKL);
    #(phase);
    RST_N = 1'b1;
    q_unknown = 1'b0;
    for (int n = 1; n <= last; n++) begin
      @(posedge CLKL);
      #0.05 check_known($sformatf("%s, edge %0d after release", name, n));
      #1.25 check_known($sformatf("%s, mid-cycle after edge %0d after release", name, n));
    end
  endtask

  task automatic expect_done(input string name);
    if (CAL_DONE !== 1'b1) begin
      $display("UNKNOWN %s: CAL_DONE not high by edge %0d", name, LAST_EDGE);
      unknown_bits++;
    end
  endtask

  initial begin
    // power-up: RST_N driven high, every register unknown
    repeat (2) @(posedge CLKL);
    reset_episode("power-up", 0.6, 4);
    release_episode("after power-up", 0.9, LAST_EDGE);
    expect_done("after power-up");

    reset_episode("reset in conversion", 1.9, 5);
    release_episode("after the reset in conversion", 1.6, 22);

    reset_episode("reset at tap 21", 0.7, 3);
    release_episode("after the reset at tap 21", 2.2, 70);

    reset_episode("reset one edge before CAL_DONE", 0.2, 2);
    release_episode("after the reset one edge before CAL_DONE", 0.05, LAST_EDGE);
    expect_done("after the reset one edge before CAL_DONE");

    $display("%0d checks of %0d output bits", checks, 162);
    $display("unknown_bits = %0d", unknown_bits);
    $finish(0);
  end

  initial begin
    #(PERIOD * 1000);
    $display("UNKNOWN watchdog: the test did not finish");
    $display("unknown_bits = %0d", unknown_bits + 1);
    $finish(0);
  end

endmodule
