// Divides clk by two into ph on the falling edge, with a reset that is released through two flops.
`timescale 1ns / 10ps

module ctrl (
    input  logic clk,
    input  logic rst_n,
    output logic ph
);

  logic sync1, run, ran;
  logic load;

  // RESET SYNCHRONISER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
      ran   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
      ran   <= run;
    end
  end

  assign load = run & ~ran;

  // PHASE DIVIDER
  // ph has no reset, so it keeps toggling while rst_n is low. The first clock after the
  // release loads 1, which makes path A the next to track.
  always_ff @(negedge clk) begin
    ph <= load | ~ph;
  end

endmodule
