# Transients stopped at clock edges

The first whole-chain runs with `method=gear` stopped with "timestep too small; trouble with
node clk" (once "iref") in the middle of a clock edge: three of the four mismatch seeds of
the tone bench at tt (at 8.65, 14.65 and 16.0 us), and the nominal psr run at tt (1.25 us).
The same runs were repeated from their own decks with one option changed at a time:

| change | result |
|---|---|
| reltol 1e-3 | stopped earlier (2.6 us) |
| itl4 100, or gear with maxord 2 | stopped at the same edge |
| 50 fF or 200 fF at the clk pin | one run passed, two stopped earlier |
| gear with abstol 1e-11 and chgtol 1e-15 | passed, about twice as slow |
| trapezoidal integration (the default), reltol 1e-4 | passed these runs and was the fastest, but stopped the nominal tone run at 2.55 us and one seed at 1.85 us |
| trapezoidal, reltol 1e-4, 1 Tohm from every node (rshunt 1e12) | passed the run that stopped at 2.55 us |
| trapezoidal, reltol 1e-4, gmin 1e-10, or xmu 0.4 | passed that run too |
| trapezoidal, reltol 1e-4, rshunt 1e12, all seeds of tone and psr at tt | one tone seed and two psr seeds still stopped (0.65 to 6.25 us) |

The stop came at the same point every time it came: the clk ramp at about 0.48 V, where the
first clkgen stage starts to switch, after an accepted step of 0.19 ns across the ramp.
Newton then failed at every smaller step. A maximum step of 50 or 100 ps, or trtol 1
(a tighter truncation-error estimate, about 40 % more time), passed the psr seed that had
stopped at 0.65 us.

Fix: the configuration uses trapezoidal integration with reltol 1e-4, rshunt 1e12 and
trtol 1. The 200 fF pin capacitances stay in the testbenches as the estimate of pad and
routing. The failures move from edge to edge with small changes, so any later run that stops
this way is a fault of the run, never a pass.

## Edges in pieces, and the stop at ss_high_cold

The chain clock is now a PWL source whose edges are drawn in 0.1 ns pieces
(`benches/rig.inc`, and alike in the startup bench). ngspice ends a step at every corner
of a PWL source, so no step crosses a whole edge, which was the step that preceded the
stops above. On a copy of the tone deck at tt this cost 8.3 min against 7.6 min for the plain
deck, where a 0.1 ns maximum step everywhere cost 15.8 min; gain, spur and SFDR agreed
within 0.4 dB. The chain runs of the four corners (tone, psr, step, settle, power, loop,
noise, startup, 40 runs with the reruns) then ran without a stop.

At the ss 1.32 V -40 C crossing the tone run still stopped, at 2.55 us on node iref, 3.3 ns
after a rising clk edge and not on it (`doc/crossings.md`). The trapezoidal method stopped
there with xmu 0.4, gmin 1e-11 or 1 pF on the iref pin, at other times; `method=gear
maxord=2` (about 25 % slower at tt and ff_hot, gain within 0.001 dB and SFDR within 2.7 dB
of the trapezoidal runs) and a 0.1 ns maximum step (about twice as slow) ran through. The
configuration keeps the trapezoidal method, because every chain run at the four corners,
nominal and with the rows' seeds (about 80 runs), ran through with it. A stop at a crossing
is recorded there, and a stop in a sign-off run fails that run.

## A seed of the 40-seed record

Seed 16 of the psr bench at tt stopped with "timestep too small; trouble with node iref" at
3.15 us in the 40-seed record (`doc/seeds40.md`), the only stop in its 160 runs. It is listed
there as a run without a figure. CI's seeds 1 to 4 ran through at every corner, and the
configuration was not changed for it, so it stays a known risk for any new seed or netlist.

## The 2 ns maximum step

The chain benches (tone, psr, step, power, startup and the settled transient of loop, noise
and the model bench) now run with a 2 ns maximum step in place of the 1 ns print step
(`doc/cpu.md`). A longer step between edges cannot cross an edge, because the PWL pieces
still end a step at every 0.1 ns of it. These runs with it went through without a stop:

- tone, nominal and seeds 1 and 2 at tt and ss_cold (ngspice in copies of the run folders of
  `signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 2 -j 3 --out
  build/cpu/base`, only the `tran` line changed), and nominal at ss_hot and ff_hot
  (`signoff sim signoff/rxfe.toml tone startup --corner ss_hot,ff_hot --samples 0 -j 2
  --out build/cpu/hot`);
- psr, 60 clocks, seeds 1 and 2 at the four corners (`signoff sim signoff/rxfe.toml psr
  --corner tt,ss_cold,ss_hot,ff_hot --samples 2 -j 3 --out build/cpu/psr_short`);
- startup at ss_hot and ff_hot (the hot run above).

The 4 ns step also ran through on the tone bench at tt and ss_cold, nominal and with seeds 1
and 2, on the nominal psr runs there and on 160-clock psr runs of seed 26, and the 3 ns step
on the nominal tone runs at tt and ss_cold. Step,
power, the settled transient and startup at tt and ss_cold were not run with the new step.
