`timescale 1ns / 1ps

module ctrl_cosim_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic force_range = 1'b0;
  logic frange = 1'b0;
  logic ev = 1'b0;
  logic ph, rsel, hold, restore, evt, evt_range, ovr, xflag;

  int passed = 0;
  int failed = 0;

  ctrl_cosim dut (.*);

  always #125 clk = ~clk;

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  initial begin
    #300;
    check("x flag: raised before the first reset", xflag === 1'b1);

    rst_n = 1'b0;
    #1;
    check("x flag: cleared at once by reset", xflag === 1'b0);
    #300;
    rst_n = 1'b1;

    repeat (5) begin
      #230 ev = 1'b1;
      #20 ev = 1'b0;
    end
    #3000;
    check("x flag: clear through events and an up-switch", xflag === 1'b0 && rsel === 1'b1);

    force_range = 1'b1;
    frange = 1'bx;
    #1;
    check("x flag: raised by an unknown output after reset", xflag === 1'b1);
    frange = 1'b1;
    #1;
    check("x flag: cleared when the output is known again", xflag === 1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $finish_and_return(1);
    $finish(0);
  end

endmodule
