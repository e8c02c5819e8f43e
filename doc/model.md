# Real-number model

`model/rxfe_model.sv` is the front end for top-level simulations: real inputs and outputs,
clk and ph from ctrl, one update a clock period. It is built from the charge equations of the
signal path, not from a gain rule, so a mismatch between the paths shows up where the
hardware puts it.

## Equations

At each rising clk edge the path that tracked in the period that ended samples the input,
the select is latched from ph (1 makes path A track, as in clkgen), and the other path's CH
joins X. For the path k that samples,

    v_k = vin(t_edge + t_sample_k - tau_k) + offset_k + n_CH

where the track time constant tau_k acts as a delay of the sampling instant (the track
response is 1 - j w tau, about a pure delay while w tau is small). The input is interpolated
between the points that the driver wrote.

For the driving path d, with CD the damping capacitor of that phase (CD1 when path A tracks),
charge is conserved on X and on the virtual ground G, and the OTA holds G at -y/a0:

    (CH_d + CI + Cx) x - CI g = CH_d v_d + CI (x' - g') + Cx x'
    (CI + CF + CD + Cg) g - CI x - (CF + CD) y = CI (g' - x') + CF (g' - y') + Cg g' + CD u_CD

y is the inverted differential output, so the output is -y around vcmo. u_CD is what the reset
left on CD. The OTA settles towards the new state for the rest of the period with
exp(-(T - t_gap)/tau_ota). The driving CH keeps x on its top plate.

kT/C noise comes from a seeded generator (`$dist_normal`), differential, so each term has
twice the single-ended variance:

| event | noise |
|---|---|
| CH released by its bottom-plate switch | kT/CH on the sample |
| X switch opens | a charge of variance kT (CH series CI) moved from CH onto CI, taken by the OTA through CF and CD |
| CD reset opens | kT/CD left on CD for its next phase |

The OTA's own noise is not in the model. The noise row comes from the noise bench.

## Parameters

The model bench (`benches/model.py`, a command bench) takes every parameter from the netlist
and from block runs at the same corner, writes them as `name value` lines, and runs the
model in Icarus with `+rxfe_params=FILE`.

| parameter | from |
|---|---|
| ch_a, ch_b | the dsh cell's cap_cmim units in the netlist, each path's two sides averaged |
| ci, cf, cd1, cd2 | the hpnet cell's cap_cmim units |
| (all of these) | times the corner's cap_cmim against its drawn size, from a reference cap_cmim at rest |
| cx, cg | hpnet's wire estimates at X and at the virtual ground |
| a0 | loop gain at 10 kHz of the held phase state (the loop bench's deck) over the feedback factor that the capacitors give |
| tau_ota | 1 / (2 pi f_u) of the same loop |
| tau_a, tau_b | (Rs + R_TG + R_bottom) CH of each path held at rest in its track state at 0.2 V (`benches/model_switch.cir`) |
| t_sample_a | where p1d turns path A's bottom-plate switch off after the clk edge (the clkgen deck) |
| t_sample_b | t_sample_a less the clkgen deck's skew |
| t_gap | from the clk edge to the first top-plate phase rising (the clkgen deck) |
| offset_a, offset_b | half the A/B difference at X of the dsh offset deck, with opposite signs |
| vcmo, temperature | the settled transient and the corner |

The track bench checks the model's way of taking the switch time constant against the time
constant fitted to the held response at ss_cold: 0.380 ns against 0.411 ns, -7.5 %, within
the project row model_switch_tau of 25 % (`doc/design.md`, track bandwidth).

## Agreement with the transistors

The bench runs the model and the chain (extracted dsh, the other blocks schematic, ctrl
co-simulated) with 1.000 MHz at 0.4 Vpp differential for 160 clocks, and compares the gains
over the last 100 clocks. Run: `signoff sim signoff/rxfe.toml model --corner
tt,ss_cold,ss_hot,ff_hot` (run G of the datasheet). The model's spur is set by its kT/C noise,
since the nominal paths differ only by the clkgen deck's skew of about 1 ps.

| corner | model (dB) | transistors (dB) | difference (dB) | loop gain | tau_ota (ns) | tau_a (ns) | model spur (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 0.186 | 0.267 | -0.081 | 55.3 | 1.47 | 0.295 | 83.3 |
| ss_cold | 0.204 | 0.281 | -0.077 | 61.3 | 1.04 | 0.381 | 85.0 |
| ss_hot | 0.157 | 0.226 | -0.069 | 47.1 | 1.68 | 0.391 | 82.9 |
| ff_hot | 0.159 | 0.268 | -0.109 | 48.2 | 1.69 | 0.258 | 82.1 |

The row is -0.2 to 0.2 dB. The model reads 0.07 to 0.11 dB low at every corner. The
parasitic capacitance on the hold capacitors' plates (the switches' junctions, not in the
netlist's capacitor list) samples with CH and is the likely cause: the track bench measures
4.36 pF across CH at tt against 4.00 pF drawn, and 9 % more CH raises the ideal gain at
1 MHz by about 0.09 dB (`doc/notes/model-bench.md`). The model's spur at the tone bench's input, with the
corner's parameters and its own noise, is judged by the project row model_spur (55 dBc). The
planted fault `tests/faults/hpnet_cd2_unit.patch` draws CD2 with the 250 fF unit of CH: the
bench then reads cd2 = 250 fF and the model's spur falls to 32.3 dBc at tt, which the row
catches (a copy with the patch applied, `signoff sim signoff/rxfe.toml model --corner tt`).

## Known answers

`tests/test_model.py` runs the model in Icarus against the charge equations written out
independently in Python:

- with ideal parameters, the gain at 1, 2 and 4 MHz is the ideal charge model's within 0.01 dB,
  and each output sample is the equations' within 1 uV;
- a step decays at the corner that CF and CD set, within 0.5 %;
- 1 % more CH in either path gives the image that the equations give, within 0.2 dB;
- finite gain, wire capacitance, incomplete settling and unequal CD follow the three-node
  equations sample by sample;
- the kT/C noise of a long record is that of the same sources in Python, within 8 %;
- an unknown parameter, a negative capacitor and an unreadable parameter file stop the model,
  an input that is not a number stops it, and an input common mode outside 0.1 to 0.3 V at a
  sampling instant gives one warning.

## Logic bench

`benches/ctrl_model_tb.sv` puts rtl/ctrl.sv in front of the model with its design values and
checks that ph toggles from its first load, that path A tracks first after release, that the
tone's gain at 1.015625 MHz is within 1 dB and that a 50 mV step decays within 10 % of the
capacitor corner. It runs in the logic bench with the reset test.

## Long records

`make model-long MODEL_RUN=build/model4/spec/model/tt` (run L) runs the model with the tt
parameters of run G. The mismatch comes from the 40 seeds at tt (run J): a line grows in
proportion to its mismatch, so one model run with 1 % more CH in one path (62.3 dBc at
fs/2 - fin) and one with 1 mV between the paths' offsets (56.6 dBc at fs/2) scale each seed's
spur and fs/2 line to an equivalent mismatch. Their rms over the 40 seeds is 0.143 % of CH and
272 uV, and the long spectrum takes one sigma of each, split evenly between the paths.

| figure, 4096 samples at 1.015625 MHz, 0.4 Vpp | model |
|---|---|
| spur at fs/2 - fin | 79.1 dBc |
| fs/2 line | 67.9 dBc |
| SFDR | 67.9 dB |
| kT/C noise over 0 to 5 MHz | 93.6 uVrms |

The passband from 10 kHz to 5 MHz (noise off) lies 0.09 to 0.19 dB under the ideal charge
model, the most (0.17 to 0.19 dB) from 200 kHz to 4 MHz. Against the
transistor chain at tt (`make passband`, run K) the model reads low by 0.02 to 0.12 dB:

| input (kHz) | transistors (dB) | model (dB) | difference (dB) |
|---|---|---|---|
| 78.1 | -3.444 | -3.480 | -0.036 |
| 234.4 | 0.323 | 0.290 | -0.033 |
| 1015.6 | 0.245 | 0.163 | -0.082 |
| 2031.2 | -1.519 | -1.639 | -0.120 |
| 3984.4 | -4.007 | -4.025 | -0.018 |
