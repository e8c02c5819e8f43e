# Path bench, faults met

## CI read as 34.55 farad

The first offset deck sized its CI as `w={ci_um}u`. ngspice did not read the suffix after
the braces as a scale, so CI came out in farads, X never moved, and D read 0.6 uV at tt
seed 1 where the dsh offset deck reads 201 uV.

Fix: the size is written as `w={ci_um*1e-6}`. The bench now reads -201.0 uV at that seed.

## CH mismatch of 1 % from the plates' parasitics

The first path bench took each path's CH from the capacitance across its plates in the track
state, as the agreement bench takes tau. Under mismatch that read 0.28 to 1.13 % between the
paths at tt, always with path A larger, and put the model's spur at 61.1 to 74.0 dBc where
the extracted chain's tone bench reads 78.5 dBc at worst on its own four seeds.

Cause: a current across CH at rest also charges the bottom plate's parasitics through the
input source and the top plate's through the bottom switch, so both count as CH. The bottom
plate is held at vcms whenever its path drives X, so its parasitics share no charge with CI.

Fix: the capacitance is read with a current into X while the path drives it, through its X
and return switches. It reads 4.38 pF at tt and 0.04 % at most between the paths.

## One probe's current through the other path's CH

With both paths' AC probes and the probe at X on at once, the current into X and the probe
across the driving path's CH flowed through the same CH, which then read 2.19 pF. The probe
at X also moved the tracking path's resistance by 1.2 ohm through the plates' coupling.

Fix: one probe is on in each of the rest deck's four AC runs, set by alterparam.
