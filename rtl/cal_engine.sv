// Start-up calibration of adc4. The engine ramps the ladder one tap per cycle and gives each
// threshold, in ascending order, the free comparator whose first high lies closest to it. First
// highs are counted in two pipeline stages, then one stage per tap decides which pending thresholds
// take a first high of that tap and whether the head threshold takes the top of a stack of free
// taps instead. A last stage keeps every comparator's place on that stack, so the thresholds still
// pending after tap 64 take the stack top together.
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
  output logic [59:0] mask,
  output logic        done,
  output logic        sync_rst_n
);

  localparam int COMPARATORS = 60;
  localparam int GROUPS = 15;

  function automatic int window_low(int group);
    return (4 * group - 12 < 0) ? 0 : 4 * group - 12;
  endfunction

  function automatic int window_high(int group);
    return (4 * group + 12 > 64) ? 64 : 4 * group + 12;
  endfunction

  function automatic logic [2:0] ones(input logic [3:0] bits);
    return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
  endfunction

  // reset synchroniser
  logic rst_meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync_rst_n, rst_meta} <= 2'b00;
    else        {sync_rst_n, rst_meta} <= {rst_meta, 1'b1};

  // sequencing
  // After edge e the count is e - 2. The arrival registers take Q's decision on tap count - 1,
  // and each later stage works one tap further back.
  logic [6:0] count;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n)          count <= '0;
    else if (count != 7'd70) count <= count + 7'd1;

  // ladder tap and park lines, straight from their own registers
  logic [6:0] tap_next;

  assign tap_next = (count >= 7'd63) ? 7'd64 : count + 7'd1;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      tap     <= 65'd1;
      park_lo <= 15'b111111111111000;
      park_hi <= '0;
    end else begin
      for (int k = 0; k <= 64; k++) tap[k] <= (tap_next == 7'(k));
      for (int g = 1; g <= GROUPS; g++) begin
        park_lo[g] <= tap_next < 7'(window_low(g));
        park_hi[g] <= tap_next > 7'(window_high(g));
      end
    end

  // windows
  // A decision counts only while the decided tap lies in the group's window, and a first high
  // only above the window's lowest tap. The masks are registered for the tap that Q decides in
  // the next cycle.
  logic [6:0]             step;
  logic                   ramp;
  logic [GROUPS:1]        in_window, recordable;
  logic [GROUPS:1]        in_window_q, recordable_q;
  logic [COMPARATORS-1:0] seen, arrival;

  assign step = count;
  assign ramp = count <= 7'd64;

  for (genvar g = 1; g <= GROUPS; g++) begin : window
    localparam int LOW  = window_low(g);
    localparam int HIGH = window_high(g);

    assign in_window[g]  = ramp && step >= 7'(LOW) && step <= 7'(HIGH);
    assign recordable[g] = ramp && step > 7'(LOW) && step <= 7'(HIGH);
  end

  // first highs
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      in_window_q  <= '0;
      recordable_q <= '0;
      seen         <= '0;
      arrival      <= '0;
    end else begin
      in_window_q  <= in_window;
      recordable_q <= recordable;
      for (int i = 0; i < COMPARATORS; i++) begin
        if (q[i] && in_window_q[i / 4 + 1]) seen[i] <= 1'b1;
        arrival[i] <= q[i] && recordable_q[i / 4 + 1] && !seen[i];
      end
    end

  // count, first stage
  // The six groups whose windows hold a tap have different numbers modulo 6, so the counts of
  // groups that share a residue are ORed into one slot and the six slots are added.
  logic [GROUPS+1:0][2:0] group_count;
  logic [GROUPS+1:0][3:0] pair_count;
  logic [5:0][2:0]        slot_count;
  logic [2:0][3:0]        slot_pair;
  logic [11:0]            last_prefix;
  logic                   below_last;
  logic [COMPARATORS-1:0] arrival_a;
  logic [GROUPS+1:0][3:0] pair_count_a;
  logic [2:0][3:0]        slot_pair_a;
  logic [11:0]            lower_than_last;
  logic                   below_last_a;

  always @* begin
    group_count = '0;
    for (int g = 1; g <= GROUPS; g++) group_count[g] = ones(arrival[4 * g - 4 +: 4]);
    pair_count[0] = '0;
    for (int g = 1; g <= GROUPS + 1; g++) pair_count[g] = 4'(group_count[g]) + 4'(group_count[g - 1]);
    for (int r = 0; r < 6; r++) begin
      slot_count[r] = '0;
      for (int g = 1; g <= GROUPS; g++) if (g % 6 == r) slot_count[r] |= group_count[g];
    end
    for (int k = 0; k < 3; k++) slot_pair[k] = 4'(slot_count[2 * k]) + 4'(slot_count[2 * k + 1]);
    for (int i = 0; i < 12; i++) last_prefix[i] = |(arrival[11:0] & 12'((1 << (i + 1)) - 1));
  end

  // Threshold 1 breaks a tie by index. Its lower candidate is the lowest index of the last tap
  // with first highs, which lies at tap 4 or below and so among the first 12 comparators.
  assign below_last = |(arrival[11:0] & lower_than_last);

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      arrival_a       <= '0;
      pair_count_a    <= '0;
      slot_pair_a     <= '0;
      below_last_a    <= 1'b0;
      lower_than_last <= '1;
    end else begin
      arrival_a    <= arrival;
      pair_count_a <= pair_count;
      slot_pair_a  <= slot_pair;
      below_last_a <= below_last;
      lower_than_last <= ~last_prefix & ({12{last_prefix[11]}} | lower_than_last);
    end

  // count, second stage: the tap's total and the first highs above each group
  logic [4:0]             total;
  logic [GROUPS:0][4:0]   higher;
  logic [GROUPS:0][4:0]   upto;
  logic [COMPARATORS-1:0] arrival_b;
  logic [4:0]             total_b;
  logic [16:1]            at_least_b;
  logic [GROUPS:0][4:0]   higher_b;
  logic [GROUPS:0][4:0]   upto_b;

  always @* begin
    total = 5'(slot_pair_a[0]) + 5'(slot_pair_a[1]) + 5'(slot_pair_a[2]);
    higher[0] = '0;
    for (int g = 1; g <= GROUPS; g++)
      higher[g] = 5'((g + 2 <= 16) ? pair_count_a[g + 2] : 4'd0)
                  + 5'((g + 4 <= 16) ? pair_count_a[g + 4] : 4'd0)
                  + 5'((g + 6 <= 16) ? pair_count_a[g + 6] : 4'd0);
    upto[0] = '0;
    for (int g = 1; g <= GROUPS; g++)
      upto[g] = 5'(pair_count_a[g]) + 5'((g >= 3) ? pair_count_a[g - 2] : 4'd0)
                + 5'((g >= 5) ? pair_count_a[g - 4] : 4'd0);
  end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      arrival_b    <= '0;
      total_b      <= '0;
      at_least_b   <= '0;
      higher_b     <= '0;
      upto_b       <= '0;
    end else begin
      arrival_b    <= arrival_a;
      total_b      <= total;
      for (int k = 1; k <= 16; k++) at_least_b[k] <= total >= 5'(k);
      higher_b     <= higher;
      upto_b       <= upto;
    end

  // step constants
  // For the tap that the decision stage handles next: whether a threshold becomes pending after
  // it, the head's mirror base once every pending threshold is served, and whether that head
  // then meets a tap pushed here on the next tap.
  logic       deciding, placing, finishing;
  logic [6:0] decision_tap;
  logic       activate;
  logic [6:0] push_base;
  logic       push_meets;
  logic       last_tap;

  function automatic int served(int t);
    if (t == 0) return 0;
    return ((t - 1) / 4 > 15) ? 15 : (t - 1) / 4;
  endfunction

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      deciding     <= 1'b0;
      placing      <= 1'b0;
      finishing    <= 1'b0;
      decision_tap <= '0;
      activate     <= 1'b0;
      push_base    <= '0;
      push_meets   <= 1'b0;
      last_tap     <= 1'b0;
    end else begin
      deciding     <= (count >= 7'd3) && (count <= 7'd67);
      placing      <= (count >= 7'd4) && (count <= 7'd68);
      finishing    <= count == 7'd68;
      decision_tap <= count - 7'd3;
      activate     <= 1'b0;
      push_base    <= '0;
      push_meets   <= 1'b0;
      for (int t = 0; t <= 64; t++)
        if (count - 7'd3 == 7'(t)) begin
          activate   <= (t % 4 == 0) && t >= 4 && t <= 60;
          push_base  <= 7'(8 * (served(t) + 1) - t);
          push_meets <= 4 * (served(t) + 1) == t;
        end
      last_tap <= (count - 7'd3 == 7'd64);
    end

  // decision state
  // pending: thresholds below the tap still without a comparator, also kept one-hot. mirror_base
  // is 8h + 1 - tap for head threshold h, so h reaches its mirror when mirror_base equals the top's
  // tap. upper_side: the previous threshold took a comparator above its own target.
  logic [3:0]  pending;
  logic [15:0] pending_hot;
  logic [6:0]  mirror_base;
  logic        at_mirror;
  logic        upper_side;
  logic        first_threshold;

  // stack of free taps: top and next in registers, the rest in a ring of 16
  logic       top_valid, next_valid;
  logic [6:0] top_tap, next_tap;
  logic [3:0] top_count, next_count;
  logic [3:0] ring_pointer;
  logic       ring_valid [16];
  logic [6:0] ring_tap [16];
  logic [3:0] ring_count [16];

  // step decision
  logic [16:0] total_at_least;
  logic [15:0] total_hot;
  logic [15:0] left_hot;
  logic        any;
  logic        more, fill;
  logic        upper_wins;
  logic        upper_next, first_next;
  logic        pop;
  logic        push;
  logic        takes;
  logic        exhaust;
  logic        quiet_meets;
  logic [3:0]  pending_left, pending_next;
  logic [15:0] pending_left_hot;
  logic [6:0]  mirror_quiet, mirror_taken;
  logic [4:0]  surplus;
  logic [3:0]  surplus_kept, surplus_popped;
  logic [3:0]  ring_below;

  always @* begin
    total_at_least = {at_least_b, 1'b1};
    for (int k = 0; k < 16; k++) total_hot[k] = total_at_least[k] && !total_at_least[k + 1];
    for (int j = 0; j < 16; j++) begin
      left_hot[j] = 1'b0;
      for (int k = 0; j + k < 16; k++) left_hot[j] |= pending_hot[j + k] && total_hot[k];
    end
    more = 1'b0;
    fill = 1'b0;
    for (int k = 0; k < 16; k++) begin
      more |= pending_hot[k] && total_at_least[k + 1];
      fill |= pending_hot[k] && total_at_least[k];
    end
  end

  assign any = total_at_least[1];
  assign pop = at_mirror && !(any && upper_wins);

  // every pending threshold is served and first highs are left over
  assign push    = pop ? fill : more;
  assign takes   = any && (pop ? !(pending_hot[0] || pending_hot[1]) : !pending_hot[0]);
  assign exhaust = pop && top_count == 4'd1;

  // next state, formed before pop and push and selected by them at the end
  assign pending_left     = pending - total_b[3:0] + 4'(activate);
  assign pending_left_hot = activate ? {left_hot[14:0], 1'b0} : left_hot;
  assign pending_next     = push ? 4'(activate) : pending_left - 4'(pop);
  assign mirror_quiet     = mirror_base + {total_b[3:0], 3'b000} - 7'd1;
  assign mirror_taken     = mirror_quiet + 7'd8;

  assign surplus        = total_b - 5'(pending);
  assign surplus_kept   = (surplus > 5'd15) ? 4'd15 : surplus[3:0];
  assign surplus_popped = (surplus > 5'd14) ? 4'd15 : surplus[3:0] + 4'd1;
  assign ring_below     = ring_pointer - 4'd1;

  // Any step that serves a threshold moves the head's mirror at least 8 taps on, so only a
  // quiet step or a push can bring the mirror to the next tap.
  assign quiet_meets = top_valid && mirror_base - 7'd1 == top_tap;

  // Which side wins a tie at the mirror is registered for the next tap: threshold 1 goes by index
  // and every later one by the side its predecessor took.
  assign first_next = first_threshold && !(deciding && (takes || pop));
  assign upper_next = (deciding && takes) ? 1'b1 : (deciding && pop) ? 1'b0 : upper_side;

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      upper_side      <= 1'b0;
      first_threshold <= 1'b1;
      upper_wins      <= 1'b0;
    end else begin
      upper_side      <= upper_next;
      first_threshold <= first_next;
      upper_wins      <= first_next ? below_last_a : upper_next;
    end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      pending         <= '0;
      pending_hot     <= 16'd1;
      mirror_base     <= 7'd9;
      at_mirror       <= 1'b0;
      top_valid       <= 1'b0;
      next_valid      <= 1'b0;
      top_tap         <= '0;
      next_tap        <= '0;
      top_count       <= '0;
      next_count      <= '0;
      ring_pointer    <= '0;
      for (int k = 0; k < 16; k++) begin
        ring_valid[k] <= 1'b0;
        ring_tap[k]   <= '0;
        ring_count[k] <= '0;
      end
    end else if (deciding) begin
      pending     <= pending_next;
      pending_hot <= push ? 16'd1 << activate : pop ? pending_left_hot >> 1 : pending_left_hot;
      mirror_base <= push ? push_base : pop ? mirror_taken : mirror_quiet;
      at_mirror   <= push ? push_meets : quiet_meets && !any && !pop;

      // The slot above the ring takes next on every step and is kept only by a push.
      ring_valid[ring_pointer] <= next_valid;
      ring_tap[ring_pointer]   <= next_tap;
      ring_count[ring_pointer] <= next_count;

      // next and the pointer are chosen by exhaust first, since push settles last
      if (push) begin
        if (!exhaust) begin
          ring_pointer <= ring_pointer + 4'd1;
          next_valid   <= top_valid;
          next_tap     <= top_tap;
          next_count   <= top_count - 4'(pop);
        end
      end else if (exhaust) begin
        ring_pointer <= ring_below;
        next_valid   <= ring_valid[ring_below];
        next_tap     <= ring_tap[ring_below];
        next_count   <= ring_count[ring_below];
      end

      if (push) begin
        top_valid <= 1'b1;
        top_tap   <= decision_tap;
        top_count <= pop ? surplus_popped : surplus_kept;
      end else if (exhaust) begin
        top_valid <= next_valid;
        top_tap   <= next_tap;
        top_count <= next_count;
      end else if (pop)
        top_count <= top_count - 4'd1;
    end

  // events for the placement stage
  // A stacked comparator keeps its place counted from the stack bottom. A pop takes the place just
  // under the stack size, and on the last tap the thresholds still pending take every place from
  // reach up. The pop is applied in the placement stage, since it settles late here.
  logic [COMPARATORS-1:0] arrival_e;
  logic [5:0]             stack_size;
  logic [5:0]             size_popped;
  logic signed [6:0]      size_grown;
  logic [2:0]             keep_kept [GROUPS + 1], keep_popped [GROUPS + 1];
  logic                   pop_e;
  logic                   final_e;
  logic [5:0]             top_e;
  logic [5:0]             reach_e;
  logic                   short_e;
  logic [5:0]             base_e [GROUPS + 1];
  logic [2:0]             keep_e [GROUPS + 1];

  function automatic logic [2:0] clip4(input logic signed [6:0] value);
    return (value <= 0) ? 3'd0 : (value >= 4) ? 3'd4 : value[2:0];
  endfunction

  assign size_popped = stack_size - 6'd1;
  assign size_grown  = 7'(stack_size) + 7'(total_b) - 7'(pending);

  // Of the tap's first highs, the first pending - pop by index are taken and the rest are stacked.
  // keep counts a group's stacked ones, at most 4.
  always @* begin
    for (int g = 0; g <= GROUPS; g++) begin
      keep_kept[g]   = clip4(7'(upto_b[g]) - 7'(pending));
      keep_popped[g] = clip4(7'(upto_b[g]) - 7'(pending) + 7'sd1);
    end
  end

  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      arrival_e  <= '0;
      stack_size <= '0;
      pop_e      <= 1'b0;
      final_e    <= 1'b0;
      top_e      <= '0;
      reach_e    <= '0;
      short_e    <= 1'b0;
      for (int g = 0; g <= GROUPS; g++) begin
        base_e[g] <= '0;
        keep_e[g] <= '0;
      end
    end else if (deciding) begin
      arrival_e  <= arrival_b;
      stack_size <= push ? size_grown[5:0] : pop ? size_popped : stack_size;
      pop_e      <= pop;
      final_e    <= last_tap && !push;
      top_e      <= size_popped;
      reach_e    <= size_grown[6] ? 6'd0 : size_grown[5:0];
      short_e    <= last_tap && !push && size_grown[6];
      for (int g = 0; g <= GROUPS; g++) begin
        base_e[g] <= stack_size + 6'(higher_b[g]);
        keep_e[g] <= !push ? 3'd0 : pop ? keep_popped[g] : keep_kept[g];
      end
    end else begin
      arrival_e <= '0;
      pop_e     <= 1'b0;
      final_e   <= 1'b0;
    end

  // placement
  // The first highs of a tap that no pending threshold takes are stacked with the lowest index on
  // top, so place counts the tap's higher indices up from the stack size left by the pop.
  logic [COMPARATORS-1:0] stacked, used;
  logic [5:0]             place [COMPARATORS];
  logic [COMPARATORS-1:0] used_next;

  for (genvar i = 0; i < COMPARATORS; i++) begin : placing_comparator
    localparam int G = i / 4 + 1;
    localparam int MEMBER = i % 4;
    logic [1:0] own_above;
    logic       stacks, popped;

    if (MEMBER == 3) begin : highest
      assign own_above = '0;
    end else begin : lower_member
      assign own_above = 2'(ones(4'(arrival_e[4 * G - 1 : i + 1])));
    end

    assign stacks = 3'(own_above) < keep_e[G];
    assign popped = stacked[i] && ((pop_e && place[i] == top_e) || (final_e && place[i] >= reach_e));
    assign used_next[i] = used[i] || popped || (arrival_e[i] && !stacks);

    always_ff @(posedge clk or negedge sync_rst_n)
      if (!sync_rst_n) begin
        stacked[i] <= 1'b0;
        used[i]    <= 1'b0;
        place[i]   <= '0;
      end else if (placing) begin
        used[i] <= used_next[i];
        if (arrival_e[i]) begin
          stacked[i] <= stacks;
          place[i]   <= base_e[G] + 6'(own_above) - 6'(pop_e);
        end else if (popped)
          stacked[i] <= 1'b0;
      end
  end

  assign mask = used;

  // outputs to the core and the pins, each from its own register
  always_ff @(posedge clk or negedge sync_rst_n)
    if (!sync_rst_n) begin
      en       <= '1;
      calmode  <= 1'b1;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
      done     <= 1'b0;
    end else if (finishing) begin
      en       <= used_next;
      calmode  <= 1'b0;
      cal_done <= 1'b1;
      cal_err  <= short_e;
      done     <= 1'b1;
    end

endmodule
