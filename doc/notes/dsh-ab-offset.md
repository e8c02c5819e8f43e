# dsh: A/B offset at X under mismatch

Each path now samples its bottom plates with one NMOS across the pair (bap to ban on p1d,
bbp to bbn on p2d). Its channel charge leaves into the common mode of the two plates, so the
kit's per-device length draw (sigma 2 nm whatever the width) no longer lands on one plate
alone. Two one-finger switches (5 um) to vcms on the same edge set the common mode with
about a twelfth of the old switch's charge. The per-plate bottom dummies are gone, because
a dummy on each plate would bring the length draw back onto that plate. The return switches
(20 um on the drive phase) are unchanged.

The input switch's release reaches CH through the bottom-plate parasitic once the bottom
plates float. It was treated in three ways:

- p1 and p2 fall, and p1b and p2b rise, more slowly (output NMOS of the true stage and
  output PMOS of the complement stage cut from 7 um and 9 um to 2 um and 2.5 um). These
  edges come after p1d and p2d and do not set the sampling instant.
- The input PMOS is off over the whole input range (Vsg about 0.1 to 0.3 V) and only adds
  feedthrough, so it was cut from 100 um to 60 um. The NMOS went from 100 um to 70 um.
- The top-plate dummy takes all of its channel charge from the top plate, so it was cut from
  25 um to one 5 um finger.

## Sizes

| device | before | now |
|---|---|---|
| bottom-plate sampling switch | 60 um to vcms on each plate, 30 um shorted dummy on each plate | 45 um across the plates (9 fingers, equal diffusion on both plates) |
| common-mode switch | none | 5 um to vcms on each plate |
| input NMOS and PMOS | 100 um and 100 um | 70 um and 60 um |
| top-plate dummy | 25 um | 5 um |
| clkgen p1/p2 falling driver, p1b/p2b rising driver | 7 um NMOS, 9 um PMOS | 2 um NMOS, 2.5 um PMOS |

The half circuit's bottom-plate resistance is half the across switch, about 19 ohm at
ss_cold against 29 ohm before. The budget freed went to the narrower input NMOS.

## Results on the offset deck

All runs are `signoff sim signoff/dsh.toml dsh_offset --corner tt --samples 4` with the
folder named below. A seed draws in the order ngspice meets the devices, so a change of the
netlist ahead of a device deals new draws. Figures of different netlists are distributions,
not the same samples.

| step | view | seed 1 | seed 2 | seed 3 | seed 4 | folder |
|---|---|---|---|---|---|---|
| before (signed-off dsh) | extracted | 200.7 | 101.7 | 72.7 | 172.8 | build/offset_base_tt |
| 1: across switch 105 um, common-mode switches 5 um, no bottom dummies | schematic | 46.9 | 78.3 | 57.2 | 205.1 | build/offset_s1_tt |
| 2: plus input NMOS and PMOS 60 um, dummy 5 um, slow top-plate edges | schematic | 0.3 | 49.1 | 32.2 | 72.2 | scratch copy |
| 2: across switch 45 um, input NMOS 70 um, clkgen drivers 1 um and 1.2 um | schematic | 11.5 | 22.9 | 19.4 | 60.0 | build/offset_s2_tt |
| 3 and 4: the same, drawn and extracted with the merge fix | extracted | 13.0 | 7.8 | 15.4 | 58.3 | build/offset_s2x_tt |
| present (clkgen drivers 2 um and 2.5 um) | extracted | 0.6 | 13.4 | 17.0 | 61.3 | build/offset_s2y_tt |

All figures are ab_offset_uv in uV (row at most 50 uV). The nominal run read 0.37 uV before
and 1.5 to 5.1 uV in the schematic steps. The rows marked scratch copy ran from a copy of
the project with only cells/dsh.sp or cells/clkgen.sp changed (`-j 1 --schematic`), and the
following variants of step 2 ran there too. Some were stopped after two or three seeds.

| variant of step 2 (schematic) | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| clkgen drivers 1 um and 1.2 um | 10.9 | 45.0 | not run | not run |
| across switch 35 um | 2.1 | 25.5 | not run | 64.0 |
| input NMOS and PMOS back to 100 um | 3.1 | 43.9 | 25.7 | not run |
| no top-plate dummy (new draws) | 29.3 | 14.7 | not run | not run |

The nominal top-plate kick (kick_mv) sized the dummy. With the input NMOS at 60 um, PMOS
100 um and the slow edges, a 10 um dummy gave +89 mV and 15 um gave +110 mV. With the PMOS
at 60 um, no dummy gave -56.6 mV and 5 um gave -13.5 mV.

## Sign-off run

`signoff run signoff/dsh.toml -j 2` on the extracted layout (DRC and LVS clean, the planted
bottom-plate swap caught by LVS) misses on the ab_offset row alone (with the deck's 20 ps
step of that time; the fresh-clone CI run at the 0.1 ns step reads 61.1 uV at tt and 52.4 uV
at ss_cold in seed 4). The row stands in `signoff/pending` and carries `out_of_reach` with the
three attempts' records in `doc/attempts/`, so the run ends in SIGNOFF OPEN:

| corner | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| tt | 0.62 | 13.4 | 17.0 | 61.3 |
| ss_cold | 4.93 | 18.8 | 11.6 | 52.8 |
| ff_hot | 0.61 | 2.51 | 12.0 | 36.4 |

## Track time constant

`signoff sim signoff/rxfe.toml track --corner ss_cold -j 1 --out build/track` (extracted dsh)
gives tau1 = 0.393 ns (row at most 0.5 ns, 0.411 ns before) and model_switch_tau = -6.0 %
(row -25 to 25 %). The path resistance at rest reads 84.0 ohm, 34.0 ohm of it in the switches.
The testbench now drives CH A+ and CH A- with opposite AC currents, so the middle of the
across switch is an AC ground and the probe sees the half circuit.

## Clock generator

With the chain's phase loads, p1 now falls in 0.71 ns (10 to 90 %) and p1b rises in 0.86 ns
at tt. The later fall of p1 and p2 shortens the non-overlap and the select latch margin by
about 0.3 ns. From `signoff sim signoff/rxfe.toml clkgen --corner tt,ss_cold,ss_hot,ff_hot
--samples 4 -j 2 --out build/clkgen` (extracted dsh, the other loads schematic):

| corner | skew (ps) | non-overlap (ns) | advance (ns) | select margin, latch (ns) |
|---|---|---|---|---|
| tt | -1.14 | 1.82 | 1.48 | 1.03 |
| ss_cold | -3.44 | 2.93 | 1.88 | 1.65 |
| ss_hot | -0.67 | 2.45 | 2.31 | 1.18 |
| ff_hot | -1.10 | 1.19 | 1.29 | 0.63 |
| worst of the four seeds, any corner | -5.65 to 3.45 | 1.16 (ff_hot) | 1.29 (ff_hot) | 0.59 (ff_hot) |

`signoff sim signoff/rxfe.toml ctrlclk --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out
build/ctrlclk` gives a select margin to ph of at least 51.4 ns and to the latch of at least
0.62 ns (ff_hot), path_a_first 1, ph_load_checked 1 and no reset misses at every corner.
The planted fault (p2d's last driver NMOS at 1 um), applied to a copy of the project, moves
sampling_skew to -384 ps at tt (`signoff sim signoff/rxfe.toml clkgen --corner tt -j 1`).

The rows hold (non-overlap 1 to 5 ns, advance at least 0.5 ns, skew within 50 ps). The
non-overlap at ff_hot is closest to its bound, so the drivers were not cut further.

## In the chain

`signoff sim signoff/rxfe.toml tone --corner tt -j 2 --out build/tone_tt` with the extracted
dsh, seeds 1 to 4 (the nominal run was stopped before it finished and gave no figures):

| seed | gain (dB) | spur at fs/2 - fin (dBc) | fs/2 line (dBc) | SFDR (dB) |
|---|---|---|---|---|
| 1 | 0.193 | 97.6 | 88.9 | 87.2 |
| 2 | 0.196 | 85.9 | 80.8 | 80.8 |
| 3 | 0.191 | 95.5 | 89.9 | 88.1 |
| 4 | 0.198 | 82.1 | 82.6 | 82.1 |

The worst fs/2 line of these seeds was 66.2 dBc before. Other corners, the settle bench
and the 40-seed record were not run on this revision.

## What is left

Seed 4 stays near 60 uV in every variant, while seeds 1 to 3 dropped from 73 to 201 uV to
under 20 uV. In that seed the difference of the p and n top-plate kicks is 0.9 to 3.3 mV
between the paths, against 0.0 to 0.4 mV in the others, so the remaining term still follows
the input switch's release. The runs above also show a second term that grows with the
across switch's width (seed 2 of step 2 fell from 49 to 25 uV at 35 um). Its channel charge
leaves through CH and the input switch, and the two input switches of a path differ in
resistance, so part of it splits unevenly. The row is not met at tt and ss_cold in seed 4
with this revision.

Seed 4 was also the worst seed before the change (172.8 uV) and in every netlist tried since,
schematic and extracted, although those deal dsh's draws in different orders. The deck's
divider flop and clkgen come first and get the same draws in all of them. A gain difference
between the paths would show as an offset with the 0.2 V differential input of the deck, and
a p1 edge that differs from the p2 edge changes how much of the input NMOS's
signal-dependent charge stays on the top plate. To separate these, the deck of seed 4 at tt
from the sign-off run (build/signoff/dsh/spec/dsh_offset/tt_sample_4, extracted) was run
again by ngspice from a copy with both inputs at 0.2 V, and read by benches/dsh_offset.py. It
gave 151.9 uV, against 61.3 uV with 0.3 V and 0.1 V. The term is therefore not a gain
difference between the paths. It depends on the input level, which points at the input
switches (their release, or their resistance while the across switch's charge splits)
rather than the clock. The nominal netlist was not run at 0.2 V, and the
row's deck only checks the 0.3 V and 0.1 V point.

## Seed 4 by device group

The same seed 4 deck at tt (extracted, from the sign-off run's folder) was run again from
copies in which one group of devices had its mismatch turned off (`mm_ok=0` on each instance,
which sets the kit's mismatch sigma of that device to zero), with the deck's 0.1 ns step.
The same deck with all of them on reads 61.1 uV.

| mismatch turned off | ab_offset (uV) |
|---|---|
| clkgen, all 92 MOS | 57.9 |
| input NMOS (four) | 14.9 |
| input PMOS (four) | 32.0 |
| across-plates switches (two) | 33.8 |
| return switches (four) | 37.8 |
| top-plate dummies (four) | 41.2 |
| common-mode switches (four) | 41.5 |
| X switches (eight) | 45.3 |

clkgen's own mismatch moves the figure by 3 uV only, so the draws of the later devices are
kept when a device's sigma is set to zero, and the edge mismatch between p1 and p2 is not the
cause. The input NMOS is the largest single term: with its mismatch gone the seed reads
14.9 uV, in line with seeds 1 to 3. The terms have both signs, so they do not add up to the
total. The next attempt is aimed at the input NMOS's release (a release in which less of its
channel charge reaches the floating bottom plates, or a smaller bottom-plate parasitic),
judged again on the four seeds at tt and ss_cold.
