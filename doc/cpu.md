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
