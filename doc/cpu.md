# Simulation time

A chain transient costs about 500 time points and 1,700 Newton iterations a clock, whatever
the ctrl view. The co-simulated ctrl takes the divider's flops out of the matrix, which
cuts the CPU time of a clock by about 43 %:

    make cpu

runs `signoff sim benches/records.toml cpu --corner tt`. The cpu bench runs two 20-clock
chains at tt side by side, each on one ngspice thread: one with ctrl on the kit's cells on
transistors, one with its flops in Icarus through d_cosim. The dsh is the merged extraction
and the other blocks the schematics. The CPU seconds are the ngspice process's own
(user and system), from `wait4`.

| ctrl | CPU s a clock | Newton iterations a clock | time points a clock |
|---|---|---|---|
| transistors (kit cells) | 3.35 | 1,725 | 494 |
| co-simulated (`rtl/ctrl.sv` in Icarus) | 1.90 | 1,727 | 505 |

The run was made with three other simulations on the machine, so the figures are upper
estimates. The startup bench keeps the transistor ctrl; every other chain bench uses the
co-simulated one.

## Options

chgtol = 1e-13 made the tone bench about 1.5 times faster at tt and ss_cold, with the gain
unchanged and SFDR within 0.5 dB. The PWL clock edges (`doc/notes/timestep-at-clock-edges.md`)
cost about 10 % of a tone run at tt. A 0.1 ns maximum step would cost about twice the time,
and `method=gear maxord=2` about 25 % more.

## Sign-off run

The sign-off run simulates about 9,800 chain clocks: the tone bench (257 clocks) and the psr
bench (161 clocks) at the four corners, each nominal and with four seeds, and the step,
settle, power, startup, loop and noise benches (32 to 81 clocks) at the four corners. The
block benches, the planted faults and the dsh layout, extraction and its offset bench add
a few minutes.

Before the model and the logic benches, the whole `.ci/run` in a fresh clone, with nothing
else running, took 38.5 minutes of wall
time and 290 CPU minutes (user and system of every process it started) on 8 cores. It
ended in SIGNOFF PASS for dsh and SIGNOFF OPEN for rxfe with only the pending rows open.
That is 8.5 minutes over the 30-minute aim and within the 120-minute CI limit. The tone
and psr runs with their seeds make most of it: 40 runs of 161 to 257 clocks at 1.9 to 3 s
a clock, about 240 of the 290 CPU minutes by their run times, and the last tone runs set
the end of the run. The first chain, with the transistor ctrl, no chgtol and the
schematic dsh, took 58.7 to 63.3 minutes and 450 to 476 CPU minutes for the same runs.
On a 2-core machine this run would take about 2.5 hours and miss the CI limit.

## With the model, the logic and the track bench

The sign-off run now also holds the model bench at the four corners (an 80-clock settled
transient, the held loop deck, the clkgen, dsh offset and paths-at-rest decks, and a
160-clock chain, about 10 CPU minutes a corner), the track bench at ss_cold, the logic and
flow benches (under a minute), and the planted CD2 fault, which runs the model bench again at
the four corners. The whole `.ci/run` in a fresh clone of c910eb1 with an empty HOME took
112.4 minutes of wall time and 378 CPU minutes (user and system of every process it started,
from `/usr/bin/time`), and ended in SIGNOFF PASS for dsh and for rxfe. The machine was shared
with the 40-seed runs (8 to 11 more ngspice processes, a load of 14 to 19 on 8 cores), so the
wall time is not that of a run alone; 378 CPU minutes on 8 free cores would take about 50
minutes, which was not measured. That is 88 CPU minutes more than before, and over the
30-minute aim.

