Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below is held by a test or a run of the project,
or says plainly which stage builds it. A second set of cases (R2.x) was found later by
reading the plan and the specification. "Built" means the bench or test exists and runs in
CI; whether its figure meets the specification is in the README's results table and in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - serious
     - Input TG at a 0.30 V common mode at ss, -40 C, 1.08 V: 0.06 V of NMOS overdrive at the
       top of the swing, 4.6:1 on-resistance over the swing, PMOS always off. The time
       constant counted Rs and the TG only.
     - Sampling common mode 0.20 V. Input NMOS 100 um and bottom-plate NMOS 60 um at
       L 0.13 um give (50 + 32 + 29) ohm x 4 pF = 0.44 ns at ss_cold. The PMOS stays as the
       feedthrough-cancelling half.
     - ``benches/switch_sweep.sp`` at ss_cold (``doc/switch_sweep.png``), tone bench
       ``sfdr_db`` at every corner.
   * - DR2
     - serious
     - Output-level switches (CD output plates, CMFB) in the TG dead zone at ss_cold for
       L 0.13 um, about 0.5 Mohm, so CD reset and CMFB refresh do not settle.
     - Output-level TGs at L 0.3 um (NMOS 2 um, PMOS 4 um), the length with the lowest
       threshold in the sweep; about 8 kohm at 0.55 V at ss_cold against 105 fF.
     - Switch sweep. A settle check of CD reset and CMFB refresh at ss_cold is not yet built
       (stage 2, listed in ``signoff/pending``).
   * - DR3
     - serious
     - Loop and noise benches with held switches leave the virtual ground, X and cmc without
       a DC path, so the operating point is set by leakage.
     - Bench-only DC paths as 1 MH chokes (resistors large enough to keep the poles below
       1 kHz let leakage move the nodes by tens of mV). cmc and the virtual grounds follow
       the DC relations that the CMFB refresh and the damping reset give them; X, which has
       none, is held at the level of the settled transient. The benches print the held
       operating point beside a settled transient at the same corner and fail above 5 mV.
     - ``loop`` and ``noise`` benches (``op_delta_mv``).
   * - DR4
     - serious
     - Noise at ff_hot with CH 4 pF, CI 1.1 pF, CF 1 pF is about 217 uV against the 180 uV
       target.
     - CF 1.47 pF (14 units of 105 fF), CD 105 fF, CI 1.79 pF (17 units), 1 pF at each
       output, OTA at 1.0 mA class for that load.
     - ``noise`` bench at every corner.
   * - DR5
     - serious
     - A held-phase .noise integrated over 10 kHz to 5 MHz misses the OTA noise that the
       sampling folds into the band, and kT/C taken one capacitor at a time reads low.
     - The held .noise is integrated from 1 kHz to 10 GHz and counted as sampled white
       noise; the sharing term uses CH in series with CI; every part is printed.
     - ``noise`` bench; ``tests/test_measure.py`` (kT/C of 1 pF at 300 K is 64.4 uV, band
       gain of white noise, noise sum).
   * - DR6
     - serious
     - CPU time of the sign-off run close to the CI limit.
     - Four seeds at each corner for spur and supply rejection, psr 160 clocks, seconds per
       clock measured on the first chain (``doc/cpu.md``).
     - CI wall time recorded in ``doc/cpu.md``.
   * - DR7
     - minor
     - CD reset levels fix only VCMI - VCMO, so an output common-mode error moves the input
       pair's common mode one for one.
     - vbcm from its own replica of the cmc-controlled sink (``cells/bias.sp``).
     - ``startup`` bench prints ``gcm_v`` and ``ocm_v``.
   * - DR8
     - minor
     - A held reset or stopped clock freezes damping and CMFB refresh.
     - ph has no clear and keeps toggling under reset (``cells/ctrl.sp``).
     - ``startup`` bench drives rst_n. The RTL reset test is not yet built (stage 3).
   * - DR9
     - minor
     - rst_n released asynchronously into the divider can leave ph metastable.
     - Reset asserted at once and released through two flops; the cycle after release
       loads ph.
     - Transistor ``ctrl`` in every chain bench. The Icarus reset test beside a clk edge is
       not yet built (stage 3).
   * - DR10
     - minor
     - The divider's rise and fall clk-to-Q differ by 30 to 50 ps and would reach the
       sampling instants.
     - p1d and p2d fall through identical gates driven by a clk-derived pulse; ph only
       selects (``cells/clkgen.sp``).
     - ``clkgen`` bench ``skew_ps`` at ss_cold and ff_hot.
   * - DR11
     - minor
     - The gap raises the feedback factor from 0.5 to 0.8 and was not measured.
     - ``pm_deg`` is the worst of the phase and gap states.
     - ``loop`` bench.
   * - DR12
     - minor
     - References from iref through rppd move about 10 % with the resistor corner.
     - Headroom and switches checked at the corner values.
     - ``bias`` bench at every corner; every chain bench runs at the four corners.
   * - DR13
     - minor
     - A CH_A/CH_B mismatch acts like a delay, not a gain error.
     - The model carries each CH.
     - Not yet built: the real-number model is stage 3.
   * - DR14
     - minor
     - The power window overlapped the input common mode's recovery.
     - 60 clocks from settled initial conditions, average over the last 20.
     - ``power`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2.1
     - serious
     - The 1 pF next-stage load is wired permanently in the loop bench, but the next stage
       has already released it in the gap, where the feedback factor is highest. Loop gain
       there is 1.77 times higher in use than in the bench.
     - The loop bench holds four states: phase and gap, each with and without the next-stage
       load. ``pm_deg`` and ``cm_pm_deg`` are the worst of the four.
     - ``loop`` bench (``pm_gap_deg``, ``cm_pm_gap_deg``).
   * - R2.2
     - serious
     - ph cannot both toggle during reset and be known there; an asynchronous clear of ph
       would pass the reset test and stop the phases under reset.
     - ph has no clear. It is loaded with 1 in the cycle after the synchronised release and
       toggles otherwise (``cells/ctrl.sp``).
     - Transistor ``ctrl`` in the chain benches. The RTL reset test (ph checked from the
       first load, reset asserted again with known continuous toggling) comes with
       ``rtl/ctrl.sv`` in stage 3 and is listed in ``signoff/pending``.
