`timescale 1ns / 1ps

module reset_tb;

  localparam real T = 250.0;
  localparam real WIDTH = 25.0;
  localparam int STATES = 12;
  localparam int WATCH_CLOCKS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic force_range = 1'b0;
  logic frange = 1'b0;
  logic ev = 1'b0;
  logic ph, rsel, hold, restore, evt, evt_range, ovr;
  logic [6:0] outputs;

  ctrl dut (.*);

  assign outputs = {ph, rsel, hold, restore, evt, evt_range, ovr};

  bit clock_running = 1'b1;

  always begin
    #(T / 2);
    if (clock_running) clk = ~clk;
  end

  // unknown outputs 1 ps after every clock edge while watched, and after RST_N falls and rises

  bit watching = 1'b0;
  int unknown = 0;

  always @(posedge clk)
    if (watching) begin
      #0.001;
      if ($isunknown(outputs)) unknown++;
    end

  always @(rst_n)
    if (watching) begin
      #0.001;
      if ($isunknown(outputs)) unknown++;
    end

  // stimulus

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic pulse_after(input real delay);
    #(delay);
    ev = 1'b1;
    #(WIDTH);
    ev = 1'b0;
  endtask

  task automatic train(input real period, input int count);
    repeat (count) pulse_after(period - WIDTH);
  endtask

  task automatic enter_range2();
    train(50.0, 10);
    clocks(8);
  endtask

  // drives the controller into one state and leaves it there
  task automatic reach(input int state);
    @(posedge clk);
    #(T / 2);
    case (state)
      0: clocks(3);
      1: train(5 * T, 3);
      2: begin
        train(5 * T, 5);
        #(T / 2);
      end
      3: begin
        force_range = 1'b1;
        frange = 1'b0;
        clocks(4);
        train(25.0, 30);
      end
      4: begin
        enter_range2();
        clocks(200);
      end
      5: begin
        enter_range2();
        pulse_after(T);
        clocks(622);
      end
      6: begin
        enter_range2();
        ev = 1'b1;
        clocks(9);
      end
      7: begin
        enter_range2();
        train(2 * T, 6);
      end
      8: begin
        force_range = 1'b1;
        frange = 1'b1;
        clocks(4);
        train(3 * T, 5);
      end
      9: begin
        force_range = 1'b1;
        frange = 1'b0;
        clocks(4);
        ev = 1'b1;
        clocks(6);
      end
      10: begin
        ev = 1'b1;
        clocks(2);
      end
      11: begin
        enter_range2();
        train(2 * T, 6);
        @(negedge clk);
        clock_running = 1'b0;
      end
    endcase
  endtask

  // reset values: HOLD high, PH and every clocked output low, RSEL as forced or range 1
  function automatic int wrong_values();
    logic [6:0] want;
    want = {1'b0, force_range ? frange : 1'b0, 1'b1, 4'b0000};
    return (outputs === want) ? 0 : 1;
  endfunction

  task automatic reset_case(input int state, input int offset);
    int wrong;
    rst_n = 1'b1;
    force_range = 1'b0;
    frange = 1'b0;
    ev = 1'b0;
    reach(state);

    // RST_N falls at an offset from a clock edge, or at once with the clock stopped
    if (clock_running) begin
      @(posedge clk);
      #(offset);
    end
    unknown = 0;
    watching = 1'b1;
    rst_n = 1'b0;
    #0.001;
    wrong = wrong_values();
    // EV stays high across the release in state 10
    if (state != 10) ev = 1'b0;
    #(1.3 * T);
    wrong += wrong_values();
    rst_n = 1'b1;
    if (!clock_running) begin
      #(T);
      clock_running = 1'b1;
    end
    force_range = 1'b0;
    frange = 1'b0;
    clocks(2);
    ev = 1'b0;

    // a short train after the release: up rule, then range-2 events
    train(5 * T, 6);
    train(3 * T, 4);
    clocks(WATCH_CLOCKS);
    watching = 1'b0;
    $display("R %0d %0d %0d %0d", state, offset, unknown, wrong);
  endtask

  int offsets[] = '{1, 60, 126, 249};

  initial begin
    int cases, first_wrong;
    // the first reset, from the unknown state of every register at time zero
    #(T * 3 + 30);
    watching = 1'b1;
    rst_n = 1'b0;
    #0.001;
    first_wrong = wrong_values();
    #(T);
    first_wrong += wrong_values();
    rst_n = 1'b1;
    clocks(2);
    train(5 * T, 6);
    clocks(WATCH_CLOCKS);
    watching = 1'b0;
    $display("R %0d 0 %0d %0d", STATES, unknown, first_wrong);
    cases = 1;

    for (int state = 0; state < STATES; state++)
      foreach (offsets[k]) begin
        reset_case(state, offsets[k]);
        cases++;
      end
    $display("END %0d", cases);
    $finish(0);
  end

endmodule
