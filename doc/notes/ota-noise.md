# Wider input pair raised the held noise

The first cut of the three-device OTA had a 300 um input pair of L 0.2 um and 105 uA in
each cascode branch. The noise bench at ff_hot read 213.9 uVrms, with 169.4 uV from the held
OTA term against 162.3 uV for the first chain's OTA (`signoff sim signoff/rxfe.toml noise
--corner ff_hot`, schematic). That leaves too little room for the OTA noise that CI and CD
freeze when their switches open, which the bench does not count yet and which is estimated
at 80 to 100 uV in quadrature against a 230 uV target.

A breakdown of the held .noise by device (the bench's own held deck, rerun with
per-device totals) showed the input pair's induced gate noise and gate-current noise at
64 and 59 uV, up from 51 uV each, because the pair's gate area had doubled. The PMOS
sources, at a lower density than before, added 62 uV against 51 uV.

## Fix

- The input pair uses L 0.13 um at the same width, which cuts its gate area by a third
  while it stays in weak inversion.
- The cascode branches carry 75 uA instead of 105 uA, which lowers the current, and so the
  noise, of both the PMOS sources and the sinks. It also raises the loop gain a little, and
  the settle bench still reads 13.7 ns at tt.

The noise bench at ff_hot now reads 203.7 uVrms, 156.3 uV of it from the held OTA term
(`signoff sim signoff/rxfe.toml noise --corner ff_hot`, schematic). With 100 uV more in
quadrature that would be 227 uV.
