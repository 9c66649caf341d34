// Start-up calibration of adc4. The engine ramps the 65-tap ladder one tap per cycle and gives each
// threshold, in ascending order, the free comparator whose first high lies closest to it. A
// comparator of group j sees the ramp only through its window, taps 4j - 12 to 4j + 12, so one that
// is already high at the window's lowest tap or still low at its highest is no candidate. Free
// comparators sit on a stack ordered by trip tap, so a pending threshold either takes the first
// comparator that trips above it or pops the stack top once the ramp passes the top's mirror tap.
// Counts over each tap's first highs trail the ramp by one or two cycles, and the last tap is
// resolved on the edge that loads EN.
module cal_engine (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [59:0] q,
  output logic [64:0] tap,
  output logic [15:1] park_lo,
  output logic [15:1] park_hi,
  output logic [59:0] en,
  output logic        calmode,
  output logic        cal_done,
  output logic        cal_err,
  output logic        sync_rst_n
);

  localparam int COMPARATORS = 60;
  localparam int BLOCKS = 8;
  localparam int BLOCK = 8;
  localparam int PADDED = BLOCKS * BLOCK;

  function automatic logic [3:0] ones(input logic [BLOCK-1:0] bits);
    ones = '0;
    for (int j = 0; j < BLOCK; j++) ones = ones + 4'(bits[j]);
  endfunction

  // reset synchroniser
  logic rst_meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync_rst_n, rst_meta} <= 2'b00;
    else        {sync_rst_n, rst_meta} <= {rst_meta, 1'b1};

  // sequencing
  // After edge e the count is e - 2, so q holds the decision on tap count - 2.
  logic [6:0] count;
  logic [6:0] step;
  logic       ramp;
  logic       finish;

  assign step   = count - 7'd2;
  assign ramp   = (count >= 7'd2) && (count <= 7'd66);
  assign finish = (count == 7'd67);

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) count <= '0;
    else if (count != 7'd68) count <= count + 7'd1;

  // ladder tap
  logic [64:0] tap_next;

  assign tap_next = tap[64] ? tap : {tap[63:0], 1'b0};

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) tap <= 65'd1;
    else             tap <= tap_next;

  // windows
  // Each group's CAL node is parked at its window's lowest tap while the ramp is below the window
  // and at its highest above it. The park lines are registered from the same next tap as TAP.
  // Outputs are looked at only while the decided tap lies in the window, and a first high counts
  // only above the window's lowest tap.
  logic [15:1] park_lo_next, park_hi_next;
  logic [15:1] in_window;
  logic [15:1] recordable;

  for (genvar g = 1; g <= 15; g++) begin : window
    localparam int LOW  = (4 * g - 12 < 0) ? 0 : 4 * g - 12;
    localparam int HIGH = (4 * g + 12 > 64) ? 64 : 4 * g + 12;

    if (LOW > 0) begin : below
      assign park_lo_next[g] = ~|tap_next[64:LOW];
    end else begin : bottom
      assign park_lo_next[g] = 1'b0;
    end

    if (HIGH < 64) begin : above
      assign park_hi_next[g] = |tap_next[64:HIGH + 1];
    end else begin : top
      assign park_hi_next[g] = 1'b0;
    end

    assign in_window[g]  = ramp && step >= 7'(LOW) && step <= 7'(HIGH);
    assign recordable[g] = ramp && step > 7'(LOW) && step <= 7'(HIGH);
  end

  // reset: tap 0, groups 4 to 15 parked low
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      park_lo <= 15'b111111111111000;
      park_hi <= '0;
    end else begin
      park_lo <= park_lo_next;
      park_hi <= park_hi_next;
    end

  // per-comparator state
  logic [COMPARATORS-1:0] seen;
  logic [COMPARATORS-1:0] window_q;
  logic [COMPARATORS-1:0] tripped;
  logic [COMPARATORS-1:0] taken;
  logic [6:0]             trip_tap [COMPARATORS];
  logic [5:0]             position [COMPARATORS];

  // arrivals
  // Stage 1 registers the block counts of a step, stage 2 the block offsets, stage 3 (two steps
  // later) places each arrival on the stack.
  logic [PADDED-1:0]        arrival, arrival1, arrival2;
  logic [BLOCKS-1:0][3:0]   block_total, block_total1;
  logic [BLOCKS-1:0][5:0]   block_offset, block_offset2;
  logic [6:0]               arrivals_prev;
  logic                     any_arrival;
  logic [5:0]               first_arrival;
  logic [5:0]               first_index_last;
  logic                     arrival_below_last;
  logic [BLOCKS-1:0]        block_any;
  logic [BLOCKS-1:0][2:0]   block_first;

  for (genvar i = 0; i < COMPARATORS; i++) begin : window_filter
    assign window_q[i] = q[i] && recordable[i / 4 + 1] && !seen[i];
  end

  assign arrival     = PADDED'(window_q);
  assign any_arrival = |arrival;

  for (genvar k = 0; k < BLOCKS; k++) begin : block
    assign block_total[k] = ones(arrival[k * BLOCK +: BLOCK]);
    assign block_any[k]   = |arrival[k * BLOCK +: BLOCK];
    always @* begin
      block_first[k] = '0;
      for (int j = BLOCK - 1; j >= 0; j--)
        if (arrival[k * BLOCK + j]) block_first[k] = 3'(j);
    end
  end

  // an arrival below the lowest index of the last group, decoded from a register
  logic [COMPARATORS-1:0] below_last;

  for (genvar i = 0; i < COMPARATORS; i++) begin : below
    assign below_last[i] = 6'(i) < first_index_last;
  end

  assign arrival_below_last = |(arrival[COMPARATORS-1:0] & below_last);

  always @* begin
    first_arrival = '0;
    for (int k = BLOCKS - 1; k >= 0; k--)
      if (block_any[k]) first_arrival = {3'(k), block_first[k]};
  end

  // previous step's count and block offsets, as balanced sums
  logic [4:0] pair_sum [4];
  logic [5:0] quad_sum [2];

  always @* begin
    for (int p = 0; p < 4; p++) pair_sum[p] = 5'(block_total1[2 * p]) + 5'(block_total1[2 * p + 1]);
    for (int p = 0; p < 2; p++) quad_sum[p] = 6'(pair_sum[2 * p]) + 6'(pair_sum[2 * p + 1]);
    arrivals_prev = 7'(quad_sum[0]) + 7'(quad_sum[1]);
    block_offset[0] = '0;
    block_offset[1] = 6'(block_total1[0]);
    block_offset[2] = 6'(pair_sum[0]);
    block_offset[3] = 6'(pair_sum[0]) + 6'(block_total1[2]);
    block_offset[4] = quad_sum[0];
    block_offset[5] = quad_sum[0] + 6'(block_total1[4]);
    block_offset[6] = quad_sum[0] + 6'(pair_sum[2]);
    block_offset[7] = quad_sum[0] + 6'(pair_sum[2]) + 6'(block_total1[6]);
  end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      arrival1      <= '0;
      arrival2      <= '0;
      block_total1  <= '0;
      block_offset2 <= '0;
    end else begin
      arrival1      <= arrival;
      arrival2      <= arrival1;
      block_total1  <= block_total;
      block_offset2 <= block_offset;
    end

  // assignment state
  // head_base is the head threshold before the takes of the previous step are counted in.
  logic [4:0]             head_base;
  logic [4:0]             takers_prev;
  logic                   tentative_prev;
  logic                   release_prev;
  logic                   takes_prev;
  logic                   upper_side;
  logic [5:0]             stack_size;
  logic [5:0]             group_top;
  logic [4:0]             take_limit;
  logic [COMPARATORS-1:0] pop_candidates;

  // step decision
  logic [3:0]             activated;
  logic                   tentative_now;
  logic [4:0]             taken_prev;
  logic [6:0]             left_prev;
  logic                   tentative_kept;
  logic [4:0]             head;
  logic                   tie_release;
  logic                   release_now;
  logic [5:0]             size_now;
  logic signed [8:0]      mirror;
  logic                   mirror_valid;
  logic [COMPARATORS-1:0] at_mirror;
  logic                   match;
  logic                   tie_upper;
  logic                   pop;
  logic [4:0]             pending;
  logic [4:0]             takers;

  for (genvar i = 0; i < COMPARATORS; i++) begin : mirror_match
    assign at_mirror[i] = tripped[i] && !taken[i] && trip_tap[i] == mirror[6:0];
  end

  always @* begin
    activated     = (step == 7'd0) ? 4'd0 : 4'((step - 7'd1) >> 2);
    // threshold step / 4 joins the takers at its own tap, as a lower candidate
    tentative_now = (step[1:0] == 2'd0) && (step != 7'd0) && (step <= 7'd60);

    // previous step, now that its arrival count is known
    taken_prev     = (arrivals_prev < 7'(takers_prev)) ? arrivals_prev[4:0] : takers_prev;
    left_prev      = arrivals_prev - 7'(taken_prev);
    tentative_kept = tentative_prev && (arrivals_prev >= 7'(takers_prev));
    head           = head_base + taken_prev - 5'(release_prev);

    // Threshold j was handed the first leftover at tap 4j. It gives that comparator back when a
    // comparator trips at tap 4j + 1 and the tie rule prefers the upper side.
    tie_release = (step == 7'd5) ? arrival_below_last : upper_side;
    release_now = tentative_kept && any_arrival && tie_release;
    size_now    = stack_size + left_prev[5:0] + 6'(release_now);

    // pop when the stack top sits at the head's mirror tap
    mirror       = $signed({1'b0, head_base, 3'b001}) - $signed({2'b00, step});
    mirror_valid = (mirror >= 0) && (mirror <= 64);
    match        = |at_mirror && mirror_valid;

    // On a tie between a candidate below and one above, threshold j follows the side that j - 1
    // took, which is what "nearest to 4 taps above the previous choice" reduces to. Threshold 1 uses
    // tap 0.5 as the previous choice, so its reference is its own target and the index decides.
    tie_upper = (head_base == 5'd1) ? arrival_below_last : upper_side;
    pop = ramp && !takes_prev && (head_base <= 5'(activated)) && match
          && !(any_arrival && tie_upper);

    pending = (5'(activated) + 5'd1 > head + 5'(pop))
              ? 5'(activated) + 5'd1 - head - 5'(pop) : 5'd0;
    takers  = pending + 5'(tentative_now) + 5'(release_now);
  end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      head_base        <= 5'd1;
      takers_prev      <= '0;
      tentative_prev   <= 1'b0;
      release_prev     <= 1'b0;
      takes_prev       <= 1'b0;
      upper_side       <= 1'b0;
      first_index_last <= '0;
      stack_size       <= '0;
      group_top        <= '0;
      take_limit       <= '0;
      pop_candidates   <= '0;
    end else if (ramp) begin
      head_base      <= head + 5'(pop);
      takers_prev    <= takers;
      tentative_prev <= tentative_now;
      release_prev   <= release_now;
      takes_prev     <= any_arrival && (takers != 5'd0);
      if (tentative_kept)                      upper_side <= release_now;
      else if (any_arrival && pending != 5'd0) upper_side <= 1'b1;
      else if (pop)                            upper_side <= 1'b0;
      if (any_arrival) first_index_last <= first_arrival;
      stack_size     <= size_now - 6'(pop);
      group_top      <= stack_size + arrivals_prev[5:0] - 6'd1;
      take_limit     <= taken_prev - 5'(release_now);
      pop_candidates <= pop ? at_mirror : '0;
    end

  // stack placement
  // The arrivals of two steps back get their stack positions; the first take_limit of them by
  // index went to pending thresholds. A pop takes the lowest index at the mirror tap, marked a step
  // late because the next pop cannot come within eight steps.
  logic signed [6:0]       take_room [BLOCKS];
  logic [5:0]              block_top [BLOCKS];
  logic [COMPARATORS-1:0]  placed_taken;
  logic [COMPARATORS-1:0]  popped;
  logic [COMPARATORS-1:0]  popped_below;
  logic [2:0]              local2 [COMPARATORS];

  for (genvar k = 0; k < BLOCKS; k++) begin : block_place
    assign take_room[k] = $signed(7'(take_limit)) - $signed(7'(block_offset2[k]));
    assign block_top[k] = group_top - block_offset2[k];
  end

  // lower candidate present, as a block-level and an in-block prefix
  logic [PADDED-1:0] candidates;
  logic [BLOCKS-1:0] block_candidate, candidate_in_lower_block;

  assign candidates = PADDED'(pop_candidates);

  always @* begin
    for (int k = 0; k < BLOCKS; k++) block_candidate[k] = |candidates[k * BLOCK +: BLOCK];
    candidate_in_lower_block[0] = 1'b0;
    for (int k = 1; k < BLOCKS; k++)
      candidate_in_lower_block[k] = candidate_in_lower_block[k - 1] | block_candidate[k - 1];
    for (int i = 0; i < COMPARATORS; i++)
      popped_below[i] = candidate_in_lower_block[i / BLOCK]
                        | |(candidates[(i / BLOCK) * BLOCK +: BLOCK] & BLOCK'((1 << (i % BLOCK)) - 1));
  end

  for (genvar i = 0; i < COMPARATORS; i++) begin : comparator
    localparam int K = i / BLOCK;
    localparam logic [BLOCK-1:0] BELOW = BLOCK'((1 << (i % BLOCK)) - 1);

    assign local2[i]       = 3'(ones(arrival2[K * BLOCK +: BLOCK] & BELOW));
    assign placed_taken[i] = arrival2[i] && $signed({4'b0, local2[i]}) < take_room[K];
    assign popped[i]       = pop_candidates[i] && !popped_below[i];

    always_ff @(posedge clk or negedge sync_rst_n)
      if (!sync_rst_n) begin
        seen[i]     <= 1'b0;
        tripped[i]  <= 1'b0;
        taken[i]    <= 1'b0;
        trip_tap[i] <= '0;
        position[i] <= '0;
      end else if (ramp) begin
        if (q[i] && in_window[i / 4 + 1]) seen[i] <= 1'b1;
        if (arrival[i])  tripped[i]  <= 1'b1;
        if (arrival[i])  trip_tap[i] <= step;
        if (arrival2[i]) position[i] <= block_top[K] - 6'(local2[i]);
        if (placed_taken[i] || popped[i]) taken[i] <= 1'b1;
      end
  end

  // final mask
  // The last two steps are not marked yet, so they are resolved here together with the thresholds
  // still pending, which take the top of the stack.
  logic signed [6:0]      last_room [BLOCKS];
  logic [6:0]             pileup_limit;
  logic                   pileup;
  logic                   final_err;
  logic [COMPARATORS-1:0] final_en;

  for (genvar k = 0; k < BLOCKS; k++) begin : block_last
    assign last_room[k] = $signed(7'(takers_prev)) - $signed(7'(block_offset[k]));
  end

  assign pileup_limit = 7'(stack_size) + arrivals_prev;
  assign pileup       = 7'(takers_prev) > arrivals_prev;
  assign final_err    = 7'(takers_prev) > pileup_limit;

  for (genvar i = 0; i < COMPARATORS; i++) begin : final_mask
    localparam int K = i / BLOCK;
    localparam logic [BLOCK-1:0] BELOW = BLOCK'((1 << (i % BLOCK)) - 1);
    logic [2:0] local1;
    logic [5:0] place;

    assign local1 = 3'(ones(arrival1[K * BLOCK +: BLOCK] & BELOW));
    assign place  = arrival2[i] ? block_top[K] - 6'(local2[i]) : position[i];
    assign final_en[i] = tripped[i]
        && (taken[i] || placed_taken[i] || popped[i]
            || (arrival1[i] && $signed({4'b0, local1}) < last_room[K])
            || (!arrival1[i] && pileup && 7'(place) + 7'(takers_prev) >= pileup_limit));
  end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      en       <= '1;
      calmode  <= 1'b1;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else if (finish) begin
      en       <= final_en;
      calmode  <= 1'b0;
      cal_done <= 1'b1;
      cal_err  <= final_err;
    end

endmodule
