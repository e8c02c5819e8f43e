# Simulation time

All figures were taken on the 8-core machine that runs CI, with other simulations running
beside them, so they are upper estimates.

| run | clocks | wall time | per clock |
|---|---|---|---|
| whole chain at tt, 20 clocks (`rusage`), first clkgen (130 MOS) | 20 | 63 s | 3.1 s |
| the same with ideal phase sources in place of clkgen | 20 | 22 s | 1.1 s |
| the same, first and present clkgen back to back on a busy machine | 20 | 90 s and 56 s | 4.5 s and 2.8 s |
| tone bench at tt with the present clkgen and options, nominal and four seeds in parallel | 256 | 16.7 min | 3.9 s |
| one whole `signoff run signoff/rxfe.toml` (CI's `.ci/run`), two runs | about 9,750 | 63.3 and 58.7 min | |

The first clkgen cost about two thirds of the chain's time, so it was redrawn with 62
transistors (`doc/notes/clkgen-timing.md`). trtol 1, which the configuration needs against
stops at clock edges (`doc/notes/timestep-at-clock-edges.md`), costs some of that back.

## Sign-off run

The sign-off run simulates about 9,750 clocks of the chain: the tone bench (256 clocks) and
the psr bench (160 clocks) at four corners, the tone bench nominal and with four seeds and
the psr bench with four seeds, and the step,
settle, startup, loop and noise benches (32 to 80 clocks) at four corners. At 3.1 s a clock
that was estimated at about 500 CPU minutes. The whole run of `.ci/run` in a fresh clone took
63.3 minutes of wall time and 476 CPU minutes on 8 cores, and a second one 58.7 minutes and
450 CPU minutes. This is over the 25 minutes planned
for 8 cores and the 30 minutes that CI aims at, and under the 120-minute CI limit. On a
2-core machine the same run would take about 4 hours and miss the CI limit.
