# Wide single fingers simulate as narrow devices

A PMOS of W 40 um drawn as one finger needed 0.71 V of Vsg for 100 uA at tt, the same as a
10 um finger, while the same width in four fingers needed 0.50 V. The kit's model does not
scale a single finger past about 10 um as the width implies.

Fix: every device wider than 5 um is drawn in fingers of 5 um or less (`ng`), and the bias
replicas use fingers close to the OTA's, because narrow NMOS fingers also sit about 23 mV
higher in Vgs than 5 um fingers at the same density (found while sizing `cells/bias.sp`).
