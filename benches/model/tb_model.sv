`timescale 1ns/1ps
// The logic around the real-number model: reset, calibration, then a full-scale sine of
// +cycles periods in +samples conversions, written to +codes. With +samples=0 the run ends at
// calibration and writes only the mask.
module tb_model;

  localparam real PERIOD = 2.5;
  localparam real STEP = 0.01;

  real  vdd = 1.2, vss = 0.0, vin, refp = 1.0, refn = 0.6;
  logic CLK = 1'b0;
  logic RST_N;
  wire  CLKL;
  wire  [64:0] TAP;
  wire  [15:1] PARK_LO, PARK_HI;
  wire  [59:0] EN, Q;
  wire  CALMODE, CAL_DONE, CAL_ERR;
  wire  [3:0] D;

  adc4_model analog (.VDD(vdd), .VSS(vss), .VIN(vin), .REFP(refp), .REFN(refn), .CLK(CLK),
                     .TAP(TAP), .PARK_LO(PARK_LO), .PARK_HI(PARK_HI), .EN(EN), .CALMODE(CALMODE),
                     .Q(Q), .CLKL(CLKL));
  adc4_logic logic_part (.CLK(CLKL), .RST_N(RST_N), .Q(Q), .TAP(TAP), .PARK_LO(PARK_LO),
                         .PARK_HI(PARK_HI), .EN(EN), .CALMODE(CALMODE), .CAL_DONE(CAL_DONE),
                         .CAL_ERR(CAL_ERR), .D(D));

  always #(PERIOD / 2) CLK = ~CLK;

  integer samples, cycles, fd, release_edge, done_edge, edge_count;
  string  codes_path;
  real    frequency;

  // input
  initial begin
    vin = (refp + refn) / 2.0;
    forever begin
      #(STEP);
      if (cycles > 0)
        vin = (refp + refn) / 2.0 + (refp - refn) / 2.0 * $sin(2.0 * 3.14159265358979 * frequency * $realtime);
    end
  end

  always @(posedge CLK) edge_count = edge_count + 1;

  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb_model: no +samples=N");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "tb_model: no +codes=FILE");
    if (samples > 0 && (cycles <= 0 || 2 * cycles >= samples))
      $fatal(1, "tb_model: %0d cycles in %0d samples", cycles, samples);
    frequency = (samples > 0) ? cycles / (samples * PERIOD) : 0.0;
    edge_count = 0;

    // reset asserted before the first edge, low for four cycles, released between edges
    #0.1 RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    #(PERIOD / 2) RST_N = 1'b1;
    release_edge = edge_count;

    fork
      wait (CAL_DONE === 1'b1);
      begin
        repeat (100) @(posedge CLK);
        $fatal(1, "tb_model: CAL_DONE did not rise within 100 cycles");
      end
    join_any
    disable fork;
    done_edge = edge_count + 1;

    fd = $fopen(codes_path, "w");
    if (fd == 0) $fatal(1, "tb_model: cannot write %s", codes_path);
    $fdisplay(fd, "# adc4 model: mask after calibration, then the codes");
    $fdisplay(fd, "cal_cycles %0d", done_edge - release_edge);
    $fdisplay(fd, "cal_err %0d", CAL_ERR);
    for (int k = 0; k < 60; k++) $fdisplay(fd, "en %0d %0d", k, EN[k]);
    $fdisplay(fd, "tap_faults %0d", analog.tap_faults);

    // codes, from the first one that the encoder lets through
    repeat (8) @(posedge CLK);
    for (int n = 0; n < samples; n++) begin
      @(posedge CLK);
      if ($isunknown(D)) $fatal(1, "tb_model: D unknown at sample %0d", n);
      $fdisplay(fd, "code %0d", D);
    end
    $fdisplay(fd, "end");
    $fclose(fd);
    $finish;
  end

endmodule
