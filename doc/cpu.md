# Simulation time

A chain transient writes about 370 accepted time points a clock with the 2 ns maximum step
(410 with the 1 ns print step as its maximum), whatever the ctrl view, and almost all of the
sign-off run's CPU goes into chain clocks. The co-simulated ctrl takes the
divider's flops out of the matrix, which cuts the CPU time of a clock by about 43 %:

    make cpu

runs `signoff sim benches/records.toml cpu --corner tt`. The cpu bench runs two 20-clock
chains at tt side by side, each on one ngspice thread: one with ctrl on the kit's cells on
transistors, one with its flops in Icarus through d_cosim. The dsh is the merged extraction
and the other blocks the schematics. The CPU seconds are the ngspice process's own
(user and system), from `wait4`. The table below was measured before the 2 ns maximum step. Its time points are
ngspice's transient count (`rusage tranpoints`), which runs about 25 % above the rows that a
run writes.

| ctrl | CPU s a clock | Newton iterations a clock | time points a clock |
|---|---|---|---|
| transistors (kit cells) | 3.35 | 1,725 | 494 |
| co-simulated (`rtl/ctrl.sv` in Icarus) | 1.90 | 1,727 | 505 |

The run was made with three other simulations on the machine, so the figures are upper
estimates. The startup bench keeps the transistor ctrl; every other chain bench uses the
co-simulated one.

Each chain deck prints its transient's own cost after the run (`rusage trantime traniter
tranpoints`): the transient analysis time in CPU seconds, the Newton iterations and the time
points. The cost model below is built from those lines and from the CPU time of each ngspice
process (`/usr/bin/time`, or user and system time read from /proc while it ran).

## Cost model

A bench costs its clocks a run times its runs times the CPU seconds of a clock at the
corner. A new block or mode states its added clocks and runs, and its seconds a clock from a
short copy of the tone deck, before it is built.

### The fresh-clone run of this revision (run R)

`.ci/run` in a fresh clone of a3faf3f, with an empty HOME, `../shared` beside it and nothing
else running on the 8-core machine, under `/usr/bin/time -v`: 49.1 minutes of wall time and
353.3 CPU minutes (21,030 s user and 169 s system of every process it started), 719 % CPU on
average. It ended in SIGNOFF OPEN for dsh (the ab_offset row alone, pending and out of
reach) and SIGNOFF PASS for rxfe (33 of 33 rows, 3 of 3 faults), exit status 0.

The split by bench comes from polling /proc once a second during the run and keeping each
process's own user and system time with its working folder (the run folder of each ngspice);
the poll saw 349.7 of the 353.3 CPU minutes, and the rest is processes shorter than a second.
Seconds a clock are the mean of the runs' `Transient analysis time` over their clocks.

| bench | clocks a run | runs | CPU s a clock: tt, ss_cold, ss_hot, ff_hot | CPU min |
|---|---|---|---|---|
| tone (nominal and four seeds) | 256.6 | 20 | 1.98, 2.05, 2.11, 2.14 | 176.6 |
| psr (four seeds) | 60.6 | 16 | 2.55, 2.70, 2.22, 2.22 | 39.2 |
| model (settled transient, held decks, 160-clock chain) | about 240 | 4 | | 32.1 |
| startup (transistor ctrl) | 80 | 4 | 3.55, 3.66, 3.51, 3.50 | 18.9 |
| noise (settled transient and held .noise) | | 4 | | 11.6 |
| loop (settled transient and held loop decks) | | 4 | | 11.0 |
| step | 72 | 4 | 2.25, 2.30, 2.16, 2.00 | 10.5 |
| ctrlclk | | 4 | | 7.9 |
| dsh offset deck (signoff/dsh.toml) | 12.5 | 12 | | 7.1 |
| track (ss_cold) | | 1 | | 6.3 |
| settle (0.5 ns step) | 32 | 4 | 2.57, 2.36, 2.72, 2.18 | 5.3 |
| clkgen (nominal and four seeds) | | 20 | | 5.1 |
| CD2 fault on model_paths | | 16 | | 4.7 |
| model_paths | | 16 | | 4.5 |
| clkgen fault | | 16 | | 4.0 |
| power | 60.5 | 1 | 1.90 | 1.9 |
| refresh | | 4 | | 1.1 |
| everything else (pytest, RTL, layout, DRC, LVS, extraction, logic, flow, ctrl fault, posts) | | | | about 5.5 |
| whole `.ci/run` | | | | 353.3 |

The 200 CPU-minute target is missed by 153 CPU minutes (77 %), and the 30-minute aim on 8
cores by 19 minutes. On a 2-core machine the run needs at least 177 minutes of wall time, over
CI's 120-minute limit: it does not fit such a machine. The reason is the cost of a chain
clock: the locked tone rows alone are 20 runs of 257 clocks, 176.6 CPU minutes at about 2.07 s
a clock, 88 % of the whole budget, and every other chain bench adds to it. To fit 200 CPU
minutes with every row, seed, corner and fault kept, a chain clock must cost about 1.2 s,
some 45 % less. The tt tone run takes 451 time points and 1,544 Newton iterations a clock, and
clkgen's 92 MOS are the largest group of the chain's devices; a clock that cheap needs fewer
devices in the chain or fewer time points a clock, a design change of its own that is not made
in this revision, so the target stays open in `signoff/pending` (`ci_budget`).

### The fresh-clone run of 8edacbd (run S)

8edacbd changes only documents after run R, so its design is run R's. `.ci/run` in a fresh
clone of 8edacbd, with an empty HOME, `../shared` beside it (as a link) and nothing else
running on the 8-core machine, under `/usr/bin/time -v`: 43.6 minutes of wall time and 304.3
CPU minutes (18,257 s user and 163 s system), exit status 0, SIGNOFF OPEN for dsh (the
ab_offset row alone) and SIGNOFF PASS for rxfe. Its 20 tone runs read 1.80, 1.89, 1.75 and
1.73 s a clock at tt, ss_cold, ss_hot and ff_hot (the mean of each corner's five runs'
`Transient analysis time` over 256.6 clocks), 153.4 CPU minutes of transient analysis in all
(run R's 176.6 tone minutes count the whole processes). The design is the same as run R's, so
the 8 to 19 % fewer seconds a clock come from the machine or its load, not from the design;
before-and-after figures of a design change are compared on one machine only. On 2 cores run
S needs at least 152 minutes, over CI's 120, and it misses the 200 CPU-minute target by 104.

### Against the review's run

The review's run (SR5) measured 316 CPU minutes with 129 for the 20 tone runs, 1.51 s a
clock, and the cost model of the previous version of this page assumed its machine was that
fast. This run's tone runs took 2.07 s a clock. The 20-clock cpu bench at tt
(`signoff sim benches/records.toml cpu --corner tt -j 1`), run side by side on this machine on
the present project and on a worktree of c12a6ba (the design before this revision) with the
same 2 ns deck, reads 2.19 s a clock for the present design and 2.35 s for the earlier one
(co-simulated ctrl; 4.07 and 4.30 s with ctrl on transistors). This revision therefore did not
make a clock dearer. What made the review's run cheaper per clock was not isolated; the CPU
minutes above are the ones measured here.

| change of this revision | CPU min before | CPU min in run R |
|---|---|---|
| psr at 60 clocks through a taper (from 160) | 63 | 39.2 |
| CD2 fault on the short model_paths bench (from the model bench at four corners) | about 24 | 4.7 |
| model_paths, the seeded path parameters and model_spur (new) | | 4.5 |
| dsh offset deck on four seeds at three corners, 0.1 ns step (from nominal at 20 ps) | | 7.1 |
| sampling_skew with four seeds (clkgen) | | 5.1 |
| 2 ns maximum step in the chain benches | | (in each bench) |

## Transient options

The chain benches stop their transients with a 2 ns maximum step (`tran 1n T 0 2n`). The
variants were run side by side on the tone and psr benches at tt and ss_cold, nominal and
with seeds 1 and 2, from copies of the run folders of

    signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 2 -j 3 --out build/cpu/base

in which only the `tran` line was changed (nominal: the mismatch sections of the corner
libraries replaced by the plain ones), each run with ngspice and the configuration's
.spiceinit. Today's options are `reltol=1e-4 rshunt=1e12 trtol=1 chgtol=1e-13` with the 1 ns
print step as the maximum step. All runs are the extracted dsh with the other blocks on
their schematics and ctrl co-simulated. CPU seconds a clock are those of the whole ngspice
process, on the shared machine with 4 to 7 other simulations. Points a clock are the rows
that the run wrote. The CPU time of the seeded runs with today's options was not recorded.

| corner | run | maximum step | spur_dbc | sfdr_db | fs2_dbc | gain_db | CPU s a clock | points a clock |
|---|---|---|---|---|---|---|---|---|
| tt | nominal | today | 112.60 | 93.21 | 146.69 | 0.2446 | 2.26 | 409 |
| tt | nominal | 2 ns | 124.77 | 92.81 | 132.21 | 0.2448 | 2.12 | 368 |
| tt | nominal | 3 ns | 124.54 | 92.64 | 136.60 | 0.2449 | 1.92 | 356 |
| tt | nominal | 4 ns | 124.94 | 92.63 | 137.15 | 0.2450 | 2.01 | 351 |
| tt | seed 1 | today | 100.04 | 91.48 | 103.45 | 0.2475 | | 409 |
| tt | seed 1 | 2 ns | 100.01 | 91.39 | 103.38 | 0.2477 | 2.24 | 369 |
| tt | seed 1 | 4 ns | 99.88 | 91.38 | 103.62 | 0.2480 | 2.17 | 352 |
| tt | seed 2 | today | 81.71 | 67.10 | 67.10 | 0.2468 | | 409 |
| tt | seed 2 | 2 ns | 81.69 | 67.10 | 67.10 | 0.2469 | 2.26 | 371 |
| tt | seed 2 | 4 ns | 81.68 | 67.11 | 67.11 | 0.2475 | 2.12 | 352 |
| ss_cold | nominal | today | 107.74 | 94.24 | 135.42 | 0.2587 | 2.50 | 408 |
| ss_cold | nominal | 2 ns | 109.52 | 94.62 | 126.27 | 0.2587 | 2.24 | 368 |
| ss_cold | nominal | 3 ns | 106.23 | 94.93 | 129.16 | 0.2588 | 2.06 | 355 |
| ss_cold | nominal | 4 ns | 105.11 | 95.15 | 122.94 | 0.2588 | 2.21 | 351 |
| ss_cold | seed 1 | today | 91.23 | 91.23 | 101.48 | 0.2633 | | 405 |
| ss_cold | seed 1 | 2 ns | 91.28 | 91.28 | 101.65 | 0.2633 | 2.29 | 366 |
| ss_cold | seed 1 | 4 ns | 91.67 | 91.67 | 101.62 | 0.2637 | 2.20 | 349 |
| ss_cold | seed 2 | today | 80.62 | 72.24 | 72.24 | 0.2612 | | 406 |
| ss_cold | seed 2 | 2 ns | 80.64 | 72.23 | 72.23 | 0.2613 | 2.18 | 366 |
| ss_cold | seed 2 | 4 ns | 80.52 | 72.25 | 72.25 | 0.2613 | 2.21 | 348 |

Supply rejection, rejection_db in dB, read from the 60-clock tapered record
(`doc/notes/cpu-psr-record.md`). The seeds with today's options come from the first 60
clocks of the 160-clock runs of build/cpu/base, and the 2 ns seeds from

    signoff sim signoff/rxfe.toml psr --corner tt,ss_cold,ss_hot,ff_hot --samples 2 -j 3 --out build/cpu/psr_short

whose seconds are the transient analysis time that each run's log prints. The nominal rows
are 60-clock copies of the seed 1 folders, as for the tone bench.

| corner | run | maximum step | rejection_db | CPU s a clock | points a clock |
|---|---|---|---|---|---|
| tt | nominal | today | 97.24 | 2.32 | 408 |
| tt | nominal | 4 ns | 97.29 | 1.91 | 351 |
| tt | seed 1 | today | 50.35 |  | 406 |
| tt | seed 1 | 2 ns | 50.35 | 2.23 | |
| tt | seed 2 | today | 61.76 |  | 405 |
| tt | seed 2 | 2 ns | 61.76 | 2.26 | |
| ss_cold | nominal | today | 98.43 | 2.11 | 405 |
| ss_cold | nominal | 4 ns | 98.43 | 1.92 | 349 |
| ss_cold | seed 1 | today | 49.55 |  | 403 |
| ss_cold | seed 1 | 2 ns | 49.56 | 2.24 | |
| ss_cold | seed 2 | today | 59.86 |  | 403 |
| ss_cold | seed 2 | 2 ns | 59.86 | 1.75 | |

With mismatch, every figure of the 2 ns step stays within 0.17 dB of today's, every figure
of the 4 ns step within 0.44 dB, and the gains within 0.0007 dB. Supply rejection with the
2 ns step is within 0.01 dB of today's. The nominal runs hold no path mismatch, so their
fs/2 - fin and fs/2 lines are numerical residue of about 1 uV or less (105 to 147 dBc), and
they move by up to 15 dB with any change of the step, 2 ns included. They are not judged.
SFDR at nominal is the third harmonic of the tone, 4.0 to 4.5 uV (93 to 95 dB below the
tone). The 3 and 4 ns steps move it by 0.57 to 0.91 dB, because the runs differ by about
0.4 uV in its bin. The 2 ns step keeps it within 0.40 dB at both corners, so 2 ns is the
step that is kept. Above 2 ns the points a clock hardly fall further (368 at 2 ns, 356 at
3 ns, 351 at 4 ns).

Other options (trtol, chgtol, the PWL pieces of the clock) were not varied here. Earlier runs
found that chgtol = 1e-13 made the tone bench about 1.5 times faster at tt and ss_cold, with the gain unchanged and
SFDR within 0.5 dB. The PWL clock edges (`doc/notes/timestep-at-clock-edges.md`) cost about
10 % of a tone run at tt. A 0.1 ns maximum step would cost about twice the time, and
`method=gear maxord=2` about 25 % more. Coarser PWL pieces were not tried, because the
stops of that note came from a 0.19 ns step across an edge.

### Solver, offset deck and settle step

KLU, ngspice's other sparse solver, was run on copies of six of the 2 ns tone folders above
(tt and ss_cold, nominal and seeds 1 and 2), with `klu` added to the options line. Every run
wrote the same time points, the sampled outputs of a 20-clock copy agree within 2 nV, and
the figures agree within 0.02 dB (spur and SFDR) and 0.000002 dB (gain). The transient took
1 to 4 % less CPU (536 against 542 s at tt nominal, 547 against 570 s at tt seed 1), which
is too little to be worth a second solver setting beside the noise bench, whose `.noise`
KLU breaks. It is not used.

The dsh offset deck's 20 ps print step was also its maximum step, 62,500 points for 1.25 us
and about 2 CPU minutes a run, which the ab_offset row now takes twelve times (four seeds at
three corners). Copies of the sign-off run's seed folders (extracted dsh, ab_offset_uv in uV)
with only the step changed:

| run | 20 ps | 0.2 ns | 0.1 ns |
|---|---|---|---|
| tt seed 1 | 0.62 | | 4.36 |
| tt seed 2 | 13.40 | 15.81 | 13.97 |
| tt seed 4 | 61.25 | 58.84 | 61.09 |
| ss_cold seed 4 | 52.81 | 52.33 | 52.37 |
| ff_hot seed 4 | 36.36 | | 34.61 |
| CPU s a run | about 120 | 25 to 32 | 36 to 39 |

The 0.1 ns step keeps every seed that matters within 1.8 uV, well under the 50 uV row (as an
fs/2 line within 0.45 dB), and takes about a third of the time, so the deck now runs at
0.1 ns. Seed 1 at tt is a residue of under 5 uV either way.

The settle bench's 0.1 ns maximum step over its whole 3.2 us is only needed where the output
settles. A 0.5 ns maximum step with the 0.1 ns print step moves settle_ns by +0.06 ns at tt
(16.80 to 16.86), +0.06 ns at ss_hot (23.91 to 23.96) and -0.02 ns at ff_hot (17.23 to
17.20), and takes 78 to 100 s of transient against 142 to 159 s, so the bench runs at 0.5 ns.
A 2 ns step took 88 s and moved settle_ns by -0.41 ns at tt. These runs are copies of the
folders of `signoff sim signoff/rxfe.toml settle --corner tt` and `--corner ss_hot,ff_hot`.

## Sign-off runs before the 2 ns step

The sign-off run simulated about 9,100 chain clocks: the tone bench (257 clocks) at the four
corners, nominal and with four seeds, the psr bench (161 clocks) with four seeds at the four
corners, and the step, settle, power, startup, loop and noise benches (32 to 81 clocks). The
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


The fresh-clone `.ci/run` made for the review of the signed-off chain (its finding SR5),
with nothing else running, took 54.5 minutes of wall time and 316 CPU
minutes on 8 cores, about 160 minutes on 2 cores. Its split by bench is the one used in the
cost model above.
