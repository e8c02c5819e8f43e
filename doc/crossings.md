# Crossings of the ranges

The four sign-off corners pair slow devices with low supply and fast devices with high
supply. The crossings below pair them the other way, and pair the passives against the
transistors. They are run outside CI, once, with each block's shortest bench and the tone
bench:

    make crossings

which runs `signoff sim benches/records.toml clkgen ctrlclk bias ota refresh settle tone
--corner ff_low_hot,ff_high_cold,ss_high_cold,ss_passive_fast,ff_passive_slow --samples 0`
and the dsh offset bench at the three supply and temperature crossings. dsh is simulated
from its extraction, every other block from its schematic. The corners are defined in
`benches/records.toml`.

| name | devices | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 | 105 | bcs |
| ff_high_cold | ff | 1.32 | -40 | bcs |
| ss_high_cold | ss | 1.32 | -40 | wcs |
| ss_passive_fast | ss | 1.08 | -40 | bcs |
| ff_passive_slow | ff | 1.32 | 105 | wcs |

## Results

| figure (row or budget) | ff_low_hot | ff_high_cold | ss_high_cold | ss_passive_fast | ff_passive_slow |
|---|---|---|---|---|---|
| clkgen non-overlap, ns (1 to 5) | 1.63 | 1.55 | 2.65 | 2.45 | 2.16 |
| clkgen advance, ns (0.5 or more) | 1.34 | 0.81 | 1.08 | 1.53 | 1.12 |
| clkgen sampling skew, ps (within 50) | -0.31 | 0.93 | -0.09 | -1.15 | -0.35 |
| ctrlclk select margin, ph, ns (5 or more) | 51.63 | 50.98 | 51.33 | 51.96 | 51.32 |
| ctrlclk select margin, latch, ns (0.3 or more) | 0.81 | 1.02 | 1.91 | 1.25 | 1.56 |
| ctrlclk path A first, load checked, misses | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| bias, worst OTA device margin, mV | 64.6 | 156.5 | 185.4 | 140.6 | 112.7 |
| ota bench, worst headroom at 0.15 V a side, mV (50 or more) | 61.7 | 148.5 | 163.0 | 103.7, see below | 119.4 |
| ota bench, loop gain idle and at the edge | 44.8, 41.4 | 66.3, 63.8 | 73.3, 70.4 | 60.6, 56.5 | 53.8, 51.9 |
| refresh, CD residual, % (0.1 or less) | 0.0001 | 0.0001 | 0.0002 | 0.0001 | 0.0002 |
| refresh, CMFB residual, % (0.1 or less) | 0.0003 | 0.0002 | 0.0003 | 0.0002 | 0.0004 |
| settle, ns (35 or less) | 19.1 | 13.2 | 16.1 | 17.0 | 20.2 |
| settle, static error against the charge relation, % | -1.42 | -0.52 | -0.61 | -0.81 | -1.05 |
| tone, SFDR, dB (60 or more) | 75.1 | 90.5 | 88.2, see below | 95.9 | 76.4 |
| tone, worst OTA headroom over the samples, mV (0 or more) | 64.6 | 150.6 | 165.2, see below | 106.1 | 122.2 |
| tone, gain, dB | 0.21 | 0.29 | 0.28, see below | 0.26 | 0.24 |
| dsh A/B offset, uV (50 or less) | 0.67 | 1.35 | 0.30 (ss 1.32 V -40 C) | | |

The dsh offset bench runs on signoff/dsh.toml's corners with `--at`: ff_hot at vdd=1.08,
ff_hot at temp=-40 and ss_cold at vdd=1.32, at the extracted corners' passives.

## Misses

- The tone run at ss_high_cold stopped with "timestep too small" at 2.55 us, on node iref,
  3.3 ns after a rising clk edge. Copies of its deck in the run folder, run with ngspice,
  stopped at the same kind of point with gmin 1e-11 (0.55 us), with 1 pF on the iref pin
  (1.75 us) and with xmu 0.4 (4.65 us), and ran through with `method=gear maxord=2` (10.7
  min) and with a 0.1 ns maximum step (17.3 min, SFDR 88.2 dB, which the table gives; the
  gear copy read 89.1 dB). The configuration keeps the trapezoidal method
  (`doc/notes/timestep-at-clock-edges.md`).

- ota bench at ss_passive_fast: the first run's held plus and minus states settled at
  288 mV a side instead of the 150 mV that they set, with the OTA saturated and its gates
  apart, and the worst device read -29 mV. That is a second solution of the bench's
  operating point, not of the circuit: with the gates added to the bench's nodeset the same
  crossing reads 103.7 mV at 149 mV a side, and the other eight cases are unchanged
  (`signoff sim benches/records.toml ota --samples 0` at the four corners and the five
  crossings).
- The refresh and ota benches failed at every case in the first run, for reasons of the
  benches themselves (`doc/notes/refresh-and-ota-benches.md`); the figures above are from
  the mended benches, run again at the crossings with the same command narrowed to those
  benches.
