`timescale 1ps / 1ps

module replay_tb;

  // model time 0 is placed 1 us into the simulation, four clock periods, so model edge j is edge j + 4
  localparam longint OFFSET = 1000000;
  localparam longint PERIOD = 250000;
  localparam int LEAD_EDGES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic force_range = 1'b0;
  logic frange = 1'b0;
  logic ev = 1'b0;
  logic ph, rsel, hold, restore, evt, evt_range, ovr;

  ctrl dut (.*);

  // train file

  longint clock_count, phase;
  longint force_times[$], rises[$], falls[$];
  bit force_levels[$], frange_levels[$];

  task automatic read_train(input string path);
    int fd, code, fields;
    longint a, b, c;
    bit ended;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open %s", path);
      $finish_and_return(2);
    end
    ended = 1'b0;
    clock_count = -1;
    while (!ended) begin
      fields = $fscanf(fd, "%d %d %d %d\n", code, a, b, c);
      if (fields != 4) begin
        $display("ERROR unreadable line in %s", path);
        $finish_and_return(2);
      end
      case (code)
        1: begin
          clock_count = a;
          phase = b;
        end
        2: begin
          force_times.push_back(a);
          force_levels.push_back(b != 0);
          frange_levels.push_back(c != 0);
        end
        3: begin
          rises.push_back(a);
          falls.push_back(b);
        end
        9: ended = 1'b1;
        default: begin
          $display("ERROR unknown line code %0d in %s", code, path);
          $finish_and_return(2);
        end
      endcase
    end
    $fclose(fd);
    if (clock_count < 0 || phase < 0 || phase >= PERIOD) begin
      $display("ERROR no clock count or phase in %s", path);
      $finish_and_return(2);
    end
  endtask

  task automatic wait_until(input longint model_time);
    longint target;
    target = OFFSET + model_time;
    if (target > $time) #(target - $time);
  endtask

  // drivers

  initial begin
    string path;
    if (!$value$plusargs("train=%s", path)) begin
      $display("ERROR no +train file");
      $finish_and_return(2);
    end
    read_train(path);

    fork
      begin
        #(phase);
        forever begin
          clk = 1'b1;
          #(PERIOD / 2);
          clk = 1'b0;
          #(PERIOD - PERIOD / 2);
        end
      end

      begin
        #100000;
        rst_n = 1'b0;
        #(OFFSET - 100000 - 1);
        rst_n = 1'b1;
      end

      foreach (force_times[k]) begin
        if (force_times[k] > 0) wait_until(force_times[k]);
        force_range = force_levels[k];
        frange = frange_levels[k];
      end

      foreach (rises[k]) begin
        wait_until(rises[k]);
        ev = 1'b1;
        if (falls[k] >= 0) begin
          wait_until(falls[k]);
          ev = 1'b0;
        end
      end

      begin
        for (longint index = -LEAD_EDGES; index < clock_count; index++) begin
          @(posedge clk);
          #1;
          if (index >= 0) $display("C %0d %b %b %b %b %b", index, rsel, evt, evt_range, ovr, restore);
        end
        $display("END %0d", clock_count);
        $finish(0);
      end
    join
  end

endmodule
