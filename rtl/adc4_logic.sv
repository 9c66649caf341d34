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
  logic [59:0] mask;
  logic        done;

  // The engine registers Q itself together with its window masks, and the encoder takes its own
  // copies of EN and CAL_DONE, so that the port registers drive only their pins. Q is masked
  // before its register, which leaves the encoder's first stage only the count.
  always_ff @(posedge CLK or negedge sync_rst_n)
    if (!sync_rst_n) q_reg <= '0;
    else             q_reg <= Q & mask;

  cal_engine engine (
    .clk        (CLK),
    .rst_n      (RST_N),
    .q          (Q),
    .tap        (TAP),
    .park_lo    (PARK_LO),
    .park_hi    (PARK_HI),
    .en         (EN),
    .calmode    (CALMODE),
    .cal_done   (CAL_DONE),
    .cal_err    (CAL_ERR),
    .mask       (mask),
    .done       (done),
    .sync_rst_n (sync_rst_n)
  );

  encoder datapath (
    .clk      (CLK),
    .rst_n    (sync_rst_n),
    .q        (q_reg),
    .en       ('1),
    .cal_done (done),
    .d        (D)
  );

endmodule
