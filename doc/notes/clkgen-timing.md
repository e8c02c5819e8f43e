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
