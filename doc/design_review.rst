Design review
=============

The plan was reviewed before design work against the specification, and a second
set of cases was read against the plan afterwards. Every case below was worked
out from the plan, and the run named in the last column is the one that shows it. Status
is that of this tree, with mobcore simulated from its extracted layout and the
other blocks from their schematics. Figures quoted in other documents
name their bench and corner.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run and status
   * - R1
     - Without the body factor, V_R = 0.2 V puts Vov at 0.38 to 0.45 V or the ratio a near 1, where millivolts of M1 to M3 mismatch remove the operating point.
     - blocks rows
     - V_R = 0.12 V. M1 is four 1.6u/10u units in series and M3 three, so a = 4/3.
     - ``loop`` prints VG, D3 and I1 at every corner. Shown at tt, slow and fast.
   * - R2
     - Minimum-width binary bits lose width, so the bit weights and the range are wrong.
     - blocks trim_accuracy
     - Every trim bit is a count of one 2u/5u cascode unit splitting the drain current of two M1 stacks (71 units, 4 always to the capacitor, 4 always to DUMP).
     - ``trim`` measures codes 0, 31, 32 and 63 at every corner on settled periods. ``make scan`` at tt on the extracted core (doc/trim-scan.rst): monotonic, -22.69 % to +21.34 % of f(32), every step between 0.490 % (31 to 32) and 0.769 % (3 to 4).
   * - R3
     - Gate-switched trim bits share charge with VG on a code change.
     - degrades trim
     - Trim gates never move. Drains are steered in ``trimsw`` and the code is taken at a falling CMP edge.
     - ``tests/seq/sequencer_tb.sv`` checks the code timing. ``codestep`` steps the code 31 to 32 mid-run at tt and fast: at tt VG moves 0.24 mV and the frequency 0.456 %.
   * - R4
     - A dump node at VDDA makes the shared charge follow the supply.
     - blocks supply_pushing
     - DUMP is one NMOS diode fed from eight bias units, near 1 V and not tied to VDDA.
     - ``push`` at every corner from settled periods, on the extracted DA and DB (15 fF each). 0.070 % at tt since L1 was fixed.
   * - R5
     - Unequal P1 and P3 drain voltages move I1 through the loop factor.
     - blocks supply_pushing
     - P1 and P3 are cascoded by PMOS with gates on ground, so both drains sit one cascode VSG above ground.
     - ``push`` at every corner.
   * - R6
     - VG slews from ground at wake, and the loop's right-half-plane zero threatens stability at the fast corner.
     - blocks wakeup
     - The loop amplifier has its own bias that does not depend on the loop, and D3 is held at ground in power-down and while VG is below threshold.
     - ``loop`` (54 to 67 degrees at tt, slow and fast), ``start`` and ``wake`` at every corner (code 31: 24.8 us at tt in the clean-clone sign-off of commit 7dea80a; codes 0 and 63: 30.5 us at tt, ``signoff sim``, mobcore extracted). VG is preset at wake (L6).
   * - R7
     - A pure power law pinned at 27 C misses the trimmed curve by about 2% at both ends.
     - blocks both 2% rows
     - The curve carries a curvature term, is fitted to the trimmed typical run by ``make curve`` and held fresh by the row ``curve_fresh``.
     - ``ftemp`` prints the deviation against the published curve and against a pure power law at -20, 0, 27, 55 and 85 C. The curve (``data/ftemp_typical.json``) is published from the typical run.
   * - R8
     - With VDDD absent, level shifters settle at random and can leave the analog part on.
     - degrades margin
     - Each level shifter has a detector gated by VDDD that forces its power-down level.
     - ``pd`` with VDDD at 0 at the fast corner, ``lshift`` safe state at every corner.
   * - R9
     - Overlapping multiplexer controls short CB to VR2.
     - degrades pushing
     - The multiplexer swaps while PRE_B still holds CB. CB is released only once the multiplexer's shifted select is sensed back, and CA is precharged only once the steering of MA is sensed, so VR1 never feeds both capacitors.
     - ``tests/seq/sequencer_tb.sv`` checks the order with the shifter skews swapped, and ``seqcells`` checks it on the cells. The charge lost at the swap is not measured.
   * - R10
     - About 150 whole-circuit runs at minutes each exceed the CI time.
     - degrades margin
     - One ngspice session per trim search and sweep, one period measured where the bench allows.
     - A whole-circuit run costs about 3 s of CPU a simulated microsecond at tt, so one settled run of about 67 us takes 3.5 minutes, above the one-minute aim (doc/failures/whole-circuit-step-bursts.rst). Open.
   * - R11
     - Two crossings a period make 0.8 mV of comparator noise into 28 ns of jitter.
     - stretch row
     - Comparator noise below 0.57 mV rms.
     - ``jitter``, an estimate from .noise.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Fix, or the reason for none
     - Run and status
   * - 1
     - A 3 nA trim bit made as a 1.6 mm channel cannot fill within the wake-up time.
     - The low bits are counts of short cascode units that split the current of a 40 um stack, so no device is longer than 40 um.
     - ``wake`` runs at codes 0 and 63, the second with every trim bit set: the period is settled within 0.5 % 30.5, 30.8 and 18.8 us after PD falls at code 0 and 21.5, 23.3 and 33.9 us at code 63 at tt, slow and fast (``signoff sim``, mobcore extracted, other blocks schematic).
   * - 2
     - Supplies rising with PD low leave the sequencer unreset.
     - The host must hold PD high while the supplies ramp, which is the only reset, and the port table says so.
     - ``seqcells`` ramps the supplies with PD high and checks READY and CLK.
   * - 3
     - No bench measures the required +-20% trim range.
     - Rows ``trim_range_low``, ``trim_range_high``, ``trim_carry_step`` and ``trim_carry_monotonic``.
     - ``trim`` at every corner. Carries other than 31 to 32 are not measured.

Review of the first landing
---------------------------

The landed circuit and benches were read against the specification and the
plan, and the whole circuit was simulated at tt, slow and fast. Each finding
below has its failing case, and the last column gives the run that covers it
and its status in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run and status
   * - L1
     - M1's drain is P1's diode node, so it follows VDDA, and I_A moves -0.56% over 1.4 to 1.6 V at tt.
     - blocks supply_pushing
     - M1, MA and MB are cascoded, with gates on VC from a replica branch, so their drains sit near 0.36 V at every supply, corner and code.
     - ``refdc`` (signoff/reference.toml): I_A moves 0.056, 0.060 and 0.047 % over 1.4 to 1.6 V at tt, slow and fast. ``push`` on the extracted core, from settled periods, in the clean-clone sign-off of commit 7dea80a: 0.058, 0.093 and 0.037 % at tt, slow and fast. Fixed.
   * - L2
     - The op-amp load and P1:P3 give 4.4 mV and 1.6 mV sigma of offset, so two sigma moves I_A by 21% and 13%.
     - blocks trimmed_tempco_mismatch
     - P1:P3 5.5u/10u, op-amp pair 20u/3u with a 5 x 4u/10u load, M1 and M3 as eight and six 3.2u/10u units, with the sums in the cell comments.
     - ``refmatch`` over the ten fixed-seed samples at tt: I_A spread 3.985 % sigma/mean, drift 0.344 %, op-amp offset 0.746 mV sigma (0.29 mV from the load). Met by the draw and with little margin (doc/failures/reference-mismatch-spread.rst); ``ftemp`` over the ten samples in the clean-clone sign-off of commit 7dea80a (mobcore extracted): largest departure from the published curve 0.076 to 0.477 %. Met.
   * - L3
     - trim, push and ftemp measured periods of the start-up transient.
     - blocks four rows
     - Every judged period is shown settled: the period before it agrees within 0.02%, and the bench prints that spread (``settle_spread_pct``). A record that cannot show it fails. Runs start as the part wakes, with PD high while the supplies ramp.
     - ``osc``, ``trim``, ``ftemp``, ``push``, ``wake`` and ``codestep`` print the spread beside each figure. Fixed.
   * - L4
     - A whole-circuit run took 338 s for 42 us at tt, with about 1,200 steps at every switching event from the 24-cell delay chain.
     - blocks the mismatch row in CI
     - The sequencer orders its switches from the multiplexer and steering levels sensed back after the level shifters, with no delay chain, and holds the trim code in latches (31 cells instead of 67).
     - The delay chain is gone, but an event still takes about 680 steps, a chain of about 50 transitions through three shifter round trips, and looser tolerances stop with NaN (doc/failures/whole-circuit-step-bursts.rst). ``osc`` prints its steps, the steps of its busiest event and its CPU time: 14,277 steps and 3.1 s a simulated microsecond at tt with the 10 ns step limit on an idle machine; at slow 22,993 steps, 743 at the busiest event and 5.3 s a simulated microsecond with seven other simulations running (``osc`` at slow, ``signoff sim``, mobcore extracted). The aims of 200 steps an event and 1.5 s a microsecond at slow are missed, and so is CI's time (doc/failures/ci-oversubscription.rst). The tree of commit cca5abd ran past the 7,200 s limit of CI (doc/failures/ci-time-limit.rst). The small configurations now run on one core beside the whole circuit on seven, the trim searches step the codes of a search inside one run (``trim`` four runs instead of six or seven, ``ftemp`` six instead of seven or eight), and ``osc``, ``push`` and ``power`` end their records by temperature (66.7 us at 27 C instead of 90 us). Tried and not kept: the default ``chgtol`` of 1e-14 with the 10 ns step limit (``osc`` at tt, mobcore extracted) took 137 steps a microsecond against 234, and stopped at 24.9 us with ``Timestep too small`` at node VR; twice the amplifier's bias currents raised the loop's crossover from 39.6 to 63.3 kHz at tt and took its phase margin from 58.9 to 48.6 degrees (``loop`` at tt, schematic), too little margin left for fast, so the loop's settling time stays. Open.
   * - L5
     - ftemp judged three temperatures only, with the curve pinned at two of them, and never tried the trim code's neighbours.
     - blocks both 2% rows
     - ftemp trims by the same neighbour search as trim, then judges -20, 0, 27, 55 and 85 C. The published curve is fitted to the five typical temperatures.
     - ``ftemp`` at every corner and sample, and ``make curve``. Fixed.
   * - L6
     - VG is pulled to ground in power-down and overshoots 27 to 30% at wake.
     - degrades wakeup
     - VG, VC and D1 are preset by switches at the rails while a detector on VG shows it below its operating level.
     - ``refwake``: VG peaks 4.3, 0.9 and 8.7 % over its final value at tt, slow and fast. ``wake`` on the extracted core at codes 0 and 63: VG peaks 5.3 and 5.1 % over its final value at tt, 1.1 and 1.1 % at slow, 10.1 and 10.8 % at fast, and the period is settled within 0.5 % 18.8 to 33.9 us after PD falls (``signoff sim``, tt, slow, fast). Fixed.
   * - L7
     - The wake-up measurement took its settled period from an unproven record end and reported the start of the first in-tolerance period.
     - blocks wakeup
     - The settled period comes from a record end shown settled, the time reported is the one after which every period stays within 0.5%, and a record that ends while drifting fails. Tests cover records that settle early, late and never.
     - ``tests/test_measure.py`` and ``wake`` at every corner. Fixed.
   * - L8
     - The sequencer's 67 cells leaked 672 nA from VDDD in power-down at ff, 85 C.
     - degrades the power-down figure
     - 31 cells, no delay chain. The host's own buffers in the benches are on a supply of their own, so they are not counted.
     - ``pd`` at fast with VDDD present, at 1.08 V and absent: 268 nA from VDDD with VDDD present, 24.6 nA from VDDA at VDDA 1.6 V with VDDD 1.08 V. Improved, reported.
   * - L9
     - A cascode biased from DUMP leaves M1 an 87 mV window at ss, -20 C, 1.4 V and moves 180 mV with the code.
     - blocks supply_pushing at slow
     - Cascode gates from a replica branch fed by two I1, independent of DUMP. P1:P3 widened. The dump switches of the idle mirror are 8u so that DB keeps its headroom at code 0.
     - ``refdc`` at 1.4 and 1.6 V, codes 0, 31, 32, 63: least VDS - VDsat 53.1, 55.2 and 48.8 mV at tt, slow and fast (doc/failures/reference-dump-steering.rst). Fixed.
   * - L10
     - An op-amp sized for 0.3 mV sigma loads D3 and the mirror node and takes the phase margin to 15 to 30 degrees.
     - would break loop_stability
     - Op-amp at 0.75 mV sigma with 0.29 mV from the load, Miller capacitor 4.5 pF.
     - ``loop`` at 1.4 and 1.6 V: 58.2 to 64.3 degrees at tt, 61.2 to 67.1 at slow, 54.0 to 60.6 at fast (ff, 85 C). Fixed.
