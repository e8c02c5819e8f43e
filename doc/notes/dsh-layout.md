# dsh layout

The layout is drawn by `layout/dsh.tcl` in Magic with the kit's device generators
(`make layout`). The four hold capacitors are a 13 by 10 array of 250 fF cap_cmim units
(w = l = 12.86 um after the 5 nm grid), one capacitor to a column:

    D  AP BP D  AN BN D  BN AN D  BP AP D

with a dummy row at the top and bottom. Every capacitor has its two columns placed
symmetrically about the middle dummy column, so the four share one centroid. Each plate is
one strip (Metal5 below, TopMetal1 above), so a column needs no routing inside the array.
Every active column has one dummy and one active neighbour, and the pattern maps onto
itself when A and B or p and n are exchanged, so all eight plates see the same couplings
and not just the same total.

The top plates leave north on TopMetal2 over the dummy row, and the bottom plates leave
south on Metal4 under it. Each plate net has a line (TopMetal1 north, Metal3 south) that
joins its two columns. The lines lie between vss shields in the order vss, A+, B+, vss,
A-, B-, vss, and every column exit crosses all of them. One column of each capacitor goes
on to its switch group, so the four groups on each side are copies at the same place
relative to their column.

| side | devices of each group |
|---|---|
| north (top plate) | X switch NMOS, input NMOS, top-plate dummy, then input PMOS and X switch PMOS in one NWell |
| south (bottom plate) | common-mode switch (one finger), return switch |
| south, on the dummy columns 3 and 9 | each path's across-plates switch, p plate on the north bus and n plate on the south one |

Every MOS is drawn in 5 um fingers with the generator's joined gates. A Metal3 bus over each
half of a device collects one terminal's strips. Substrate ties run under every NMOS row
and an N+ tie inside every NWell. The phase lines run above and below the switch rows, each
between two vss shields, and the six phases used on both sides meet on Metal4 risers west
of the array, each between two vss risers.

## Results

Figures come from the extracted layout unless marked schematic.

| figure | value | run |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | `signoff run signoff/dsh.toml -j 2` |
| LVS | 94 devices and 15 ports match | same |
| extracted MOS, schematic MOS | 154, 30 (every finger a device) | `make layout` |
| extracted cap_cmim, schematic | 130 (66 shorted dummies), 64 | `make layout` |
| top-plate capacitance, A+ A- B+ B- (fF) | 159.65, 159.65, 159.65, 159.66 | `make layout` |
| bottom-plate capacitance, A+ A- B+ B- (fF) | 184.86, 184.03, 183.87, 184.04 | `make layout` |
| largest N+ distance to a substrate tie (LU.b, at most 20 um) | 6.18 um | `make layout` |
| narrowest space beside a wide line: Metal1, 3, 4, 5 | 5.71, 0.30, 0.75, 0.60 um | `make layout` |
| narrowest space beside lines past 10 um, Metal5 (rule 0.6 um) | 0.60 um | `make layout` |
| A/B offset at X, seeds 1 to 4 (`ab_offset`, at most 50 uV), tt | 4.36, 14.0, 17.1, 61.1 uV | `signoff run signoff/dsh.toml` in the fresh-clone `.ci/run` (run R), 0.1 ns step |
| same, ss_cold | 5.81, 18.3, 11.5, 52.4 uV | same |
| same, ff_hot | 0.23, 5.58, 12.1, 34.6 uV | same |
| top-plate kick, worst plate and seed, tt, ss_cold, ff_hot | -16.4, -14.8, -27.0 mV | same |

The plate capacitances count every extracted capacitor on the net, to any other net. Magic
gives the source of a shorted dummy finger either no diffusion or that of its whole net
(33.6 um2 on one top-plate dummy), which the other devices on the net already carry.
`layout/merge_fingers.py` now gives such a source the finger's own drain figures, so each
dummy keeps only its own diffusion (the one-finger top-plate dummy reads 1.7 um2 a side, as
drawn).

## Extraction

Magic extracts every finger as its own device (276 MOS where the schematic had 32 before the
across-plates switch), which
doubles the cost of a chain clock. `layout/merge_fingers.py` merges parallel fingers back
into one device each (summed width, ng fingers, junction areas kept on their nets) and
keeps every extracted capacitor. signoff matches that netlist against the schematic and
holds it to Magic's capacitance, and the benches simulate it. The settle bench at tt, run
side by side on a copy of signoff/rxfe.toml with the layout and extracted keys added for
dsh, took 219.5 s of CPU with the schematic, 207.6 s with the merged extraction and 412.7 s
with every finger a device, and gave a settling time of 17.46, 17.64 and 17.66 ns. With
every finger a device the `ab_offset` row read 0.85, 0.63 and 0.78 uV and the kick -23.3,
-17.5 and -32.1 mV at tt, ss_cold and ff_hot.

## In the chain

The tone bench at tt with the merged extraction in the chain (`signoff sim` of a copy of
signoff/rxfe.toml with the dsh cell's layout and extracted keys added, `tone --corner tt
--samples 4`) gives:

| run | gain (dB) | spur at fs/2 - fin (dBc) | fs/2 line (dBc) | SFDR (dB) |
|---|---|---|---|---|
| nominal | 0.30 | 111.4 | 141.7 | 77.6 (third harmonic) |
| seed 1 | 0.29 | 87.3 | 79.4 | 73.5 (third harmonic) |
| seed 2 | 0.30 | 84.0 | 65.5 | 65.5 (fs/2 line) |
| seed 3 | 0.30 | 83.0 | 75.7 | 75.7 (fs/2 line) |
| seed 4 | 0.30 | 83.9 | 68.6 | 68.6 (fs/2 line) |

The nominal run and seeds 3 and 4 stopped at a clk edge with "timestep too small", the
fault of `doc/notes/timestep-at-clock-edges.md`. Their figures come from the same decks run
again by ngspice with gear integration, abstol 1e-11 and chgtol 1e-15, which signoff's
options do not select. Every seed meets the 60 dB SFDR limit, and seed 2 misses the 66 dB
target by 0.5 dB on its fs/2 line. The other corners were not run.

## Faults met

- The gate stub of a device with an even number of fingers sat between two via pads of the
  generator's gate bar and left a 5 nm notch (M2.b, 40 places). A stub now sits on a pad.
- The first extraction gave an A/B offset of 104 uV at X at tt (`ab_offset` row, limit
  50 uV), against 0.08 uV on the schematic. Every plate had nearly the same total
  capacitance, within 1 fF, but not the same couplings. The phase line next to the switch
  rows coupled 0.15 fF more to one path's plates than the other's, and the column pattern
  then in use (D AP BP AN BN D BN AN BP AP D) gave A+ a dummy neighbour where B+ had an
  active one. A plate that floats after sampling turns 0.1 fF against a 1.2 V phase step
  into about 30 uV. Shields between the phase lines and the present column pattern brought
  the offset to 48 uV.
- The rest came from the Metal4 riser of p1, which ran 2 um from the west end of the xp
  line and put 0.096 fF on xp from p1 against 0.007 fF from p2. X floats in the non-overlap
  gap, so that difference appears at each change of path. The risers now stand 10 um
  further west, each between vss risers, and every phase line runs between shields. The
  offset is now under 1 uV.
