`timescale 1ns / 1ps

module ctrl_cosim (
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
  output logic ovr,
  output logic xflag
);

  logic [6:0] outputs;

  ctrl core (.*);

  // d_cosim hands an output that is unknown from the start to ngspice as 0 V, so any x or z is raised here
  // icarus misreads $isunknown of a concatenation, hence the named vector
  assign outputs = {ph, rsel, hold, restore, evt, evt_range, ovr};
  always_comb xflag = $isunknown(outputs);

endmodule
