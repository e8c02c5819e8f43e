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
