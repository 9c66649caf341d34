`timescale 1ns/1ps
// adc4_logic around the real-number model, checked against the reference assignment rule
module tb_logic;

  localparam real PERIOD = 2.5;
  localparam int DONE_EDGE = 72;
  localparam int CODE_EDGE = 76;
  localparam int CONVERSIONS = 8;
  localparam int LAST_EDGE = CODE_EDGE + CONVERSIONS - 1;
  localparam int DIRECTED = 14;
  localparam int RESET_CASES = 24;

  real  vdd = 1.2, vss = 0.0, vin = 0.8, refp = 1.0, refn = 0.6;
  logic CLK = 1'b0;
  logic RST_N = 1'b1;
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

  `include "reference.svh"

  integer seed = 1;
  int     random_instances = 100;
  int     failures = 0;
  int     checks = 0;
  int     instances = 0;
  int     noisy_instances = 0;
  int     error_instances = 0;
  int     high_at_window_low = 0;
  int     never_in_window = 0;
  int     restarts = 0;
  string  case_name;
  real    lsb;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // triangle input, a little wider than full scale
  initial forever begin
    real cycle, level;
    #0.1;
    cycle = $realtime / 41.3;
    cycle = cycle - $floor(cycle);
    level = (cycle < 0.5) ? 2.0 * cycle : 2.0 - 2.0 * cycle;
    vin = refn - 0.02 + (refp - refn + 0.04) * level;
  end

  // random numbers
  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // model figures
  task automatic nominal_figures();
    for (int t = 0; t <= 64; t++) analog.tap_ratio[t] = t / 64.0;
    for (int g = 1; g <= 15; g++) begin
      analog.kick[g] = 0.4e-3;
      analog.cal_error[g] = (g % 2 == 0) ? 1.5e-3 : -1.0e-3;
      analog.aperture[g] = 0.1 + 0.01 * g;
    end
    analog.noise_rms = 0.0;
    analog.clk_to_q = 0.8;
    analog.clock_delay = 0.25;
  endtask

  task automatic random_figures(input real sigma, input bit noisy);
    analog.tap_ratio[0] = 0.0;
    analog.tap_ratio[64] = 1.0;
    for (int t = 1; t < 64; t++) analog.tap_ratio[t] = t / 64.0 + 1.5e-4 * normal();
    for (int g = 1; g <= 15; g++) begin
      analog.kick[g] = uniform(-0.75e-3, 0.75e-3);
      analog.cal_error[g] = uniform(-2.5e-3, 2.5e-3);
      analog.aperture[g] = uniform(0.05, 0.3);
    end
    for (int k = 0; k < 60; k++) analog.trip[k] = refn + lsb * (k / 4 + 1) + sigma * lsb * normal();
    analog.noise_rms = noisy ? uniform(0.3e-3, 1.0e-3) : 0.0;
    analog.clk_to_q = uniform(0.6, 1.0);
    analog.clock_delay = uniform(0.1, 0.3);
  endtask

  function automatic real tap_voltage(input int t);
    return refn + (refp - refn) * analog.tap_ratio[t];
  endfunction

  // Trip voltages that make each comparator's first high on its CAL node fall on the tap in trip[].
  task automatic place_trips();
    real offset;
    for (int i = 0; i < 60; i++) begin
      offset = analog.cal_error[i / 4 + 1];
      if (trip[i] == NEVER || trip[i] > 64) analog.trip[i] = refp + 4.0 * lsb;
      else if (trip[i] <= 0) analog.trip[i] = tap_voltage(0) + offset - lsb;
      else analog.trip[i] = (tap_voltage(trip[i] - 1) + tap_voltage(trip[i])) / 2.0 + offset;
    end
  endtask

  // directed trip taps
  function automatic int beyond(input int t);
    return (t > 64) ? NEVER : t;
  endfunction

  function automatic int tie_pair(input int i);
    int j;
    j = i / 4 + 1;
    return (i % 4 == 0) ? 4 * j : (i % 4 == 1) ? 4 * j + 1 : NEVER;
  endfunction

  string directed_names [DIRECTED] = '{
    "nominal spread", "ties after a lower choice", "ties after an upper choice",
    "tie side switching at thresholds 5 and 10", "no comparator trips (CAL_ERR)",
    "fourteen comparators trip (CAL_ERR)", "twelve comparators trip (CAL_ERR)",
    "high at the window's lowest tap", "low at the window's highest tap", "at both window ends",
    "one comparator per threshold, the rest never high", "all high at tap 0", "all first high at tap 64",
    "three of four below their window"};

  task automatic directed_taps(input int kind);
    int j;
    for (int i = 0; i < 60; i++) begin
      j = i / 4 + 1;
      case (kind)
        0: trip[i] = 4 * j - 1 + i % 4;
        1: trip[i] = tie_pair(i);
        2: trip[i] = (i % 4 == 0) ? 4 * j + 1 : (i % 4 == 1) ? 4 * j : NEVER;
        3: if (j == 5) trip[i] = (i % 4 == 0) ? 4 * j + 2 : NEVER;
           else if (j == 10) trip[i] = (i % 4 == 0) ? 4 * j - 1 : NEVER;
           else trip[i] = tie_pair(i);
        4: trip[i] = NEVER;
        5: trip[i] = (i % 4 == 0 && i < 56) ? 4 * j : NEVER;
        6: trip[i] = (i < 12) ? 5 * i : NEVER;
        7: trip[i] = (i % 4 == 0) ? window_low(i) + 1 : window_low(i);
        8: trip[i] = (i % 4 == 0) ? window_high(i) : beyond(window_high(i) + 1);
        9: case (i % 4)
          0: trip[i] = window_low(i);
          1: trip[i] = window_low(i) + 1;
          2: trip[i] = window_high(i);
          default: trip[i] = beyond(window_high(i) + 1);
        endcase
        10: trip[i] = (i % 4 == 2) ? 4 * j + 1 : NEVER;
        11: trip[i] = 0;
        12: trip[i] = 64;
        default: trip[i] = (i % 4 == 0) ? 4 * j : (window_low(i) < 4) ? 0 : window_low(i) - 4;
      endcase
    end
  endtask

  // Random taps: symmetric pairs about each threshold, which tie often, or the window's edges.
  task automatic random_taps(input int kind);
    int j, k;
    for (int i = 0; i < 60; i++) begin
      j = i / 4 + 1;
      k = $dist_uniform(seed, 0, 3);
      if (kind == 0) trip[i] = $dist_uniform(seed, 0, 1) ? 4 * j - k : 4 * j + 1 + k;
      else case ($dist_uniform(seed, 0, 5))
        0: trip[i] = window_low(i);
        1: trip[i] = window_low(i) + 1;
        2: trip[i] = window_high(i);
        3: trip[i] = beyond(window_high(i) + 1);
        4: trip[i] = NEVER;
        default: trip[i] = 4 * j - k + $dist_uniform(seed, 0, 1) * (2 * k + 1);
      endcase
      if (trip[i] != NEVER && trip[i] < 0) trip[i] = 0;
      if (trip[i] != NEVER && trip[i] > 64) trip[i] = 64;
    end
  endtask

  // decisions on the CAL nodes
  // For a window starting at tap 0 the engine takes the last decision on tap 0 before the ramp, so
  // the decision at a window's lowest tap is overwritten rather than latched.
  bit observing = 0;
  bit high_at_low [60];
  int first_high [60];
  int low_tap [60];
  int high_tap [60];

  initial
    for (int i = 0; i < 60; i++) begin
      low_tap[i] = window_low(i);
      high_tap[i] = window_high(i);
    end

  always @(posedge CLK) begin : observe
    int t;
    bit calibrating;
    t = tap_index(TAP);
    calibrating = (CALMODE === 1'b1);
    #(analog.clk_to_q + 0.05);
    if (observing && calibrating && t >= 0)
      for (int i = 0; i < 60; i++)
        if (t == low_tap[i]) high_at_low[i] = (Q[i] === 1'b1);
        else if (t > low_tap[i] && t <= high_tap[i] && Q[i] === 1'b1 && first_high[i] == NEVER)
          first_high[i] = t;
  end

  // TAP one-hot and park lines, every cycle
  bit monitoring = 0;
  int onehot_errors = 0;
  int park_errors = 0;

  always @(posedge CLKL) if (monitoring) begin : every_cycle
    int t;
    #0.4;
    t = tap_index(TAP);
    if ($isunknown(TAP) || t < 0) onehot_errors++;
    else
      for (int g = 1; g <= 15; g++)
        if (PARK_LO[g] !== (t < low_tap[4 * g - 4]) || PARK_HI[g] !== (t > high_tap[4 * g - 4]))
          park_errors++;
  end

  // Q as each logic clock edge registers it
  logic [59:0] q_seen [3];

  always @(posedge CLKL) begin
    q_seen[2] = q_seen[1];
    q_seen[1] = q_seen[0];
    q_seen[0] = Q;
  end

  // one calibration
  int          ramp_errors, sequence_errors, zero_errors, held_errors, reset_errors;
  int          faults_before;
  bit          compare_clean = 0;
  logic [59:0] clean_mask, mask;
  logic        clean_err, err;

  task automatic clear_tallies();
    ramp_errors = 0;
    sequence_errors = 0;
    zero_errors = 0;
    held_errors = 0;
    reset_errors = 0;
    onehot_errors = 0;
    park_errors = 0;
    faults_before = analog.tap_faults;
  endtask

  task automatic hold_reset(input real phase, input int edges);
    @(posedge CLKL);
    #(phase) RST_N = 1'b0;
    for (int n = 1; n <= edges; n++) begin
      @(posedge CLKL);
      #0.5;
      if (TAP !== 65'd1 || PARK_LO !== 15'b111111111111000 || PARK_HI !== '0 || EN !== '1
          || CALMODE !== 1'b1 || CAL_DONE !== 1'b0 || CAL_ERR !== 1'b0 || D !== 4'd0)
        reset_errors++;
    end
  endtask

  task automatic release_reset(input real phase);
    @(posedge CLKL);
    #(phase);
    for (int i = 0; i < 60; i++) begin
      high_at_low[i] = 0;
      first_high[i] = NEVER;
    end
    observing = 1;
    RST_N = 1'b1;
  endtask

  task automatic judge_assignment();
    int derived [60];
    int observed [60];
    int mismatches, want;

    for (int i = 0; i < 60; i++) begin
      derived[i] = NEVER;
      for (int t = 64; t >= 0; t--)
        if (tap_voltage(t) + analog.cal_error[i / 4 + 1] > analog.trip[i]) derived[i] = t;
      observed[i] = high_at_low[i] ? window_low(i) : first_high[i];
    end

    // With noise the observed decisions are the only record of the trips.
    if (analog.noise_rms == 0.0) begin
      mismatches = 0;
      for (int i = 0; i < 60; i++) begin
        trip[i] = derived[i];
        want = recorded_trip(i);
        trip[i] = observed[i];
        if (recorded_trip(i) != want) mismatches++;
      end
      check(mismatches == 0,
            $sformatf("the model's comparators presented other trip taps than their figures give at %0d comparators",
                      mismatches));
    end
    for (int i = 0; i < 60; i++) trip[i] = (analog.noise_rms == 0.0) ? derived[i] : observed[i];

    for (int i = 0; i < 60; i++) begin
      if (high_at_low[i]) high_at_window_low++;
      else if (first_high[i] == NEVER) never_in_window++;
    end

    reference();
    error_instances += expected_err;
    check(EN === expected_mask(), $sformatf("EN %h, reference %h", EN, expected_mask()));
    check(CAL_ERR === expected_err, $sformatf("CAL_ERR %b, reference %b", CAL_ERR, expected_err));
    if (compare_clean)
      check(EN === clean_mask && CAL_ERR === clean_err,
            $sformatf("after the restart EN %h and CAL_ERR %b, clean run %h and %b",
                      EN, CAL_ERR, clean_mask, clean_err));
    mask = EN;
    err = CAL_ERR;
  endtask

  // Follows the logic from the first edge after release to edge last, 0.5 ns after each edge.
  task automatic follow(input int last);
    int want;
    for (int n = 1; n <= last; n++) begin
      @(posedge CLKL);
      #0.5;
      want = (n < 2) ? 0 : (n - 2 > 64) ? 64 : n - 2;
      if (tap_index(TAP) != want) ramp_errors++;
      if (n < DONE_EDGE) begin
        if (CALMODE !== 1'b1 || CAL_DONE !== 1'b0 || CAL_ERR !== 1'b0 || EN !== '1) sequence_errors++;
      end else if (CALMODE !== 1'b0 || CAL_DONE !== 1'b1) sequence_errors++;
      if (n == DONE_EDGE) begin
        observing = 0;
        judge_assignment();
      end
      if (n > DONE_EDGE && (EN !== mask || CAL_ERR !== err)) held_errors++;
      if (n < CODE_EDGE) begin
        if (D !== 4'd0) zero_errors++;
      end else
        check(D === 4'($countones(q_seen[2] & EN)),
              $sformatf("D %0d at edge %0d, ones-count of Q under EN %0d", D, n,
                        $countones(q_seen[2] & EN)));
    end
    check(ramp_errors == 0, $sformatf("TAP off its ramp at %0d edges", ramp_errors));
    check(sequence_errors == 0,
          $sformatf("CALMODE, CAL_DONE, CAL_ERR or EN off the edge-%0d change at %0d edges",
                    DONE_EDGE, sequence_errors));
    check(zero_errors == 0, $sformatf("D not 0 before edge %0d at %0d edges", CODE_EDGE, zero_errors));
    check(held_errors == 0, $sformatf("EN or CAL_ERR moved after edge %0d at %0d edges", DONE_EDGE, held_errors));
    check(reset_errors == 0, $sformatf("outputs off their reset values at %0d edges of reset", reset_errors));
    check(onehot_errors == 0 && analog.tap_faults == faults_before,
          $sformatf("TAP not one-hot at %0d logic edges and %0d decisions", onehot_errors,
                    analog.tap_faults - faults_before));
    check(park_errors == 0, $sformatf("park lines disagree with TAP %0d times", park_errors));
    clear_tallies();
  endtask

  task automatic start(input string name);
    case_name = name;
    instances++;
    compare_clean = 0;
    hold_reset(0.3, 2);
  endtask

  // reset mid-ramp
  // A clean run first, then a run cut by a reset at edge cut + 1, then the run after it, which
  // must give the clean run's assignment.
  task automatic restart_case(input int r);
    int cut, hold;
    real cut_phase, release_phase;
    cut = 3 + (r * 11) % 70;
    hold = 2 + r % 3;
    cut_phase = 0.1 + 0.1 * ((r * 7) % 23);
    release_phase = 0.05 + 0.1 * r;
    start($sformatf("reset at edge %0d + %.2f ns, released %.2f ns after an edge", cut + 1, cut_phase,
                    release_phase));
    random_figures(uniform(0.5, 1.0), 0);
    release_reset(1.3);
    follow(LAST_EDGE);
    clean_mask = mask;
    clean_err = err;

    hold_reset(0.3, 2);
    release_reset(2.45 - 0.1 * r);
    follow(cut);
    hold_reset(cut_phase, hold);
    release_reset(release_phase);
    compare_clean = 1;
    follow(LAST_EDGE);
    compare_clean = 0;
    restarts++;
  endtask

  initial begin
    real sigma;
    bit noisy;
    string kind_name;
    lsb = (refp - refn) / 16.0;
    if ($value$plusargs("instances=%d", random_instances)) ;
    #0.2 RST_N = 1'b0;
    monitoring = 1;
    clear_tallies();

    for (int kind = 0; kind < DIRECTED; kind++) begin
      start(directed_names[kind]);
      nominal_figures();
      directed_taps(kind);
      place_trips();
      release_reset(0.15 + 0.17 * kind);
      follow(LAST_EDGE);
    end

    for (int n = 0; n < 30; n++) begin
      kind_name = (n % 2 == 0) ? "tie" : "window-edge";
      start($sformatf("random %s taps %0d", kind_name, n));
      random_figures(0.7, 0);
      random_taps(n % 2);
      place_trips();
      release_reset(0.05 + 0.06 * n);
      follow(LAST_EDGE);
    end

    for (int r = 0; r < RESET_CASES; r++) restart_case(r);

    for (int n = 0; n < random_instances; n++) begin
      sigma = uniform(0.5, 1.0);
      noisy = (n % 4 == 3);
      kind_name = noisy ? ", noise" : "";
      start($sformatf("random instance %0d (sigma %.2f LSB%s)", n, sigma, kind_name));
      random_figures(sigma, noisy);
      noisy_instances += noisy;
      release_reset(0.05 + 0.1 * (n % 24));
      follow(LAST_EDGE);
    end

    // coverage
    case_name = "coverage";
    check(ties_by_side > 0, "no distance tie was settled by the side rule");
    check(error_instances > 0, "no instance raised CAL_ERR");
    check(high_at_window_low > 0, "no comparator was high at its window's lowest tap");
    check(never_in_window > 0, "no comparator stayed low through its window");
    check(noisy_instances > 0 && restarts == RESET_CASES, "the noisy or restart instances did not run");

    $display("%0d instances (%0d with noise, %0d restarts, %0d with CAL_ERR), %0d checks",
             instances, noisy_instances, restarts, error_instances, checks);
    $display("ties settled by the side rule %0d times, by index %0d times", ties_by_side, ties_by_index);
    $display("comparators high at the window's lowest tap %0d, never high in the window %0d",
             high_at_window_low, never_in_window);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #1;
    #((random_instances + 200) * 100 * PERIOD);
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
