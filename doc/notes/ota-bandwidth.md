# First OTA sizing settled too slowly

The first OTA had a 400 uA tail and 150 uA cascode branches. In a closed-loop test with the
high-pass capacitors and 2 pF a side it gave 35 MHz of closed-loop bandwidth at tt
(gm about 1.6 mS, gm/Id 7.8 in moderate inversion), so settling to 0.1 % would have taken
about 30 ns against the 35 ns limit and the 25 ns target.

Fix: a 600 uA tail with 300 uA a side in 160 um input devices, and 100 uA cascode branches,
which keeps the OTA at about 0.75 mA. The closed-loop test gave 46 MHz, and the settle bench
now gives 13.7 ns at tt and 14.2 ns at ss_cold (schematic).
