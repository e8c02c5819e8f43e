# Supply rejection from a 60-clock record

The psr bench simulated 160 clocks and took the 1 MHz line and its image at fs/2 - 1 MHz
from a plain DFT of the last 100. The line is coherent over any 10 clocks, so the record
length was set only by the settling at the start. rig.inc already pins the virtual grounds,
X, cmc and the outputs to their solved levels, but the supply tone starts at t = 0, and the
high-pass answers its onset with a tail of about 15 clocks at tt. That tail leaks into the
line's bin of a short record.

We read shorter records from the same 160-clock runs (today's options, `signoff sim
signoff/rxfe.toml tone psr --corner tt,ss_cold --samples 2 -j 3 --out build/cpu/base`,
extracted dsh). The error of rejection_db against the 100-clock figure, in dB:

| record (clocks skipped + clocks read) | tt seed 1 | tt seed 2 | ss_cold seed 1 | ss_cold seed 2 |
|---|---|---|---|---|
| 100-clock figure | 50.24 | 61.69 | 49.59 | 59.96 |
| 20 + 40, plain DFT | -4.79 | -4.23 | +1.12 | +5.78 |
| 60 + 40, plain DFT | -0.27 | -0.21 | +0.05 | +0.18 |
| 10 + 40, Blackman-Harris | +0.08 | +0.06 | -0.04 | -0.10 |
| 20 + 40, Blackman-Harris | +0.10 | +0.07 | -0.04 | -0.09 |
| 20 + 30, Blackman-Harris | +4.32 | +2.70 | +4.48 | -2.40 |

Seed 26, the worst of the 40-seed record (38.9 dB at tt, `doc/seeds40.md`), was run alone
for 160 clocks with the 4 ns maximum step, from copies of the run folders of `build/cpu/base`
with `.option seed=26` (ngspice with the configuration's .spiceinit, extracted dsh). The
100-clock figure reads 38.94 dB at tt and 38.14 dB at ss_cold, and the tapered 40-clock
record 39.04 and 38.09 dB.

An untapered record needs about 60 clocks of settling before 0.5 dB holds. A four-term
Blackman-Harris taper spreads each whole-bin line over three bins on either side and pushes
the tail's leakage far down, so 40 clocks read the same figure after only 10 or 20 clocks of
settling. Forty is the shortest record in which the line (bin 4), its harmonics, the image
(bin 16), fs/2 and DC stay four bins apart. Shorter ones fail because the taper's lobes then
overlap.

Fix: psr.sp stops after 60 clocks (`tran 1n 6.06u 0 2n`), and psr.py reads clocks 20 to 59
with the taper applied to both the output and the supply record (`blackman_harris` and
`rejection_bins` in measure.py, with known-answer tests in tests/test_measure.py).
`rejection_bins` refuses any record in which the lobes would touch.

The 60-clock bench with the 2 ns step (`signoff sim signoff/rxfe.toml psr --corner
tt,ss_cold,ss_hot,ff_hot --samples 2 -j 3 --out build/cpu/psr_short`, extracted dsh) reads
50.35 and 61.76 dB at tt and 49.56 and 59.86 dB at ss_cold for seeds 1 and 2, within 0.12 dB
of the 160-clock figures above, and 49.32 and 59.73 dB at ss_hot. None of the eight runs stopped. The ff_hot pair was read
again from `signoff sim signoff/rxfe.toml psr --corner ff_hot --samples 2 -j 1 --out
build/cpu/psr_ff`: 51.22 and 62.62 dB (the first ff_hot run of seed 1 had read 51.21 dB).
