// Shared testbench pieces: comparator trip set, sequential reference rule and small functions.

localparam int NEVER = 99;

int trip [60];
bit expected_en [60];
bit expected_err;
int ties_by_side = 0;
int ties_by_index = 0;

// window of comparator i's group, taps 4j - 12 to 4j + 12 within the ladder
function automatic int window_low(int i);
  int low;
  low = 4 * (i / 4 + 1) - 12;
  return (low < 0) ? 0 : low;
endfunction

function automatic int window_high(int i);
  int high;
  high = 4 * (i / 4 + 1) + 12;
  return (high > 64) ? 64 : high;
endfunction

// A first high can be recorded only above the window's lowest tap and up to its highest.
function automatic int recorded_trip(int i);
  if (trip[i] == NEVER || trip[i] <= window_low(i) || trip[i] > window_high(i)) return NEVER;
  return trip[i];
endfunction

function automatic int distance(int a, int b);
  return (a > b) ? a - b : b - a;
endfunction

// Sequential assignment rule in doubled units, so tap 4j + 1/2 is 8j + 1.
// The second key is the distance to 4 taps above the previous choice (tap 0.5 before threshold 1).
task automatic reference();
  bit used [60];
  int recorded [60];
  int previous;
  int best, best_distance, best_bias, d, bias;
  previous = 1;
  expected_err = 0;
  for (int i = 0; i < 60; i++) begin
    used[i] = 0;
    expected_en[i] = 0;
    recorded[i] = recorded_trip(i);
  end
  for (int j = 1; j <= 15; j++) begin
    best = -1;
    for (int i = 0; i < 60; i++) begin
      if (recorded[i] == NEVER || used[i]) continue;
      d = distance(2 * recorded[i], 8 * j + 1);
      bias = distance(2 * recorded[i], previous + 8);
      if (best < 0 || d < best_distance || (d == best_distance && bias < best_bias)) begin
        best = i;
        best_distance = d;
        best_bias = bias;
      end
    end
    if (best < 0) expected_err = 1;
    else begin
      // coverage: which rule settled a distance tie
      for (int i = 0; i < 60; i++)
        if (i != best && recorded[i] != NEVER && !used[i]
            && distance(2 * recorded[i], 8 * j + 1) == best_distance) begin
          if (distance(2 * recorded[i], previous + 8) != best_bias) ties_by_side++;
          else ties_by_index++;
          break;
        end
      used[best] = 1;
      expected_en[best] = 1;
      previous = 2 * recorded[best];
    end
  end
endtask

// index of a one-hot TAP, or -1
function automatic int tap_index(logic [64:0] tap);
  int index;
  index = -1;
  if ($countones(tap) == 1)
    for (int k = 0; k < 65; k++) if (tap[k]) index = k;
  return index;
endfunction

function automatic logic [59:0] expected_mask();
  logic [59:0] mask;
  for (int i = 0; i < 60; i++) mask[i] = expected_en[i];
  return mask;
endfunction
