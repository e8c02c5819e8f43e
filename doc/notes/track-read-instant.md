# Track bench read the held value too late

The first cut of the track bench read the differential voltage across CH halfway through the
non-overlap gap, after the input TG had opened too. The fit of
sinc(w tau2)/(sinc(w tau2) + j w tau1) then missed the response by 8.3 % rms at tt, and |H|
flattened above 400 MHz (0.69 at 404 MHz, 0.63 at 606 MHz) where the fitted curve kept falling.

Cause: the bottom-plate switch opens 1.25 ns before the TG at tt. In that time the bottom
plate floats on its parasitics to vss and vcms (about 0.12 pF of wiring in the extraction,
plus the junctions of the bottom switch and its dummy), so CH's voltage keeps following the
top plate by a few percent of its swing. The value in the gap is the sample at the switch's
opening less a small copy of the input at the TG's opening, which no single pole and sinc
describe. The later the read, the longer the fitted aperture:

| read instant | tau1 (ns) | tau2 (ns) | residual (%) |
|---|---|---|---|
| p1d or p2d at vdd/2 | 0.325 | 0.155 | 0.02 |
| 0.1 ns later | 0.330 | 0.280 | 0.08 |
| 0.3 ns later | 0.335 | 0.495 | 0.81 |
| 0.6 ns later | 0.329 | 0.681 | 4.1 |
| middle of the gap (first cut) | 0.348 | 0.221 | 8.3 |

All from one run at tt with the extracted dsh (`signoff sim signoff/rxfe.toml track --corner
tt`), read again at each instant.

Fix: the bench reads CH where p1d or p2d falls through the turn-off level of the bottom-plate
switch, which a 5 um replica at 100 nA W/L with its source at 0.2 V gives at every corner, as
in the clkgen bench. At tt that level lies at 0.607 V, next to vdd/2. tau1 hardly moves with
the read instant, so the row on it does not hang on this choice; tau2 does, and only the
read at turn-off matches the aperture that the gate's fall implies.
