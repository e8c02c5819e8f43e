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
| trapezoidal integration (the default), reltol 1e-4 | passed, the fastest |

Fix: the configuration uses the default trapezoidal integration with reltol 1e-4. The
200 fF pin capacitances stay in the testbenches as the estimate of pad and routing.
