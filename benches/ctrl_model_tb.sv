// Self-checking bench of ctrl driving the model's phases: ph toggles, path A first, step decay and tone gain.
`timescale 1ns / 1ps

module ctrl_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real FS = 10.0e6;
  localparam real TONE = 1.015625e6;   // bin 13 of 128 samples
  localparam real AMPLITUDE = 0.2;     // differential, 0.4 Vpp
  localparam real STEP = 0.05;
  localparam int  TONE_FIRST = 100;    // clocks after release, past the high-pass transient
  localparam int  TONE_COUNT = 128;
  localparam int  QUIET_CLOCK = 300;   // the tone stops here
  localparam int  STEP_CLOCK = 400;    // its transient has decayed by then
  localparam int  FIT_FIRST = 4;       // clocks after the step, past the sharing pole
  localparam int  FIT_COUNT = 20;
  localparam int  CLOCKS = 440;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph;
  real inp = 0.2, inn = 0.2, outp, outn;
  logic track_a, phases_on;

  int failures = 0;
  int clock = 0;           // rising edges since release
  real amplitude = AMPLITUDE;
  real step = 0.0;
  real tone_out_cos = 0.0, tone_out_sin = 0.0, tone_in_cos = 0.0, tone_in_sin = 0.0;
  real fit_first, fit_last;

  ctrl dut_ctrl (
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

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $realtime, what);
  endtask

  // CLOCK, RESET AND INPUT
  initial forever begin
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  end

  initial #1025 rst_n = 1'b1;  // 25 ns after a falling edge, clear of both edges

  initial forever begin
    real t;
    t = $realtime * 1e-9;
    inp = 0.2 + (amplitude * $sin(2.0 * PI * TONE * t) + step) / 2;
    inn = 0.2 - (amplitude * $sin(2.0 * PI * TONE * t) + step) / 2;
    #0.25;
  end

  // PH TOGGLES
  // ph has no reset, so it is unknown until the load after release; from then on it must
  // change at every falling edge.
  logic ph_before;
  int known = 0;
  always @(negedge clk) begin
    ph_before = ph;
    #1;
    if (ph === 1'b0 || ph === 1'b1) begin
      if (known > 0 && ph === ph_before) fail("ph did not toggle");
      known++;
    end else if (rst_n && clock > 3) fail("ph unknown after release");
  end

  // PATH A FIRST
  logic first_seen = 1'b0;
  always @(posedge clk) begin
    if (rst_n) clock++;
    #5;
    if (!first_seen && phases_on) begin
      first_seen = 1'b1;
      if (track_a !== 1'b1) fail("path B tracked first after release");
    end
  end

  // TONE GAIN AND STEP DECAY
  // read 5 ns before each rising edge, as the transistor benches do
  initial begin
    real t, vout, vin, gain_db, corner_khz, expected_khz;
    int k;
    @(posedge rst_n);
    repeat (TONE_FIRST) @(posedge clk);
    for (k = 0; k < TONE_COUNT; k++) begin
      #95;
      t = 2.0 * PI * 13 * k / TONE_COUNT;
      vout = outp - outn;
      vin = inp - inn;
      tone_out_cos += vout * $cos(t);
      tone_out_sin += vout * $sin(t);
      tone_in_cos += vin * $cos(t);
      tone_in_sin += vin * $sin(t);
      @(posedge clk);
    end
    gain_db = 10.0 * $log10((tone_out_cos ** 2 + tone_out_sin ** 2) / (tone_in_cos ** 2 + tone_in_sin ** 2));
    $display("tone gain %.3f dB", gain_db);
    if (gain_db < -1.0 || gain_db > 1.0) fail("tone gain outside -1 to 1 dB");

    wait (clock == QUIET_CLOCK);
    amplitude = 0.0;
    wait (clock == STEP_CLOCK);
    #20 step = STEP;
    repeat (FIT_FIRST) @(posedge clk);
    #95 fit_first = outp - outn;
    repeat (FIT_COUNT) @(posedge clk);
    #95 fit_last = outp - outn;
    if (fit_first <= 0 || fit_last <= 0 || fit_last >= fit_first) begin
      fail("no positive decaying step response");
    end else begin
      corner_khz = -FS * $ln(fit_last / fit_first) / FIT_COUNT / (2.0 * PI) / 1e3;
      expected_khz = FS * $ln((dut.cf + dut.cd1) / dut.cf) / (2.0 * PI) / 1e3;
      $display("step corner %.1f kHz, capacitor ratio %.1f kHz", corner_khz, expected_khz);
      if (corner_khz < 0.9 * expected_khz || corner_khz > 1.1 * expected_khz) fail("step corner off by over 10 %");
    end

    wait (clock == CLOCKS);
    if (!first_seen) fail("the phases never started");
    if (known < CLOCKS - 10) fail("ph was known on too few falling edges");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
