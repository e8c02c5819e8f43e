# Bias copies ran 20 % high

The first `bias` cut mirrored iref from an uncascoded NMOS master of L 1 um. Its copies ran
19.5 % high at tt and the block drew 114 uA, because the kit's NMOS output resistance is poor
even at long channel (17 % more current from 0.3 to 0.8 V of Vds at L 4 um).

Fix: a cascoded master whose cascode gate sits 0.15 V above the master gate through a 15 kohm
rppd, with every accurate copy cascoded. The copies now match within about 2 % at the four
corners (`bias` bench) and the block draws 96 uA at tt.
