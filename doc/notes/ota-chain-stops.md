# Chain transients stopped at clock edges with the new OTA

With the present OTA and bias the chain transients stopped with "timestep too small" in
three of the seven independent runs made at the corners (schematic, `signoff sim
signoff/rxfe.toml BENCH --corner CORNER --samples 0`):

| run | stop | node |
|---|---|---|
| tone and power at tt (same first microseconds) | 1.45 us | clk |
| settled transient of loop and noise at tt | 4.95 us | iref |
| tone at ff_hot | 12.45 us | clk |

Each stop sits on a rising clk edge, as in `doc/notes/timestep-at-clock-edges.md`, and
moves with any small change: a 30 fF wire estimate on the OTA's tail node stopped the tone
run at tt at 1.85 us, and without it the run went through; 1 fF more on each output, or
one bias resistor modelled as an ideal one, moved the stop at 1.45 us away. The tail
estimate was dropped, since the tail's drain and the input pair's sources abut and their
junctions carry far more.

The same decks with a 0.1 ns maximum step (`tran 1n 25.66u 0 0.1n` in the tone deck, and
alike in power and in the settled transient) ran through at every one of these points, in
1.5 to 2.5 times the wall time of the plain decks on the shared machine. The figures quoted for those runs in the other notes come
from such copies, run with ngspice in the run folders that `signoff sim` had made, and say
so. The benches themselves still stop, so these rows fail until the chain decks get a
maximum step.
