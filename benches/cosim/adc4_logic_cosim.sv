`timescale 1ns/1ps
// d_cosim wrapper of adc4_logic: one input vector, one output vector, outputs 0.5 ns after the edge.
// The Icarus shim of ngspice keeps each port in one 32-bit word, so din and dout are split into
// ports of at most 32 bits. Declared from the top bit down, they still map to the d_cosim vectors
// in the order din[61] .. din[0] and dout[161] .. dout[0].
module adc4_logic_cosim (
  input  logic [61:32]   din_61_32,
  input  logic [31:0]    din_31_0,
  output logic [161:132] dout_161_132,
  output logic [131:100] dout_131_100,
  output logic [99:68]   dout_99_68,
  output logic [67:36]   dout_67_36,
  output logic [35:4]    dout_35_4,
  output logic [3:0]     dout_3_0
);

  logic [61:0]  din;
  logic [161:0] dout;

  assign din = {din_61_32, din_31_0};
  assign {dout_161_132, dout_131_100, dout_99_68, dout_67_36, dout_35_4, dout_3_0} = dout;

  logic [64:0]  tap;
  logic [15:1]  park_lo, park_hi;
  logic [59:0]  en;
  logic         calmode, cal_done, cal_err;
  logic [3:0]   d;
  logic [161:0] outputs;

  adc4_logic core (
    .CLK      (din[0]),
    .RST_N    (din[1]),
    .Q        (din[61:2]),
    .TAP      (tap),
    .PARK_LO  (park_lo),
    .PARK_HI  (park_hi),
    .EN       (en),
    .CALMODE  (calmode),
    .CAL_DONE (cal_done),
    .CAL_ERR  (cal_err),
    .D        (d)
  );

  assign outputs = {park_hi, park_lo, d, cal_err, cal_done, calmode, en, tap};

  // transport delay, so every edge reaches the analog side
  initial dout = '0;
  always @(outputs) dout <= #0.5 outputs;

endmodule
