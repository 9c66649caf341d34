// Digital part of adc4: Q register, calibration engine and encoder.
module adc4_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [59:0] Q,
  output logic [64:0] TAP,
  output logic [15:1] PARK_LO,
  output logic [15:1] PARK_HI,
  output logic [59:0] EN,
  output logic        CALMODE,
  output logic        CAL_DONE,
  output logic        CAL_ERR,
  output logic [3:0]  D
);

  logic        sync_rst_n;
  logic [59:0] q_reg;

  // Q register, shared by engine and encoder
  always_ff @(posedge CLK or negedge sync_rst_n)
    if (!sync_rst_n) q_reg <= '0;
    else             q_reg <= Q;

  cal_engine engine (
    .clk        (CLK),
    .rst_n      (RST_N),
    .q          (q_reg),
    .tap        (TAP),
    .park_lo    (PARK_LO),
    .park_hi    (PARK_HI),
    .en         (EN),
    .calmode    (CALMODE),
    .cal_done   (CAL_DONE),
    .cal_err    (CAL_ERR),
    .sync_rst_n (sync_rst_n)
  );

  encoder datapath (
    .clk      (CLK),
    .rst_n    (sync_rst_n),
    .q        (q_reg),
    .en       (EN),
    .cal_done (CAL_DONE),
    .d        (D)
  );

endmodule
