# Clock generator gap and select latch

The first clkgen timed the gap between the phases with a weak NMOS discharging a fixed
cap_cmim, and delayed ph from a divider that toggled on the rising edge of clk until the gates
were shut. On its clkgen bench (schematic) the gap ran from 2.07 ns at ff_hot to 4.41 ns at
ss_hot, and to 1.12 ns at ff, 1.32 V, -40 C, because the MIM capacitor does not follow the MOS
corner. The delayed select landed only 0.17 to 1.04 ns inside the interval in which the gates
were shut, and a co-simulated divider with 2 to 3 ns of bridge delay would have missed it.

The present clkgen takes ph from a divider that toggles on the falling edge of clk, half a
period ahead, and holds it in a latch that is open only while both top-plate phases are off
(`gap`). The latch output `select` steers the phase gates. The gap is timed by a 197 fF
cap_cmim discharged through 16.5 kohm of rppd, and the discharge starts only when the
top-plate phase has fallen, so the advance does not eat into it. The sampling edges are
unchanged: p1d and p2d fall through identical gates driven by clk, and select only chooses
which one falls.

## Results

`signoff sim signoff/rxfe.toml clkgen --corner CORNER`, schematic, with the dsh, hpnet and cmfb
cells as the phase loads. The crossings are run with `--at`: ff_hot at vdd=1.08 (ff 1.08 V
105 C), ff_hot at temp=-40 (ff 1.32 V -40 C) and ss_cold at vdd=1.32 (ss 1.32 V -40 C).

| case | skew (ps) | non-overlap (ns) | advance (ns) | select margin, ph (ns) | select margin, latch (ns) | dummy lag (ps) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.26 | 2.13 | 1.29 | 51.6 | 1.36 | 160 | 0.027 |
| ss_cold | -0.24 | 3.38 | 1.72 | 52.2 | 2.22 | 331 | 0.021 |
| ss_hot | 1.42 | 2.93 | 2.07 | 52.5 | 1.73 | 288 | 0.021 |
| ff_hot | -0.03 | 1.45 | 1.07 | 51.3 | 0.87 | 74 | 0.036 |
| ff 1.08 V 105 C | 0.94 | 1.61 | 1.40 | 51.7 | 0.82 | 140 | 0.023 |
| ff 1.32 V -40 C | -0.09 | 1.54 | 0.84 | 51.1 | 1.02 | 91 | 0.034 |
| ss 1.32 V -40 C | 0.33 | 2.63 | 1.13 | 51.4 | 1.93 | 162 | 0.032 |

Skew and advance are read where the switches stop conducting. For p1d and p2d that is vcms
plus the threshold of one 5 um finger of the sampling switch (100 nA W/L), and for p1 and p2
the top of the input swing (0.3 V) plus the same threshold. The dummy lag is the time from p1d
falling through the first level to p1db rising through it. The select margins are the time
from ph's last vdd/2 crossing to the opening of the gap, and from select's last crossing to
its closing. The ctrlclk bench (ctrl and clkgen on transistors, the same loads) gives the same
latch margin and non-overlap within 6 ps at every case, and a ph margin 0.08 to 0.13 ns
shorter, because ctrl's ph comes later than that of the bench's lone flop.

## Faults met

All on the clkgen bench with the real cells as loads (schematic).

- With the ramp discharge started by clk and the pulse taken from a plain NAND of the ramp and
  clk, the non-overlap ran from 2.33 ns (ff_hot) to 4.66 ns (ss_cold). The NAND threshold fell
  to 0.34 vdd at ss_cold against 0.42 vdd at ff_hot, which stretched the slow corner on top of
  the R C corner. A NAND whose PMOS is eight times its series NMOS pair, followed by two
  inverters, holds the threshold at 0.45 to 0.55 vdd. Without the inverters the loaded NAND
  spread the non-overlap from 1.20 to 3.67 ns.
- The non-overlap was then the ramp time less the advance, and the MOS advance is longest at
  ss and low supply (1.14 ns of non-overlap at ff 1.08 V 105 C). The discharge now waits for
  pulse_late, so the gap is the ramp time alone. A second NMOS driven by pulse keeps the
  discharge running after the gap, so the ramp never floats near the NAND threshold.
- p1db was driven from the p1d gate by one weaker stage and crossed the dummy's turn-on level
  42 ps (tt) to 83 ps (ff_hot) before p1d crossed the sampling switch's turn-off level, so the
  dummy took its charge from vcms. p1db is now the inverse of p1d itself and turns on 74 to
  331 ps after the switch is off, always inside the advance.
- The latch clock first opened a fixed two stages after the gates were blocked, and at
  ff_hot it opened 70 ps before p2 had fallen to vdd/2. The gates were already blocked, but the
  gap now also waits for p1 and p2 themselves, through a NOR of window, p1 and p2. block
  stays high one slow stage after the gap closes (77 to 157 ps) and rises 256 to 583 ps before
  it opens.
- A print step of 10 ps in the bench also set the maximum time step, and 262 ns took 60 s at
  tt. A step of 0.1 ns gave the same figures within 2 ps in 7.4 s.

## Spread that remains

The gap follows R C (0.83 to 1.19 of its typical value over the corners) and the NAND
threshold, so the non-overlap still spans 2.3 to 1 over the corners and crossings, inside the
1.0 to 5 ns target. A ramp current mirrored from iref would need an iref pin on clkgen and is
not used.
