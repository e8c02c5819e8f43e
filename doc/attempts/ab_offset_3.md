# ab_offset, attempt 3: variants of attempt 2, and the term found

Variants of attempt 2 on the schematic, from a copy of the project with only
`cells/dsh.sp` or `cells/clkgen.sp` changed (`signoff sim signoff/dsh.toml dsh_offset
--corner tt --samples 4 --schematic -j 1`), ab_offset_uv in uV; some stopped after two or
three seeds:

| variant | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| across-plates switch 35 um | 2.1 | 25.5 | not run | 64.0 |
| input NMOS and PMOS back to 100 um | 3.1 | 43.9 | 25.7 | not run |
| no top-plate dummy | 29.3 | 14.7 | not run | not run |

Seed 4 of the present design at tt (extracted, 61.1 uV at the deck's 0.1 ns step), rerun
from copies of its folder with one device group's mismatch off (`mm_ok=0`): input NMOS off
14.9 uV, input PMOS off 32.0, across-plates switches off 33.8, return switches off 37.8,
top-plate dummies off 41.2, common-mode switches off 41.5, X switches off 45.3, clkgen off
57.9. The same deck with both inputs at 0.2 V reads 151.9 uV, so the term depends on the
input level.

Result: seed 4 stays between 52 and 64 uV in every variant; its largest term is the input
NMOS's release (its length draw), which neither its width, its dummy nor the slope of its
gate's fall removed. The fs/2 line in the chain holds 71.1 dBc or more in all 40 seeds at
tt and ss_cold (`doc/seeds40.md`), above the 66 dBc that the row's 50 uV stands for.
