# PMOS cascodes left no room at 1.08 V

The first OTA stacked a PMOS source and a PMOS cascode over the NMOS cascode and sink. At
ss_hot its PMOS cascodes were in triode at idle, and the range of output levels with every
device saturated was 15 mV wide around a 0.6 V common mode (found in the review of the
first chain, schematic). The output has to swing 0.15 V a side with every device at least
50 mV above its Vdsat, at 1.08 V.

The cause is the stack height. In the kit's model Vdsat hardly falls below 0.14 V at 105 C,
however weak the inversion: a 5 um NMOS finger of L 0.5 um reads 0.137 V at 0.1 uA/um and
0.175 V at 3 uA/um, and a PMOS finger 0.137 V and 0.19 V at the same densities (ngspice DC
sweep of one finger at Vds = 0.25 V, ss_hot models, schematic; the sweep is not kept as a
bench). Four devices at 0.19 V plus 50 mV each, and 0.3 V of swing, need 1.26 V, and even
at the 0.14 V floor they would need 1.06 V before any tolerance on the bias.

## Fix

The PMOS cascodes are gone. Each output is a PMOS source over the NMOS cascode and sink, so
three devices share the 0.78 V that the swing leaves at 1.08 V. At 1.5 uA/um and L 0.5 um
the PMOS source alone has a gm ro near 30, so the NMOS side still sets most of the output
resistance. The loop gain at tt is 57, against about 70 in the first OTA.

| device | W / L (um) | fingers | current | density |
|---|---|---|---|---|
| tail (vbp) | 400 / 0.5 | 80 | 600 uA | 1.5 uA/um |
| input pair | 300 / 0.13 | 60 | 300 uA each | 1 uA/um |
| sink on vbn | 75 / 0.5 | 15 | 225 uA a side | 3 uA/um |
| sink on cmc | 50 / 0.5 | 10 | 150 uA a side | 3 uA/um |
| NMOS cascode (vbnc) | 50 / 0.5 | 10 | 75 uA a side | 1.5 uA/um |
| PMOS source (vbpc) | 50 / 0.5 | 10 | 75 uA a side | 1.5 uA/um |

The folding nodes sit on vcmi, where the cascode bias puts them, and vcmo sits 0.482 of the
way from vcmi to vdd, which is the middle of the saturated range less half the amount by
which the PMOS source's edge exceeds the cascode's. The output sources have their own gate
net, vbpc, which keeps the port of the former cascode bias.

## Results

From `signoff sim signoff/rxfe.toml ota --corner CORNER` (schematic), with the output held
at idle and at 0.15 V a side in the phase state. The crossing is ff, 1.08 V, 105 C
(`--corner ff_hot --at vdd=1.08`).

| corner | worst Vds - Vdsat (mV) | worst device | loop gain idle | loop gain at the edge | output common mode - vcmo (mV) |
|---|---|---|---|---|---|
| tt | 114 | cmc sink | 57.4 | 54.7 | +3.7 |
| ss_cold | 115 | tail | 63.1 | 58.7 | +13.6 |
| ss_hot | 75 | cmc sink | 48.6 | 44.2 | +6.0 |
| ff_hot | 98 | vbn sink | 51.4 | 49.6 | -11.8 |
| ff, 1.08 V, 105 C | 62 | vbn sink | 44.8 | 41.4 | -5.7 |

The loop gain drops by 10 % at most from idle to the swing edge. SFDR from the tone bench is
76.8 dB at tt and 72.1 dB at ff_hot, each limited by the third harmonic. Both runs stopped
at a clock edge as they stand (`doc/notes/ota-chain-stops.md`), so these figures come from
the decks of `signoff sim signoff/rxfe.toml tone --corner tt --samples 0` (and
`--corner ff_hot`) with a 0.1 ns maximum step, run with ngspice in their run folders
(schematic).

Before the vcmo divider was lowered to 10 kohm (`doc/notes/bias-vcmo-start-up.md`), which
moved vcmo by up to 9 mV and vcmi by up to 17 mV at the corners, the plain tone bench gave
90.8 dB at ss_cold, 79.6 dB at ss_hot and 71.9 dB at ff, 1.08 V, 105 C (`--corner ss_cold`,
`--corner ss_hot` and `--corner ff_hot --at vdd=1.08`, each with `--samples 0`).
