`timescale 1ns/1ps
// Real-number model of adc4_analog, with the same ports. Each comparator decides at its group's
// sampling instant after the CLK edge: high when its input plus noise lies above its trip, with
// its latch output valid clk_to_q after the edge. In calibration the input is the group's CAL node,
// the selected tap of its window (or the parked end) plus the CAL path's error; in conversion it is
// VIN. The figures come from the block benches, one "name index value" line each, in the file that
// +adc4_params names; the noise is drawn from the seed that +adc4_seed gives.
module adc4_model (
  input  real         VDD,
  input  real         VSS,
  input  real         VIN,
  input  real         REFP,
  input  real         REFN,
  input  logic        CLK,
  input  logic [64:0] TAP,
  input  logic [15:1] PARK_LO,
  input  logic [15:1] PARK_HI,
  input  logic [59:0] EN,
  input  logic        CALMODE,
  output logic [59:0] Q,
  output logic        CLKL
);

  // figures of the block benches
  real trip [60];        // conversion trip with the group-mates clocked (V)
  real kick [16];        // trip with the three mates clocked less with them gated (V)
  real cal_error [16];   // CAL node less its selected tap at a decision (V)
  real aperture [16];    // sampling instant after the CLK edge (ns)
  real tap_ratio [65];   // (tap - REFN) / (REFP - REFN)
  real noise_rms;        // input-referred, an estimate from .noise (V)
  real clk_to_q;         // ns
  real clock_delay;      // CLK to the logic branch CLKL (ns)

  integer seed;
  integer tap_faults;

  // parameter file
  task automatic load(input string path);
    integer fd, index, fields, count;
    string line, name;
    real value;
    bit ended;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "adc4_model: cannot open %s", path);
    count = 0;
    ended = 0;
    while (!$feof(fd) && !ended) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (name == "end") begin
        ended = 1;
        continue;
      end
      if (fields != 3) $fatal(1, "adc4_model: %s: cannot read '%s'", path, line);
      if (name == "trip" && index >= 0 && index < 60) trip[index] = value;
      else if (name == "kick" && index >= 1 && index <= 15) kick[index] = value;
      else if (name == "cal_error" && index >= 1 && index <= 15) cal_error[index] = value;
      else if (name == "aperture" && index >= 1 && index <= 15) aperture[index] = value;
      else if (name == "tap" && index >= 0 && index <= 64) tap_ratio[index] = value;
      else if (name == "noise" && index == 0) noise_rms = value;
      else if (name == "clk_to_q" && index == 0) clk_to_q = value;
      else if (name == "clock_delay" && index == 0) clock_delay = value;
      else $fatal(1, "adc4_model: %s: unknown figure or index in '%s'", path, line);
      count = count + 1;
    end
    $fclose(fd);
    if (!ended) $fatal(1, "adc4_model: %s ends before its end line", path);
    if (count != 60 + 3 * 15 + 65 + 3)
      $fatal(1, "adc4_model: %s holds %0d figures, %0d expected", path, count, 60 + 3 * 15 + 65 + 3);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("adc4_params=%s", path)) $fatal(1, "adc4_model: no +adc4_params=FILE");
    if (!$value$plusargs("adc4_seed=%d", seed)) seed = 1;
    load(path);
    for (int g = 1; g <= 15; g++)
      if (aperture[g] <= 0.0 || aperture[g] >= clk_to_q)
        $fatal(1, "adc4_model: group %0d samples %f ns after the edge, outside 0 to clk_to_q", g, aperture[g]);
    if (clock_delay <= 0.0) $fatal(1, "adc4_model: the logic branch needs a delay after CLK");
    tap_faults = 0;
    Q = '0;
    CLKL = 1'b0;
  end

  // logic clock branch
  always @(CLK) CLKL <= #(clock_delay) CLK;

  // VIN between its updates, from the last two values
  real vin_now, vin_last, time_now, time_last;

  initial begin
    vin_now = 0.0;
    vin_last = 0.0;
    time_now = 0.0;
    time_last = -1.0;
  end

  always @(VIN) begin
    vin_last = vin_now;
    time_last = time_now;
    vin_now = VIN;
    time_now = $realtime;
  end

  function automatic real vin_at(input real t);
    if (time_now <= time_last) return vin_now;
    return vin_now + (vin_now - vin_last) * (t - time_now) / (time_now - time_last);
  endfunction

  function automatic real tap_voltage(input integer index);
    return REFN + (REFP - REFN) * tap_ratio[index];
  endfunction

  // CAL node of each group: the selected tap inside the window, the parked end outside it.
  // With neither, the node floats and keeps its last value.
  real cal_node [16];

  function automatic integer selected_tap();
    integer count, index;
    count = 0;
    index = -1;
    for (int t = 0; t <= 64; t++)
      if (TAP[t] === 1'b1) begin
        count = count + 1;
        index = t;
      end else if (TAP[t] !== 1'b0) count = count + 2;
    return (count == 1) ? index : -1;
  endfunction

  function automatic integer window_low(input integer group);
    return (4 * group - 12 < 0) ? 0 : 4 * group - 12;
  endfunction

  function automatic integer window_high(input integer group);
    return (4 * group + 12 > 64) ? 64 : 4 * group + 12;
  endfunction

  // TAP, PARK, EN and CALMODE are taken at the CLK edge, before the logic's branch moves them
  task automatic update_cal_nodes(input integer t, input logic [15:1] low, input logic [15:1] high);
    if (t < 0) tap_faults = tap_faults + 1;
    for (int g = 1; g <= 15; g++)
      if (low[g] === 1'b1) cal_node[g] = tap_voltage(window_low(g));
      else if (high[g] === 1'b1) cal_node[g] = tap_voltage(window_high(g));
      else if (t >= window_low(g) && t <= window_high(g)) cal_node[g] = tap_voltage(t) + cal_error[g];
  endtask

  logic [59:0] enabled;
  logic        calibrating;

  always @(posedge CLK) begin
    enabled = EN;
    calibrating = CALMODE;
    update_cal_nodes(selected_tap(), PARK_LO, PARK_HI);
  end

  // decisions
  function automatic real noise_draw();
    return noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // three mates clocked in calibration and in the trip bench; in conversion only the assigned ones
  function automatic real trip_now(input integer k);
    integer group, mates;
    group = k / 4;
    mates = 0;
    for (int j = 0; j < 4; j++)
      if (4 * group + j != k && enabled[4 * group + j] === 1'b1) mates = mates + 1;
    return trip[k] - kick[group + 1] * (3 - mates) / 3.0;
  endfunction

  for (genvar g = 1; g <= 15; g++) begin : group
    always @(posedge CLK) begin : decide
      logic [3:0] decision, active;
      real level;
      #(aperture[g]);
      active = enabled[4 * g - 1 -: 4];
      for (int j = 0; j < 4; j++) begin
        level = calibrating ? cal_node[g] : vin_at($realtime);
        decision[j] = (level + noise_draw()) > trip_now(4 * g - 4 + j);
      end
      #(clk_to_q - aperture[g]);
      for (int j = 0; j < 4; j++)
        if (active[j] === 1'b1) Q[4 * g - 4 + j] = decision[j];
    end
  end

endmodule
