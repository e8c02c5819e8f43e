# rxfe: DC-blocking receive front end on IHP SG13G2

rxfe is a fully differential DC-blocking front end for a receiver whose digital baseband
shares its die and its 1.2 V supply. A bottom-plate double sample-and-hold (DSH) takes the
continuous input on two hold capacitors in turn, and a switched-capacitor first-order
high-pass section follows it. The output is always taken from a capacitor that the input
has released, so both static through-paths have zero gain. The output moves once a clock,
but it is not a perfect staircase: the drawn input switches couple a little of the input
onto the held plate, so an input step moves the held output slightly within the hold. The
figure that matters most is the spur at fs/2 - fin, which only the mismatch between the
even and odd paths can make.

Every analog block is a SPICE subcircuit written by hand on the kit's sg13_lv MOS devices,
cap_cmim capacitors and rppd resistors, except the regular unit-capacitor arrays of dsh and
hpnet, which `scripts/units.py` types out. The phase divider is `rtl/ctrl.sv`, placed and
routed on the kit's standard cells by the stock OpenROAD flow, and `scripts/ctrl_netlist.py`
types the routed netlist out as `cells/ctrl.sp`; the long chain benches co-simulate the RTL.
dsh is drawn by one Magic script (`layout/dsh.tcl`), and the chain benches simulate its
extraction. `model/rxfe_model.sv` is the real-number model for top-level simulations
(`doc/model.md`), and `doc/datasheet.md` holds every figure with its view and run.

```
          +--------------------- dsh ---------------------+     +------------ hpnet + ota + cmfb ------------+
 inp/inn  | TG --+-- CH_A (tracks in p1, drives X in p2)  |  X  |  CI        CF                              |
 --Rs---->|      |                                        |---->|--||--+----||----+                          |
          | TG --+-- CH_B (tracks in p2, drives X in p1)  |     |      |  CD1 (p1) |  ota --> outp/outn        |
          | bottom plates on vcms, opened first (p1d/p2d) |     |      |  CD2 (p2) |  cmfb (two refresh sets)  |
          +-----------------------------------------------+     +------+-----------+---------------------------+
 clk --> ctrl (divide by two, synchronised reset) --ph--> clkgen --> p1 p1d p2 p2d and complements
 iref --> bias --> vbp vbpc vbnc vbn vbcm, vcms vcmi vcmo
```

## Pins

| pin | direction | level | description |
|---|---|---|---|
| inp, inn | input | 0.20 V common mode, 0.4 Vpp differential | signal, driven through 50 ohm a side in the testbenches |
| outp, outn | output | vcmo common mode, 0.72 V at tt (0.66 to 0.77 V over the corners, run R) | held output; the next stage samples it 5 ns before each rising clk edge |
| clk | input | 0 to vdd, 10 MHz, equal phases | master clock; one output sample a period |
| rst_n | input | 0 to vdd | synchronised reset; the phases keep running while it is low |
| iref | input | 10 uA into the pin | bias reference current |
| vdd, vss | supply | 1.08 to 1.32 V | shared with the digital baseband |

## Default conditions

| item | value |
|---|---|
| corner | tt, 1.2 V, 27 C |
| input | 1.015625 MHz, 0.4 Vpp differential, 50 ohm a side, 0.20 V common mode |
| clock | 10 MHz, 1 ns edges, through 50 ohm |
| load | 1 pF cap_cmim a side (the next stage's sampling capacitor) |
| reference | 10 uA from a source with 10 Mohm in parallel |

## Results

`doc/datasheet.md` holds every figure with its view and its run, and the tables below agree
with it. The view named "dsh extracted, others schematic" below is the chain with dsh
simulated from its drawn and extracted layout (merged fingers, `make layout`) and the other blocks (clkgen, hpnet, ota,
cmfb, bias) from their schematics with wire estimates; ctrl is co-simulated from its RTL,
except in the startup and ctrlclk benches, which use `cells/ctrl.sp` from the flow on
transistors. No figure below comes from a fully drawn chain. Runs:

- R: `.ci/run` in a fresh clone of a3faf3f with an empty HOME and nothing else running, whose
  `signoff run` on `signoff/dsh.toml` and `signoff/rxfe.toml` made every four-corner and
  seeded figure below (`doc/cpu.md` records its time).
- S: `.ci/run` in a fresh clone of 8edacbd, which changes only documents after R;
  it gives only the CPU time below (`doc/cpu.md`).
- J: the 40 seeds at tt and ss_cold (`doc/seeds40.md`).

### Specification rows

| row | limit | tt | worst of the four corners | met | view | run |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin, four seeds (dBc) | at least 55 (stretch 65) | 82.2 (seed 4) | 79.8 (ss_cold, seed 4) | yes, stretch too | dsh extracted, others schematic | R |
| supply rejection, four seeds (dB) | at least 40 (stretch 50) | 72.9 (seed 4) | 67.3 (ss_cold, seed 4) | yes, stretch too | dsh extracted, others schematic | R |
| high-pass corner against the capacitor ratio (%) | -10 to 10 | -1.38 | -1.58 (ff_hot) | yes | dsh extracted, others schematic | R |
| OTA settling to 0.1 % (ns) | at most 35 | 16.9 | 24.0 (ss_hot) | yes | dsh extracted, others schematic | R |
| SFDR (dB) | at least 60 | 86.1 | 78.4 (ff_hot) | yes | dsh extracted, others schematic | R |
| output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 160.6 | 199.7 (ff_hot) | yes | dsh extracted, others schematic | R |
| power (mW) | at most 2.4, at tt | 1.08 | | yes | dsh extracted, others schematic | R |
| gain at 1.015625 MHz (dB), function_tt | -0.5 to 0.5, at tt | 0.20 | | yes | dsh extracted, others schematic | R |
| gain at 1.015625 MHz (dB), function | -1 to 1 | 0.20 | 0.21 (ss_cold) | yes | dsh extracted, others schematic | R |
| differential loop phase margin, worst of phase and gap with and without the next-stage load (deg) | at least 60 | 75.6 | 75.1 (ss_cold) | yes | dsh extracted, others schematic | R |
| common-mode loop phase margin, the same four states (deg) | at least 45 | 90.8 | 90.8 (tt) | yes | dsh extracted, others schematic | R |
| start-up of bias and output common mode (us) | at most 5 | 2.45 | 2.45 (tt, ff_hot) | yes | dsh extracted, others schematic, ctrl from the flow | R |
| model against transistors, gain at 1.000 MHz (dB) | -0.2 to 0.2 | -0.033 | -0.047 (ff_hot) | yes | model, and dsh extracted with others schematic | R |
| logic bench failures | 0 | 0 | | yes | RTL | R |
| flow setup and hold slack (ns), routing violations | at least 0, 0 | 43.94, 0.115, 0 | | yes | routed ctrl | R |

### Project rows

| row | limit | tt | worst of the four corners | view | run |
|---|---|---|---|---|---|
| SFDR with the spur's four seeds, the fs/2 line included (dB) | at least 60 | 80.8 (seed 2) | 78.2 (ff_hot, seed 4) | dsh extracted, others schematic | R |
| worst OTA Vds - Vdsat over the tone bench's time samples, nominal (mV) | at least 0 | 116.4 | 78.0 (ss_hot) | dsh extracted, others schematic | R |
| select margin, ph settled before the gap opens (ns) | at least 5 | 51.76 | 51.45 (ff_hot) | dsh extracted, others schematic, ctrl from the flow | R |
| select margin, latch settled before the gap closes (ns) | at least 0.3 | 1.03 | 0.62 (ff_hot) | dsh extracted, others schematic, ctrl from the flow | R |
| path A first after release, load seen, ph misses under reset | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | dsh extracted, others schematic, ctrl from the flow | R |
| non-overlap (ns) | 1 to 5 | 1.82 | 1.19 (ff_hot) | schematic clkgen, chain loads | R |
| bottom-plate advance (ns) | at least 0.5 | 1.48 | 1.29 (ff_hot) | schematic clkgen, chain loads | R |
| sampling skew A to B, four seeds (ps) | -50 to 50 | -2.13 (seed 3) | -5.65 (ss_cold, seed 4); 3.45 the other way | schematic clkgen, chain loads | R |
| CD reset residual after one phase (%) | at most 0.1 | 0.0002 | 0.0002 (ss_cold) | schematic | R |
| CMFB refresh residual after one phase (%) | at most 0.1 | 0.0003 | 0.0004 (ff_hot) | schematic | R |
| A/B sampled offset at X, four seeds at tt, ss_cold, ff_hot (uV), signoff/dsh.toml | at most 50 | 61.1 (seed 4) | 61.1 (tt, seed 4); 52.4 at ss_cold, seed 4 | extracted dsh | R |
| track time constant tau1 (ns), at ss_cold | at most 0.5 | | 0.393 (ss_cold) | extracted dsh | R |
| model's switch time constant against tau1 (%), at ss_cold | -25 to 25 | | -6.0 (ss_cold) | extracted dsh | R |
| model's fs/2 - fin spur, four seeds (dBc) | at least 55 | 80.7 (seed 3) | 79.3 (ff_hot, seed 3) | model, parameters from extracted dsh | R |
| cells/ctrl.sp against the routed netlist | 0 differences | 0 | | routed ctrl | R |

For a row with seeds, the tt column is the worst of the tt runs. The A/B offset row misses
its 50 uV in seed 4 at tt and ss_cold; it stands in `signoff/pending` with the records of
three attempts (`doc/attempts/`), so `signoff run signoff/dsh.toml` ends in SIGNOFF OPEN, while
`signoff/rxfe.toml` ends in SIGNOFF PASS. Over 40 seeds at tt and ss_cold (run J) every
figure holds its limit, its stretch row and the plan's targets in every seed: the spur 75.7
dBc worst, the fs/2 line and SFDR with mismatch 71.1 dB worst, supply rejection 64.2 dB worst.
The whole `.ci/run` took 353 CPU minutes in run R and 304 in run S of the same design, over
the plan's 200 (`ci_budget` in `signoff/pending`, `doc/cpu.md`).

## Commands

The main job, the tone bench at the typical corner, nominal, printing gain, spur, SFDR and
the fs/2 line:

    make tone

On a fresh clone it first builds ctrl's RTL for the co-simulation and draws, checks and
extracts dsh (about 15 s), then runs one 257-clock chain transient on one core. In a fresh
clone with an empty HOME it took 10.3 minutes of wall time and 10.2 CPU minutes
(`/usr/bin/time make tone`, on 8 cores with seven other simulations running).

The tests (the measurement code's unit tests, then `signoff run` on every configuration in
`signoff/`, which first builds ctrl's RTL for the co-simulation and draws, checks and
extracts dsh):

    make test

| target | what it does |
|---|---|
| `make tone CORNER=ss_cold` | the tone bench at another corner |
| `make sweep` | on-resistance of the switches against level at ss_cold, with its plot |
| `make rtl` | `build/rtl/ctrl.vvp`, ctrl's RTL for d_cosim |
| `make layout` | dsh drawn by `layout/dsh.tcl`, its rule figures, its extraction with the fingers merged, device counts and plate capacitances |
| `make layout_png` | `doc/dsh_layout.png` |
| `make crossings` | block benches and the tone bench at the crossings of the ranges (`doc/crossings.md`), outside CI |
| `make cpu` | CPU time and Newton iterations a clock, transistor ctrl against co-simulated (`doc/cpu.md`) |
| `make flow` | the stock OpenROAD flow of `rtl/ctrl.sv` in `build/flow` (`doc/notes/ctrl-flow.md`) |
| `make ctrl_netlist` | the flow, then `cells/ctrl.sp` from its routed netlist |
| `make track` | the track bench at ss_cold and `doc/track_bandwidth.png` |
| `make model CORNER=tt` | the model bench at one corner: the model's parameters, model against transistors (`doc/model.md`) |
| `make seeds40` | 40 seeds of the tone and psr benches at tt and ss_cold, outside CI (`doc/seeds40.md`) |
| `make passband` | the tone bench at five input frequencies at tt, for the datasheet |
| `make model-long` | the model's 4096-sample spectrum and its passband from 10 kHz to 5 MHz (after `make model` and `make seeds40`) |
| `make datasheet` | block benches at tt for the datasheet's power by block and step response, and its plots |

## Tools

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Magic, Netgen and KLayout
for the layout, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` for ctrl, Icarus
Verilog for the co-simulated ctrl, the logic tests and the model (installed by `.ci/run`
where it is missing), Python 3 with numpy (pytest, matplotlib and PyYAML, which the flow's
scripts read, are installed by `.ci/run`), and
`signoff`, the sign-off command that the machine provides. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`, which CI prints.

The limits are a copy of the locked specification rows in `signoff/rxfe.limits.toml`, made
with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.

## Documents

- `doc/datasheet.md`: the figures, each with its view and run, and the main curves.
- `doc/model.md`: the real-number model, its parameters and its agreement with the transistors.
- `doc/seeds40.md`: the 40-seed distributions at tt and ss_cold.
- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/design.md`: design notes, sizes and levels, including the switch sweep.
- `doc/cpu.md`: simulation time per clock and of the sign-off run.
- `doc/crossings.md`: the block benches at the crossings of the ranges.
- `doc/notes/`: one short note for each design failure met, with its cause and fix.
