# rxfe datasheet

rxfe is a fully differential DC-blocking receive front end in IHP SG13G2 for a transceiver
whose digital baseband shares its die and its 1.2 V supply. A bottom-plate double
sample-and-hold takes the input on two 4 pF hold capacitors in turn, and a switched-capacitor
first-order high-pass with a 110 kHz corner follows it. The output is always taken from a
capacitor that the input has released, so neither path passes DC and the next stage sees a
true staircase, one sample a clock at 10 MHz. The figure that matters most is the spur at
fs/2 - fin, which only a mismatch between the two paths can make.

```
            +-------------------- dsh --------------------+     +----------- hpnet + ota + cmfb -----------+
 inp/inn    | TG --+-- CH_A (tracks in p1, drives X in p2) |  X  |  CI        CF                            |
 --Rs------>|      |                                       |---->|--||--+----||----+                        |
            | TG --+-- CH_B (tracks in p2, drives X in p1) |     |      |  CD1 (p1) |  ota --> outp/outn      |
            | bottom plates on vcms, opened first           |     |      |  CD2 (p2) |  cmfb                   |
            +-----------------------------------------------+     +------+-----------+-------------------------+
 clk --> ctrl (divide by two, synchronised reset) --ph--> clkgen --> p1 p1d p2 p2d and complements
 iref --> bias --> vbp vbpc vbnc vbn vbcm, vcms vcmi vcmo
```

## Pins

| pin | direction | level | description |
|---|---|---|---|
| inp, inn | input | 0.20 V common mode, 0.4 Vpp differential | signal |
| outp, outn | output | vcmo common mode, 0.71 V at tt (0.65 to 0.78 V over the corners, run G) | held output; sample it 5 ns before each rising clk edge |
| clk | input | 0 to vdd, 10 MHz, equal phases | master clock |
| rst_n | input | 0 to vdd | synchronised reset; the phases keep running while it is low, and path A tracks first after release |
| iref | input | 10 uA into the pin | bias reference current |
| vdd, vss | supply | 1.08 to 1.32 V | shared with the digital baseband |

## Operating conditions

| item | range | the benches |
|---|---|---|
| supply | 1.08 to 1.32 V | 1.2 V at tt, 1.08 V at ss, 1.32 V at ff |
| temperature | -40 to 105 C | 27 C at tt, -40 and 105 C at ss, 105 C at ff |
| clock | 10 MHz, equal phases | 1 ns edges through 50 ohm |
| input source | | 50 ohm a side |
| load | | 1 pF cap_cmim a side (the next stage's sampling capacitor) |
| reference | 10 uA | from a source with 10 Mohm in parallel |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, resistors and capacitors wcs),
ss_hot (1.08 V, 105 C, wcs) and ff_hot (1.32 V, 105 C, bcs). Mismatch runs use fixed seeds.

## Performance

Each figure names its view and its run (listed at the end). "Extracted" is the chain with
dsh simulated from its drawn and extracted layout and the other blocks from their
schematics. "Schematic" is a block bench on schematics. "Model" is the real-number model.

| parameter | condition | limit | tt | worst of four corners | view | run |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin | 1.015625 MHz, 0.4 Vpp, four seeds | at least 55 dBc (65 stretch) | 79.3 dBc | 78.5 dBc (ss_cold, seed 4) | extracted | B |
| supply rejection | 20 mV at 1 MHz on vdd, four seeds | at least 40 dB (50 stretch) | 45.0 dB | 43.9 dB (ss_hot, seed 4) | extracted | B |
| high-pass corner against the capacitor ratio | step response | -10 to 10 % | -1.40 % | -1.58 % (ff_hot) | extracted | A |
| high-pass corner | step response | | 108.3 kHz | | extracted | K |
| OTA settling to 0.1 % | | at most 35 ns | 17.0 ns | 23.9 ns (ss_hot) | extracted | A |
| SFDR | 1.015625 MHz, 0.4 Vpp | at least 60 dB | 93.1 dB | 74.7 dB (ff_hot) | extracted | A |
| SFDR with the spur's four seeds | | at least 60 dB | 66.2 dB | 62.7 dB (ff_hot, seed 4) | extracted | B |
| output noise, 10 kHz to 5 MHz | .noise estimate plus kT/C | at most 250 uVrms | 160.8 uVrms | 205.1 uVrms (ff_hot) | extracted | A |
| power | clocks running, tone applied | at most 2.4 mW at tt | 1.08 mW | | extracted | K |
| gain at 1.015625 MHz | | -0.5 to 0.5 dB at tt, -1 to 1 dB | 0.24 dB | 0.26 dB (ss_cold) | extracted | A |
| differential loop phase margin | worst of phase and gap, with and without load | at least 60 deg | 76.1 deg | 75.4 deg (ss_cold) | extracted | A |
| common-mode loop phase margin | the same four states | at least 45 deg | 90.1 deg | 90.1 deg | extracted | A |
| start-up of bias and output common mode | 1 us supply ramp | at most 5 us | 2.45 us | 2.45 us (tt, ss_hot, ff_hot) | extracted, ctrl from the flow | F |
| track time constant | held response, 24 to 606 MHz | at most 0.5 ns at ss_cold | 0.325 ns | 0.411 ns (ss_cold, of tt and ss_cold) | extracted | I |
| track bandwidth | -3 dB of the fitted response | | 485 MHz | 384 MHz (ss_cold, of tt and ss_cold) | extracted | I |
| aperture time | fitted tau2 | | 0.154 ns | 0.183 ns (ss_cold, of tt and ss_cold) | extracted | I |
| model's switch time constant against tau1 | (Rs + R_TG + R_bottom) CH at 0.2 V | -25 to 25 % at ss_cold | -9.4 % | -7.5 % (ss_cold, of tt and ss_cold) | extracted | I |
| model's spur at fs/2 - fin | corner parameters, kT/C noise | at least 55 dBc | 83.3 dBc | 82.1 dBc (ff_hot) | model | G |
| model against transistors | gain at 1.000 MHz | -0.2 to 0.2 dB | -0.081 dB | -0.109 dB (ff_hot) | model and extracted | G |
| logic bench | Icarus, reset test and ctrl with the model | 0 failures | 0 | | RTL | H |
| setup slack | slow and fast Liberty, 5 % derate | at least 0 ns | 43.94 ns | | routed ctrl | H |
| hold slack | | at least 0 ns | 0.115 ns | | routed ctrl | H |
| routing violations | | 0 | 0 | | routed ctrl | H |

The spur and SFDR over 40 seeds are in the next section. The fs/2 line under mismatch is
the largest spur in SFDR with seeds. The noise figure is an estimate: ngspice has no
periodic noise analysis, so the OTA's noise comes from a held-phase .noise counted as
sampled white noise, and the kT/C terms from the netlist's capacitors.

## Distributions over 40 seeds

Run J (`make seeds40`, `doc/seeds40.md`), extracted, seeds 1 to 40:

| figure | corner | mean | sigma | worst (seed) | limit | seeds below |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin (dBc) | tt | 83.2 | 7.1 | 72.8 (7) | 55 (65 stretch) | 0 |
| spur at fs/2 - fin (dBc) | ss_cold | 86.1 | 7.2 | 74.4 (30) | 55 (65 stretch) | 0 |
| SFDR (dB) | tt | 71.3 | 6.9 | 61.4 (37) | 60 | 0 |
| SFDR (dB) | ss_cold | 75.5 | 6.7 | 65.9 (37) | 60 | 0 |
| fs/2 line (dBc) | tt | 72.3 | 8.9 | 61.4 (37) | 66, the plan's target | 10 |
| fs/2 line (dBc) | ss_cold | 76.6 | 8.5 | 65.9 (37) | 66, the plan's target | 1 |
| supply rejection (dB) | tt, 39 seeds | 50.4 | 7.7 | 38.9 (26) | 40 (50 stretch) | 2 (20 under 50) |
| supply rejection (dB) | ss_cold | 49.5 | 8.0 | 38.1 (26) | 40 (50 stretch) | 3 (24 under 50) |

Supply rejection misses its 40 dB in 5 of the 79 seeded runs, always at the 1 MHz line
itself, while the four seeds of CI meet it (43.9 dB worst). This is open. Seed 16 of the psr
bench at tt stopped with "timestep too small" and gave no figure.

![spur, SFDR and supply rejection over 40 seeds](seeds40.png)

## Curves

The passband is the model with the parameters of the tt corner, beside the ideal charge
model and the transistor chain at five input frequencies.

![passband](model_passband.png)

The output spectrum of the transistor chain over the last 128 clocks, and of the model over
4096 samples with kT/C noise and a mismatch of one sigma taken from the 40 seeds.

![output spectrum, transistors](tone_spectrum.png)

![output spectrum, model](model_spectrum.png)

In the model's record (run L) the spur at fs/2 - fin reads 79.1 dBc, the fs/2 line 67.9 dBc
and the kT/C noise 93.6 uVrms from 0 to 5 MHz. The equivalent mismatch behind it is 0.143 %
of CH between the paths and 272 uV between their offsets (`doc/model.md`).

The step response decays with the corner that CF and CD set. The first samples after the
step rise through the charge-sharing pole of CH and CI.

![step response](step_response.png)

The track response of the input path at ss_cold, where it is slowest, fitted with
sinc(w tau2)/(sinc(w tau2) + j w tau1) from the paper "Finite Aperture Time Effects in
Sampling Circuit" (section 2 and Appendix I).

![track response](track_bandwidth.png)

The drawn dsh with its common-centroid cap_cmim array, DRC and LVS clean (run E).

![dsh layout](dsh_layout.png)

## Power by block

| block | power at tt | from |
|---|---|---|
| OTA | 0.920 mW (766 uA) | bias bench, OTA held at its output common mode, schematic, run K |
| bias and references | 0.112 mW (94 uA) | bias bench, schematic, run K |
| clkgen with its phase loads | 0.033 mW | clkgen bench, schematic, run K |
| ctrl, CMFB switching, reference input | 0.012 mW | the rest of the total |
| total | 1.077 mW | power bench, extracted, run K |

## Real-number model

`model/rxfe_model.sv` models the even and odd paths with their own CH, sampling instant,
track time constant and offset, charge sharing at X with CI, the high-pass with CF and the
split CD1 and CD2, the OTA's finite gain and settling, and kT/C noise from a seeded
generator (`doc/model.md`). Its ports are inp, inn, outp and outn as reals, and clk and ph
as logic. `+rxfe_params=FILE` loads a corner's parameters, which the model bench writes
(`make model CORNER=...`). The model leaves out the OTA's own noise, slew and distortion.

## Runs

- A: `signoff sim signoff/rxfe.toml tone psr step settle power loop noise startup --samples 0`
  at the four corners, loop and noise again after the held-point fix (README).
- B: `signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold,ss_hot,ff_hot`, nominal and
  the four fixed seeds.
- E: `signoff run signoff/dsh.toml`.
- F: `signoff sim signoff/rxfe.toml ctrlclk startup --corner tt,ss_cold,ss_hot,ff_hot`, with
  `cells/ctrl.sp` from the flow.
- G: `signoff sim signoff/rxfe.toml model` at the four corners.
- H: `signoff sim signoff/rxfe.toml logic flow`.
- I: `signoff sim signoff/rxfe.toml track --corner ss_cold` and `--corner tt`.
- J: `make seeds40`.
- K: `signoff sim signoff/rxfe.toml bias clkgen power step --corner tt --samples 0`, and
  `make passband` for the transistor points of the passband.
- L: `make model-long MODEL_RUN=build/model4/spec/model/tt`, with run G's tt parameters and
  run J's seeds.
- M: `.ci/run` in a fresh clone of c910eb1 with an empty HOME: `signoff run` on both
  configurations ended in SIGNOFF PASS, and repeated every four-corner row above with the same
  figures (the model's spur read 82.0 dBc at ff_hot against 82.1 in run G).

## Not run

- Only dsh is drawn. The other blocks are simulated from their schematics with estimated wire
  loads, and ctrl from its routed netlist without the route's parasitics.
- The crossings of the ranges (`doc/crossings.md`) were run with the hand-written ctrl, and
  not again with the routed one. The model, track and passband benches were not run there.
- The track bench ran at tt and ss_cold only, the passband's transistor points at tt only,
  and the 40 seeds at tt and ss_cold only; ss_hot and ff_hot have the four seeds of CI.
- The model has no OTA noise, slew or distortion, so its spectrum shows kT/C noise and path
  mismatch only. Its mismatch in the long spectrum is one sigma of an equivalent CH and offset
  mismatch scaled from the 40 seeds' spur and fs/2 line, not the devices' own mismatch.
- Power by block comes from the block benches, not from a split of the chain's supply current.
- The noise row is an estimate from .noise and kT/C, since ngspice has no periodic noise
  analysis; no transient noise was run.
- The supply rejection's stretch row of 50 dB is missed in 8 of the 16 seeded CI runs.
