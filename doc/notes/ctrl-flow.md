# ctrl through the stock OpenROAD flow

`flow/run.sh` runs the kit's OpenROAD-flow-scripts on `rtl/ctrl.sv` (platform ihp-sg13g2) in
`build/flow`, through detailed routing, fill and the final reports. `scripts/ctrl_netlist.py`
types the routed netlist (`6_final.v`) out as `cells/ctrl.sp`, which the transistor benches
simulate. The flow bench (`benches/flow.py`) runs the flow, reads its reports and compares
`cells/ctrl.sp` with the routed netlist.

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast (1.08 V 125 C, 1.32 V -40 C) | the flow repairs one corner unless it is given both |
| derate | early 0.95, late 1.05 | `flow/constraint.sdc` |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair on the built tree, with the SDC sourced again |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| DIE_AREA, CORE_AREA | 95 um square, core 60 um square | the platform's power grid, below |

The clock is 100 ns on clk. rst_n is a false path, because it only clears the synchroniser,
whose flops retime its release. ph must settle 5 ns before the rising edge of clk and hold
5 ns after it, because clkgen latches it in the gap after that edge.

## Results

From `signoff sim signoff/rxfe.toml logic flow -j 1 --out build/sim_logic`:

| figure | value |
|---|---|
| worst setup slack over slow and fast (ns) | 43.94 (slow, ph to its output delay) |
| worst hold slack over slow and fast (ns) | 0.115 (fast, sync1 to run) |
| DRC and antenna violations after detailed routing | 0 |
| slew, capacitance and fanout violations | 0 |
| differences between `cells/ctrl.sp` and `6_final.v` | 0 |
| reset test failures (`benches/ctrl_reset.sv`) | 0 |

The routed block holds 17 cells with devices: four sg13g2_dfrbpq_1, a clock inverter cloned
next to each of them, three clock buffers, the load logic (sg13g2_inv_2 and sg13g2_o21ai_1),
an input and an output sg13g2_buf_1 and two ties. The net `run` keeps its name, so the
ctrlclk bench still reads the synchronised release inside ctrl.

With this netlist the transistor benches gave:

| run | figures |
|---|---|
| `signoff sim signoff/rxfe.toml ctrlclk --corner tt -j 1 --out build/sim_ctrlclk` (schematic) | select margins 51.46 ns (ph) and 1.348 ns (latch), path_a_first 1, load_checked 1, 7 toggles under reset and no miss |
| `signoff sim signoff/rxfe.toml startup --corner ss_cold -j 1 --out build/sim_startup` (extracted dsh) | startup 1.75 us |

## Faults met

- The first run stopped at the power grid with PDN-0185 ("Insufficient width (47.04 um) to
  add straps on layer TopMetal1 ... total strap width 40.0 um and offset 13.6 um"), with a
  core from 10 % utilisation. The die and core are now set to 95 um and 60 um square. The core
  is far larger than the 290 um2 of cells, which costs area and nothing else here.
- Debian's Icarus 12, which `.ci/run` installs where Icarus is missing, does not elaborate an
  array initialised with a list ("Assignment to an entire array ... is not yet supported"),
  while Icarus 13 does. The reset test takes its release cases from a task with a case
  statement, and gives the same result under both.
