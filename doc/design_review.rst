Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. Each finding below is held by a test or a run of the project,
or says plainly which stage builds it. A second set of cases (R2.x) was found later by
reading the plan and the specification. "Built" means the bench or test exists and runs in
CI; whether its figure meets the specification is in the README's results table and in
``signoff/pending``. The bias, ota and switch_sweep benches hold no row, so
``signoff run`` does not run them; they are run with ``signoff sim`` (the bias bench at the
four corners gave a worst OTA device margin of 94 mV, the ota bench 75 mV at 0.15 V a side,
both on the schematic, ``signoff sim signoff/rxfe.toml bias ota --samples 0``).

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
     - Switch sweep. The ``refresh`` bench charges CD and a CMFB refresh capacitor by
       0.15 V and prints the residual after one phase at every corner; the project rows
       ``damping_reset`` and ``cmfb_refresh`` hold it at 0.1 % or less.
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
     - Four seeds at each corner for spur and supply rejection, psr 160 clocks (60 since
       SR5), seconds per clock measured on the first chain (``doc/cpu.md``).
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
     - ``startup`` bench drives rst_n; the reset test ``benches/ctrl_reset.sv`` asserts reset
       again mid-run and fails if ph stops toggling or turns unknown under it.
   * - DR9
     - minor
     - rst_n released asynchronously into the divider can leave ph metastable.
     - Reset asserted at once and released through two flops; the cycle after release
       loads ph.
     - ``benches/ctrl_reset.sv`` releases rst_n 10 to 30 ps before and after falling clk
       edges and fails on any unknown ph after the load; the ``logic_bench`` row holds it.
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
     - The model carries each CH (``model/rxfe_model.sv``, ``doc/model.md``).
     - ``tests/test_model.py``: 1 % more CH in either path gives the image of the charge
       equations; the ``model`` bench reads each path's CH from the netlist.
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
     - The reset test (ph checked from the first load, reset asserted again with ph known
       and toggling throughout) in the ``logic_bench`` row. It catches the asynchronous clear
       on ph, planted as ``tests/faults/ctrl_ph_async_clear.patch``.

Review of the first chain
-------------------------

The whole chain was reviewed once it met every row at the four corners on the schematic.
The fixes below were then corrected by a review of the revised plan (next section).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - CR1
     - serious
     - OTA output stack. At ss_hot the PMOS cascodes were in triode at idle, and the output
       range with every device saturated was 15 mV wide. SFDR 62.6 dB at ff 1.08 V 105 C,
       and the settle step missed the charge relation by 1.3 to 3.0 %.
     - The PMOS cascodes are gone: each output is a PMOS source over an NMOS cascode and
       sink (``doc/notes/ota-output-stack.md``). vcmo is a divider from vdd to vcmi, so it
       follows the supply, and vbn and vbcm come from a replica of one OTA half
       (``doc/notes/bias-sink-replica.md``).
     - Every chain bench prints ``ota_headroom_mv``, the worst Vds - Vdsat of the OTA's
       devices; the project row ``ota_headroom`` holds it at 0 or more at every corner. The
       ``ota`` bench prints the loop gain at idle and at the swing edge, the ``settle`` bench
       ``static_error_pct``, and the crossings run the tone bench (``doc/crossings.md``).
   * - CR2
     - serious
     - A/B offset at fs/2 under mismatch: the fs/2 line 57.7 dB under the tone in one
       seed at tt, mostly from the release of X by each path's X and return switches.
     - The X switch is driven by the advanced phase of its drive, so it opens before the
       return switch, and only the X switch is made small. A top-plate dummy takes back the
       input NMOS's charge (``doc/notes/dsh-x-switch.md``).
     - The tone bench prints ``fs2_dbc``; the project row ``sfdr_mismatch`` holds
       ``tone.sfdr_db`` at 60 dB or more with the spur's four seeds at every corner.
       ``signoff/dsh.toml`` holds the A/B sampled offset (``ab_offset``). The 40-seed
       distribution is in ``doc/seeds40.md``.
   * - CR3
     - serious
     - Block benches that did not load their block as the chain does: clkgen with too
       little switch gate and no phase wires, bias around the first OTA, settle against
       its own late value, skew read at vdd/2.
     - clkgen's bench loads each phase with the dsh, hpnet and cmfb cells themselves, which
       carry the phase wire estimates; the bias bench holds ``cells/ota.sp``; settle
       compares with the charge relation; skew is read where each bottom-plate switch
       turns off.
     - ``clkgen``, ``ctrlclk``, ``bias`` and ``settle`` benches at every corner; project
       rows ``nonoverlap``, ``advance`` and ``sampling_skew``.
   * - CR4
     - serious
     - dsh bottom-plate asymmetry: about 13 uV of sampled offset for every femtofarad of
       difference between the bottom plates of the two paths.
     - dsh drawn with a common-centroid cap_cmim array in which the four bottom-plate and
       four top-plate nets see the same couplings (``doc/notes/dsh-layout.md``). Every
       chain bench simulates the extracted dsh.
     - ``make layout`` prints the eight plate capacitances; ``signoff/dsh.toml`` (DRC, LVS,
       ``ab_offset``); the spur row on the extracted dsh.
   * - CR5
     - minor
     - The Nyquist bin was not scaled as an alternation, so a line at fs/2 read 6.02 dB
       worse than it is.
     - The fs/2 bin is scaled as an alternation of plus and minus d.
     - ``tests/test_measure.py`` (known alternation and tone amplitudes).
   * - CR6
     - minor
     - The noise estimate left out the OTA noise frozen on CI and CD when their switches
       open.
     - Each frozen term is taken from the held .noise at that capacitor and shaped by its
       own response to the output; both are printed as parts of the estimate.
     - ``noise`` bench at every corner (``frozen_ci`` and ``frozen_cd`` in its log).
   * - CR7
     - minor
     - Non-overlap 1.12 ns at ff 1.32 V -40 C, spread 1.1 to 4.4 ns, because the fixed MIM
       ramp capacitor does not follow the MOS corner.
     - The gap is timed by a cap_cmim discharged through rppd, and the discharge starts
       only once the top-plate phase has fallen (``doc/notes/clkgen-gap-ramp.md``).
     - Project row ``nonoverlap`` (1 to 5 ns) at every corner; crossings in
       ``doc/crossings.md``.
   * - CR8
     - minor
     - The high-pass corner read 3.05 % high at tt, about half of it beyond finite loop
       gain.
     - The virtual-ground side of each CD switch pair opens on the advanced phase, before
       the output side, as at the bottom plate.
     - ``step`` bench (``corner_error_pct``) at every corner. After the fix the corner reads
       1.2 to 1.6 % under the capacitor ratio, about what the OTA's finite loop gain gives,
       where it read 3.05 % over it before.
   * - CR9
     - minor
     - The output common mode sat 25 mV above vcmo at ff_hot, and the psr bench's clock
       kept vdd's DC level while the supply carried the tone.
     - vcmo divider and sink replica (CR1). The chain benches' clock and reset are vdd times
       a unit waveform, so they carry the supply's tone.
     - ``startup`` bench (``ocm_v``, ``gcm_v``); ``psr`` bench.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 25

   * - id
     - finding
     - fix
     - covered by
   * - RV1
     - 60 dB of OTA DC gain inside 0.15 V of headroom at 1.08 V is out of reach in this
       kit, and lower-noise sizing raises the OTA's noise factor.
     - Every device saturated over the swing sets the OTA. Its loop gain is printed at idle
       and at the swing edge and must vary little enough that SFDR keeps 66 dB; gain
       boosting was not needed. The noise bench is rerun with every OTA change
       (``doc/notes/ota-noise.md``).
     - ``ota`` bench (loop gain at idle and at the edge, headroom), ``settle``
       (``static_error_pct``), ``noise`` at every corner, tone at the crossings.
   * - RV2
     - Making both X and return switches small enough for 66 dBc would have missed the
       35 ns settling.
     - Only the X switch is small, and it opens first (CR2).
     - ``settle`` bench, tone ``fs2_dbc`` and the ``sfdr_mismatch`` row; the 40-seed
       distribution after the change in ``doc/seeds40.md`` (the one before it was not run).
       The model carries each path's sampling instant and offset from the clkgen and dsh
       offset decks (``doc/model.md``).
   * - RV3
     - A co-simulated divider's bridge delays would move clkgen's select out of the gap.
     - ph toggles on the falling edge of clk, and clkgen latches it only while both
       top-plate phases are off. ``rtl/ctrl.sv`` does the same, and a bench-side wrapper
       (``benches/ctrl_cosim.sv``) starts ph known at t = 0
       (``doc/notes/ctrl-falling-edge.md``).
     - ``ctrlclk`` bench (transistor ctrl and clkgen with the chain's phase loads, rst_n
       released beside a clk edge) with the rows ``select_margin_ph``,
       ``select_margin_latch``, ``path_a_first``, ``ph_load_checked`` and
       ``reset_misses``; every chain bench prints both select margins. The model latches
       ph at each rising clk edge as clkgen does, and the logic bench drives it from
       ``rtl/ctrl.sv``.
   * - RV4
     - Chain transients started from typical levels, so at ff_hot the loop and noise
       benches missed their own 5 mV comparison.
     - Each chain transient starts from levels that the bias block solves at the same
       corner: the virtual grounds at vcmi, cmc at vbcm and the outputs at vcmo, released
       at 2 ps (``benches/rig.inc``).
     - ``loop`` and ``noise`` benches (``op_delta_mv``) at every corner.
   * - RV5
     - The 1.5 ns non-overlap target could not be met at the crossings by any fixed or MOS
       ramp capacitor.
     - Target 1.0 to 5 ns; the gap ramp of CR7. The iref-referenced ramp current was not
       needed.
     - Project row ``nonoverlap`` at every corner; crossings in ``doc/crossings.md``.

Review of the signed-off chain
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 25

   * - id
     - finding
     - fix
     - covered by
   * - SR1
     - Supply rejection under 40 dB in 2 of 39 seeds at tt and 3 of 40 at ss_cold (38.1 dB,
       seed 26). The input pair's n-well sat on vdd, so the supply drove both back gates and
       gate-to-well capacitances, which the kit's per-device length draw makes unequal.
     - The pair in its own n-well on tail, the well's capacitance in the tail's wire estimate
       (``doc/notes/ota-input-well.md``). Seed 26 reads 64.4 dB at tt and 63.3 dB at ss_cold;
       the pair keeps 100 mV or more of Vds - Vdsat at ff_hot and at ff 1.08 V 105 C.
     - ``supply_rejection`` rows with the spur's four seeds at every corner (67.3 dB worst in the
       fresh-clone run); ``ota``, ``loop`` and ``noise`` benches; the 40-seed record
       (``doc/seeds40.md``: 64.2 dB or more in all 80 runs at tt and ss_cold).
   * - SR2
     - fs/2 line under 66 dBc in 10 of 40 seeds at tt. Each plate's own bottom-plate switch and
       dummy left about 0.7 fC of the length draw on it, about 150 uV of A/B offset at X.
     - One 45 um NMOS across each path's bottom plates, whose charge splits into the common
       mode, 5 um switches to vcms on the same edge, the per-plate dummies removed
       (``doc/notes/dsh-ab-offset.md``). tau1 at ss_cold 0.393 ns.
     - ``dsh_offset`` on four seeds, tone ``fs2_dbc`` and the ``sfdr_mismatch`` row (78.2 dB worst
       in the fresh-clone run), ``track`` at ss_cold, the 40-seed record (fs/2 line 71.1 dBc or
       more in all 80 runs).
   * - SR3
     - ``ab_offset`` and ``sampling_skew`` ran without mismatch, so neither could fail for the
       cause it guards.
     - Both rows run with the spur's four seeds at their corners.
     - ``signoff run``. ``ab_offset`` misses 50 uV in seed 4 at tt and ss_cold (61.1 and 52.4 uV)
       and stands in ``signoff/pending`` with ``out_of_reach`` and its three attempts' records
       (``doc/attempts/``); ``sampling_skew`` reads -5.6 to 3.5 ps over the seeds.
   * - SR4
     - The model's path parameters came from runs without mismatch, and the offset was added
       to CH where it had been measured at X, about 5.6 dB low.
     - A short seeded bench (``model_paths``) reads each path's CH, tau and the A/B difference
       at X from short decks with the row's seed and converts it to CH by the charge relation
       (CH/(CH + 2 CI) for equal paths, a known-answer test); ``model_spur`` runs on it with
       four seeds, and the CD2 fault aims at it (``doc/model.md``).
     - ``model_paths`` at four corners and four seeds; ``tests/test_model.py``.
   * - SR5
     - 316 CPU minutes for a whole ``.ci/run``, about 160 minutes on 2 cores.
     - psr 60 clocks read through a taper, a 2 ns maximum step in the chain benches, the
       model's circuit fault on the short seeded bench, the dsh offset deck at a 0.1 ns step and
       the settle bench at 0.5 ns, each chosen by a side-by-side table (``doc/cpu.md``). The
       200 CPU-minute target is not reached: the fresh-clone run took 353.3 CPU minutes and
       49.1 minutes on 8 cores, 176.6 of them in the 20 locked tone runs at about 2.07 s a chain
       clock (``ci_budget`` in ``signoff/pending``).
     - Fresh-clone ``.ci/run`` with ``/usr/bin/time`` and its split by bench in ``doc/cpu.md``.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 25

   * - id
     - finding
     - fix
     - covered by
   * - TR1
     - The across-plates switch removes only the bottom-plate term; the input switch's release
       reaches the held voltage through the bottom plate's parasitic.
     - Top-plate phases fall more slowly (drivers 2 um NMOS and 2.5 um PMOS), input NMOS 70 um
       and PMOS 60 um, top dummy one 5 um finger. Seeds 1 to 3 read 19 uV or less at every
       corner; seed 4 reads 61 uV at tt, with the input NMOS's release as its largest term.
     - ``dsh_offset`` on four seeds at three corners; tone ``fs2_dbc``; the 40-seed record;
       ``track``.
   * - TR2
     - 180 CPU minutes could not be reached, and a seeded model bench on the old deck would
       have rerun long transients for every seed and fault.
     - 200 CPU minutes as the target, a cost model in ``doc/cpu.md``, the model bench split into
       the nominal agreement and the short seeded ``model_paths``, the CD2 fault on the short one.
     - ``doc/cpu.md``; fresh-clone ``.ci/run``.
   * - TR3, TR4, TR5
     - Corner select's gain against its own relation, the wake from power-down and the
       power-down current.
     - Carried by the plan for the two modes.
     - Not built yet: they come with corner select and power-down.
   * - TR6
     - README and datasheet claimed a true staircase; the drawn input switches couple the
       input onto held plates.
     - Both now say an input step moves the held output slightly.
     - No bench measures it; no row judges it.

Also noted in that review: the input pair's own n-well couples the shared substrate into the
OTA's tail through about 110 fF, and no bench drives vss. Copies of the psr bench at tt with
the tone on vss instead of vdd read 51.0 to 66.0 dB over seeds 1 to 4
(``doc/notes/ota-input-well.md``, "vss driven"), a one-off run outside CI at tt only; no row
judges it.
