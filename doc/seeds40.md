# 40 mismatch seeds

CI runs four fixed seeds at each corner on the spur and supply rejection rows. The
distributions below come from 40 seeds (1 to 40) of the tone and psr benches at tt and
ss_cold, outside CI, on the chain with the extracted dsh and the other blocks from their
schematics (ctrl co-simulated), on the design with the OTA input pair in its own well and
each path's bottom plates released across the pair. Every run is listed, failures too.
`doc/seeds40.csv` holds each run's figures and `doc/seeds40.png` their histograms; both tables
below are written by `scripts/seeds40.py` (into build/seeds40_table.md).

| corner | figure | runs | mean | sigma | worst (seed) | bound | below |
|---|---|---|---|---|---|---|---|
| tt | tone.spur_dbc | 40 of 40 | 89.0 | 8.1 | 76.2 (24) | 55 (limit) | 0 |
| tt | tone.spur_dbc | 40 of 40 | 89.0 | 8.1 | 76.2 (24) | 65 (stretch) | 0 |
| tt | tone.sfdr_db | 40 of 40 | 81.7 | 4.5 | 71.1 (36) | 60 (limit) | 0 |
| tt | tone.fs2_dbc | 40 of 40 | 86.3 | 10.8 | 71.1 (36) | 66 (target) | 0 |
| tt | psr.rejection_db | 40 of 40 | 77.4 | 5.8 | 68.3 (19) | 40 (limit) | 0 |
| tt | psr.rejection_db | 40 of 40 | 77.4 | 5.8 | 68.3 (19) | 50 (stretch) | 0 |
| ss_cold | tone.spur_dbc | 40 of 40 | 87.9 | 8.9 | 75.7 (24) | 55 (limit) | 0 |
| ss_cold | tone.spur_dbc | 40 of 40 | 87.9 | 8.9 | 75.7 (24) | 65 (stretch) | 0 |
| ss_cold | tone.sfdr_db | 40 of 40 | 81.3 | 2.3 | 74.6 (36) | 60 (limit) | 0 |
| ss_cold | tone.fs2_dbc | 40 of 40 | 89.4 | 9.6 | 74.6 (36) | 66 (target) | 0 |
| ss_cold | psr.rejection_db | 40 of 40 | 72.9 | 4.7 | 64.2 (19) | 40 (limit) | 0 |
| ss_cold | psr.rejection_db | 40 of 40 | 72.9 | 4.7 | 64.2 (19) | 50 (stretch) | 0 |

## Runs

`make seeds40` runs both corners in two commands. This record was made in one command with
the same seeds, on 8 cores with one other simulation running beside it (the `make tone` of a
fresh clone, the vss-driven psr copies of `doc/notes/ota-input-well.md`, then the passband
runs of the datasheet):

    signoff sim signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 40 -j 7 --out build/seeds40
    python3 scripts/seeds40.py build/seeds40/spec doc/seeds40.csv build/seeds40_table.md

All 160 runs gave figures. A seed draws mismatch in the order that ngspice meets the devices,
so these seeds match CI's seeds 1 to 4 only while the netlist ahead of the analog devices is
unchanged. Here they do: the tt spur of seeds 1 to 4 reads 96.4, 85.9, 97.5 and 82.2 dBc in
this record and 96.40, 85.91, 97.54 and 82.18 dBc in the fresh-clone CI run (run R of
`doc/datasheet.md`).

| seed | tt spur | tt SFDR | tt fs/2 line | tt psr | ss_cold spur | ss_cold SFDR | ss_cold fs/2 line | ss_cold psr |
|---|---|---|---|---|---|---|---|---|
| 1 | 96.4 | 87.2 | 88.6 | 77.6 | 92.0 | 82.1 | 98.1 | 74.5 |
| 2 | 85.9 | 80.8 | 80.8 | 74.1 | 84.3 | 81.8 | 81.8 | 73.1 |
| 3 | 97.5 | 88.7 | 89.5 | 84.2 | 91.6 | 83.0 | 98.1 | 69.9 |
| 4 | 82.2 | 82.2 | 82.6 | 72.9 | 79.8 | 79.8 | 82.8 | 67.3 |
| 5 | 91.0 | 75.3 | 75.3 | 72.8 | 89.7 | 79.0 | 79.0 | 75.6 |
| 6 | 88.0 | 85.4 | 85.4 | 81.1 | 92.1 | 81.9 | 96.9 | 74.9 |
| 7 | 79.4 | 79.4 | 92.7 | 77.2 | 77.5 | 77.5 | 112.9 | 76.0 |
| 8 | 84.1 | 84.1 | 86.5 | 76.1 | 84.5 | 82.1 | 89.1 | 74.2 |
| 9 | 90.6 | 86.2 | 88.6 | 71.9 | 93.3 | 82.5 | 83.9 | 72.0 |
| 10 | 105.4 | 88.5 | 110.5 | 69.8 | 103.0 | 83.4 | 106.4 | 67.9 |
| 11 | 85.1 | 85.1 | 101.0 | 74.7 | 82.5 | 82.5 | 103.2 | 74.0 |
| 12 | 86.0 | 77.8 | 77.8 | 69.0 | 83.5 | 82.8 | 84.0 | 67.4 |
| 13 | 84.3 | 78.4 | 78.4 | 73.7 | 80.2 | 80.2 | 83.5 | 71.9 |
| 14 | 82.8 | 82.3 | 82.3 | 70.5 | 81.8 | 81.8 | 89.6 | 70.4 |
| 15 | 81.3 | 81.3 | 83.5 | 91.2 | 80.1 | 80.1 | 84.5 | 76.8 |
| 16 | 108.9 | 77.9 | 77.9 | 76.2 | 101.4 | 80.9 | 80.9 | 68.0 |
| 17 | 83.0 | 83.0 | 93.5 | 83.5 | 79.5 | 79.5 | 92.2 | 65.6 |
| 18 | 83.2 | 83.2 | 120.5 | 72.3 | 81.0 | 81.0 | 109.9 | 64.8 |
| 19 | 93.6 | 75.9 | 75.9 | 68.3 | 87.9 | 82.1 | 83.6 | 64.2 |
| 20 | 102.5 | 80.4 | 80.4 | 82.0 | 97.0 | 82.6 | 83.8 | 79.8 |
| 21 | 86.3 | 80.7 | 80.7 | 86.6 | 83.5 | 83.4 | 84.3 | 76.5 |
| 22 | 78.2 | 78.2 | 97.6 | 81.4 | 79.6 | 79.6 | 93.1 | 81.4 |
| 23 | 101.2 | 78.5 | 78.5 | 75.0 | 120.5 | 83.6 | 84.5 | 72.7 |
| 24 | 76.2 | 76.2 | 76.7 | 76.1 | 75.7 | 75.7 | 78.8 | 76.3 |
| 25 | 87.1 | 86.3 | 86.3 | 77.3 | 88.1 | 82.8 | 93.6 | 74.4 |
| 26 | 86.9 | 86.7 | 92.2 | 69.3 | 93.1 | 82.9 | 85.6 | 71.5 |
| 27 | 88.0 | 86.1 | 107.7 | 73.1 | 86.3 | 83.8 | 97.9 | 67.2 |
| 28 | 99.1 | 79.6 | 79.6 | 83.1 | 92.3 | 81.2 | 81.2 | 74.0 |
| 29 | 83.9 | 81.6 | 81.6 | 76.1 | 83.2 | 83.2 | 86.1 | 72.8 |
| 30 | 90.8 | 86.4 | 86.4 | 76.9 | 85.9 | 82.2 | 92.0 | 69.5 |
| 31 | 94.7 | 87.2 | 105.6 | 87.0 | 85.0 | 82.1 | 112.2 | 76.8 |
| 32 | 93.0 | 80.7 | 80.7 | 77.0 | 94.5 | 81.7 | 84.3 | 73.3 |
| 33 | 79.8 | 79.8 | 80.3 | 75.8 | 82.1 | 81.4 | 81.4 | 83.1 |
| 34 | 89.7 | 79.6 | 79.6 | 76.5 | 87.8 | 83.1 | 87.9 | 74.1 |
| 35 | 86.1 | 72.2 | 72.2 | 82.7 | 83.0 | 75.6 | 75.6 | 81.9 |
| 36 | 85.9 | 71.1 | 71.1 | 83.8 | 96.2 | 74.6 | 74.6 | 77.0 |
| 37 | 82.4 | 82.4 | 86.6 | 82.6 | 83.4 | 83.3 | 93.5 | 72.4 |
| 38 | 106.9 | 87.2 | 92.4 | 76.8 | 105.8 | 83.4 | 93.1 | 74.2 |
| 39 | 80.6 | 76.8 | 76.8 | 88.3 | 79.7 | 79.7 | 80.7 | 73.4 |
| 40 | 92.1 | 87.7 | 87.7 | 69.9 | 86.3 | 82.6 | 91.6 | 64.7 |

## Reading

- Supply rejection holds 64.2 dB or more in every seed at both corners (seed 19 worst at both),
  so the specification's 40 dB and the 50 dB stretch hold in all 80 runs. The record before the
  input pair's own well read 38.1 dB at worst and missed 40 dB in 5 of 79 runs
  (`doc/notes/ota-input-well.md`).
- The fs/2 line holds the plan's 66 dBc target in every seed, 71.1 dBc at worst at tt and
  74.6 dBc at ss_cold (seed 36 at both), and SFDR with mismatch is 71.1 dB at worst, above the
  64 dB target. Before the across-plates switch the fs/2 line read 61.4 dBc at worst and missed
  66 dBc in 10 of 40 seeds at tt (`doc/notes/dsh-ab-offset.md`).
- The spur at fs/2 - fin holds its limit and the stretch row in every seed, 75.7 dBc at worst
  (ss_cold, seed 24).
- The model takes its long record's mismatch from these runs (`doc/model.md`, long records).
