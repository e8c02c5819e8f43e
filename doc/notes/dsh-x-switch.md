# dsh: X switch release and the input switch kick

Two faults of the first dsh limited the fs/2 line under mismatch.

- Each path's X switch (20 um NMOS and PMOS) and bottom-plate return switch opened together
  on p1 or p2, and both released their channel charge onto X. Under mismatch the two paths
  released different amounts, which appears as an alternating A/B offset at X and as a line
  at fs/2 (57.7 dBc at tt in one fixed seed, found in the review of the first chain).
- The input NMOS (100 um) opens after the bottom plate has floated and leaves part of its
  channel charge on the top plate, a kick of -70 to -113 mV. The bottom plate follows
  through CH, and every femtofarad of difference between the bottom-plate parasitics of the
  paths turned that kick into about 13 uV of sampled offset.

## Fix

- The X switch now gates on the advanced phase of its drive (p2d and p2db for path A, p1d
  and p1db for path B). It opens before the return switch, whose release then lands on the
  isolated CH and is overwritten by the next track, so the return switch keeps its low
  resistance.
- Only the X switch is made small: 1.5 um NMOS and PMOS at L 0.13 um, 1.2 kohm at 0.2 V
  and 2.1 kohm at 0.3 V at ss_cold (`switch_sweep` at ss_cold, 1 um devices scaled). With
  CH in series with CI that is about 2.7 ns.
- A 25 um NMOS dummy with source and drain on the top plate, gated by the complement of the
  track phase, takes back the charge that the input NMOS leaves there. The input switch
  keeps its size, so (Rs + R_TG + R_bottom) CH stays at 0.44 ns at ss_cold.

## Results

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_ns (limit 35) | 17.5 | 21.6 | 25.1 | 17.1 |
| top-plate kick, worst plate (mV), before | -100.4 | -88.2 | | -115.5 |
| top-plate kick, worst plate (mV), after | -27.2 | -19.5 | | -42.4 |
| A/B offset at X (uV), before | 0.24 | 19.1 | | 5.4 |
| A/B offset at X (uV), after | 0.08 | 0.82 | | 0.20 |

All figures are from the schematic. Settling comes from `signoff sim signoff/rxfe.toml
settle --corner CORNER`; it was 13.6 ns at tt before, and the later start of the X switch
and its resistance add about 4 ns. The kick and the offset come from the dsh block bench
(`kick_mv` and `ab_offset_uv` of `signoff sim signoff/dsh.toml dsh_offset --corner CORNER
--schematic`), with 0.3 V and 0.1 V on the inputs; the worst plate is the one at 0.1 V.
The figures before were taken with the same bench on the previous cells/dsh.sp, wire
estimates included. Without mismatch the offset only shows how symmetric the netlist is.

The tone bench at tt on the schematic (`signoff sim signoff/rxfe.toml tone --corner tt`)
gives a gain of 0.27 dB, a spur at fs/2 - fin of 125.1 dBc, an fs/2 line of 133.2 dBc and
an SFDR of 76.5 dB, limited by the third harmonic.
