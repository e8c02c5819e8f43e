# OTA input pair well

## Failure
The 40-seed record of the chain before this change missed the 40 dB supply rejection in 2 of
39 seeds at tt and 3 of 40 at ss_cold (38.1 dB worst, seed 26). The worst line was always the
1 MHz tone itself, in phase with vdd, with a sign that changed from seed to seed. Neither the
output common mode nor a sampled path gives that phase.

## Cause
The input pair's n-well sat on vdd. The supply then drove both back gates and both gate-to-well
capacitances, and the kit draws each device's length with a fixed 2 nm sigma (1.5 % at
L 0.13 um), so the two halves took the supply unequally and it reached the differential output.

## Fix
The pair sits in its own n-well tied to tail (`cells/ota.sp`), and the tail's wire estimate
carries the well's capacitance to the substrate (110 fF with the tail wire). The body effect no
longer lowers the pair's Vsg, so its Vds - Vdsat falls and the tail's rises.

| figure (schematic OTA, bench) | before | after |
|---|---|---|
| supply rejection at tt, seeds 1 to 4 (dB), psr | 45.0 worst | 68.1 to 84.3 |
| supply rejection at tt, seed 26 (dB), psr | 38.9 | 64.4 |
| supply rejection at ss_cold, seeds 1 and 2 (dB), psr | | 75.0 and 80.6 |
| supply rejection at ss_cold, seed 26 (dB), psr | 38.1 | 63.3 |
| input pair Vds - Vdsat at idle, ff_hot (mV), ota | 201.7 | 107.6 |
| input pair Vds - Vdsat at idle, ff 1.08 V 105 C (mV), ota | 186.5 | 116.1 |
| input pair Vds - Vdsat at 0.15 V swing, ff_hot, worse side (mV), ota | 194.2 | 100.0 |
| tail Vds - Vdsat at idle, ss_cold (mV), ota | 115.5 | 146.0 |
| worst OTA device margin over the five corners (mV), ota | 61.7 | 61.8 |
| noise at ff_hot (uVrms), noise | 205.1 | 203.5 |
| differential phase margin, tt and ff_hot (deg), loop | 76.1, 75.4 (ss_cold) | 75.6, 76.0 |

Runs, with the extracted dsh in the chain benches and the other blocks from their schematics:
`signoff sim benches/records.toml ota --corner tt,ss_cold,ss_hot,ff_hot,ff_low_hot --samples 0`
before and after, `signoff sim signoff/rxfe.toml psr --corner tt` (seeds 1 to 4),
`signoff sim signoff/rxfe.toml psr --corner ss_cold --samples 2`, seed 26 rerun alone from a copy
of a run folder with its `.option seed=` changed, and
`signoff sim signoff/rxfe.toml loop noise --corner tt,ff_hot --samples 0`. The "before" column
of the psr and loop figures is the previous sign-off run (README, runs A and B). The 40-seed
record after every change of this revision is in `doc/seeds40.md`.

## vss driven
The pair's own well couples the substrate into the tail through its 110 fF, and the psr
bench drives vdd only. Copies of the psr bench's tt folder were run with the 20 mV, 1 MHz
tone moved from vdd to the block's vss (ctrl's and the core's ground pin on a source, vdd at
1.2 V DC, the input source, the clock drivers and the 1 pF loads on the bench's ground), read
by `benches/psr.py` against the vss tone:

| seed (tt) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| rejection of a vss tone (dB) | 59.4 | 66.0 | 51.0 | 52.9 |

Extracted dsh, the other blocks schematic; 135 to 152 CPU s a run. The models tie each NMOS
body to vss, so the tone on vss is also a tone on the substrate. This was run at tt with
seeds 1 to 4 only, once, outside CI; no row judges it.
