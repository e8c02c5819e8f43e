# rxfe design notes

## Signal path

The input is sampled on the bottom plates of four 4 pF hold capacitors (A+, A-, B+, B-).
Path A tracks in p1 and drives the shared node X in p2, path B the reverse. The bottom-plate
switch opens first (p1d, p2d) and fixes the sampling instant; the input TG opens after it,
so its channel charge goes back to the source. Each path's bottom plates are released by one
NMOS across the pair, whose channel charge splits into the common mode of the two plates, so
the kit's per-device length draw does not land on one plate alone. Two small switches to vcms
on the same edge set the common mode (`doc/notes/dsh-ab-offset.md`).

A released hold capacitor that joins X shares charge with CI, whose other plate is the OTA's
virtual ground:

    x[n] = (CH v[n] + CI x[n-1]) / (CH + CI)
    (CF + CD) y[n] = CF y[n-1] + CI (x[n] - x[n-1])

The damping capacitor CD is split in two equal units. CD1 sits across CF in p1 and is reset
in p2, CD2 the reverse, so that even and odd samples decay alike. Per period the state
decays by p = CF/(CF + CD), which gives the corner f_c = fs ln((CF + CD)/CF)/(2 pi).

## Capacitors

Every capacitor is a cap_cmim. Each ratio is made of units of one size, each unit its own
instance, so that every unit gets its own mismatch draw.

| capacitor | units | value | reason |
|---|---|---|---|
| CH | 16 x 250 fF a side and path | 4.0 pF | kT/C and the sampling time constant |
| CI | 17 x 105 fF a side | 1.79 pF | gain at 1.015625 MHz near 0 dB (ideal charge model +0.35 dB) |
| CF | 14 x 105 fF a side | 1.47 pF | with one CD unit, p = 14/15 and f_c = 109.8 kHz |
| CD1, CD2 | 1 x 105 fF a side each | 105 fF | damping |
| output | 1 pF a side | 1.0 pF | lowers the OTA's sampled noise bandwidth |
| CMFB sense | 200 fF a side | | twice the refresh capacitor |
| CMFB refresh | 2 sets x 100 fF a side | | one set in each phase |

The step bench computes the expected corner from the cap_cmim sizes in the simulated
netlist, never from a typed number.

## Switches

The switch sweep (`make sweep`, `benches/switch_sweep.sp`) gives the on-resistance of 1 um
NMOS and PMOS devices against level at ss, -40 C, 1.08 V, for L from 0.13 to 1 um.

![switch sweep](switch_sweep.png)

| switch | level | device | on-resistance at ss_cold |
|---|---|---|---|
| input TG | 0.10 to 0.30 V | NMOS 70 um and PMOS 60 um, L 0.13 um | NMOS 17 to 46 ohm; the PMOS is off |
| bottom-plate sampling, across the plates | 0.20 V | NMOS 45 um, L 0.13 um | 39 ohm across, 19 ohm a half circuit |
| bottom-plate common mode | 0.20 V | NMOS 5 um, L 0.13 um | about 350 ohm |
| bottom-plate return | 0.20 V | NMOS 20 um, L 0.13 um | 88 ohm |
| X switch | 0.10 to 0.30 V | NMOS 1.5 um and PMOS 1.5 um, L 0.13 um | 1.2 to 2.1 kohm |
| virtual-ground side of CD | about 0.25 V | NMOS 1 um and PMOS 1 um, L 0.13 um | about 2 kohm |
| output side of CD, CMFB | 0.45 to 0.65 V | NMOS 2 um and PMOS 4 um, L 0.3 um | about 5 to 8 kohm |

We chose a sampling common mode of 0.20 V. It keeps the input NMOS at about 0.16 V of
overdrive at the top of the swing at ss_cold. The input NMOS was first sized 100 um for
(50 + 32 + 29) ohm x 4 pF = 0.44 ns. The across-plates switch halves the bottom-plate
resistance that each half circuit sees, and that budget went to a 70 um input NMOS, which
leaves less channel charge to reach the held voltage. At the output level every L 0.13 um TG is in its dead zone at
ss_cold (350 kohm um for NMOS and 380 kohm um for PMOS at 0.55 V). L 0.3 um has the lowest
threshold of the lengths swept (reverse short-channel effect), so the output-level TGs use
it. Against 105 fF and 100 fF their time constant is under 1 ns.

The X switch is the only small one. It is driven by the advanced phase of its path's drive
(p2d for path A, p1d for path B), so it opens before the bottom-plate return switch and the
return switch's charge lands on the isolated CH, which the next track overwrites. A 5 um
NMOS dummy on each top plate, gated by the complement of the track phase, takes back part of
the charge that the input NMOS leaves there (`doc/notes/dsh-x-switch.md`), and the top-plate
phases fall slowly (0.71 ns at tt), so that more of that charge returns to the source. The CD switches open
on the advanced phases too, virtual-ground side first.

## Track bandwidth

The `track` bench measures the input path's response from the values held on CH. It drives
the extracted dsh through 50 ohm a side with 0.1 Vpp differential tones from 24 to 606 MHz,
one tone for each six clocks, with the phases from clkgen. The held value is the differential
voltage across CH where p1d or p2d falls through the bottom-plate switch's turn-off level
(`doc/notes/track-read-instant.md`). A least-squares sine fit over each tone's six held values
gives one point of the response, and tau1, tau2 and a delay t0 of

    H = sinc(w tau2)/(sinc(w tau2) + j w tau1),  sinc(w tau2) = sin(w tau2/2)/(w tau2/2)

are fitted to the six points ("Finite Aperture Time Effects in Sampling Circuit", section 2).
The bench also gives Rs + R_TG + R_bottom from a second dsh held in its track state at
0.2 V, and CH from the drawn cap_cmim at the corner's capacitance.

| figure | tt | ss_cold |
|---|---|---|
| tau1 (ns), row at most 0.5 at ss_cold | 0.325 | 0.411 |
| tau2 (ns) | 0.154 | 0.183 |
| aperture from the gate's fall (ns) | 0.161 | 0.159 |
| -3 dB bandwidth (MHz) | 485 | 384 |
| fit residual, rms (%) | 0.022 | 0.034 |
| Rs + R_TG + R_bottom (ohm) | 73.6 | 86.5 |
| CH (pF) | 4.00 | 4.40 |
| (Rs + R_TG + R_bottom) CH (ns) | 0.295 | 0.381 |

![track response](track_bandwidth.png)

The figures come from `signoff sim signoff/rxfe.toml track --corner tt` and `--corner
ss_cold` (extracted dsh, schematic clkgen); `make track` redraws the plot at ss_cold. The
fitted tau1 lies 8 to 10 % above the DC product because the path's resistance also charges
the plates' parasitics. With the capacitance across CH's plates at rest (4.36 pF at tt and
4.70 pF at ss_cold) the product is 0.321 and 0.407 ns. tau2 agrees with the paper's effective
aperture (its section 3 and Appendix II), which we take as the time p1d would need at its
10 to 90 % slope to fall from its high level to the turn-off level.

## Amplifier

The OTA is a PMOS-input folded amplifier with no PMOS cascodes: each output is a PMOS source
over an NMOS cascode and sink, so three devices share what the 0.3 V swing leaves of 1.08 V
(`doc/notes/ota-output-stack.md`). The tail carries 600 uA and each input device 300 uA at
L 0.13 um. Each side's sinks carry 375 uA, 225 uA from vbn and 150 uA set by the CMFB through
cmc, and each cascode branch 75 uA. The sinks, cascodes and PMOS sources are L 0.5 um in 5 um
fingers. The loop gain is about 57 at idle at tt, and the `ota` bench prints it at idle and
at the 0.15 V swing edge beside every device's Vds - Vdsat. The loop bench measures the
differential loop in the phase and in the non-overlap gap, each with and without the next
stage's 1 pF, because the gap has the highest feedback factor and the next stage has
already released its capacitor there.

The CMFB is switched-capacitor, with 200 fF sense capacitors and two refresh sets of 100 fF
that trade places every phase, so both phases load the outputs alike. The refresh sets are
charged to vcmo - vbcm. vbn and vbcm come from a replica of one OTA half in the bias block,
so that the output common mode lands on vcmo (`doc/notes/bias-sink-replica.md`).

## Bias and references

All biases come from the 10 uA reference through a cascoded NMOS master. vcms and vcmi are
taps of an rppd divider, and vcmo is a divider from vdd to vcmi, 0.482 of the way up, so it
sits in the middle of the OTA's saturated output range and follows the supply. vbp and vbpc
are decoupled to vdd by 4 pF each for supply rejection, and vcms by 24 pF to ground.

## Clocks and reset

`ctrl` divides clk by two into ph with kit standard cells, on the falling edge of clk.
Reset is asserted at once on the synchroniser flops and released through two of them. ph
has no clear, so it keeps toggling under reset, and the damping and the CMFB keep running.
The cycle after release loads ph with 1, which makes path A the next to track.
`rtl/ctrl.sv` is the same function. In the long chain benches its flops run in Icarus
through d_cosim, and the output buffer stays the kit cell on transistors.

`clkgen` makes a pulse after every rising clk edge. The bottom-plate phases p1d and p2d fall
through identical gates driven by that pulse, so both sampling instants come from clk. ph
reaches them only through a latch (`select`) that is open while both top-plate phases are
off, half a period after ph has changed, so the select never moves while a phase is on. The
top-plate phases follow one advance later. The gap between the phases is a cap_cmim
discharged through rppd, started only once the top-plate phase has fallen
(`doc/notes/clkgen-gap-ramp.md`).

| figure | range over the four corners | row |
|---|---|---|
| non-overlap (ns) | 1.46 (ff_hot) to 3.40 (ss_cold) | 1 to 5 |
| bottom-plate advance (ns) | 1.02 (ff_hot) to 2.00 (ss_hot) | 0.5 or more |
| sampling skew A to B (ps) | -0.65 to -0.03 | within 50 |
| select margin, ph before the gap (ns) | 51.2 to 52.4 | 5 or more |
| select margin, latch before the gap closes (ns) | 0.86 (ff_hot) to 2.19 (ss_cold) | 0.3 or more |

The figures come from `signoff sim signoff/rxfe.toml clkgen ctrlclk --corner
tt,ss_cold,ss_hot,ff_hot` (schematic clkgen and transistor ctrl, phases loaded by the dsh,
hpnet and cmfb cells); the margins are the `ctrlclk` bench's.

## Logic and its flow

ctrl's transistor view comes from its RTL. The stock OpenROAD flow places and routes
`rtl/ctrl.sv` on the kit's cells at the slow and fast corners with a 5 % derate (`make flow`),
and `scripts/ctrl_netlist.py` types the routed netlist out as `cells/ctrl.sp`
(`make ctrl_netlist`, `doc/notes/ctrl-flow.md`). The logic bench runs the Icarus tests of the
RTL: the reset test `benches/ctrl_reset.sv`, and `benches/ctrl_model_tb.sv`, which drives the
real-number model from ctrl and checks the phases, a step's decay and the tone's gain. The flow bench reads the flow's slacks
and violations, and checks that `cells/ctrl.sp` still matches the routed netlist.

| row | figure |
|---|---|
| logic_bench | 0 failures |
| flow_setup | 43.94 ns |
| flow_hold | 0.115 ns |
| flow_routing | 0 violations |
| ctrl_netlist | 0 differences |

The figures come from `signoff sim signoff/rxfe.toml logic flow -j 1 --out build/sim_logic`.

## Model

`model/rxfe_model.sv` is the real-number model of the two paths, the charge sharing and the
high-pass, with the OTA's finite gain and settling and kT/C noise. The model bench takes its
parameters from the netlist and from block runs at each corner and compares it with the
chain at 1.000 MHz (`doc/model.md`).

## Layout

dsh is drawn and extracted (`doc/notes/dsh-layout.md`), and every chain bench simulates its
extraction with each device's fingers merged. The other blocks are simulated from their
schematics.

![dsh layout](dsh_layout.png)

## Known weaknesses

- The output misses the charge relation by about 1 % after a full-scale step, from the
  OTA's finite loop gain (`settle` bench, `static_error_pct`), and the high-pass corner
  reads 1.2 to 1.6 % under the capacitor ratio for the same reason (`step` bench).
- The input common mode recovers with a time constant of about 3.5 us after start-up
  (`doc/notes/input-common-mode.md`).
- A whole-chain transient costs a few seconds of CPU a clock (`doc/cpu.md`).
- The A/B offset at X of dsh alone reads 61 uV at tt and 53 uV at ss_cold in seed 4, over the
  `ab_offset` row's 50 uV, with the input NMOS's release as its largest term
  (`doc/notes/dsh-ab-offset.md`, open in `signoff/pending`). In the chain the fs/2 line still
  holds 71.1 dBc or more in all 40 seeds at tt and ss_cold (`doc/seeds40.md`).
- The real-number model reads 0.029 to 0.047 dB under the transistors at 1.000 MHz over the
  four corners, 0.033 dB at tt (run R, dsh extracted and the other blocks schematic;
  `doc/model.md`).
