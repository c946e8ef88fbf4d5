Design review
=============

The plan was reviewed before design work by reading and hand calculation; no circuit was simulated in
that review. Each finding gave a failing case, and the plan was changed to remove it. The table lists the
findings, the fix now in the design, and the test or run that covers each. A finding whose test is not
built yet says so, and its part stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At preset a cell follows its skip input, so with cell 2 taking tap 16 in every lap a launch into an
       empty line dies at tap 2 and cold start ends in cal_fail.
     - serious
     - Cells 1 and 2 are both multiplexer cells on one select; cells 3 to 16 carry the select devices as
       dummies.
     - Line bench: one launch into the empty line at the fast end (band 0, vc 0.30 V) and the slow end
       (band 3, vc 0.90 V) at every corner, with the product's tap loads (rows ``launch_laps``,
       ``launch_after_lap8``, ``launch_runts``); make line-sweep adds both ends of every band at tt. Met at
       every corner on this version's line (8 whole laps, no runt), where the earlier line's pulse died in
       lap 6 to 8 at vc 0.30 V.
   * - R2
     - The first replica cell sees the fresh pulse on both inputs, so two replica cells space the launch
       edges by (1-w) d0, a DNL of 0.31 LSB at the slow corner.
     - serious
     - launch_skip and launch_main are the last taps of a six-cell launch chain.
     - Line bench ``launch_spacing_error_ps`` at the lock point: 4.5 to 11.2 ps in the mismatch samples
       and 7.7 ps at tt in make line-sweep (open); DNL and INL over the 128 steps from gated_main to the
       128th edge in the mismatch samples.
   * - R3
     - At lock the launch flag is set at 136 tD while a level clear from c = 7 still holds it, so the new
       pulse leaves after one lap.
     - serious
     - L1 is the difference of two toggles: one per accepted launch's trailing edge, one per 6 to 7 count.
       Set and clear are separate edges and never race.
     - make line-sweep at tt: three launches after the lock launch, each made 8 whole laps, but they came
       151 to 260 ps after lap 8's trailing edge instead of at it and 50 ps either side, so the case is not
       covered yet (pending ``line_launch_tests``). The cycles bench at every corner is not built yet.
   * - R4
     - A launch cut by the select leaves a runt that empties the line, and the PFD stays falsely paired.
     - serious
     - accept is latched while launch_skip is low; both launch gates are latch-based. The PFD is reset by
       line_reset and cp_en, and is armed once each accepted launch (see case 4 below).
     - make line-sweep at tt: four second launches entered whole with no runt, but all came 59 to 185 ps
       after the launched flag fell, so the accept instant was not bracketed (pending
       ``line_launch_tests``). The logic bench case with fb lost is not built yet.
   * - R5
     - A lost reference edge leaves UP on until the logic drops cp_en, and vc rails.
     - serious
     - An UP pulse longer than about 6 ns drops the pump and holds the PFD reset until cp_en rises.
     - Pump bench ``vc_step_missing_ref_mv``. The logic bench case is not built yet.
   * - R6
     - Kit flip-flops give a 280 to 430 ps PFD reset overlap, so pump mismatch alone adds 19 to 29 ps of
       static error.
     - serious
     - Hand-drawn sg13_lv PFD with a 120 to 200 ps reset path; pump currents matched within 2 %.
     - Pump bench ``reset_overlap_ps``, ``pump_mismatch_pct`` and ``static_error_ps`` at each corner.
   * - R7
     - RC moves 0.74 to 1.31 times over the corners, more than interpolation alone can span.
     - serious
     - A 2-bit band of switched load capacitance, chosen at start-up.
     - make line-sweep: every band at vc 0.30, 0.60 and 0.90 V and ``band_overlap_ps`` at tt; the line
       bench in CI runs the two ends of the range at every corner. The sweep at ss and ff and the logic
       bench case where no band fits are not run yet.
   * - R8
     - A whole transistor loop takes 25 to 40 minutes at typical and more elsewhere.
     - serious
     - The whole transistor loop settles at the typical corner only; the settle and cycles runs stand in
       at every corner.
     - Loop bench (``cpu_minutes``, ``ms_per_point``, ``bench_cpu_minutes``). The settle and cycles benches
       are not built yet.
   * - R9
     - Coherent edge offsets over eight laps shrink the line's pulse to 350 to 390 ps.
     - serious
     - The selector sets on edge n and clears on edge n+8.
     - Line bench ``lap8_width_ps`` at the samples' point: 343 to 626 ps in the mismatch samples on this
       version's line, against the plan's 350 ps (open in one sample; the samples' point is not the loop's,
       pending ``line_running_figures``). The selector rows are not built yet.
   * - R10
     - The lap code changes while taps 1 to 8 are high, so a plain gate passes two short pulses for 56
       codes.
     - serious
     - Every gate on a tap is latch-based and retimes its lap match on its own tap's trailing edge.
     - The selector bench over all 128 codes is not built yet.
   * - R11
     - Preset to vss leaves 0.3 V in which w does not move.
     - moderate
     - vc is preset to 0.30 V.
     - The loop_cap preset to 0.30 V settles within 150 ns from either rail (a trial deck outside
       signoff, not kept). The model's cold-start time, which must start from it, is not built yet.
   * - R12
     - The current budget did not add up.
     - moderate
     - The budget counts the replica chain, input stage, decodes and level shifters.
     - The loop bench prints ``power_mw`` over its settled periods; the power row's cycles bench and the
       current of each block are not built yet.

Findings on the first loop
--------------------------

The first transistor loop was read again, with its netlists, benches and records, and without new
simulation. The table gives the state of each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The reference path is one launch gate short of the ring path, so the wrap step is tD + g, about
       0.45 LSB of DNL in every sample.
     - serious
     - A dummy launch gate (a lap_gate with its enable held on) sits ahead of the reference gate, loaded by
       one alt pair of a mux cell and 4 fF a side, since the reference gate's own input pair stands for the
       second pair that gated_main drives. It takes 33.3 ps against the launch gate's 30.5 ps.
     - Loop bench at tt: ``wrap_step_ps``, ``dnl_lsb`` and ``inl_lsb`` over the 128 steps of the last settled
       period from gated_main, wrap included (``measure.period_edges``), and ``launch_gate_ps`` against
       ``dummy_gate_ps``.
   * - L2
     - The line bench tuned an unloaded line, so its lock vc sat 80 mV above the loop's and the fast end
       at ss moved above 62.5 ps.
     - serious
     - The line bench carries the selector with its output buffer and load on the taps, the counter clock
       and feedback gate on tap 16, the reference gate and converters and the PFD's arm input. The cell is
       not resized in this version: a resized cell met the fast end and the ceiling at ss but took the
       slow end at ff below 71.0 ps (Design failures, Pulse dying at the fast end of the range).
     - Line bench at every corner: the fast end at ss is 55.5 ps on this version's line (switched
       gate-oxide band capacitors, smaller fixed loads). The model bench's loaded line decks put band 3's
       lock at tt at 0.514 V against the loop bench's 0.545 V, since they launch into the idle line (pending
       ``lock_vc_agreement``).
   * - L3
     - The loop bench divided the tap 16 rises of 8 periods by 7 and printed 9.14 laps.
     - serious
     - Rises counted per period from launch k + 8 tD to launch k+1 + 8 tD, exactly 8 in every settled
       period.
     - ``measure.lap_counts`` and ``worst_count`` with tests of 7, 8 and 9 laps; loop bench ``laps``.
   * - L4
     - The loop bench paired edges from power-up by nearest edge and printed a first error of 8.9 ps where
       it was about +300 ps.
     - serious
     - Edges before the first reference dropped; each 128th edge paired one to one with the reference of
       the launch after its own; a missing or doubled edge fails.
     - ``measure.pair_edges`` with tests of a known sequence, a missing and a reused edge; loop bench
       ``first_error_ps`` (at least 100 ps).
   * - L5
     - The line bench's lock run started every node at 0 V and failed at every corner and sample.
     - serious
     - Supplies ramped, vtoi's nets preset, line_reset held 30 ns before each launch, one deck a point.
     - Line bench at tt, ss, ff and in the 10 samples.
   * - L6
     - Power is 61.4 mW against 60 mW.
     - moderate
     - Not made in this version; the dummy launch gate and its load add about 0.86 mA.
     - Loop bench ``power_mw`` at tt (pending ``power``); the cycles bench and the measured current of each
       block are not built yet.
   * - L7
     - Level-shifted lower pairs reach 1.7 to 2.0 V collector to emitter at ff.
     - moderate
     - Not mended yet.
     - The line, pump and model benches print ``npn_vce_max_v``, the largest collector-to-emitter voltage of
       any npn13G2 over their runs (``ngspice.npn_devices`` with tests), at every corner. The loop bench
       leaves it out (pending ``loop_vce``).
   * - L8
     - The loop bench passed its 110-minute limit on a clean clone, holding 6.5 GB.
     - serious
     - The loop bench saves only what it reads. Its step is now set by the error control (trtol 3 under a
       50 ps ceiling with chgtol 1e-17; Step settings), which takes the 30 ns start in 910 points. It runs
       17 periods, and the loop run starts first in CI and may take 80 CPU minutes.
     - Each bench prints ``bench_cpu_minutes`` and ``bench_memory_mb``; the README's table of CI's own run.

Cases from a second review
--------------------------

A second reading of the plan and the specification, again without simulation, gave six more cases. The
table says what the design does about each now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - The lap counter moves at tap 16's trailing edge, one cell delay before tap 1's trailing edge, so a
       lap match retimed on tap 1 can take the old count and set code 17 a lap late. The width and count
       rows would still pass.
     - serious
     - The selector latches a second lap code while tap 15 is high and uses it for taps 4 to 11; taps 12
       to 16 and 1 to 3 use the counter's code, so every gate has at least 4 tD from a code change to
       its closing edge. Still open: code 12 moves 3.7 ps when the code comes 200 ps late, and the
       counter's clock-to-code delay reaches 237 ps at ss.
     - Behavioural-tap runs of 14 codes at tt and 7 at ss and ff, outside signoff. The selector bench
       checking the output edge of all 128 codes is not built yet.
   * - 2
     - The band search picks the slowest band still early at vc 0.30 V, so a chip can lock near 0.31 V
       and lose lock when warming slows the cells.
     - serious
     - The loop capacitor has a second preset level, about 0.40 V (search), and dll_ctrl runs the band
       search there, keeping the slowest band early by more than the lock window, then presets 0.30 V to
       acquire.
     - Logic bench: the band search's cases, cal_fail with the reference outside every band at both ends,
       and the model's controller agreeing with the RTL cycle by cycle. Hold bench (tt at -40 and 125 C,
       row ``band_hold``): band search at one end, the chosen band at vc 0.35 and 0.85 V at the other; on
       this line it stops where a launch dies before lap 8 (pending ``band_hold``).
   * - 3
     - A change from code 127 to code 2 at the period boundary loses a rising edge, because the new set
       arrives while the old pulse is still high; 127 to 8 leaves a 62.5 ps low time.
     - serious
     - To be built with the code load path: a change that brings successive rising edges closer than 16
       LSB goes through code 64 for one period.
     - Not built yet (selector code-change bench, with 127 to 2 and 127 to 8 as fixed cases).
   * - 4
     - With a reference mask that lifts on the first fb edge, a restart with a late line pairs the fb edge
       with the wrong reference, so recovery from HOLD times out.
     - serious
     - The PFD is armed by the lap counter at c = 2 of each accepted launch, ignores edges before that,
       and disarms after one ref and fb pair. The mask is gone.
     - Restart bench (whole transistor deck at tt, row ``pfd_late_restart``): a restart from line_reset
       with vc at the slow end of band 3, a line 1.7 periods long; every phase detector pair matches the
       launch-after pairing (0 wrong pairs, outside CI on this version). The logic bench's late-restart
       case locks again.
   * - 5
     - The 7-bit code crosses from the 20 MHz clock to the selector with no handshake, so the selector
       can take a mixture of old and new bits.
     - serious
     - To be built with the code load path: a load toggle synchronised to launch_main, capturing the
       stable code once for both paths.
     - Not built yet (the first-cut selector takes a static code).
   * - 6
     - After one missing reference edge the UP guard holds the PFD off until cp_en rises, and ACQUIRE
       keeps cp_en high, so the loop times out and recalibrates.
     - serious
     - cp_en is low for the first cycle of every entry to ACQUIRE, and three flagged samples in a row in
       ACQUIRE drop it for one cycle, since the guard also trips on an edge lost while ACQUIRE pumps.
     - Logic bench: one missing reference edge in LOCKED and 3, 6 or 9 cycles into ACQUIRE each lock again
       without recalibrating; cp_en low for exactly one cycle at each entry.

Findings on the logic, model and corners
----------------------------------------

The version with the control logic, the model, the settle and cycles benches and the mended pump was read
again with its netlists, benches and records, and run once as CI runs it on a clean clone; two findings
(C7, C8) come from runs, and G1 to G5 from a reading of the plan as amended after it. The table gives the
state of each finding in this version.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Code 0 is the 128th edge, so the static error s lands whole in the step from code 0 to code 1, and
       the line bench's DNL, fitted from gated_main, never sees it (wrap step 53.0 ps at 23.1 ps settled).
     - serious
     - DNL and INL at the selector's 128 codes from the whole deck's last locked period, wrap included; s
       split into the pump's zero and the difference of the feedback and reference paths; the per-slice
       trim takes it out later.
     - The cycles bench prints them (``measure.code_edges``, ``measure.offset_split``, with tests) in CI at
       every corner, held by the stretch rows ``code_dnl`` and ``code_inl``. In CI's run of 8da6b30 (schematic) they
       gave 0.90 and 0.97 LSB with s = -29.2 ps at tt and 0.73 and 0.80 LSB with s = -22.8 ps at ff, while
       the line was still warming after its idle start, so not a settled lock; at ss the bench stops on a refused launch (Design failures, Launch refused
       near the lock at ss). The loop bench prints ``wrap_step_ps`` from gated_main at tt.
   * - C2
     - A launch that dies in ACQUIRE after arming the phase detector relaunches every 300 ns for ever:
       each relaunch cleared the ACQUIRE timer.
     - serious
     - dll_ctrl's ACQUIRE time-out (40 cycles) counts from the entry to ACQUIRE across every relaunch; a
       relaunch presets vc again; the third time-out gives cal_fail. The new ``gear`` output is high in
       ACQUIRE.
     - Logic bench cases ``feedback_lost_for_good`` (cal_fail 2900 ns after the loss),
       ``launch_dies_in_acquire`` (three stays of exactly 40 cycles, then cal_fail),
       ``timeout_across_relaunches`` and ``controller_agreement_relaunch``; every case checks that no stay in
       ACQUIRE passes 40 cycles and that every relaunch presets vc. The circuit half, no launch dying
       anywhere in the range: the line bench's launches at both ends of the range at every corner and in
       the ten samples make 8 whole laps on this version's line; the samples are not yet at the loop's
       point (pending ``line_running_figures``).
   * - C3
     - The model's loop gain is about a third of the transistors' (beta 0.076 against 0.21 at tt).
     - serious
     - The model takes the pump's charge a pair from its measured table in both gears
       (``model.ChargeTable``, with tests); the loop capacitor has seven units, 8.98 pF on vc, for beta 0.10
       at tt (0.103 in CI's run of 94cc0b2). The gap was the line's warm-up after its idle start and the pump's charge, which is not linear
       in the error (Design failures, Loop gain on transistors). K still comes from single launches in CI.
     - Model bench in CI (beta and bandwidth in both gears at every corner, README); the cycles bench in CI
       at every corner compares the model with the transistors on an 80 ps and a 1 ns step: within 1.23 %
       of the step at tt and 4.49 % at ff (CI's run of 8da6b30, schematic), not measured at ss (pending ``model_agreement``,
       ``line_running_figures``).
   * - C4
     - The line's figures come from one launch after 30 ns of idle at band 0, 0.575 V, where the loop never
       runs.
     - serious
     - Tried: line and model benches with every such figure from the third of launches one period apart, at
       the band that the search keeps and the lock vc by a secant. They cost 40.9 and 38.1 CPU minutes at tt
       at the cheapest step setting that holds the figures, and launches 3 and 4 still differ by 15 ps
       (Design failures, Line figures on launches one period apart over budget).
     - Not in CI; the benches keep single launches (pending ``line_running_figures``).
   * - C5
     - At ss the counter's direct lap code reaches tap 12's gate at or after the latch closes.
     - serious
     - See G5.
     - A selector deck with codes 4, 8, 12, 15, 28 and 124 held still showed it on the present selector at
       ss: code 28's set came a lap late and code 124 lost its sets and clears (Design failures, Lap codes
       retimed on taps 2 and 10). Not in the product (pending ``selector_retimed_codes``).
   * - C6
     - The selector and output buffer ran every npn13G2 with selft=0, unrecorded.
     - moderate
     - Removed: every device runs the kit's model with its self-heating.
     - No selft in ``spice/`` (the before-stop check greps for it); the loop and line benches run with it.
   * - C7
     - ngspice's default chgtol (1e-14 C) switches its truncation-error control off, so the ceiling alone
       sets every step.
     - serious
     - Every transient deck takes chgtol 1e-17 C with a trtol and a ceiling from ``ngspice.stepping``
       (Step settings): 3 under 50 ps for the whole core and every bench's line decks (the line bench's
       own took 0.3 before, and was run beside it at tt on both ends and two samples), 1 under 50 ps for
       the pump.
     - ``tests/test_steps.py`` and ``tests/test_ngspice.py`` hold the decks' analysis lines; each setting
       was run once beside half its tolerance (Step settings, with the figures).
   * - C8
     - The loop run started 28 minutes into CI.
     - moderate
     - The locked limits list the closed-loop rows first (copied again; no limit changed).
     - CI's run of this version: the loop run's start and CPU minutes against the wall time (README).
   * - C9
     - The typical loop was still settling when its bench stopped.
     - moderate
     - The loop bench runs 32 periods in the acquisition gear; in CI's run of 94cc0b2 the last period moved
       0.07 ps and the 8 averaged periods wandered 3.2 ps. It does not fit the settled value.
     - Loop bench at tt prints ``wander_ps`` and ``last_change_ps`` beside ``settled_error_ps``
       (``measure.settling`` with tests); the project's row ``loop_settling`` holds the last change to 1 ps.
   * - G1
     - A 2x acquisition gear breaks 6.25 MHz at ff.
     - serious
     - Five identical pump slices on cp_en and two more on gear (7:5); the model bench prints both gears.
     - Row ``bandwidth_acquisition`` (6.25 MHz, every corner, model bench in CI); the gear's ratio at the
       pump's zero is under its DC ratio (Design failures, Gear ratio at the pump's zero).
   * - G2
     - Halving Icp doubles the static error.
     - serious
     - beta comes down by a larger loop capacitor (four units to seven), Icp stays about 47 uA at tt.
     - The pump bench's static error at every corner and in the samples (CI, README).
   * - G3
     - Acquisition runs on the pump's DC current, not its slope.
     - serious
     - The pump bench's charge tables: errors of 10 ps to 4 ns late and to 3 ns early (the up guard at ff
       stops earlier, Design failures, Up guard at ff), at 0.35, 0.55 and 0.85 V, in both gears; the model
       bench takes its own at the search level and the lock vc.
     - Pump and model benches in CI at every corner; the cycles bench's 1 ns step, in CI at every corner.
   * - G4
     - The gear alone does not make the typical loop cheaper.
     - moderate
     - The loop run starts first in CI and may take 80 CPU minutes.
     - The loop bench runs the whole deck in the acquisition gear, 32 periods; CI's run of this version
       (README).
   * - G5
     - The lap code's margin moves with the pulse width.
     - serious
     - Tried: codes retimed by flip-flops on taps 2 and 10; at tt 12 of 24 edges were wrong, and at ss the
       counter's code comes too late for tap 2 (Design failures, Lap codes retimed on taps 2 and 10). Then
       on taps 3 and 11 with the gate groups moved two taps on: no wrong edge at tt (code 12), ss and ff,
       margins at least 159 ps, but its current against the power row, its deck's cost and a whole-loop run
       are open (Design failures, Lap codes retimed on taps 3 and 11). A third, at lower mirror ratios on
       the cascoded selector, adds about 0.52 mA; ff and the power-up are open (Design failures, Lap codes
       retimed at lower mirror ratios). All three kept out of the product.
     - Not built (pending ``selector_retimed_codes``).

Findings on the true-gain version
---------------------------------

The true-gain version was read again with its netlists, benches, model and the pump's charge tables from a
clean-clone CI run; one run (the loop deck with cp_en held low) tested D1. The table gives the state of
each finding in this version.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The loop bench's step was mostly the line's warm-up: with the pump held off its error fell from 114
       to 42 ps by itself.
     - serious
     - The loop bench warms the line near its lock (six periods with the pump off, three on) at the
       period less 105 ps, then steps the reference to the period T, so vc must move until 128 tD is T
       again (a phase step alone lengthens one period only; Design failures, Loop bench on a period step).
       The cycles bench runs four periods at T before its steps, ten periods in all.
     - Loop bench at tt: the measured step (at least 100 ps), each period's error, the periods to a tenth
       of the step, and a failure when the error never stays within a tenth. The same deck with cp_en held
       low failed the bench (a patch to a copy, run once; Design failures, Dead pump on the stepped loop
       bench). The cycles bench prints its warm-up's last change.
   * - D2
     - The model's up guard was typed at 6 ns, and the transistors' was 3.80 ns at ff, under the longest
       normal UP pulse.
     - serious
     - The PFD's guard is an npn13G2-referenced current into a cmim capacitor, tripped at the same Vbe,
       so Vbe's temperature slope offsets the RC corners; the model takes the measured guard and counts its
       trips.
     - Pump bench at every corner, the project's row ``up_guard`` (4.5 to 7.5 ns); the model bench prints
       ``guard_trips`` in its cold start; tests of the trip count.
   * - D3
     - The acquisition gear lowered the loop gain at high vc (slope ratio at the zero 0.59 to 1.00).
     - serious
     - Tried: seven named slices on one switch drive with the gear at the gear slices' sources, ratio
       1.41 to 1.43 everywhere, but the idle slices' switch charge pushed the static error at ff to
       27.9 ps (Design failures, Seven slices on one switch drive). Kept out. A third attempt switches
       the gear slices' vc side, 1.345 to 1.379 with the met pump rows held (signoff sim of 2e94929,
       schematic), but lowers the LOCKED bandwidth at tt to 1.89 MHz and is not run in the whole loop. Kept out.
     - Pump bench prints the slope ratio at the zero at 0.35, 0.55 and 0.85 V; rows
       ``pump_gear_slope_low`` and ``pump_gear_slope_high`` (1.3 to 1.5), missed and pending.
   * - D4
     - npn13G2 over 1.6 V collector-to-emitter in the selector, the output buffer and the lap counter.
     - serious
     - A cascode npn13G2 with its base at vcc on each lower pair whose collector sits on a load, in the
       selector, output buffer, lap counter, lap gate and pulse former; the lap counter's reset device is
       a hv nmos on the tail.
     - The line, hold and loop benches print the largest voltage with its device; rows ``line_npn_vce``
       and ``hold_npn_vce`` (1.6 V).
   * - D5
     - m= on the project's own charge_pump_slice.
     - moderate
     - Five and two repeated slice instances on the same nets in place of m=5 and m=2; the seven slices
       on one drive (D3) stay out.
     - ``tests/test_spice_instances.py`` fails on any instance of a spice/ subcircuit that carries m=.
   * - D6
     - The LOCKED bandwidth spread 0.72 to 3.55 MHz over the corners.
     - serious
     - Tried: loop capacitor units on the band, 1.02 to 3.51 MHz, but the missing-reference step in band 0
       at ff passes 60 mV with the new up guard (Design failures, LOCKED bandwidth at ss against the
       missing-reference step). Kept out.
     - Model bench at every corner, the project's row ``bandwidth_locked`` (1.0 to 4.0 MHz), missed at ss
       and pending.
   * - D7
     - Successive periods alternate, a 62.5 MHz spur on every slice's clock.
     - moderate
     - Cause not found; the alternation sits in the ring's 128 tD and the launch gate, not in vc or the
       reference path (Design failures, Odd-even alternation of the settled loop). Line decks with vc held
       showed none, and the estimator reads part of a decaying warm-up as alternation (same entry).
     - The loop bench prints the odd-even difference of its settled periods with the trend taken out
       (``measure.odd_even_difference`` with tests); the datasheet gives it.

Findings on the budgets before the line is drawn
------------------------------------------------

The budgets were worked by hand against the work still to come (the drawn line, the jitter estimate, the
selector's code changes, the logic flow and the four faults), with a few runs: a line deck with more tap load
(E1), a DC sweep of vtoi (E2), a small thermal-node deck (E6) and the loop bench with the pump held off (E7).
The table gives the state of each finding in this version.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The fast end at ss has about 1.3 ps to spare (55.5 against 56.8 ps) and a tap node gains about 0.6 ps
       of cell delay a fF, so the extracted line would miss it, and current to mend it breaks power.
     - serious
     - Not built: wire loads from the planned placement, the fixed gate-oxide loads traded against them, the
       width chain loaded like a tap.
     - The line bench's delay rows at every corner on the new estimates, then on the extracted line; the power
       row.
   * - E2
     - At ss the lock sits on the flat end of vtoi (K 6.3 ns/V against 10.4 at tt), and a slower extracted line
       pushes it further, toward the lock time's limit.
     - serious
     - Not built: the fast-end margin of E1, the pump's charge slope at the zero made to follow its DC
       current, or a steeper w(vc) at high w.
     - The line bench's K and w at each corner's lock; the model bench's LOCKED bandwidth (1.0 to 4.0 MHz)
       and lock time at every corner.
   * - E3
     - The retimed lap codes and the code registers need 1.7 to 3.0 mA more than the 0.36 mA left under 60 mW
       at tt.
     - serious
     - Not built: each block's current measured and cut outside the ring, a budget a block summing to at most
       57 mW.
     - The power row at tt with the retimed codes and the code registers in; each block's current in the
       datasheet (pending ``block_currents``).
   * - E4
     - The line's thermal jitter alone may nearly fill 1.5 ps (about 0.93 ps from the loads by hand, 1.3 to
       1.6 ps with the devices).
     - serious
     - The estimate is built on the schematic line: impulse sensitivities from charge kicks on four ring
       cells, each node's noise from ``.noise`` at the cell's bias points, vtoi through vc and out_buffer,
       combined through the loop's transfer. It gives 2.57 ps at tt and 2.42 ps at ss, the line's thermal
       noise 2.2 ps of it (datasheet, Results). Not mended: the cell's tails are not degenerated and the
       1.5 ps is not divided again (pending ``jitter``).
     - The model bench's ``jitter_rms_ps`` with each source's share at every corner; the method's
       known-answer tests (``tests/test_jitter.py``, ``tests/test_noise_decks.py``); ``doc/jitter.png``.
   * - E5
     - CI has no room for the line's analog configuration, the four faults, the selector bench and the jitter
       decks (about 300 CPU minutes on 634).
     - serious
     - The README keeps CI's table of runs, measured and planned, with the plan for fitting them.
     - CI's own run: wall time, CPU minutes a run and in all (pending ``run_budget`` and
       ``cycles_run_cost`` while over); the clean-clone run of e00ba73 took 76 minutes and 560 CPU minutes,
       the cycles run at ff 66.5 (README, CI's runs).
   * - E6
     - The cycles bench compared the model with a line still warming after its idle start, and the loop bench
       spent 9 of its 34 periods warming.
     - serious
     - Every whole deck starts warm: each npn13G2 thermal node held at its running rise (rth times its mean
       power over one period of a pre-run) until the first launch, the lap counter's bias at its operating
       point (Design failures, Cycles bench warm-up; Lap counter bias at the launch). The loop bench warms for
       four periods. At ss the warm deck showed the pulse widening from lap to lap until lap 8 beat fb_en
       (Design failures, Pulse widening at ss); open.
     - Cycles bench at every corner: the largest change of the periods at T from the third on
       (``warm_change_max_ps``), 2.29 ps at tt and 2.40 ps at ff, ss stopped before the step (signoff sim of
       3a16fe7). The loop bench's dead-pump case failed it again (Design failures, Dead pump on the stepped
       loop bench).
   * - E7
     - 128 tD depends on the previous period's error, which the model leaves out: the first error after the
       step comes and goes by about 36 ps with no pump.
     - serious
     - Measured, not yet in the model's CI line: line decks of launches one period apart with the spacing
       stepped, each 128 tD fitted against its prior error (Design failures, Line memory of the prior
       error). The first-order term does not fit at tt (35 ps rms), and what carries is the width that the
       pulse before leaves; the model has the term (``memory``, default 0) with tests. Not reduced in the
       circuit.
     - The memory bench at tt, ss and ff (``make memory``, outside CI, 13 to 29 CPU minutes a corner);
       pending ``line_memory``.
   * - E8
     - From power-up the replica loop settled in over 1 us, so at ss early pairs lowered vc.
     - serious
     - Replica loop preset with vc. Under long up pulses the replica node sagged; the trim now watches a
       replica branch, and a buffer holds the node at vc.
     - Rows ``cold_start_replica``, ``cold_start_rise``, ``cold_start_lock``: the model bench's cold start,
       closed through the line's measured curve, gives the model its shares.
   * - E9
     - At vc 0.85 V and vdd 1.14 V the replica buffer's nmos pair ran in triode.
     - serious
     - The pair folds into pmos cascodes.
     - Rows ``static_error_fast_hot_low_supply`` and ``static_error_slow_cold``, the pump bench at those
       crossings; slow and cold misses, pending.
