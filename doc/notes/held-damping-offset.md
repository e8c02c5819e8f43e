# Held benches missed the virtual grounds by up to 13 mV

Once the virtual-ground side of each CD switch pair opened first (CR8), the loop and noise
benches failed their own 5 mV comparison at every corner. The held operating point put the
virtual grounds 6 to 13 mV above the settled transient: `op_delta_mv` read 10.1 (tt), 6.2
(ss_cold), 7.1 (ss_hot) and 13.4 (ff_hot), while the outputs and cmc agreed within 2 mV
(`signoff sim signoff/rxfe.toml tone psr step settle power loop noise startup --samples 0`,
extracted dsh, other cells schematic).

Cause: the held deck sets each virtual ground by the damping capacitors' DC relation,
g = out of the other side + vcmi - vcmo. That is the level CD leaves its reset with only if
its switches add no charge. The virtual-ground side now opens while the output side still
holds CD, so that switch's NMOS channel charge stays on CD every period, and in the steady
state the virtual grounds sit lower by that charge over CD (about 1.3 fC on 105 fF at
ff_hot). No DC relation can give it.

Fix: the settled transient also writes vcmi and vcmo, and the held deck adds the measured
offset (`goffset`, printed as `damping_offset_mv`) to the relation, as it already takes X
from the settled transient. The 5 mV comparison still covers the outputs and cmc, which
the held deck sets from their own relations. For the virtual grounds it now only checks that
the rest of the held point agrees, since their level comes from the transient. The noise
bench at ff_hot then read `op_delta_mv` 0.85 and `damping_offset_mv` -12.79, with the noise
at 205.1 uVrms, 13.1 and 15.7 uV of it the frozen CI and CD terms (`signoff sim
signoff/rxfe.toml noise --corner ff_hot`).
