# rxfe: DC-blocking receive front end on IHP SG13G2

rxfe is a fully differential DC-blocking front end for a receiver whose digital baseband
shares its die and its 1.2 V supply. A bottom-plate double sample-and-hold (DSH) takes the
continuous input on two hold capacitors in turn, and a switched-capacitor first-order
high-pass section follows it. The output is always taken from a capacitor that the input
has released, so both static through-paths have zero gain and the high-pass sees a true
staircase. The figure that matters most is the spur at fs/2 - fin, which only the mismatch
between the even and odd paths can make.

Every block is a SPICE subcircuit written by hand on the kit's sg13_lv MOS devices, cap_cmim
capacitors and rppd resistors, except the regular unit-capacitor arrays of dsh and hpnet,
which `scripts/units.py` types out. The phase divider is made of the kit's standard cells.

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
| outp, outn | output | 0.55 V common mode | held output; the next stage samples it 5 ns before each rising clk edge |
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

| row | limit | tt | worst of the four corners | met |
|---|---|---|---|---|
| spur at fs/2 - fin, four seeds (dBc) | at least 55 (stretch 65) | 78.7 | 73.6 (ff_hot, seed 3) | yes, stretch too |
| supply rejection, four seeds (dB) | at least 40 (stretch 50) | 54.4 | 53.7 (ss_hot, seed 2) | yes, stretch too |
| high-pass corner against the capacitor ratio (%) | -10 to 10 | 3.05 | 3.88 (ss_cold) | yes |
| OTA settling to 0.1 % (ns) | at most 35 | 13.6 | 17.0 (ss_hot) | yes |
| SFDR (dB) | at least 60 | 76.5 | 64.9 (ss_hot) | yes |
| output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 164.8 | 208.4 (ff_hot) | yes |
| power (mW) | at most 2.4, at tt | 1.13 | | yes |
| gain at 1.015625 MHz (dB), function_tt | -0.5 to 0.5, at tt | 0.22 | | yes |
| gain at 1.015625 MHz (dB), function | -1 to 1 | 0.22 | 0.26 (ss_cold) | yes |
| differential loop phase margin, worst of phase and gap with and without the next-stage load (deg) | at least 60 | 82.0 | 81.8 (ss_cold) | yes |
| common-mode loop phase margin, the same four states (deg) | at least 45 | 87.3 | 87.3 (tt) | yes |
| start-up of bias and output common mode (us) | at most 5 | 2.9 | 3.8 (ss_hot) | yes |
| model against transistors (dB) | -0.2 to 0.2 | | | not built |
| logic bench failures | 0 | | | not built |
| flow setup and hold slack (ns), routing violations | at least 0, 0 | | | not built |

Every figure above comes from one whole run of `signoff run signoff/rxfe.toml` through
`.ci/run` in a fresh clone (schematic, all four corners, the fixed-seed mismatch run where the
row has one), which ended in SIGNOFF OPEN with only the model, logic and flow rows open. The
spur row is judged on the schematic because the layout of dsh is not drawn yet.

## Commands

The main job, the tone bench at the typical corner, printing gain, spur and SFDR:

    make tone

The tests (the measurement code's unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

Other corners are run with `make tone CORNER=ss_cold`, and the switch sweep of the switches'
on-resistance against level with `make sweep`.

## Tools

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy (pytest
and matplotlib are installed by `.ci/run`), and `signoff`, the sign-off command that the
machine provides. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list in
`signoff/pending`, which CI prints.

The limits are a copy of the locked specification rows in `signoff/rxfe.limits.toml`, made
with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.

## Documents

- `doc/design_review.rst`: the review findings and the test or run that covers each.
- `doc/design.md`: design notes, sizes and levels, including the switch sweep.
- `doc/cpu.md`: simulation time per clock and of the sign-off run.
- `doc/notes/`: one short note for each design failure met, with its cause and fix.
