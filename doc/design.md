# rxfe design notes

## Signal path

The input is sampled on the bottom plates of four 4 pF hold capacitors (A+, A-, B+, B-).
Path A tracks in p1 and drives the shared node X in p2, path B the reverse. The bottom-plate
switch opens first (p1d, p2d) and fixes the sampling instant; the input TG opens after it,
so its channel charge goes back to the source. A half-size dummy driven by the complement
of the bottom-plate phase takes back most of the bottom switch's own charge.

A released hold capacitor that joins X shares charge with CI, whose other plate is the OTA's
virtual ground:

    x[n] = (CH v[n] + CI x[n-1]) / (CH + CI)
    (CF + CD) y[n] = CF y[n-1] + CI (x[n] - x[n-1])

The damping capacitor CD is split in two equal units. CD1 sits across CF in p1 and is reset
in p2, CD2 the reverse, so that even and odd samples decay alike. Per period the state
decays by p = CF/(CF + CD), which gives the corner f_c = fs ln((CF + CD)/CF)/(2 pi).

## Capacitors

Every capacitor is a cap_cmim. Each ratio is made of units of one size, each unit its own
instance, so that every unit gets its own mismatch draw.

| capacitor | units | value | reason |
|---|---|---|---|
| CH | 16 x 250 fF a side and path | 4.0 pF | kT/C and the sampling time constant |
| CI | 17 x 105 fF a side | 1.79 pF | gain at 1.015625 MHz near 0 dB (ideal charge model +0.35 dB) |
| CF | 14 x 105 fF a side | 1.47 pF | with one CD unit, p = 14/15 and f_c = 109.8 kHz |
| CD1, CD2 | 1 x 105 fF a side each | 105 fF | damping |
| output | 1 pF a side | 1.0 pF | lowers the OTA's sampled noise bandwidth |
| CMFB sense | 200 fF a side | | twice the refresh capacitor |
| CMFB refresh | 2 sets x 100 fF a side | | one set in each phase |

The step bench computes the expected corner from the cap_cmim sizes in the simulated
netlist, never from a typed number.

## Switches

The switch sweep (`make sweep`, `benches/switch_sweep.sp`) gives the on-resistance of 1 um
NMOS and PMOS devices against level at ss, -40 C, 1.08 V, for L from 0.13 to 1 um.

![switch sweep](switch_sweep.png)

| switch | level | device | on-resistance at ss_cold |
|---|---|---|---|
| input TG | 0.10 to 0.30 V | NMOS 100 um and PMOS 100 um, L 0.13 um | NMOS 12 to 32 ohm; the PMOS is off |
| bottom-plate sampling | 0.20 V | NMOS 60 um, L 0.13 um | 29 ohm |
| bottom-plate return | 0.20 V | NMOS 20 um, L 0.13 um | 88 ohm |
| X switch | 0.10 to 0.30 V | NMOS 20 um and PMOS 20 um, L 0.13 um | 58 to 161 ohm |
| virtual-ground side of CD | about 0.25 V | NMOS 1 um and PMOS 1 um, L 0.13 um | about 2 kohm |
| output side of CD, CMFB | 0.45 to 0.65 V | NMOS 2 um and PMOS 4 um, L 0.3 um | about 5 to 8 kohm |

We chose a sampling common mode of 0.20 V. It keeps the input NMOS at about 0.16 V of
overdrive at the top of the swing at ss_cold, and (50 + 32 + 29) ohm x 4 pF = 0.44 ns stays
under the 0.5 ns budget. At the output level every L 0.13 um TG is in its dead zone at
ss_cold (350 kohm um for NMOS and 380 kohm um for PMOS at 0.55 V). L 0.3 um has the lowest
threshold of the lengths swept (reverse short-channel effect), so the output-level TGs use
it. Against 105 fF and 100 fF their time constant is under 1 ns.

## Amplifier

The OTA is a PMOS-input folded cascode. The tail carries 600 uA, each input device 300 uA,
and each cascode branch 100 uA. The NMOS sinks carry 400 uA a side, 250 uA from vbn and
150 uA set by the CMFB through cmc. Every current source runs at a density that the bias
block's replicas copy: PMOS at 5 uA/um and NMOS at 10 uA/um, both at L 0.5 um, in fingers of
5 um. The loop bench measures the differential loop in the phase and in the non-overlap gap,
each with and without the next stage's 1 pF, because the gap has the highest feedback
factor and the next stage has already released its capacitor there.

The CMFB is switched-capacitor, with 200 fF sense capacitors and two refresh sets of 100 fF
that trade places every phase, so both phases load the outputs alike. The refresh sets are
charged to vcmo - vbcm. vbcm comes from a replica of the cmc-controlled sink, so that the
output common mode lands on vcmo.

## Bias and references

All biases come from the 10 uA reference through a cascoded NMOS master. vcms, vcmi and vcmo
are taps of one rppd divider fed with 20 uA, and move with the resistor corner (about
+8 % at ss_hot and -5 % at ff_hot). vbp is decoupled to vdd by 4 pF for supply rejection, and
vcms by 24 pF to ground.

## Clocks and reset

`ctrl` divides clk by two into ph with kit standard cells. Reset is asserted at once on the
synchroniser flops and released through two of them. ph has no clear, so it keeps toggling
under reset, and the damping and the CMFB keep running. The cycle after release loads ph
with 1, which makes path A the next to track.

`clkgen` makes a pulse that is low for about 3 ns after every rising clk edge, timed by a
weak NMOS that discharges a 170 fF cap_cmim. The bottom-plate phases p1d and p2d are NOR
gates of that pulse with the delayed ph and its complement, identical and on one shared
net, so both sampling instants come from clk and the divider's clk-to-Q never reaches them.
The top-plate phases follow one advance later (0.93 to 1.83 ns over the corners) and the gap
between the phases is 2.07 to 4.41 ns (`clkgen` bench, schematic). The block has 62
transistors.

## Known weaknesses

- With the fixed-seed mismatch at tt, the largest spur of some seeds is not a harmonic but
  a tone at fs/2 (SFDR down to 51.9 dB against 76.5 dB nominal, `signoff sim` of the tone
  bench at tt, schematic). It is the difference of the two paths' offsets, from
  charge-injection mismatch of the sampling switches and CH mismatch against the difference
  between the input common mode and vcms. The SFDR row is judged without mismatch, and the
  fs/2 - fin spur row is met (78.7 dBc at worst), so no row catches it yet.
- The input common mode recovers with a time constant of about 3.5 us after start-up
  (`doc/notes/input-common-mode.md`).
- A whole-chain transient costs about 2.5 to 3 s a clock on this machine (`doc/cpu.md`).
