// Reset test of ctrl, with rst_n released beside falling clk edges and asserted again under way.
`timescale 1ns / 10ps

module ctrl_reset;

  localparam real HALF = 50.0;  // ns, clk at 10 MHz
  localparam int MAX_CLOCKS = 400;
  localparam int RUN_CLOCKS = 9;
  localparam int SHOWN = 20;

  // RELEASES
  // Clocks held in reset before each release, and the release against a falling edge (ns).
  // A release at the edge itself is a race in zero-delay RTL, so every case stays 10 ps or more
  // off it. Zero clocks makes a pulse shorter than a clock around or before a falling edge; the
  // one before the edge is seen only through the asynchronous clear of the synchroniser.
  localparam int CASES = 8;

  task automatic release_case(input int index, output int held, output real offset);
    case (index)
      0: begin held = 4; offset = -0.01; end
      1: begin held = 3; offset = 0.01; end
      2: begin held = 6; offset = -0.02; end
      3: begin held = 0; offset = 0.02; end
      4: begin held = 5; offset = -0.03; end
      5: begin held = 2; offset = 0.03; end
      6: begin held = 7; offset = 0.01; end
      default: begin held = 0; offset = -0.01; end
    endcase
  endtask

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic ph;

  ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .ph(ph)
  );

  int failures = 0;
  int clocks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.2f ns: %s", $realtime, message);
  endtask

  // CLOCK
  // Rising edges at 50 ns + k 100 ns, falling edges at 100 ns + k 100 ns.
  always begin
    #HALF clk = 1'b1;
    #HALF clk = 1'b0;
    clocks++;
    if (clocks > MAX_CLOCKS) begin
      fail($sformatf("still running after %0d clocks", MAX_CLOCKS));
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // REFERENCE
  // Falling edges seen with rst_n high: the first two release the synchroniser and the third
  // loads ph with 1. Any other falling edge toggles ph, in reset too. Before its first load
  // ph has no known value.
  int high_edges = 0;
  logic expected = 1'bx;
  bit loaded = 1'b0;
  int loads = 0;
  int loads_from_high = 0;
  int checked_in_reset = 0;
  realtime last_fall = 0.0;

  always @(negedge rst_n) high_edges = 0;

  always @(negedge clk) begin
    last_fall = $realtime;
    if (rst_n === 1'b1) high_edges++;
    #1;
    if (rst_n === 1'b1 && high_edges == 3) begin
      if (loaded && expected === 1'b1) loads_from_high++;
      expected = 1'b1;
      loaded = 1'b1;
      loads++;
    end else begin
      expected = ~expected;
    end
    if (loaded) begin
      if (rst_n !== 1'b1) checked_in_reset++;
      if ($isunknown(ph)) fail("ph is unknown");
      else if (ph !== expected) fail($sformatf("ph is %b, expected %b (rst_n %b)", ph, expected, rst_n));
    end
  end

  // PH MOVES ONLY AFTER A FALLING EDGE
  always @(ph) begin
    if (loaded && $realtime - last_fall > 1.0) fail($sformatf("ph moved to %b away from a falling edge", ph));
  end

  // STIMULUS
  // Each case asserts rst_n 20 ns after a rising edge and releases it beside the falling edge
  // that follows its held clocks; rst_n starts low.
  initial begin
    int held;
    real offset;
    for (int index = 0; index < CASES; index++) begin
      release_case(index, held, offset);
      @(posedge clk);
      #20 rst_n = 1'b0;
      #(HALF - 20 + 2 * HALF * held + offset) rst_n = 1'b1;
      repeat (RUN_CLOCKS) @(negedge clk);
    end
    @(posedge clk);
    #20 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #2;

    // SUMMARY
    if (loads != CASES) fail($sformatf("%0d loads for %0d releases", loads, CASES));
    if (loads_from_high == 0) fail("ph was never high before a load, so no load was seen to set it");
    if (checked_in_reset == 0) fail("no falling edge in reset after the first load");
    $display("releases = %0d, loads from ph high = %0d, falling edges checked in reset = %0d", CASES,
             loads_from_high, checked_in_reset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
