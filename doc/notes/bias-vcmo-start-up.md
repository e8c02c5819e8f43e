# vcmo crept after start-up

vcmo is a divider from vdd to vcmi, so that it follows the supply. Its first cut was
103.6 kohm over 96.4 kohm (50 kohm seen from vcmo), and the startup bench at tt read
5.25 us against the 5 us limit (`signoff sim signoff/rxfe.toml startup --corner tt`,
schematic). vcmo was still 9 mV short of its final value at 2.85 us and rose about 2 mV a
microsecond, and the output common mode followed it.

The cause is the damping reset. After start-up the virtual grounds sit about 0.1 V above
vcmi, because the output common mode (now 0.71 V at tt) has lifted them through CF, and they
recover only through the reset of CD, with a time constant of about 3.5 us. Each reset moves
the charge CD (g - vcmi) from vcmo into vcmi, about 0.4 uA for 0.1 V, which the divider turns
into a vcmo error that decays as slowly as the virtual grounds.

## Fix

The divider is 20.7 kohm over 19.3 kohm, 10 kohm seen from vcmo, for 21 to 26 uA. Its
current flows into vcmi, and the vcmi to vcms divider below it is lowered to match, so vcms
now moves with the supply by about 15 mV over 1.08 to 1.32 V. The startup bench gives 2.25 us
at tt and 2.05 us at ss_hot (`signoff sim signoff/rxfe.toml startup --corner tt` and
`--corner ss_hot`, schematic).

The virtual grounds still start 0.1 V high and are 23 mV above vcmi at the end of the 8 us
run (`gcm_v` 0.283 V at tt). Resetting them to vcmi while rst_n is low would remove
that tail, and with it most of the charge that vcmo has to carry.
