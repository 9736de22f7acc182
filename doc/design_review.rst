Design review
=============

The plan was reviewed against the specification before design work (R1 to
R11), a second set of cases was read against the plan (cases 1 to 3), and the
landed circuit, its benches and the plan's simulation budget were reviewed
twice more (L1 to L13, C1 to C5). For the R and numbered cases the plan and
the cell netlists were read. For the L and C cases the benches named in the
last column were also run. The last column gives, for each case, the run that
shows its status in this tree, or says that no run shows it.

Unless a row says otherwise, "the sign-off" is the clean-clone ``.ci/run`` of
commit 67ec724 on 2026-12-24, which ran ``signoff run -j 8`` on
``signoff/mobcore.toml``, ``signoff/shifters.toml`` and
``signoff/mocwakeclock.toml``, with every block of the whole circuit simulated
from its schematic and the sequencer in Icarus co-simulation in the long
command benches. The drawn core is judged alone in ``signoff/mobcore.toml``.
A clean-clone ``.ci/run`` of commit 4891710, with the same circuits, printed
the same figure for every row. Its wall and CPU times are not quoted, because
other runs shared the machine. Rows that quote ``refdc`` or ``refmatch`` cite
``make reference`` (``reference/reference.toml``, which CI does not run) at
commit 4891710.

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
     - ``trim`` measures codes 0, 31, 32 and 63 at every corner on settled periods: -22.41 to -22.31 % and +21.30 to +21.50 % of f(32), carry 31 to 32 of 0.60 to 0.64 % in the sign-off. doc/trim-scan.rst holds a scan of an earlier tree (``trim-scan`` in signoff/pending).
   * - R3
     - Gate-switched trim bits share charge with VG on a code change.
     - degrades trim
     - Trim gates never move. Drains are steered in ``trimsw`` and the code is taken at a falling CMP edge.
     - ``tests/seq/sequencer_tb.sv`` checks the code timing. ``codestep`` steps the code 31 to 32 mid-run at tt and fast: VG moves 0.019 and 0.027 mV, and the first full period after the step is within 0.0067 and 0.0088 % of the settled one (the sign-off).
   * - R4
     - A dump node at VDDA makes the shared charge follow the supply.
     - blocks supply_pushing
     - DUMP is one NMOS diode fed from eight bias units, near 1 V and not tied to VDDA.
     - ``push`` at every corner from settled periods: 0.064, 0.049 and 0.056 % at tt, slow and fast (the sign-off).
   * - R5
     - Unequal P1 and P3 drain voltages move I1 through the loop factor.
     - blocks supply_pushing
     - P1 and P3 are cascoded by PMOS with gates on ground, so both drains sit one cascode VSG above ground.
     - ``push`` at every corner.
   * - R6
     - VG slews from ground at wake, and the loop's right-half-plane zero threatens stability at the fast corner.
     - blocks wakeup
     - The loop amplifier has its own bias that does not depend on the loop, and D3 is held at ground in power-down and while VG is below threshold.
     - ``loop`` (58.9, 61.7 and 54.8 degrees at tt, slow and fast), ``start`` and ``wake`` at every corner: within 0.5 % 29.8, 30.1 and 33.6 us after PD falls, the slower of codes 0 and 63 (the sign-off). VG is preset at wake (L6).
   * - R7
     - A pure power law pinned at 27 C misses the trimmed curve by about 2% at both ends.
     - blocks both 2% rows
     - The curve carries a curvature term, is fitted to the trimmed typical run by ``make curve`` and held fresh by the row ``curve_fresh``.
     - ``ftemp`` prints the deviation against the published curve and against a pure power law at -20, 0, 27, 55 and 85 C. The curve (``data/ftemp_typical.json``) is published from the typical run.
   * - R8
     - With VDDD absent, level shifters settle at random and can leave the analog part on.
     - degrades margin
     - One detector gated by VDDD (``vdddabsent``) forces every level shifter to its power-down level.
     - ``pd`` with VDDD at 0 at the fast corner, ``lshift`` safe state of both shifter cells at every corner.
   * - R9
     - Overlapping multiplexer controls short CB to VR2.
     - degrades pushing
     - The multiplexer swaps while PRE_B still holds CB. CB is released only once the multiplexer's shifted select is sensed back, and CA is precharged only once the steering of MA is sensed, so VR1 never feeds both capacitors.
     - ``tests/seq/sequencer_tb.sv`` checks the order with the shifter skews swapped, and ``seqcells`` checks it on the cells. The charge lost at the swap is not measured.
   * - R10
     - About 150 whole-circuit runs at minutes each exceed the CI time.
     - degrades margin
     - The long benches run the sequencer in Icarus co-simulation, VG is preset at wake, every run ends once two periods agree within 0.02 %, and a trim search steps its codes inside one run.
     - The sign-off made 92 whole-circuit runs, 6,972 simulated microseconds, in 115 CPU-minutes, and the whole ``.ci/run`` took 19.2 minutes and 135.5 CPU-minutes on 8 cores (doc/simulation-cost.rst). Fixed.
   * - R11
     - Two crossings a period make 0.8 mV of comparator noise into 28 ns of jitter.
     - stretch row
     - Comparator noise below 0.57 mV rms.
     - ``jitter`` in the sign-off, schematic: 11.1 to 16.1 ns from the comparator's input noise alone. The ramp current's noise is not counted, and with it the period jitter passes 20 ns. Open (``period-jitter`` in signoff/pending).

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
     - ``wake`` runs at codes 0 and 63, the second with every trim bit set: the period is within 0.5 % 29.8, 30.1 and 18.4 us after PD falls at code 0 and 21.2, 22.9 and 33.6 us at code 63 at tt, slow and fast, and 37.2 us at code 0 at tt, 85 C (the sign-off).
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
     - ``refdc``: I_A moves 0.056, 0.060 and 0.047 % over 1.4 to 1.6 V at tt, slow and fast, and 0.031 % at ss, 85 C. ``push`` from settled periods in the sign-off: 0.064, 0.049 and 0.056 % at tt, slow and fast. Fixed.
   * - L2
     - The op-amp load and P1:P3 give 4.4 mV and 1.6 mV sigma of offset, so two sigma moves I_A by 21% and 13%.
     - blocks trimmed_tempco_mismatch
     - P1:P3 5.5u/10u, op-amp pair 20u/3u with a 5 x 4u/10u load, M1 and M3 as eight and six 3.2u/10u units, with the sums in the cell comments.
     - ``refmatch`` over the ten fixed-seed samples at tt: I_A spread 3.985 % sigma/mean, drift 0.344 %, op-amp offset 0.746 mV sigma (0.29 mV from the load, on an earlier tree). Met by the draw and with little margin (doc/failures/reference-mismatch-spread.rst); ``ftemp`` over the ten samples in the sign-off: largest departure from the published curve 0.12 to 0.53 %. Met.
   * - L3
     - trim, push and ftemp measured periods of the start-up transient.
     - blocks four rows
     - Every judged period is shown settled: the period before it agrees within 0.02%, and the bench prints that spread (``settle_spread_pct``). A record that cannot show it fails. Runs start as the part wakes, with PD high while the supplies ramp.
     - ``osc``, ``trim``, ``ftemp``, ``push``, ``wake`` and ``codestep`` print the spread beside each figure. Fixed.
   * - L4
     - A whole-circuit run took 338 s for 42 us at tt, with about 1,200 steps at every switching event from the 24-cell delay chain.
     - blocks the mismatch row in CI
     - The sequencer orders its switches from the multiplexer and steering levels sensed back after the level shifters, with no delay chain, and holds the trim code in latches (31 cells instead of 67). The long benches run it in co-simulation (L11).
     - The delay chain is gone. ``osc`` at slow in the sign-off: 738 steps at the busiest event and 4.23 s a simulated microsecond with the transistor sequencer, 226 steps and 1.26 s in co-simulation. Open against 200 steps an event, listed as ``simulation-cost`` in signoff/pending.
   * - L5
     - ftemp judged three temperatures only, with the curve pinned at two of them, and never tried the trim code's neighbours.
     - blocks both 2% rows
     - ftemp trims by the same neighbour search as trim, then judges -20, 0, 27, 55 and 85 C. The published curve is fitted to the five typical temperatures.
     - ``ftemp`` at every corner and sample, and ``make curve``. Fixed.
   * - L6
     - VG is pulled to ground in power-down and overshoots 27 to 30% at wake.
     - degrades wakeup
     - VG, VC and D1 are preset by switches at the rails while a detector on VG shows it below its operating level.
     - ``refwake`` in the sign-off: VG peaks 4.3, 0.9 and 8.7 % over its final value at tt, slow and fast. ``wake`` at codes 0 and 63 in the sign-off: VG peaks 5.2 and 5.0 % over its final value at tt, 1.0 and 1.0 % at slow, 10.1 and 10.9 % at fast, and the period is within 0.5 % 18.4 to 33.6 us after PD falls. Fixed.
   * - L7
     - The wake-up measurement took its settled period from an unproven record end and reported the start of the first in-tolerance period.
     - blocks wakeup
     - The settled period comes from a record end shown settled, the time reported is the one after which every period stays within 0.5%, and a record that ends while drifting fails. Tests cover records that settle early, late and never.
     - ``tests/test_measure.py`` and ``wake`` at every corner. Fixed.
   * - L8
     - The sequencer's 67 cells leaked 672 nA from VDDD in power-down at ff, 85 C.
     - degrades the power-down figure
     - 31 cells, no delay chain. The host's own buffers in the benches are on a supply of their own, so they are not counted.
     - ``pd`` at fast with VDDD present, at 1.08 V and absent: 274 nA from VDDD with VDDD present, 24.7 nA from VDDA at VDDA 1.6 V with VDDD 1.08 V (``signoff sim``). Improved, reported (L13).
   * - L9
     - A cascode biased from DUMP leaves M1 an 87 mV window at ss, -20 C, 1.4 V and moves 180 mV with the code.
     - blocks supply_pushing at slow
     - Cascode gates from a replica branch fed by two I1, independent of DUMP. P1:P3 widened. The dump switches of the idle mirror are 8u so that DB keeps its headroom at code 0.
     - ``refdc`` at 1.4, 1.5 and 1.6 V, codes 0, 31, 32, 63: least VDS - VDsat 53.1, 55.2 and 48.8 mV at tt, slow and fast, and 46.5 mV at ss, 85 C (doc/failures/reference-dump-steering.rst). Fixed.
   * - L10
     - An op-amp sized for 0.3 mV sigma loads D3 and the mirror node and takes the phase margin to 15 to 30 degrees.
     - would break loop_stability
     - Op-amp at 0.75 mV sigma with 0.29 mV from the load, Miller capacitor 4.5 pF.
     - ``loop`` at 1.4 and 1.6 V: 58.2 to 64.3 degrees at tt, 61.2 to 67.1 at slow, 54.0 to 60.6 at fast (ff, 85 C). Fixed.
   * - L11
     - A whole-circuit run costs about 4 s of CPU a simulated microsecond, 71 % of its steps in bursts of about 600 at each half-period event, and the clean-clone sign-off took 84.6 minutes and 635 CPU-minutes on 8 cores.
     - blocks CI
     - Sequencer in Icarus co-simulation in ``trim``, ``ftemp``, ``push``, ``wake`` and ``codestep``, with kit cells at its boundary and bridge delays from the transistor runs. VG preset at wake. Runs end on their settled proof. Every whole-circuit bench prints its CPU time, simulated time and accepted and rejected time points, and CI prints its wall and CPU time.
     - The clean-clone ``.ci/run`` took 19.2 minutes and 135.5 CPU-minutes on 8 cores, against 40 minutes and 180 CPU-minutes. ``wake`` at slow in the sign-off costs 1.08 and 1.00 s a simulated microsecond at codes 0 and 63, against 1.5 s, with 229 and 226 steps at its busiest event, against 200. Four attempts are recorded in doc/simulation-cost.rst. Cost met; the steps an event stay open (``simulation-cost``).
   * - L12
     - The untrimmed spread over the mismatch samples was 11 % sigma of f(32), and sample 4 needed code 0 and still missed 100 kHz by 1.37 %.
     - blocks trimmed_tempco_mismatch and trim yield
     - The reference repair (L2, L10) for at most 4 % sigma of I_A.
     - ``ftemp`` over the ten samples in the sign-off: the 27 C trim lands on codes 17 to 44 (row ``trim_code_mismatch``, 1 to 62), every sample within 0.094 to 0.293 % of 100 kHz (row ``trim_accuracy_mismatch``), and trimmed_tempco_mismatch reads at most 0.531 %. Each sample's frequency at the search's start code (28) is printed as ``start_freq_khz``, not at code 32. The major carry over the samples is not met: ``refmatch`` gives -0.041 to 1.239 % against 0.3 to 1.0 % (row ``trim_carry_mismatch`` in ``reference/reference.toml``, pending, one attempt in doc/failures/trim-carry-mismatch.rst). Fixed but for the carry.
   * - L13
     - Each level shifter's VDDD-absent detector conducts at a low VDDD, so pd at ff, 85 C, VDDA 1.6 V, VDDD 1.08 V draws 24.6 nA from VDDA.
     - degrades the power-down figure
     - One shared detector (``cells/vdddabsent.spice``) drives all twelve shifters. Fixed.
     - ``pd`` at fast (``signoff sim``, schematic): 2.68 nA from VDDA at VDDD 1.08 V (24.7 nA before), 0.72 nA at 1.32 V, 0.66 nA with VDDD absent; held by the row ``powerdown_vddd_low`` (at most 5 nA) in the sign-off.

Review of the simulation budget
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run and status
   * - C1
     - Icarus runs once a process, so a second transient in one ngspice session leaves the sequencer's outputs at zero.
     - blocks supply_pushing
     - Every co-simulated transient is its own ngspice process, ``push`` included, and a run whose log says that the simulation was already run or that the port counts mismatch fails (``FATAL`` in ``python/mocwakeclock/spicerun.py``, with tests).
     - ``push`` at tt, slow and fast in the sign-off, three runs each: 0.064, 0.049 and 0.056 %. Fixed.
   * - C2
     - An XSPICE device cuts trtol to 1 for the whole circuit, about 50 % more CPU.
     - blocks CI on 2 cores
     - ``set xtrtol=7`` in every co-simulated run and in the boundary bench.
     - ``osc`` at tt, slow and fast and every long-bench run of the sign-off. Fixed.
   * - C3
     - About 150 whole-circuit runs at the plan's 1.2 s a microsecond leave no margin in 180 CPU-minutes.
     - threatens CI on 2 cores
     - Equivalence run folded into ``osc``. The search stops where the estimate lands within a quarter step of the target, so most trims confirm their code in one run.
     - The sign-off made 92 runs of 6,972 simulated microseconds at 0.82 to 0.92 s a microsecond on average by co-simulated bench, 115 CPU-minutes. Fixed.
   * - C4
     - Judging from 12 us after PD release is too early at the hot corners.
     - blocks the fast-corner runs
     - Every run is checked once a period from 12 us plus three estimated periods and ends only when two periods agree within 0.02 %, with a cap of 400 us.
     - ``wake`` prints the time to 0.02 % agreement: 54.9 and 45.3 us at tt, 51.1 and 43.1 us at slow, 50.5 and 54.1 us at fast (codes 0 and 63), and 53.3 us at tt, 85 C (code 0), all in the sign-off. Fixed.
   * - C5
     - A bridge edge into a kit buffer is the kind of source edge that made PSP return NaN.
     - blocks CI whenever a run stops
     - The ``boundary`` bench sends edges through bridge, buffer, level shifter, sense cell and inverter and back, and the sequencer's bridges keep 100 ps edges.
     - ``boundary`` at tt, slow and fast, at the co-simulated runs' step control: 965 edges each, none lost (row ``boundary_edges_lost``), and no co-simulated run of the sign-off stopped. Fixed.
