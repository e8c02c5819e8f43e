# ctrl on the falling edge, and its co-simulation

ctrl divides clk by two into ph on the falling edge of clk, half a period before clkgen
latches it in the gap after the next rising edge. rst_n clears the synchroniser at once and is
released through two flops. ph has no clear, so it keeps toggling under reset, and the first
falling edge after the synchronised release loads it with 1, which makes path A the next to
track. `rtl/ctrl.sv` holds the function, and its transistor view `cells/ctrl.sp` is the
routed netlist of the stock flow on the kit's cells (`doc/notes/ctrl-flow.md`): a two-level
clock tree of sg13g2_buf_2, an sg13g2_inv_1 in front of each flop's clock, and ph driven by
an sg13g2_buf_1.

| net | meaning |
|---|---|
| sync1, run | synchroniser, with run the synchronised release |
| ran | run one clock later, so that load is run and not ran |
| net3 | divider flop's output, buffered into ph (ph_q in the hand-written netlist that came first) |

## Results

`signoff sim signoff/rxfe.toml ctrlclk --corner CORNER` (ctrl and clkgen on transistors with
the dsh, hpnet and cmfb cells as loads, schematic), and the crossings with `--at` as for the
clkgen bench. The table is from the hand-written ctrl. With the routed netlist, the four
corners gave the same path_a_first, load_checked and reset_misses and select margins within
0.08 ns (`signoff sim signoff/rxfe.toml ctrlclk startup --corner tt,ss_cold,ss_hot,ff_hot`);
the crossings were not run again. rst_n is released twice, about 19 ps after a falling clock edge, and ph toggled
after every falling edge under reset (7 edges, none missed) at every case.

| case | path A first | load checked | select margin, ph (ns) | select margin, latch (ns) | non-overlap (ns) |
|---|---|---|---|---|---|
| tt | 1 | 1 | 51.49 | 1.36 | 2.13 |
| ss_cold | 1 | 1 | 52.08 | 2.22 | 3.38 |
| ss_hot | 1 | 1 | 52.41 | 1.73 | 2.93 |
| ff_hot | 1 | 1 | 51.23 | 0.87 | 1.45 |
| ff 1.08 V 105 C | 1 | 1 | 51.63 | 0.82 | 1.61 |
| ff 1.32 V -40 C | 1 | 1 | 50.98 | 1.02 | 1.53 |
| ss 1.32 V -40 C | 1 | 1 | 51.32 | 1.93 | 2.63 |

`path_a_first` is 1 when the first phase after each load edge is p1 and the phases alternate
after it. The load edge is the first falling edge after the synchronised release (the net
`run` inside ctrl), so the bench reads that net.

## Co-simulation

The long chain benches can run the flops as `rtl/ctrl.sv` in Icarus through d_cosim, with the
kit's sg13g2_buf_2 on transistors after the bridge, so clkgen sees a real edge.
`benches/ctrl_cosim.inc` holds `ctrl_cosim` (same pins as ctrl) and `benches/ctrl_cosim.sv`
its Verilog top, which `make rtl` compiles with the RTL into `build/rtl/ctrl.vvp`. A chain deck
replaces `ctrl` with `ctrl_cosim` on its xctrl line and adds:

    .include $ROOT/benches/ctrl_cosim.inc
    .model ctrl_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=10p)

The model line sits in the deck because ngrun.py replaces $ROOT only in the deck that it
composes. signoff replaces it in included files as well. The bridges and d_cosim each delay by
10 ps, and ph follows the falling clock edge by 0.14 ns, against about 0.4 ns for the
transistor ctrl. Either way ph is ready about 51 ns before the gap opens.

Copies of the settle deck and of rig.inc with `ctrl_cosim` in place of ctrl gave the same
settle_ns as the transistor ctrl at tt (13.668 ns both, `signoff sim signoff/rxfe.toml settle
--corner tt` against the copy run the same way through a bench entry used only for this,
schematic). In the co-simulated run ph
toggled from the first falling edge under reset, and the select margins read from
v(xdut.xclkgen.gap) and v(xdut.xclkgen.select) were 51.8 ns and 1.36 ns.

| 20 clocks of the chain at tt | CPU (s) | CPU a clock (s) | Newton iterations |
|---|---|---|---|
| ctrl on transistors | 118.4 | 5.8 | 64,425 |
| ctrl co-simulated | 63.9 | 3.1 | 64,187 |

Both runs are a copy of the power deck cut to 2.05 us, run at once with ngspice at tt on the
shared 8-core machine (schematic), with CPU time from /usr/bin/time.

## Faults met

- ph toggled on the rising edge of clk in the first ctrl, and clkgen delayed it with a slow
  stage until the gates were shut. That left 0.17 to 1.04 ns of margin with the kit flop and
  none with a co-simulated divider. The falling edge leaves about 51 ns (ctrlclk bench, every
  corner and crossing, schematic).
- Icarus starts ph unknown, and an unknown ph never leaves that state by toggling. In a short
  Icarus run of the Verilog top without a start value, ph stayed unknown for the whole reset,
  while the transistor benches start ph_q at 0. The Verilog top sets ph to 0 at time 0.
- ngspice hands the clock's first value to Icarus at time 0, and the change from unknown to 0
  is a falling edge, so ph toggled to 1 at once. The Verilog top starts its own copy of clk
  at 0, so the first value is no edge.
- The first ctrlclk bench released rst_n once, and the load landed on an edge where ph was
  going to 1 anyway, so a missing load would have passed. The bench now releases rst_n twice,
  an odd number of clocks apart, and prints `load_checked`, which is 1 only when ph stood high
  before a load edge.
- The ctrlclk bench takes about 130 s a corner on the shared machine. A maximum time step of
  1 ns cut that to 46 s with the figures within 6 ps, but stopped with "timestep too small" at
  ss 1.32 V -40 C (node xctrl.ph_next, 1.55 us), so the bench keeps the 0.1 ns step.
