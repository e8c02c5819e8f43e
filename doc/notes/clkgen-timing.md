# Clock generator timing

Three faults were found and fixed on the `clkgen` bench while the block was sized.

- The advance of the bottom-plate phases was 0.38 ns at tt with L 0.5 um delay stages. Stages
  of L 1.1 um give 0.86 to 1.38 ns over the corners.
- The delayed ph toggled only 50 ps after the top-plate window fell, so ph nearly set p1's
  falling edge. A longer ph delay chain now puts its edge in the middle of the window, with
  at least 1.1 ns on either side at every corner.
- With L 1.1 um in the pulse-width chain the non-overlap reached 4.31 ns at ss_hot, close to
  the 5 ns bound. L 1 um gives 2.26 to 3.43 ns. ss_hot, not ss_cold, is the slow corner of
  these long-channel chains.
- p1b led p1 by 64 ps at ss_cold. A smaller first complement inverter and a weak
  cross-coupled pair between the output stages bring every true-to-complement offset under
  25 ps.

A second version cut the block from 130 to 62 transistors, because the first one cost about
two thirds of the whole chain's simulation time. The pulse width now comes from a weak
NMOS discharging a 170 fF cap_cmim, and each delay from one slow stage on a small
capacitor. Four faults were met on the way.

- The delayed ph switched 0.2 ns before the window closed and put a glitch on p1b, which
  the bench read as a 4.9 ns edge. A longer select delay puts the switch near the middle of
  the closed window.
- With equal NMOS and PMOS lengths the slow stages had one edge twice as fast as the other.
  Longer NMOS lengths (1.7 um and 2.3 um) equalise them.
- A complement stage as strong as the true stage led it by 94 ps at tt. A weaker complement
  stage brings it to 36 to 46 ps.
- A discharge NMOS of L 5 um put the non-overlap at ss_hot at 5.10 ns, over the bound.
  L 1.5 um with a larger capacitor gives 2.07 to 4.41 ns over the corners. The fixed MIM
  capacitor does not follow the MOS corners, so the spread is wider than in the first version.
