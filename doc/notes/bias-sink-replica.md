# Cascoded sink replica had no room at ff_hot

vbn and vbcm come from a slice of one OTA half in the bias block: tail fingers at vbp feed an
input copy whose gate is on vcmi, so that they see the OTA tail's Vsd, and the current
returns through one sink finger. vbn is the gate level at which that finger takes what the
PMOS side gives it, and vbcm is vbn through a 100 kohm, 2 pF low-pass, so that the output
common mode lands on vcmo when cmc equals vbcm and the CMFB's refresh charge stays off vbn.

The first cut closed the slice as a cascoded diode: the sink finger under a cascode copy on
vbnc, with the sink's gate on the cascode's drain, so that the finger sat at the folding
level like the OTA's sinks. The sink's Vgs at 3 uA/um is 0.26 V at ff_hot, no higher than the
folding level, so the cascode copy had no Vds and ran in triode. With the OTA held at vcmo
in the bias bench, the outputs needed 17 uA a side from the holding sources at ff_hot
(`signoff sim signoff/rxfe.toml bias --corner ff_hot`, schematic, `imbalance_ua`).

## Fix

The sink finger is diode-connected. Its drain then sits at its Vgs, 0.26 to 0.43 V over the
corners, while the OTA's sinks sit at vcmi, where they carry up to 13 % less at the same gate
voltage (0.1 % less at ff_hot and 13 % less at ss_cold, ngspice operating point of one
finger, not kept as a bench). The replica's finger is 4.83 um wide against the OTA's 5 um,
which splits that spread. A cascode copy closed through a source follower would remove it,
but at ss_cold the follower's Vgs of about 0.5 V would leave only 0.15 V for the PMOS that
feeds it, and closing it through a resistive level shift makes a local loop that needs a
few pF of compensation.

What remains shows as an output common-mode error of -11.8 to +13.6 mV over the corners
(`signoff sim signoff/rxfe.toml ota --corner CORNER`, schematic, `ocm_error_mv`), against
+25 mV at ff_hot in the first chain. It is largest at ss_cold and ff_hot, where the
saturated range has the most room, and 6 mV or less at ss_hot and at ff, 1.08 V, 105 C.
