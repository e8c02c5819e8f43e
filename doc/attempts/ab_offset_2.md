# ab_offset, attempt 2: the input switch's release

Change, on top of attempt 1: the top-plate phases fall slowly (clkgen's p1/p2 falling and
p1b/p2b rising drivers cut to 1 um NMOS and 1.2 um PMOS, later 2 um and 2.5 um), the input
NMOS cut from 100 um to 70 um and the PMOS from 100 um to 60 um, the top-plate dummy cut
from 25 um to one 5 um finger, the across-plates switch cut to 45 um with the tau1 budget
kept (`cells/dsh.sp`, `cells/clkgen.sp`), then drawn and extracted.

Runs: `signoff sim signoff/dsh.toml dsh_offset --corner tt --samples 4`, schematic
(build/offset_s2_tt) and extracted (build/offset_s2x_tt, build/offset_s2y_tt); the sign-off
run `signoff run signoff/dsh.toml -j 2` for the other corners. ab_offset_uv in uV against
at most 50 uV.

| view, corner | seed 1 | seed 2 | seed 3 | seed 4 |
|---|---|---|---|---|
| schematic, tt, drivers 1 um and 1.2 um | 11.5 | 22.9 | 19.4 | 60.0 |
| extracted, tt, drivers 1 um and 1.2 um | 13.0 | 7.8 | 15.4 | 58.3 |
| extracted, tt, drivers 2 um and 2.5 um (the present design) | 0.62 | 13.4 | 17.0 | 61.3 |
| extracted, ss_cold | 4.93 | 18.8 | 11.6 | 52.8 |
| extracted, ff_hot | 0.61 | 2.51 | 12.0 | 36.4 |

Result: unmet in seed 4 at tt and ss_cold, 61.3 uV best-kept design figure at tt.
