# rxfe datasheet

rxfe is a fully differential DC-blocking receive front end in IHP SG13G2 for a transceiver
whose digital baseband shares its die and its 1.2 V supply. A bottom-plate double
sample-and-hold takes the input on two 4 pF hold capacitors in turn, and a switched-capacitor
first-order high-pass with a 110 kHz corner follows it. The output is always taken from a
capacitor that the input has released, so neither path passes DC. The output moves once a
clock at 10 MHz, but it is not a perfect staircase: the drawn input switches couple a little
of the input onto the held plate, so an input step moves the held output slightly within the
hold. The figure that matters most is the spur at fs/2 - fin, which only a mismatch between
the two paths can make.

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
| outp, outn | output | vcmo common mode, 0.72 V at tt (0.66 to 0.77 V over the corners, run R) | held output; sample it 5 ns before each rising clk edge |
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

Each figure names its view and its run (listed at the end). "dsh extracted" is the chain with
dsh simulated from its drawn and extracted layout and the other blocks (clkgen, hpnet, ota,
cmfb, bias) from their schematics with wire estimates. "Schematic" is a block bench on
schematics. "Model" is the real-number model.

| parameter | condition | limit | tt | worst of four corners | view | run |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin | 1.015625 MHz, 0.4 Vpp, four seeds | at least 55 dBc (65 stretch) | 82.2 dBc (seed 4) | 79.8 dBc (ss_cold, seed 4) | dsh extracted | R |
| supply rejection | 20 mV at 1 MHz on vdd, four seeds | at least 40 dB (50 stretch) | 72.9 dB (seed 4) | 67.3 dB (ss_cold, seed 4) | dsh extracted | R |
| high-pass corner against the capacitor ratio | step response | -10 to 10 % | -1.38 % | -1.58 % (ff_hot) | dsh extracted | R |
| high-pass corner | step response | | 108.3 kHz | 108.1 to 108.5 kHz | dsh extracted | R |
| OTA settling to 0.1 % | | at most 35 ns | 16.9 ns | 24.0 ns (ss_hot) | dsh extracted | R |
| SFDR | 1.015625 MHz, 0.4 Vpp | at least 60 dB | 86.1 dB | 78.4 dB (ff_hot) | dsh extracted | R |
| SFDR with the spur's four seeds | the fs/2 line included | at least 60 dB | 80.8 dB (seed 2) | 78.2 dB (ff_hot, seed 4) | dsh extracted | R |
| output noise, 10 kHz to 5 MHz | .noise estimate plus kT/C | at most 250 uVrms | 160.6 uVrms | 199.7 uVrms (ff_hot) | dsh extracted | R |
| power | clocks running, tone applied | at most 2.4 mW at tt | 1.08 mW | | dsh extracted | R |
| gain at 1.015625 MHz | | -0.5 to 0.5 dB at tt, -1 to 1 dB | 0.20 dB | 0.21 dB (ss_cold) | dsh extracted | R |
| differential loop phase margin | worst of phase and gap, with and without load | at least 60 deg | 75.6 deg | 75.1 deg (ss_cold) | dsh extracted | R |
| common-mode loop phase margin | the same four states | at least 45 deg | 90.8 deg | 90.8 deg (tt) | dsh extracted | R |
| start-up of bias and output common mode | 1 us supply ramp | at most 5 us | 2.45 us | 2.45 us (tt, ff_hot) | dsh extracted, ctrl from the flow | R |
| A/B offset at X | dsh alone, 0.2 V DC input, four seeds at tt, ss_cold, ff_hot | at most 50 uV | 61.1 uV (seed 4) | 61.1 uV (tt, seed 4); 52.4 uV at ss_cold | dsh extracted | R |
| track time constant | held response, 24 to 606 MHz | at most 0.5 ns at ss_cold | | 0.393 ns (ss_cold) | dsh extracted | R |
| track bandwidth | -3 dB of the fitted response | | | 403 MHz (ss_cold) | dsh extracted | R |
| aperture time | fitted tau2 | | | 0.136 ns (ss_cold) | dsh extracted | R |
| model's switch time constant against tau1 | (Rs + R_TG + R_bottom) CH at 0.2 V | -25 to 25 % at ss_cold | | -6.0 % (ss_cold) | dsh extracted | R |
| sampling skew A to B | four seeds | -50 to 50 ps | -2.13 ps (seed 3) | -5.65 ps (ss_cold, seed 4) | schematic clkgen, chain loads | R |
| model's spur at fs/2 - fin | each path's parameters from short decks with the seed, four seeds | at least 55 dBc | 80.7 dBc (seed 3) | 79.3 dBc (ff_hot, seed 3) | model | R |
| model against transistors | gain at 1.000 MHz | -0.2 to 0.2 dB | -0.033 dB | -0.047 dB (ff_hot) | model and dsh extracted | R |
| logic bench | Icarus, reset test and ctrl with the model | 0 failures | 0 | | RTL | R |
| setup slack | slow and fast Liberty, 5 % derate | at least 0 ns | 43.94 ns | | routed ctrl | R |
| hold slack | | at least 0 ns | 0.115 ns | | routed ctrl | R |
| routing violations | | 0 | 0 | | routed ctrl | R |

The A/B offset of dsh alone misses 50 uV in seed 4 at tt and ss_cold. Its largest term is the
input NMOS's release; three recorded attempts (`doc/attempts/`) left it out of reach, and it
stands open in `signoff/pending`. In the chain the fs/2 line that it stands for holds 71.1 dBc
or more in all 40 seeds (next section). The noise figure is an estimate: ngspice has no
periodic noise analysis, so the OTA's noise comes from a held-phase .noise counted as sampled
white noise, and the kT/C terms from the netlist's capacitors.

## Distributions over 40 seeds

Run J (`doc/seeds40.md`, the tone and psr benches, seeds 1 to 40), extracted:

| figure | corner | mean | sigma | worst (seed) | limit | seeds below |
|---|---|---|---|---|---|---|
| spur at fs/2 - fin (dBc) | tt | 89.0 | 8.1 | 76.2 (24) | 55 (65 stretch) | 0 |
| spur at fs/2 - fin (dBc) | ss_cold | 87.9 | 8.9 | 75.7 (24) | 55 (65 stretch) | 0 |
| SFDR (dB) | tt | 81.7 | 4.5 | 71.1 (36) | 60 | 0 |
| SFDR (dB) | ss_cold | 81.3 | 2.3 | 74.6 (36) | 60 | 0 |
| fs/2 line (dBc) | tt | 86.3 | 10.8 | 71.1 (36) | 66, the plan's target | 0 |
| fs/2 line (dBc) | ss_cold | 89.4 | 9.6 | 74.6 (36) | 66, the plan's target | 0 |
| supply rejection (dB) | tt | 77.4 | 5.8 | 68.3 (19) | 40 (50 stretch) | 0 |
| supply rejection (dB) | ss_cold | 72.9 | 4.7 | 64.2 (19) | 40 (50 stretch) | 0 |

Every one of the 160 runs gave its figures, and every figure holds its limit, its stretch row
and the plan's targets in every seed.

![spur, SFDR and supply rejection over 40 seeds](seeds40.png)

## Curves

The passband is the model with the parameters of the tt corner, beside the ideal charge
model and the transistor chain at five input frequencies.

![passband](model_passband.png)

The output spectrum of the transistor chain over the last 128 clocks, and of the model over
4096 samples with kT/C noise and a mismatch of one sigma taken from the 40 seeds.

![output spectrum, transistors](tone_spectrum.png)

![output spectrum, model](model_spectrum.png)

In the model's record (run L) the spur at fs/2 - fin reads 84.4 dBc, the fs/2 line 80.3 dBc
and the kT/C noise 93.6 uVrms from 0 to 5 MHz. The equivalent mismatch behind it is 0.078 %
of CH between the paths and 68 uV between their offsets, from run J (`doc/model.md`).

The step response decays with the corner that CF and CD set. The first samples after the
step rise through the charge-sharing pole of CH and CI.

![step response](step_response.png)

The track response of the input path at ss_cold, where it is slowest, fitted with
sinc(w tau2)/(sinc(w tau2) + j w tau1) from the paper "Finite Aperture Time Effects in
Sampling Circuit" (section 2 and Appendix I).

![track response](track_bandwidth.png)

The drawn dsh with its common-centroid cap_cmim array, DRC and LVS clean (run R).

![dsh layout](dsh_layout.png)

## Power by block

| block | power at tt | from |
|---|---|---|
| OTA | 0.927 mW (772 uA) | bias bench, OTA held at its output common mode, schematic, run K |
| bias and references | 0.112 mW (94 uA) | bias bench, schematic, run K |
| clkgen with its phase loads | 0.029 mW | clkgen bench, schematic with the extracted dsh's phase loads, run K |
| ctrl, CMFB switching, reference input | 0.012 mW | the rest of the total |
| total | 1.080 mW | power bench, dsh extracted, run R |

## Real-number model

`model/rxfe_model.sv` models the even and odd paths with their own CH, sampling instant,
track time constant and offset, charge sharing at X with CI, the high-pass with CF and the
split CD1 and CD2, the OTA's finite gain and settling, and kT/C noise from a seeded
generator (`doc/model.md`). Its ports are inp, inn, outp and outn as reals, and clk and ph
as logic. `+rxfe_params=FILE` loads a corner's parameters, which the model bench writes
(`make model CORNER=...`). The model leaves out the OTA's own noise, slew and distortion.

## Runs

- R: `.ci/run` in a fresh clone of a3faf3f with an empty HOME and nothing else running:
  `signoff run signoff/dsh.toml` (SIGNOFF OPEN, the ab_offset row alone, pending and out of
  reach) and `signoff run signoff/rxfe.toml` (SIGNOFF PASS, 33 of 33 rows, 3 of 3 faults), 49.1
  minutes and 353 CPU minutes on 8 cores (`doc/cpu.md`).
- S: `.ci/run` in a fresh clone of 8edacbd, which changes only documents after R: the same
  sign-off results, 43.6 minutes and 304 CPU minutes on 8 cores (`doc/cpu.md`).
- J: `signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 40 -j 7`, the
  runs of `make seeds40` (`doc/seeds40.md`).
- K: `signoff sim signoff/rxfe.toml bias clkgen --corner tt --samples 0`, and `make passband`
  for the transistor points of the passband and the tone spectrum.
- L: `make model-long MODEL_RUN=build/signoff/rxfe/spec/model/tt`, with run R's tt parameters
  and run J's seeds.
- The step response plot is drawn from run R's step bench at tt.

## Not run

- Only dsh is drawn. The other blocks are simulated from their schematics with estimated wire
  loads, and ctrl from its routed netlist without the route's parasitics.
- The crossings of the ranges (`doc/crossings.md`) were run on an earlier revision, before the
  OTA pair's own well and the across-plates switch, and not again on this one.
- The track bench ran at ss_cold only in run R, the passband's transistor points at tt only,
  and the 40 seeds at tt and ss_cold only; ss_hot and ff_hot have the four seeds of CI.
- Supply rejection with the tone on vss instead of vdd ran once at tt on seeds 1 to 4 (51.0 to
  66.0 dB, `doc/notes/ota-input-well.md`); no row judges it.
- The model has no OTA noise, slew or distortion, so its spectrum shows kT/C noise and path
  mismatch only. Its mismatch in the long spectrum is one sigma of an equivalent CH and offset
  mismatch scaled from the 40 seeds' spur and fs/2 line, not the devices' own mismatch.
- Power by block comes from the block benches, not from a split of the chain's supply current.
- The noise row is an estimate from .noise and kT/C, since ngspice has no periodic noise
  analysis; no transient noise was run.
- The whole `.ci/run` took 353 CPU minutes in run R and 304 in run S of the same design,
  against the plan's 200 (`doc/cpu.md`).
