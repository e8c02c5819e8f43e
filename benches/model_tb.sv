// Drives the model with clk, ctrl's ph and a sine or a step, and writes the output 5 ns before each rising clk edge.
`timescale 1ns / 1ps

module model_tb;

  // STIMULUS
  // Set with plusargs; times and frequencies in SI units, the amplitude and step differential.
  real frequency = 1.0e6;
  real amplitude = 0.2;
  real step = 0.0;
  real step_time = 3.0e-6;
  real vcms = 0.2;
  integer clocks = 160;
  string samples = "model_samples.dat";

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph;
  real inp = 0.2, inn = 0.2, outp, outn;
  logic track_a, phases_on;
  integer handle;

  ctrl divider (
      .clk(clk),
      .rst_n(rst_n),
      .ph(ph)
  );

  rxfe_model dut (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .ph(ph),
      .outp(outp),
      .outn(outn),
      .track_a(track_a),
      .phases_on(phases_on)
  );

  // ph starts at 0, as in the transistor benches
  initial divider.ph = 1'b0;

  initial begin
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("step_time=%f", step_time));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("vcms=%f", vcms));
    void'($value$plusargs("samples=%s", samples));
    handle = $fopen(samples, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", samples);
  end

  // CLOCK AND RESET
  // rising edges at 50.5 ns + k 100 ns and rst_n released at 349.5 ns, as in benches/rig.inc
  initial begin
    #50.5;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  initial #349.5 rst_n = 1'b1;

  // INPUT
  // written every 0.25 ns; the model interpolates between points
  initial begin
    real t, v;
    forever begin
      t = $realtime * 1e-9;
      v = amplitude * $sin(2.0 * 3.14159265358979 * frequency * t) + (t >= step_time ? step : 0.0);
      inp = vcms + v / 2;
      inn = vcms - v / 2;
      #0.25;
    end
  end

  // OUTPUT SAMPLES
  initial begin
    #45.5;
    repeat (clocks) begin
      $fdisplay(handle, "%.12e %.12e %.12e %0d", $realtime * 1e-9, inp - inn, outp - outn, track_a);
      #100;
    end
    $fclose(handle);
    $finish;
  end

endmodule
