# Simulation time

All figures were taken on the 8-core machine that runs CI, with other simulations running
beside them, so they are upper estimates.

| run | clocks | wall time | per clock |
|---|---|---|---|
| whole chain at tt, 20 clocks (`rusage`) | 20 | 63 s | 3.1 s |
| the same with ideal phase sources in place of clkgen | 20 | 22 s | 1.1 s |
| tone bench at tt, nominal and four seeds in parallel | 256 | 17.7 min | 4.1 s |

CLKGEN_LINE

## Sign-off run

The sign-off run simulates about 9,750 clocks of the chain: the tone bench (256 clocks) and
the psr bench (160 clocks) at four corners, each nominal and with four seeds, and the step,
settle, startup, loop and noise benches (32 to 80 clocks) at four corners. At 3.1 s a clock
that is about 500 CPU minutes, or about 63 minutes of wall time on 8 cores if the runs share
the cores evenly. This is over the 25 minutes planned for 8 cores and under the 120-minute CI
limit. On a 2-core machine the same run would take about 4 hours and miss the CI limit.

CI_LINE
