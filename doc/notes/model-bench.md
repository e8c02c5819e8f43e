# Model and model bench, faults met

## kT/C of the X switch read 2.5 times too high

The first model added the X switch's kT/C to X as a voltage of kT/(CH series CI). A Python
recursion of the same sources gave 264 uVrms at the output at 300 K, 251 uV of it from that
term, against the noise bench's 161 uVrms for the whole chain with the OTA at tt.

Cause: the switch's noise is a charge moved between CH and CI, of variance kT (CH series CI).
It moves X by q/CI and, because the OTA holds the virtual ground, the output by q/(CF + CD)
at once. Added to X alone, it came back through the next sharing step and the high-pass's
differencing without the output's own step that cancels most of it.

Fix: the model moves the charge (`ktc_charge`), and the known-answer test in
`tests/test_model.py` recomputes the noise with the same sources. The kT/C terms then give
93 uVrms at 300 K (CH 38, X 67, CD 53 uV), in line with the noise budget's terms.

## One probe's current read in the other path

The first model bench held both paths at rest on one pair of 50 ohm source resistors. Each
AC probe's 1 A then also flowed through the other path's source resistor, so both paths read
123.6 ohm at tt where the track bench reads 73.6 ohm, and the model's track time constant came
out 0.49 ns in place of about 0.30 ns.

Fix: each resting dsh has its own source resistors (`benches/model_switch.cir`).

## Icarus reads no string with $fscanf

`$fscanf(handle, "%s %f", name, value)` into a `string` left the name empty in Icarus 13, so
every parameter line failed to match. The model reads the name into a 256-bit vector, which
Icarus fills and which compares with the string literals.

## The model reads 0.07 to 0.11 dB low

Left as it is, inside the 0.2 dB row at every corner (`doc/model.md`). The hold capacitors'
plate parasitics, which the netlist's capacitor list does not hold, are the likely cause: the
track bench measures 4.36 pF across CH at tt against 4.00 pF drawn, and 9 % more CH raises
the ideal gain at 1 MHz by about 0.09 dB. The 0.07 to 0.11 dB is from before the OTA pair's own
well and the across-plates switch; `doc/model.md` gives the present design's, from run R.
