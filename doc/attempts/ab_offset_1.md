# ab_offset, attempt 1: the bottom plates released across the pair

Change: each path's two per-plate bottom-plate switches (60 um to vcms) and their 30 um
shorted dummies replaced by one 105 um NMOS across the two bottom plates on p1d or p2d, with
5 um switches to vcms on the same edge and no bottom dummies (`cells/dsh.sp`).

Run: `signoff sim signoff/dsh.toml dsh_offset --corner tt --samples 4 --schematic`
(build/offset_s1_tt), ab_offset_uv in uV against at most 50 uV.

| seed | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| before (signed-off dsh, extracted) | 200.7 | 101.7 | 72.7 | 172.8 |
| attempt 1 (schematic) | 46.9 | 78.3 | 57.2 | 205.1 |

Result: unmet in seeds 2 to 4. The bottom-plate term is gone; the input switch's release,
which reaches CH through the bottom-plate parasitic, is left (`doc/notes/dsh-ab-offset.md`).
