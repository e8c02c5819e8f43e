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

Two command benches take the parameters from the netlist and from block runs at the same
corner, write them as `name value` lines, and run the model in Icarus with
`+rxfe_params=FILE`.

- The agreement bench (`model`, `benches/model.py`) runs without mismatch and compares the
  model's passband gain with the transistor chain (row model_agreement).
- The path bench (`model_paths`, `benches/model_paths.py`) runs on the spur row's four
  mismatch seeds at each corner. It takes each path's CH, tau and offset and the sampling
  instants from two short decks with the sample's seed, and prints the model's spur at the
  tone bench's input (row model_spur).

| parameter | agreement bench | path bench |
|---|---|---|
| ch_a, ch_b | the dsh cell's cap_cmim units in the netlist, each path's two sides averaged | the mean drawn CH times each path's capacitance as it drives X over the mean of the two paths (`benches/model_rest.cir`) |
| ci, cf, cd1, cd2 | the hpnet cell's cap_cmim units | the same |
| (capacitors) | times the corner's cap_cmim against its drawn size, from a reference cap_cmim at rest | the same, with the sample's draw |
| cx, cg | hpnet's wire estimates at X and at the virtual ground | the same |
| a0 | loop gain at 10 kHz of the held phase state (the loop bench's deck) over the feedback factor that the capacitors give | 99.2, the loop gain of 55.3 that the agreement bench reads at tt over the feedback factor 0.557 |
| tau_ota | 1 / (2 pi f_u) of the same loop | 1.47 ns, the same run's value at tt |
| tau_a, tau_b | (Rs + R_TG + R_bottom) CH of each path held at rest in its track state at 0.2 V (`benches/model_switch.cir`, one dsh for each path) | the same product for each path of one dsh (`benches/model_rest.cir`) |
| t_sample_a | where p1d turns path A's bottom-plate switch off after the clk edge (the clkgen deck) | the same crossing in `benches/model_offset.cir` |
| t_sample_b | t_sample_a less the clkgen deck's skew | t_sample_a less that deck's skew |
| t_gap | from the clk edge to the first top-plate phase rising (the clkgen deck) | the same crossing in `benches/model_offset.cir` |
| offset_a, offset_b | zero | half the A/B offset on CH, with opposite signs, converted from the difference at X (below) |
| vcmo, temperature | the settled transient and the corner | 0.71 V and the corner |

The OTA's gain and time constant are not moved by mismatch and come from the 80-clock settled
transient and the held loop deck, which the path bench does not run. It takes the tt values
of the agreement bench at every corner. The settled 1.47 ns time constant against a 98 ns
phase leaves no residue, and a0 sets a gain common to both paths, so neither reaches the
spur. The agreement bench leaves the offsets at zero because they only add lines at DC and
at fs/2, which the gain at 1 MHz does not see.

The track bench checks the model's way of taking the switch time constant against the time
constant fitted to the held response at ss_cold: 0.369 ns against 0.393 ns, -6.0 %, within
the project row model_switch_tau of 25 % (`doc/design.md`, track bandwidth).

## Path bench

Both decks hold the same circuit ahead of the dsh (the kit flop, clkgen and their sources) in
the same order, so that the kit's fixed-seed draws give the dsh the same mismatch in both.
Each deck prints the mismatch scale of the dsh's first and last cap_cmim, and the bench fails
when the two decks disagree.

- `benches/model_rest.cir` holds the dsh at rest in four AC runs at 1 MHz, path A tracking
  while path B drives X and then the other way round. A current across the tracking path's
  CH gives its Rs + R_TG + R_bottom. A current into X, which has 1 Gohm to 0.2 V and no CI,
  sees the driving path's CH with its top plate's parasitics in series with its X and return
  switches, and gives the capacitance that shares charge with CI (4.38 pF at tt). One probe
  is on in each run. The capacitance across CH in the track state is not used, because it
  also holds the bottom plate's parasitics, which are held at vcms whenever the path drives X.
  It read 0.28 to 1.13 % between the paths at tt, where the capacitance into X reads 0.04 %
  (`doc/notes/model-paths.md`).
- `benches/model_offset.cir` is the dsh offset deck's circuit (0.2 V differential DC input,
  CI to a fixed virtual ground, sized here from hpnet's CI in the netlist) run for 0.86 us at
  a 0.2 ns maximum step. D is the differential X after path A's last drive less that after
  path B's. The deck also reads the sampling instants and the gap at the clk edge after
  399 ns.

The model adds each path's offset to the voltage on its CH, while the deck measures D at X
after charge sharing. With a DC input the paths drive X in turn,

    x_A = a_A v_A + b_A x_B,  x_B = a_B v_B + b_B x_A,  a_k = CH_k / (CH_k + CI),  b_k = CI / (CH_k + CI)

so D = x_A - x_B = a_A a_B (v_A - v_B) / (1 - b_A b_B), which is CH / (CH + 2 CI) = 0.528
of the offset on CH for equal paths (5.5 dB). The bench divides D by this factor with the
model's own CH of each path and CI, so the model leaves D at X before its wire estimate at X.
At tt seeds 1 to 4 the short deck reads D = -201.0, -102.3, -71.8 and -171.7 uV, where the
dsh offset deck (1.25 us at 20 ps) reads 201, 102, 73 and 173 uV. Between its last two pairs
of drives D still moves by 0.4 to 6.0 uV (x_offset_drift_uv), at most 8 % of D (ss_hot
sample 3). At tt seed 1 the long deck settles to -200.3 uV, 3.2 uV beyond the pair before the
last and 0.3 uV beyond the last.

Run R (`doc/datasheet.md`): the fresh-clone `.ci/run`, whose `signoff run signoff/rxfe.toml`
runs the path bench at the four corners with seeds 1 to 4 (model, with the extracted dsh and
the other blocks schematic in the decks). Its 16 runs took 4.5 CPU minutes, about 17 CPU
seconds a run.

| corner | sample | spur (dBc) | fs/2 line (dBc) | D at X (uV) | offset on CH (uV) | CH A/B (%) | skew (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 88.3 | 88.4 | -1.7 | -3.3 | -0.026 | -3.4 |
| tt | 2 | 85.5 | 90.3 | -14.4 | -27.3 | 0.037 | 5.3 |
| tt | 3 | 80.7 | 82.0 | -14.2 | -26.8 | 0.022 | -0.9 |
| tt | 4 | 88.9 | 75.5 | 61.6 | 116.5 | 0.034 | 5.4 |
| ss_cold | 1 | 88.2 | 85.7 | 5.6 | 10.7 | -0.026 | -5.3 |
| ss_cold | 2 | 86.6 | 85.8 | -21.3 | -40.4 | 0.037 | 2.8 |
| ss_cold | 3 | 80.9 | 83.6 | -11.7 | -22.1 | 0.022 | 3.6 |
| ss_cold | 4 | 89.9 | 77.0 | 51.8 | 98.0 | 0.034 | 5.2 |
| ss_hot | 1 | 86.7 | 85.1 | 3.3 | 6.3 | -0.035 | -3.8 |
| ss_hot | 2 | 85.4 | 92.1 | -12.7 | -24.1 | 0.034 | 5.3 |
| ss_hot | 3 | 80.2 | 82.0 | -13.2 | -24.9 | 0.015 | 1.0 |
| ss_hot | 4 | 88.5 | 77.7 | 48.6 | 91.9 | 0.029 | 6.0 |
| ff_hot | 1 | 87.8 | 85.9 | -0.1 | -0.1 | -0.026 | -2.5 |
| ff_hot | 2 | 85.2 | 92.3 | 4.4 | 8.3 | 0.034 | 5.8 |
| ff_hot | 3 | 79.3 | 85.2 | -2.8 | -5.3 | 0.023 | 0.2 |
| ff_hot | 4 | 87.5 | 80.6 | 35.6 | 67.4 | 0.033 | 4.8 |

The row model_spur is 55 dBc in every sample: the model's spur at fs/2 - fin stays at 79.3 dBc
or above, set by the CH and tau differences and the skew. The offsets show in the fs/2 line
(75.5 to 92.3 dBc), which no row of the model judges. D at X follows the dsh offset deck of
the same seed and corner (61.6 against 61.1 uV at tt seed 4, 51.8 against 52.4 uV at ss_cold
seed 4, `doc/notes/dsh-ab-offset.md`). Before the bottom plates were released across the pair,
D at tt read -201.0, -102.3, -71.8 and -171.7 uV in seeds 1 to 4.

The planted fault `tests/faults/hpnet_cd2_unit.patch` draws CD2 with the 250 fF unit of CH.
The path bench then reads cd2 = 250 fF and the model's spur falls to 32.27 to 32.29 dBc in
the four samples at tt, which the row catches. Run on a copy with the patch applied:
`signoff sim signoff/rxfe.toml model_paths --corner tt --samples 4 -j 1` (4 runs, 92 CPU
seconds). The other corners were not run with the fault.

## Agreement with the transistors

The agreement bench runs the model and the chain (extracted dsh, the other blocks schematic,
ctrl co-simulated) with 1.000 MHz at 0.4 Vpp differential for 160 clocks, and compares the
gains over the last 100 clocks. Run R (the fresh-clone `.ci/run`, `doc/datasheet.md`) ran it
at the four corners, 32.1 CPU minutes in all, about 8 a corner.

| corner | model (dB) | transistors (dB) | difference (dB) | loop gain | tau_ota (ns) | tau_a (ns) |
|---|---|---|---|---|---|---|
| tt | 0.192 | 0.225 | -0.033 | 57.3 | 1.45 | 0.288 |
| ss_cold | 0.208 | 0.237 | -0.029 | 62.7 | 1.02 | 0.369 |
| ss_hot | 0.162 | 0.191 | -0.030 | 48.3 | 1.67 | 0.379 |
| ff_hot | 0.164 | 0.211 | -0.047 | 49.4 | 1.71 | 0.253 |

This is run R, the present design. Before the OTA pair's own well and the across-plates
switch, the same bench read -0.069 to -0.109 dB (-0.081 dB at tt).

The row is -0.2 to 0.2 dB. The model reads 0.03 to 0.05 dB low at every corner (0.07 to 0.11
dB before this revision). The
parasitic capacitance on the hold capacitors' plates (the switches' junctions, not in the
netlist's capacitor list) samples with CH and is the likely cause: the track bench measures
4.36 pF across CH at tt against 4.00 pF drawn, and 9 % more CH raises the ideal gain at
1 MHz by about 0.09 dB (`doc/notes/model-bench.md`).

## Known answers

`tests/test_model.py` runs the model in Icarus against the charge equations written out
independently in Python:

- with ideal parameters, the gain at 1, 2 and 4 MHz is the ideal charge model's within 0.01 dB,
  and each output sample is the equations' within 1 uV;
- a step decays at the corner that CF and CD set, within 0.5 %;
- 1 % more CH in either path gives the image that the equations give, within 0.2 dB;
- unequal offsets on the two paths' CH follow the equations sample by sample, and swapping
  them changes the output;
- finite gain, wire capacitance, incomplete settling and unequal CD follow the three-node
  equations sample by sample;
- the kT/C noise of a long record is that of the same sources in Python, within 8 %;
- an unknown parameter, a negative capacitor and an unreadable parameter file stop the model,
  an input that is not a number stops it, and an input common mode outside 0.1 to 0.3 V at a
  sampling instant gives one warning.

The path bench's own reading has known answers of its own, in the same file:

- D from alternating drives in Python, with unequal CH and offsets in both orders, converts
  back to the offset on CH within 1e-9, and equal paths give (CH + 2 CI) / CH = 1.8925;
- synthetic rest-deck files with unequal paths in both orders give each path's resistance,
  sharing capacitance, CH ratio and tau within 1e-6;
- synthetic drive waveforms give D as path A less path B in both orders;
- a missing or garbled rest file, a record too short to settle, an impedance at X that is not
  capacitive, a zero capacitor, a log without the printed draws and two decks with different
  draws all fail.

## Logic bench

`benches/ctrl_model_tb.sv` puts rtl/ctrl.sv in front of the model with its design values and
checks that ph toggles from its first load, that path A tracks first after release, that the
tone's gain at 1.015625 MHz is within 1 dB and that a 50 mV step decays within 10 % of the
capacitor corner. It runs in the logic bench with the reset test.

## Long records

`make model-long MODEL_RUN=build/signoff/rxfe/spec/model/tt` (run L) runs the model with the
tt parameters of run R's agreement bench. The mismatch comes from the 40 seeds at tt (run J): a
line grows in proportion to its mismatch, so one model run with 1 % more CH in one path
(62.3 dBc at fs/2 - fin) and one with 1 mV between the paths' offsets (56.6 dBc at fs/2)
scale each seed's spur and fs/2 line to an equivalent mismatch. Their rms over the 40 seeds
is 0.078 % of CH and 68 uV (0.143 % and 272 uV before this revision), and the long spectrum
takes one sigma of each, split evenly between the paths.

| figure, 4096 samples at 1.015625 MHz, 0.4 Vpp | model |
|---|---|
| spur at fs/2 - fin | 84.4 dBc |
| fs/2 line | 80.3 dBc |
| SFDR | 80.3 dB |
| kT/C noise over 0 to 5 MHz | 93.6 uVrms |

The passband from 10 kHz to 5 MHz (noise off) lies 0.09 to 0.18 dB under the ideal charge
model, the most from 200 kHz to 4 MHz. Against the transistor chain at tt (`make passband`,
run K) the model is within 0.05 dB:

| input (kHz) | transistors (dB) | model (dB) | difference (dB) |
|---|---|---|---|
| 78.1 | -3.467 | -3.476 | -0.009 |
| 234.4 | 0.300 | 0.296 | -0.005 |
| 1015.6 | 0.202 | 0.169 | -0.034 |
| 2031.2 | -1.583 | -1.634 | -0.050 |
| 3984.4 | -4.058 | -4.020 | 0.037 |
