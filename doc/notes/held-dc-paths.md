# Held benches and their DC paths

The loop and noise benches hold the switches, which leaves the virtual ground, X and cmc
with no DC path. 1 Gohm resistors to the reference levels put the held operating point of
the virtual ground at 0.33 V and of X at 0.34 V at tt instead of 0.25 and 0.20 V, because gate
and junction leakage of about 100 pA flows through them. A resistor small enough to hold the
nodes within a few mV puts the DC pole far above 1 kHz.

Fix: the DC paths are 1 MH chokes, which are open above 1 kHz and hold the level exactly at
DC. Each node follows the DC relation that the switched capacitors give it in operation:
cmc = out_cm + vbcm - vcmo from the CMFB's refresh, and each virtual ground equals the
opposite output plus vcmi - vcmo from the damping capacitors' reset. X has no such relation:
it settles to the sampled input level less the sampling switches' charge injection (0.196 V
at tt against a 0.200 V input). A first cut tied X to vcms, which missed the settled
transient by 12.7 mV at ss_cold, where vcms sits at 0.21 V. Tied to exactly the input level,
the held operating point did not converge at tt (gmin and source stepping failed, with an
off switch at zero volts across it). X is therefore held at the level that it reaches in the
settled transient, which the bench runs first; the comparison then checks the virtual
grounds, cmc and the outputs, and X matches by construction. A first cut tied the
virtual grounds straight to vcmi, which missed the settled transient by 10 mV because the
output common mode sits 10 mV above vcmo at tt. In the gap state every hold and refresh plate floats, and the operating point then
failed to converge (gmin and source stepping both failed, and ngspice fell back to a
transient operating point at the wrong levels). 1 Tohm from every node to ground (`rshunt=1e12`, which the
configuration sets for every simulation) fixes the convergence and moves nothing that matters.

The settled transient that the held point is compared with first ran 3 us, during which the
input common mode was still decaying from a 40 mV start-up kick (time constant about 3 us),
so the comparison failed by 29 mV. It now runs 8 us.

With X held at its settled level the loop bench still failed to reach an operating point at
tt in the whole sign-off run (its four held copies, gmin and source stepping both failed),
while one copy in the noise bench and the loop bench at the other corners converged. The
loop bench's held deck now sets 1 Gohm from every node to ground (`rshunt=1e9`), which
converged at tt, and whose poles sit below 100 Hz, far under the loops' crossovers.
