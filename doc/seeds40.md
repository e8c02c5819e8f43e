# 40 mismatch seeds

CI runs four fixed seeds at each corner on the spur and supply rejection rows. The
distributions below come from 40 seeds (1 to 40) of the tone and psr benches at tt and
ss_cold, outside CI, on the chain with the extracted dsh and the other blocks from their
schematics. Every run is listed, failures too. `doc/seeds40.csv` holds each run's figures
(written by `scripts/seeds40.py`) and `doc/seeds40.png` their histograms.

| corner | figure | runs | mean | sigma | worst (seed) | bound | below |
|---|---|---|---|---|---|---|---|
| tt | tone.spur_dbc | 40 of 40 | 83.2 | 7.1 | 72.8 (7) | 55 (limit) | 0 |
| tt | tone.spur_dbc | 40 of 40 | 83.2 | 7.1 | 72.8 (7) | 65 (stretch) | 0 |
| tt | tone.sfdr_db | 40 of 40 | 71.3 | 6.9 | 61.4 (37) | 60 (limit) | 0 |
| tt | tone.fs2_dbc | 40 of 40 | 72.3 | 8.9 | 61.4 (37) | 66 (target) | 10 |
| tt | psr.rejection_db | 39 of 40 | 50.4 | 7.7 | 38.9 (26) | 40 (limit) | 2 |
| tt | psr.rejection_db | 39 of 40 | 50.4 | 7.7 | 38.9 (26) | 50 (stretch) | 20 |
| tt | psr: no figures from seeds 16 | | | | | | |
| ss_cold | tone.spur_dbc | 40 of 40 | 86.1 | 7.2 | 74.4 (30) | 55 (limit) | 0 |
| ss_cold | tone.spur_dbc | 40 of 40 | 86.1 | 7.2 | 74.4 (30) | 65 (stretch) | 0 |
| ss_cold | tone.sfdr_db | 40 of 40 | 75.5 | 6.7 | 65.9 (37) | 60 (limit) | 0 |
| ss_cold | tone.fs2_dbc | 40 of 40 | 76.6 | 8.5 | 65.9 (37) | 66 (target) | 1 |
| ss_cold | psr.rejection_db | 40 of 40 | 49.5 | 8.0 | 38.1 (26) | 40 (limit) | 3 |
| ss_cold | psr.rejection_db | 40 of 40 | 49.5 | 8.0 | 38.1 (26) | 50 (stretch) | 24 |

## Runs

`make seeds40` runs both corners in two commands. The record above was made on the
project as it stood before the model and the routed ctrl were merged (the chain benches and
cells were the same, ctrl co-simulated from the same RTL), on a machine shared with other
runs, in four commands with the same seeds:

- `signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 40 -j 5 --out build/seeds40`,
  stopped once its 40 tone runs at tt had finished;
- `signoff sim signoff/rxfe.toml psr --corner tt --samples 40 -j 5 --out build/seeds40_tt_psr`;
- `signoff sim signoff/rxfe.toml tone psr --corner ss_cold --samples 40 -j 3 --out build/seeds40_ss_cold`,
  stopped once its 40 tone runs had finished;
- `signoff sim signoff/rxfe.toml psr --corner ss_cold --samples 40 -j 3 --out build/seeds40_ss_cold_psr`.

A seed draws mismatch in the order that ngspice meets the devices, so these seeds match the
CI's seeds 1 to 4 only while the netlist ahead of the analog devices is unchanged.

## Reading

- The spur holds its limit and the stretch row in every seed at both corners, 72.8 dBc at
  worst (tt, seed 7).
- SFDR with mismatch holds 60 dB in every seed, but with little margin at tt (61.4 dB, seed
  37). Its worst line is the fs/2 line, which misses the plan's 66 dBc target in 10 of 40
  seeds at tt and 1 of 40 at ss_cold.
- Supply rejection misses the specification's 40 dB in 2 of 39 seeds at tt (38.9 dB seed 26,
  40.0 dB seed 35) and 3 of 40 at ss_cold (38.1 dB at seed 26). The worst line is always the
  1 MHz tone itself, not its image at fs/2 - 1 MHz, so the supply reaches the differential
  output through the mismatch between the two sides. The CI row, which runs seeds 1 to 4, is
  met (43.9 dB worst). The row's yield over these seeds is 95 % at tt and 93 % at ss_cold, and the stretch row of
  50 dB is missed in about half of them. This stands open in `signoff/pending`.
- Seed 16 of the psr bench at tt stopped with "timestep too small" on node iref at 3.15 us
  and gave no figure (`doc/notes/timestep-at-clock-edges.md`).
- The runs of seeds 1 to 4 at tt agree with CI's tone runs of the same seeds within 0.06 dB in
  the spur (100.09, 81.72, 80.27 and 79.29 dBc here, 100.04, 81.71, 80.26 and 79.28 dBc in CI),
  so the draws are the same.
- The model takes its mismatch from these runs (`doc/model.md`, long records).
