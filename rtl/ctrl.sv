`timescale 1ns / 1ps

module ctrl #(
  parameter int COUNT_BITS = 6,
  parameter int QUEUE_BITS = 6,
  parameter int UP_CLOCKS = 20,
  parameter int DOWN_CLOCKS = 625,
  parameter int OVERRANGE_CLOCKS = 4,
  parameter int FAST_CLOCKS = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic force_range,
  input  logic frange,
  input  logic ev,
  output logic ph,
  output logic rsel,
  output logic hold,
  output logic restore,
  output logic evt,
  output logic evt_range,
  output logic ovr
);

  localparam int QUEUE_DEPTH = 1 << QUEUE_BITS;
  localparam int PERIOD_BITS = 5;
  localparam int PERIOD_MAX = (1 << PERIOD_BITS) - 1;
  localparam int IDLE_BITS = 10;
  localparam int TAG_BITS = 2;
  localparam int TAG_DEPTH = 1 << TAG_BITS;

  function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] code);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = code[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  // event domain

  logic [COUNT_BITS-1:0] event_gray, event_count;
  logic [TAG_DEPTH-1:0] event_ranges;
  logic range_q, range_late;

  assign event_count = from_gray(event_gray);

  always_ff @(posedge ev or negedge rst_n)
    if (!rst_n) ph <= 1'b0;
    else ph <= ~ph;

  always_ff @(posedge ev or negedge rst_n)
    if (!rst_n) event_gray <= '0;
    else event_gray <= to_gray(event_count + 1'b1);

  // the range is written on the event edge beside the count, as in an asynchronous FIFO, and read
  // only once the count has crossed, so a capture that went metastable has had a clock to settle
  always_ff @(posedge ev or negedge rst_n)
    if (!rst_n) event_ranges <= '0;
    else event_ranges[event_count[TAG_BITS-1:0]] <= force_range ? frange : range_late;

  // pins without a clock

  assign hold = ~rst_n;
  assign rsel = force_range ? frange : range_q;

  // reset and synchronisers

  logic [1:0] reset_pipe;
  logic clk_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign clk_rst_n = reset_pipe[1];

  // a crossing just before the analog side switches reaches EV after RSEL has changed, and no event
  // of the new range can come within half a clock, so events tag a rule's change half a clock late
  always_ff @(negedge clk or negedge clk_rst_n)
    if (!clk_rst_n) range_late <= 1'b0;
    else range_late <= range_q;

  logic [COUNT_BITS-1:0] gray_meta, gray_sync;
  logic [1:0] ev_pipe, force_pipe, frange_pipe;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      ev_pipe <= '0;
      force_pipe <= '0;
      frange_pipe <= '0;
    end else begin
      gray_meta <= event_gray;
      gray_sync <= gray_meta;
      ev_pipe <= {ev_pipe[0], ev};
      force_pipe <= {force_pipe[0], force_range};
      frange_pipe <= {frange_pipe[0], frange};
    end

  logic ev_level, forced, frange_level;

  assign ev_level = ev_pipe[1];
  assign forced = force_pipe[1];
  assign frange_level = frange_pipe[1];

  // new events and the range they were integrated in

  logic [COUNT_BITS-1:0] synced_count, seen_count, new_events, last_event;
  logic batch, integration_range;

  assign synced_count = from_gray(gray_sync);
  assign new_events = synced_count - seen_count;
  assign batch = new_events != '0;
  assign last_event = synced_count - 1'b1;

  assign integration_range = event_ranges[last_event[TAG_BITS-1:0]];

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) seen_count <= '0;
    else seen_count <= synced_count;

  // overrange detector

  logic [2:0] high_count;
  logic overrange;

  assign overrange = ev_level && high_count == OVERRANGE_CLOCKS - 1;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) high_count <= '0;
    else if (!ev_level || overrange) high_count <= '0;
    else high_count <= high_count + 1'b1;

  // up rule

  logic [PERIOD_BITS-1:0] periods [4];
  logic [PERIOD_BITS-1:0] periods_next [4];
  logic [PERIOD_BITS-1:0] gap;
  logic [2:0] period_count, period_count_next, batch_size, new_periods;
  logic [PERIOD_BITS+1:0] period_sum;
  logic primed, range1_batch, up_rule;

  assign range1_batch = batch && !forced && !range_q && !integration_range;
  assign batch_size = new_events > 5 ? 3'd5 : new_events[2:0];
  assign new_periods = primed ? batch_size : batch_size - 1'b1;

  always_comb begin
    for (int i = 0; i < 4; i++)
      if (i < new_periods)
        periods_next[i] = (i == batch_size - 1) ? gap : '0;
      else
        periods_next[i] = periods[i - new_periods];

    period_count_next = (period_count + new_periods > 4) ? 3'd4 : period_count + new_periods;

    period_sum = '0;
    for (int i = 0; i < 4; i++)
      period_sum = period_sum + periods_next[i];
  end

  assign up_rule = range1_batch && period_count_next == 4 && period_sum <= UP_CLOCKS;

  // down rule

  logic [IDLE_BITS-1:0] idle;
  logic down_rule;

  assign down_rule = !forced && range_q && idle == DOWN_CLOCKS - 1 && !ev_level && !restore;

  // range register

  logic range_next, range_change, up_switch;

  assign up_switch = !forced && !range_q && (up_rule || overrange);

  always_comb
    if (forced) range_next = frange_level;
    else if (up_switch) range_next = 1'b1;
    else if (down_rule) range_next = 1'b0;
    else range_next = range_q;

  assign range_change = range_next != range_q;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) range_q <= 1'b0;
    else range_q <= range_next;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      for (int i = 0; i < 4; i++) periods[i] <= '0;
      period_count <= '0;
      primed <= 1'b0;
      gap <= '0;
    end else if (range_change || forced) begin
      for (int i = 0; i < 4; i++) periods[i] <= '0;
      period_count <= '0;
      primed <= 1'b0;
      gap <= '0;
    end else if (range1_batch) begin
      for (int i = 0; i < 4; i++) periods[i] <= periods_next[i];
      period_count <= period_count_next;
      primed <= 1'b1;
      gap <= 1;
    end else if (gap != PERIOD_MAX) begin
      gap <= gap + 1'b1;
    end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) idle <= '0;
    else if (!range_q || forced || range_change || batch || ev_level || restore) idle <= '0;
    else idle <= idle + 1'b1;

  // fast range-2 periods

  // a 4-clock period read against the clock comes out as 3 now and then when the converter runs
  // a little fast at 10 uA, so OVR is set and cleared by two periods in a row and never by one
  logic [2:0] fast_gap;
  logic fast_primed, previous_valid, previous_fast;
  logic range2_batch, latest_valid, latest_fast, prior_valid, prior_fast, fast_set, fast_clear;

  assign range2_batch = batch && range_q && integration_range;

  always_comb begin
    if (new_events > 1) begin
      latest_valid = 1'b1;
      latest_fast = 1'b1;
    end else begin
      latest_valid = fast_primed;
      latest_fast = fast_gap <= FAST_CLOCKS;
    end

    if (new_events > 2) begin
      prior_valid = 1'b1;
      prior_fast = 1'b1;
    end else if (new_events == 2) begin
      prior_valid = fast_primed;
      prior_fast = fast_gap <= FAST_CLOCKS;
    end else begin
      prior_valid = previous_valid;
      prior_fast = previous_fast;
    end
  end

  assign fast_set = range2_batch && latest_valid && latest_fast && prior_valid && prior_fast;
  assign fast_clear = range2_batch && latest_valid && !latest_fast && prior_valid && !prior_fast;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      fast_gap <= '0;
      fast_primed <= 1'b0;
      previous_valid <= 1'b0;
      previous_fast <= 1'b0;
    end else if (range_change) begin
      fast_gap <= '0;
      fast_primed <= 1'b0;
      previous_valid <= 1'b0;
      previous_fast <= 1'b0;
    end else if (range2_batch) begin
      fast_gap <= 3'd1;
      fast_primed <= 1'b1;
      previous_valid <= latest_valid;
      previous_fast <= latest_fast;
    end else if (fast_gap != 3'd7) begin
      fast_gap <= fast_gap + 1'b1;
    end

  // restore and overrange flag

  logic clear_pending;

  // a forced range 1 cannot switch up, so an overrange there restores the capacitor instead
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) restore <= 1'b0;
    else restore <= overrange && !up_switch;

  // OVR clears only once EV is low again, so an event that sticks and restores does not drop it
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      ovr <= 1'b0;
      clear_pending <= 1'b0;
    end else if (range_change) begin
      ovr <= 1'b0;
      clear_pending <= 1'b0;
    end else if ((overrange && range_q) || fast_set) begin
      ovr <= 1'b1;
      clear_pending <= 1'b0;
    end else if (clear_pending && !ev_level) begin
      ovr <= 1'b0;
      clear_pending <= 1'b0;
    end else if (ovr && fast_clear) begin
      clear_pending <= 1'b1;
    end

  // event queue

  logic [QUEUE_DEPTH-1:0] queue;
  logic [QUEUE_DEPTH:0] merged;
  logic [QUEUE_BITS:0] queue_count;
  logic [QUEUE_BITS+1:0] merged_count, accepted, room;
  logic [TAG_BITS-1:0] tag_base;
  logic [TAG_DEPTH-1:0] new_ranges;

  assign room = QUEUE_DEPTH + 1 - queue_count;
  assign accepted = new_events > room ? room : new_events;
  assign merged_count = queue_count + accepted;

  // tags in queue order, so that the new event in slot i finds its own at i modulo TAG_DEPTH
  // more than TAG_DEPTH events in the synchronisers at once overwrite tags before they are read,
  // which matters only when FRANGE changes among them
  assign tag_base = seen_count[TAG_BITS-1:0] - queue_count[TAG_BITS-1:0];

  always_comb
    for (int k = 0; k < TAG_DEPTH; k++)
      new_ranges[k] = event_ranges[TAG_BITS'(tag_base + k)];

  // the head leaves on evt in the clock it is merged, so QUEUE_DEPTH events wait behind it
  always_comb
    for (int i = 0; i <= QUEUE_DEPTH; i++)
      if (i < queue_count) merged[i] = queue[i];
      else if (i < merged_count) merged[i] = new_ranges[i % TAG_DEPTH];
      else merged[i] = 1'b0;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      queue <= '0;
      queue_count <= '0;
      evt <= 1'b0;
      evt_range <= 1'b0;
    end else begin
      evt <= merged_count != 0;
      if (merged_count != 0) begin
        evt_range <= merged[0];
        queue <= merged[QUEUE_DEPTH:1];
        queue_count <= merged_count - 1'b1;
      end
    end

endmodule
