# Two block benches broken by later cell changes

The first run of `make crossings` showed two block benches that no longer tested their
blocks. Both also failed at the four corners (`signoff sim signoff/rxfe.toml ota refresh
--samples 0`, schematic).

## ota bench

The bench instantiated hpnet with the four phase ports it had before the CD switches moved
to the advanced phases (p1 p1b p2 p2b), so ngspice stopped with "too few nodes" at every
corner. The bench was written against the earlier hpnet and kept when the two were joined.
Fix: the held p1 state now drives all eight phase ports (p1 and p1d on, p2 and p2d off).
At the corners the bench then read a loop gain of 48.6 to 63.1 at idle and 44.2 to 58.7 at
the swing edge, and a worst headroom of 75.4 mV (ss_hot).

At the ss_passive_fast crossing the held plus and minus states then found a second
operating point, with the OTA saturated, the gates apart and the outputs 288 mV a side
instead of 150 mV, so the worst device read -29 mV. The bench's nodeset now guesses the
gates at 0.25 V as well as the outputs, and that crossing reads 103.7 mV at 149 mV a side
with the other cases unchanged.

## refresh bench

The damping reset and CMFB refresh residuals read 38 to 54 % at tt, ss_hot and ff_hot, and
0.0002 % at ss_cold. The operating point had vcmo at 1.84 V and the outputs at 1.99 V with a
1.2 V supply. The bench drives the outputs as vcmo + 0.15 V and vcmo - 0.15 V, so a second
solution exists: once the outputs sit above vdd by a threshold, the PMOS of every "off"
output-level switch conducts and feeds vcmo from the outputs, which holds it up. ngspice's
gmin stepping landed on it at three corners.

Fix: a nodeset puts vcmo at 0.7 V and vcmi at 0.26 V before the operating point. The
residuals are now under 0.0005 % at the four corners and the five crossings (`signoff sim
benches/records.toml refresh --samples 0 --corner` with all nine).
