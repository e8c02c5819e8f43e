# rxfe: DC-blocking receive front end on IHP SG13G2

rxfe is a fully differential DC-blocking front end for a receiver whose digital baseband
shares its die and its 1.2 V supply. A bottom-plate double sample-and-hold (DSH) takes the
continuous input on two hold capacitors in turn, and a switched-capacitor first-order
high-pass section follows it. The output is always taken from a capacitor that the input
has released, so both static through-paths have zero gain and the high-pass sees a true
staircase. The figure that matters most is the spur at fs/2 - fin, which only the mismatch
between the even and odd paths can make.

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
| outp, outn | output | vcmo common mode, 0.71 V at tt (0.65 to 0.78 V over the corners) | held output; the next stage samples it 5 ns before each rising clk edge |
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
with it. The chain benches simulate dsh from its extraction (merged fingers, `make layout`)
and the other blocks from their schematics; this is the view named "extracted" below. Block
benches name their own view. Runs:

- A: `signoff sim signoff/rxfe.toml tone psr step settle power loop noise startup --samples 0`
  (the four corners), with loop and noise run again by
  `signoff sim signoff/rxfe.toml loop noise --samples 0` after the held-point fix
  (`doc/notes/held-damping-offset.md`).
- B: `signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold,ss_hot,ff_hot`, nominal and
  the rows' four fixed seeds at each corner.
- C: `signoff sim signoff/rxfe.toml clkgen ctrlclk --corner tt,ss_cold,ss_hot,ff_hot`.
- D: `signoff sim benches/records.toml refresh ota --samples 0` at the four corners and the
  crossings (`doc/crossings.md`).
- E: `signoff run signoff/dsh.toml` (`doc/notes/dsh-layout.md`).
- F: `signoff sim signoff/rxfe.toml ctrlclk startup --corner tt,ss_cold,ss_hot,ff_hot`, with
  `cells/ctrl.sp` from the flow.
- G: `signoff sim signoff/rxfe.toml model --corner tt,ss_cold,ss_hot,ff_hot` (`doc/model.md`).
- H: `signoff sim signoff/rxfe.toml logic flow`.
- I: `signoff sim signoff/rxfe.toml track --corner ss_cold` and `--corner tt`.
- J: the 40 seeds at tt and ss_cold (`doc/seeds40.md`).
- K: `make datasheet` and `make passband` at tt.

### Specification rows

| row | limit | tt | worst of the four corners | met | view | run |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin, four seeds (dBc) | at least 55 (stretch 65) | 79.3 | 78.5 (ss_cold, seed 4) | yes, stretch too | extracted | B |
| supply rejection, four seeds (dB) | at least 40 (stretch 50) | 45.0 | 43.9 (ss_hot, seed 4) | yes; stretch missed in 8 of 16 runs | extracted | B |
| high-pass corner against the capacitor ratio (%) | -10 to 10 | -1.40 | -1.58 (ff_hot) | yes | extracted | A |
| OTA settling to 0.1 % (ns) | at most 35 | 17.0 | 23.9 (ss_hot) | yes | extracted | A |
| SFDR (dB) | at least 60 | 93.1 | 74.7 (ff_hot) | yes | extracted | A |
| output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 160.8 | 205.1 (ff_hot) | yes | extracted | A |
| power (mW) | at most 2.4, at tt | 1.08 | | yes | extracted | K |
| gain at 1.015625 MHz (dB), function_tt | -0.5 to 0.5, at tt | 0.24 | | yes | extracted | A |
| gain at 1.015625 MHz (dB), function | -1 to 1 | 0.24 | 0.26 (ss_cold) | yes | extracted | A |
| differential loop phase margin, worst of phase and gap with and without the next-stage load (deg) | at least 60 | 76.1 | 75.4 (ss_cold) | yes | extracted | A |
| common-mode loop phase margin, the same four states (deg) | at least 45 | 90.1 | 90.1 (tt) | yes | extracted | A |
| start-up of bias and output common mode (us) | at most 5 | 2.45 | 2.45 (tt, ss_hot, ff_hot) | yes | extracted, ctrl from the flow on transistors | F |
| model against transistors, gain at 1.000 MHz (dB) | -0.2 to 0.2 | -0.081 | -0.109 (ff_hot) | yes | model and extracted | G |
| logic bench failures | 0 | 0 | | yes | RTL | H |
| flow setup and hold slack (ns), routing violations | at least 0, 0 | 43.94, 0.115, 0 | | yes | routed ctrl | H |

### Project rows

| row | limit | tt | worst of the four corners | view | run |
|---|---|---|---|---|---|
| SFDR with the spur's four seeds, the fs/2 line included (dB) | at least 60 | 66.2 (seed 4) | 62.7 (ff_hot, seed 4) | extracted | B |
| worst OTA Vds - Vdsat over the tone bench's samples (mV) | at least 0 | 116.9 | 78.5 (ss_hot) | extracted | A |
| select margin, ph settled before the gap opens (ns) | at least 5 | 51.46 | 51.21 (ff_hot) | schematic, ctrl from the flow | F |
| select margin, latch settled before the gap closes (ns) | at least 0.3 | 1.35 | 0.86 (ff_hot) | schematic, ctrl from the flow | F |
| path A first after release, load seen, ph misses under reset | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | schematic, ctrl from the flow | F |
| non-overlap (ns) | 1 to 5 | 2.15 | 1.46 (ff_hot) | schematic | C |
| bottom-plate advance (ns) | at least 0.5 | 1.24 | 1.02 (ff_hot) | schematic | C |
| sampling skew A to B (ps) | -50 to 50 | -0.65 | -0.65 (tt) | schematic | C |
| CD reset residual after one phase (%) | at most 0.1 | 0.0002 | 0.0002 (ss_cold) | schematic | D |
| CMFB refresh residual after one phase (%) | at most 0.1 | 0.0003 | 0.0004 (ff_hot) | schematic | D |
| A/B sampled offset at X (uV), signoff/dsh.toml | at most 50 | 1.95 | 1.95 (tt, of tt, ss_cold, ff_hot) | extracted | E |
| track time constant tau1 (ns), at ss_cold | at most 0.5 | 0.325 | 0.411 (ss_cold) | extracted | I |
| model's switch time constant against tau1 (%), at ss_cold | -25 to 25 | -9.4 | -7.5 (ss_cold) | extracted | I |
| model's fs/2 - fin spur with the corner's parameters (dBc) | at least 55 | 83.3 | 82.1 (ff_hot) | model | G |
| cells/ctrl.sp against the routed netlist | 0 differences | 0 | | routed ctrl | H |

For a row with seeds, the tt column is the worst of the tt runs. Over 40 seeds at tt and
ss_cold (run J, `doc/seeds40.md`) the spur and SFDR hold their rows in every seed, the fs/2
line misses the plan's 66 dBc target in 10 of 40 seeds at tt, and supply rejection falls under
its 40 dB in 2 of 39 seeds at tt and 3 of 40 at ss_cold (38.1 dB worst), which stands open in
`signoff/pending`. `signoff run` in `.ci/run` repeats every four-corner run above with the
same seeds (`doc/cpu.md` records its time).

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
