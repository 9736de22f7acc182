Design review
=============

The plan was reviewed before design work against the specification, and a second
set of cases was read against the plan afterwards. Every case below was worked
by hand, and the run named in the last column is the one that shows it. Status
is that of the schematic netlists in this tree. Figures quoted in other documents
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
     - ``trim`` measures codes 0, 31, 32 and 63 at every corner on settled periods: at tt -21.9 % and +21.4 % with a 0.455 % carry 31 to 32. ``make scan`` is built but was not run on this circuit.
   * - R3
     - Gate-switched trim bits share charge with VG on a code change.
     - degrades trim
     - Trim gates never move. Drains are steered in ``trimsw`` and the code is taken at a falling CMP edge.
     - ``tests/seq/sequencer_tb.sv`` checks the code timing. ``codestep`` steps the code 31 to 32 mid-run at tt and fast: at tt VG moves 0.24 mV and the frequency 0.456 %.
   * - R4
     - A dump node at VDDA makes the shared charge follow the supply.
     - blocks supply_pushing
     - DUMP is one NMOS diode fed from eight bias units, near 1 V and not tied to VDDA.
     - ``push`` at every corner from settled periods, with wire estimates on DA and DB. Open: 0.507 % at tt, set by L1.
   * - R5
     - Unequal P1 and P3 drain voltages move I1 through the loop factor.
     - blocks supply_pushing
     - P1 and P3 are cascoded by PMOS with gates on ground, so both drains sit one cascode VSG above ground.
     - ``push`` at every corner.
   * - R6
     - VG slews from ground at wake, and the loop's right-half-plane zero threatens stability at the fast corner.
     - blocks wakeup
     - The loop amplifier has its own bias that does not depend on the loop, and D3 is held at ground in power-down and while VG is below threshold.
     - ``loop`` (59 to 71 degrees at tt, slow and fast), ``start`` and ``wake`` at every corner (13.1 to 22.2 us). The VG preset is not built yet (L6).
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
     - A whole-circuit run costs about 3 s of CPU a simulated microsecond at tt, so one settled run of about 60 us takes 3 minutes, above the one-minute aim. The clean-clone CI run took 78 minutes on 8 cores. Open.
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
     - ``wake`` runs at code 31, with every low bit set.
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
     - M1, MA and MB are cascoded, with drains held at one potential that does not follow VDDA.
     - ``push`` at every corner from settled periods: 0.507 % at tt, unmet and pending. Not fixed yet.
   * - L2
     - The op-amp load and P1:P3 give 4.4 mV and 1.6 mV sigma of offset, so two sigma moves I_A by 21% and 13%.
     - blocks trimmed_tempco_mismatch
     - Op-amp, P1:P3 and M1:M3 sized from the kit's mismatch coefficients for at most 4% sigma of I_A.
     - ``ftemp`` over the ten fixed-seed samples at tt. Sizing not changed yet, open.
   * - L3
     - trim, push and ftemp measured periods of the start-up transient.
     - blocks four rows
     - Every judged period is shown settled: the period before it agrees within 0.02%, and the bench prints that spread (``settle_spread_pct``). A record that cannot show it fails. Runs start as the part wakes, with PD high while the supplies ramp.
     - ``osc``, ``trim``, ``ftemp``, ``push``, ``wake`` and ``codestep`` print the spread beside each figure. Fixed.
   * - L4
     - A whole-circuit run took 338 s for 42 us at tt, with about 1,200 steps at every switching event from the 24-cell delay chain.
     - blocks the mismatch row in CI
     - The sequencer orders its switches from the multiplexer and steering levels sensed back after the level shifters, with no delay chain, and holds the trim code in latches (31 cells instead of 67).
     - ``osc`` at tt: 9,242 time points for 42 us, about 650 of them at each switching event, 133 s of CPU (2.6 to 3.2 s a simulated microsecond at tt, slow and fast). Better than before, but above the aims of 200 steps an event and 1.5 s a microsecond, open.
   * - L5
     - ftemp judged three temperatures only, with the curve pinned at two of them, and never tried the trim code's neighbours.
     - blocks both 2% rows
     - ftemp trims by the same neighbour search as trim, then judges -20, 0, 27, 55 and 85 C. The published curve is fitted to the five typical temperatures.
     - ``ftemp`` at every corner and sample, and ``make curve``. Fixed.
   * - L6
     - VG is pulled to ground in power-down and overshoots 27 to 30% at wake.
     - degrades wakeup
     - VG preset near its operating level at wake.
     - ``wake`` prints VG's peak over its final value: 38 % at tt. Not fixed yet, open.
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
     - Cascode gates from a replica branch fed by a copy of I1, and P1:P3 widened.
     - Not fixed yet, open (no cascode on M1 yet).
   * - L10
     - An op-amp sized for 0.3 mV sigma loads D3 and the mirror node and takes the phase margin to 15 to 30 degrees.
     - would break loop_stability
     - Op-amp at most 1.0 mV sigma with at most 0.3 mV from the load, loop recompensated.
     - ``loop`` at every corner, unchanged op-amp. Open together with L2.
