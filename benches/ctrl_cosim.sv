// Co-simulation top of ctrl for d_cosim, with ph started at 0 as the transistor benches start it.
`timescale 1ns / 10ps

module ctrl_cosim (
    input  logic [1:0] in,  // clk, rst_n
    output logic [0:0] out  // ph
);

  // clk starts low, so its first value from ngspice at time 0 is no falling edge
  logic clk = 1'b0;

  always @(in[1]) clk = in[1];

  ctrl dut (
      .clk(clk),
      .rst_n(in[0]),
      .ph(out[0])
  );

  // ph has no reset and Icarus starts it unknown, which would hold it unknown for good
  initial dut.ph = 1'b0;

endmodule
