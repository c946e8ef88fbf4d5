# modulophase

modulophase is a 128-phase clock generator IP for the sampling clocks of a time-interleaved ADC on IHP
SG13G2. A delay-locked loop locks a cyclic npn13G2 CML delay line of 16 cells to a 125 MHz reference. One
pulse laps the line eight times a period, so the 128 cell outputs of a period fall 62.5 ps apart (1 LSB).
Each ADC slice takes one of them per period through a glitch-free phase selector driven by a 7-bit code.

## Block diagram

```
 ref_clk ─► pulse_former ─► line: launch chain ─► launch_skip, launch_main ─► ring (cells 1, 2 mux_cell; 3..16 delay_cell)
                             │  width chain             │ launch_main              │ taps 1..16      ▲ i_main, i_skip, band
                             ▼                          ▼                          ├─► selector ─► out_buffer ─► slice clock
                                          lap_gate (en held) ─► cml2cmos ─► ref    │      ▲ code, lap code
  tap 16 ─► lap_gate (fb_en) ─► cml2cmos ─► fb ───────────────────┐                ▼ tap 16
                                                                  ▼         lap_counter (Gray c, L1, accept, arm)
          pfd (armed at c = 2, UP guard) ─► charge_pump ─► vc (loop_cap, preset 0.30 V) ─► vtoi ─► i_main, i_skip
          lock_detector (early, late, ref_seen, fb_seen)
```

Every analog block is one hand-written SPICE subcircuit in `spice/`. HBT blocks run from vcc (2.5 V) and CMOS
blocks from vdd (1.2 V). `spice/dll_core.spice` instantiates them all; it is the top level of the benches and
not a listed cell.

## Results

Every figure below comes from a schematic simulation with estimated wire loads; nothing is drawn or
extracted yet. The run is named as bench and corner (tt, ss, ff as in the specification's corners table).
Unless a row says otherwise, all come from a clean-clone run of `.ci/run` (`signoff run
signoff/modulophase.toml`, whole) of commit b2a9020 on this machine (CI=true, empty HOME, 8 cores), the pump
with its folded replica buffer (Design failures, Replica buffer at the top of vc's range). Its verdict was
`SIGNOFF OPEN` after 95 minutes: every miss stood in `signoff/pending`. A clean-clone run of d40d538, whose
changes after b2a9020 are documents, pending text and one bench refactor, gave every row the same figure
(`SIGNOFF OPEN`, 96 minutes). A figure in brackets that names
another run is an earlier version's, for comparison. The line bench's decks hold no pump, and its figures
are those of the runs before the fold.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 41.2 ps | 55.5 ps | 31.9 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 92.0 ps | 116.1 ps | 74.4 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at both ends; runts; pulses after lap 8 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.37 V | 1.15 V | 1.52 V | at most 1.6 V (project's row) | line bench |
| DNL, 10 mismatch samples at band 2, vc 0.584 V | 0.085 to 0.152 LSB | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.109 to 0.205 LSB | | | at most 0.5 LSB | line bench |
| launch spacing error; lap 8 width at tap 16, the same samples | 5.7 to 11.9 ps; 241 to 533 ps | | | 350 to 650 ps planned | line bench |
| static phase error, worst over vc 0.35 to 0.85 V | 13.5 ps | 15.7 ps | 12.9 ps | at most 25 ps | pump bench (16.5, 18.1 and 17.7 ps before the fold, clean-clone run of 2fc1cf6) |
| static phase error at the crossings fast and hot at low supply (ff models, 125 C, vdd 1.14 V) and slow and cold (ss models, -40 C), worst over vc 0.35 to 0.85 V | | 28.6 ps, slow and cold (pending `static_error_slow_cold`) | 10.8 ps, fast and hot at low supply | at most 25 ps (project's rows) | pump bench's static decks (`pump_static`; 40.6 and 52.8 ps before the fold, signoff sims of fcf1002) |
| static phase error, 10 mismatch samples | 7.3 to 35.6 ps, 2 over 25 ps (pending `static_phase_error_mismatch`) | | | at most 25 ps | pump bench |
| PFD reset overlap | 181.1 ps | 252.6 ps | 132.4 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch, LOCKED and acquisition gear | 0.79 % and 1.18 % | 3.45 % and 3.80 % | 0.50 % and 1.05 % | at most 2 % (LOCKED gear) | pump bench |
| Icp (up), LOCKED and acquisition gear | 43.9 and 61.3 uA | 33.3 and 46.1 uA | 57.2 and 79.7 uA | 50 uA planned | pump bench |
| gear's charge slope ratio at the pump's zero, least and most of 0.35, 0.55 and 0.85 V | 0.61 and 1.32 | 0.60 and 1.40 | 1.03 and 1.37 | 1.3 to 1.5 (project's rows) | pump bench (charge tables within 50 ps) |
| vc step after a missing reference edge, LOCKED and acquisition gear | 28.4 and 39.5 mV | 19.9 and 27.7 mV | 37.5 and 52.0 mV | at most 60 mV | pump bench |
| PFD up guard | 5.56 ns | 5.48 ns | 4.98 ns | 4.5 to 7.5 ns (project's row) | pump bench |
| band chosen; lock vc of single launches; K there | 3; 0.514 V; 10.4 ns/V | 1; 0.403 V; 6.5 ns/V | 3; 0.718 V; 8.2 ns/V | | model bench |
| capacitance on vc | 9.24 pF | 10.02 pF | 8.45 pF | | model bench (the replica buffer's inputs add about 0.25 pF) |
| lock time from reset, 128th edge within 31 ps (model), with the cold start's shares up to its first pair within 100 ps; on the settled table alone; up guard trips | 1016 ns; 1008 ns; 0 | 1232 ns; 1224 ns; 0 | 1016 ns; 1008 ns; 0 | at most 1500 ns | model bench (at ss 1648 ns and 1312 ns before the replica buffer, signoff sim of ed8660f) |
| cold start, closed through the chosen band's curve: replica node against vc at the ACQUIRE entry; vc's move to 0.8 us; least share of the table; 128th edge settled within 31 ps | 5.3 mV; +144 mV; 0.87; 992 ns | 7.2 mV; +45 mV; 0.92; 1216 ns | 3.2 mV; +313 mV; 0.85; 992 ns | at most 10 mV; at least 0; at most 1500 ns (project's rows) | model bench (at ss 1656 ns before the replica buffer, signoff sim of ed8660f) |
| loop bandwidth, LOCKED gear (model); beta | 2.13 MHz; 0.102 | 0.81 MHz; 0.040 (band 1) | 3.53 MHz; 0.162 | at most 6.25 MHz; 1.0 to 4.0 MHz (project's row) | model bench (1.70 MHz at tt before the fold, clean-clone run of 2fc1cf6) |
| loop bandwidth, acquisition gear (model); beta | 2.72 MHz; 0.128 | 1.28 MHz; 0.062 | 1.98 MHz; 0.095 | at most 6.25 MHz | model bench |
| random jitter of the worst selected edge (code 0), 10 kHz to 62.5 MHz, estimate from simulated sensitivities and device noise; line thermal, vc path, line flicker, out_buffer | 2.57 ps; 2.19, 1.33, 0.06, 0.10 ps | 2.32 ps; 2.02, 1.12, 0.07, 0.16 ps | 2.03 ps; 1.80, 0.94, 0.07, 0.07 ps | at most 1.5 ps | model bench |
| reference period step after the four warm-up periods (warm start), at the reference path; first paired error after it; periods to a tenth of the step (band 3, acquisition gear) | 105.6 ps; -125.0 ps; 20 | | | step at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 25 periods after the step; their wander; last period's change; odd-even difference | -10.3 ps; 3.6 ps; 0.28 ps; -0.10 ps | | | at most 31 ps; change at most 1 ps | loop bench |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| wrap step; DNL and INL of the last settled period from gated_main | 75.3 ps; 0.205 and 0.258 LSB | | | | loop bench |
| launch gate and dummy launch gate, from launch_main | 31.1 and 33.8 ps | | | | loop bench |
| vc settled; largest npn13G2 collector-to-emitter voltage | 0.547 V; 1.52 V | | | | loop bench |
| power, both supplies, settled periods | 59.4 mW | | | at most 60 mW | loop bench (59.3 mW before the fold, clean-clone run of 2fc1cf6) |
| settled 128th-edge error, settling run (line and lap counter behavioural, fitted), LOCKED gear, from about 112 ps early; periods; band | 0.2 ps; 34; 3 | 1.8 ps; 50; 1 | 1.2 ps; 34; 3 | at most 31 ps | settle bench |
| the settling run's last period's change | 0.29 ps | 0.73 ps | 0.03 ps | at most 1 ps (project's row) | settle bench (1.14 ps at ss before the replica buffer, clean-clone run of e00ba73) |
| laps at tap 16 in each of the ten periods of the whole transistor deck from the model's lock, warm start | 8 | 8 | 8 | 8 | cycles bench |
| first period's correction of an 80 ps period step, transistors and model | 15.1 % and 9.7 % | 23.8 % and 4.6 % | 6.5 % and 11.2 % | at least 10 % | cycles bench |
| model against transistors, 80 ps and 1 ns steps, each from its own first error | 8.91 % and 0.93 % | 33.4 % and 3.99 % | 4.70 % and 3.40 % | at most 20 % | cycles bench (28.7 % at ss before the fold, clean-clone run of 2fc1cf6) |
| paired errors of the four periods at T | 0.7, -28.3, -35.7, -37.1 ps | -3.3, -82.0, -124.9, -134.1 ps | 0.0, -15.6, -18.9, -17.8 ps | | cycles bench |
| power, both supplies, one slice output, periods at T and after the small step | 58.6 mW | | | at most 60 mW | cycles bench |
| DNL and INL at the selector's 128 codes, wrap included, fourth period at T; offset s | 0.53 and 0.62 LSB; -5.4 ps | 1.85 and 1.94 LSB; -107.5 ps | 0.28 and 0.36 LSB; 5.9 ps | 0.25 and 0.5 LSB (stretch rows) | cycles bench |
| band chosen at one end of -40 to 125 C, held at the other; 128th-edge margin; largest npn13G2 collector-to-emitter voltage | band 3 from either end; 790.8 ps searched at -40 C, 505.3 ps searched at 125 C; 1.52 V | | | margin at least 0; 1.6 V (project's row) | hold bench |
| phase detector pairs after a restart with a line 1.7 periods long; wrong pairs | 0 | | | 0 | restart bench (whole transistor deck) |
| unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |
| failed cases of the logic bench | 1 of 25 | | | 0 | logic bench (cocotb on Icarus around the model) |

The charge pump is five identical slices on cp_en and two more on the gear input, which dll_ctrl raises in
ACQUIRE. The loop capacitor has seven cap_cmim units, 8.98 pF on vc at tt, sized for beta 0.10 at tt on the
pump's charge slope and the model bench's 10.4 ns/V (Design failures, Loop capacitor sized on a raised gain); the
LOCKED gear's slope at the zero at tt is 90 uA and beta 0.102 (model bench). The pump
bench measures the charge a PFD pair leaves against the 128th edge's error (within 50 ps in CI's run, 3 ns
early to 4 ns late in `make pump-table`, at 0.35, 0.55 and 0.85 V, in both gears); the charge is not linear in the error, about 3 fC a pulse
more than the DC current times its width near the zero (`doc/failures.rst`, Loop gain on transistors). The
model bench takes its own tables at its search level and lock vc, and the model (`modulophase/model.py`,
ChargeTable) takes each pair's charge from them, so its bandwidth in each gear is the table's slope at the
zero: at ff the acquisition gear's slope there is below the LOCKED gear's (Gear ratio at the pump's zero). The
pump bench prints that slope ratio at 0.35, 0.55 and 0.85 V (rows `pump_gear_slope_low` and
`pump_gear_slope_high`, 1.3 to 1.5): its least is about 0.6 at tt and ss and 1.0 at ff (table above), so
at high vc the acquisition gear is no stronger than the LOCKED gear; seven slices on one switch drive mended it but raised the static error (Design failures,
Seven slices on one switch drive). The PFD's up guard is an npn13G2-referenced current into a cmim
capacitor, tripped at the same Vbe, so its time holds within 4.5 to 7.5 ns over the corners (row
`up_guard`); the model takes the measured guard and counts its trips.

The pump's replica loop trims the up current until an always-on replica branch, one slice's up source and dn
sink in series, sits at vc, so the up and dn currents match there. A two-stage buffer with a one-stage helper
beside it holds the replica node, where the slices' currents go while they are off, at vc: a long up pulse
takes its current off that node, and with the trim loop holding it the node sagged up to 70 mV under vc in
acquisition and the pairs lost charge to it (Design failures, Replica sag under one-sided pumping). The
buffer's nmos pair folds into pmos cascodes, so it keeps its gain at vc 0.85 V with vdd at 1.14 V (Design
failures, Replica buffer at the top of vc's range). While
preset is high the pump ties the replica node and the replica branch to vc and the trim gate and
compensation net to a copy of the trim at its running current, so after each preset the loop starts near
its balance (Design failures, Replica loop at a cold start). The model bench runs a cold start of the
converters, PFD, pump, loop_cap and vtoi from power-up to 1.8 us under dll_ctrl's sequence while its lock
detector flags early (the model's controller, rearm gaps included), each 128th edge made from vc: vc is read
4 ns after each reference edge, and the next 128th edge comes 128 tD - T after its reference edge on the
chosen band's measured curve at that level (rows `cold_start_replica`, `cold_start_rise` and
`cold_start_lock`). The model takes each ACQUIRE pair's charge there as a share of its table at the pair's
own error and vc, up to the first pair within 100 ps of the reference, and the table after it, and prints
the lock time on the table alone beside it.

The line's cells carry switched hv nmos gate-oxide band capacitors, 1.22 um gate-oxide fixed loads and a
width chain of eight half-current width cells. The line bench in CI launches one pulse into the empty line
at each end of the tuning range at every corner, and one at band 2, 0.584 V in each mismatch sample, each
deck from its own ramped start with line_reset held for 30 ns, with the product's tap loads. The line's
figures on launches one period apart, at the band and vc that the loop runs, were built and cost 40.9 CPU
minutes at tt; CI keeps single launches (pending `line_running_figures`). The whole sweep is
`make line-sweep`; `doc/tuning.png` comes from its decks at tt on an earlier line and is not redrawn.

Every transient deck sets ngspice's chgtol to 1e-17 C, so that its truncation-error control acts, with
a tolerance and a ceiling for each bench (`doc/step_settings.rst`, with each setting's check against half
its tolerance).

The loop bench runs the whole transistor deck in band 3 at tt in the acquisition gear on a step of the
reference period. The deck starts warm: every npn13G2 thermal node is held at its running rise (rth times its
mean power over one period of a pre-run of the same deck) until the first launch, and the lap counter's bias
at its operating point (Design failures, Cycles bench warm-up). The reference runs at T - 105 ps for four
periods with vc held near the lock there, the pump off for two and on for two, then at T for 25 periods, so
every later reference edge comes 105 ps later than the warm-up period would put it and vc must move until
128 tD is T again (a step of phase alone would lengthen one period only; Design failures, Loop bench on a
period step). Edges before the first reference are dropped, each 128th edge is paired one to one with the
reference edge of the launch after its own, and tap 16 rises are counted in each period from launch
k + 8 tD. The bench prints the step as the reference path sees it, each period's error, the periods to a
tenth of the step and the odd-even difference of the settled periods, and fails when the step is under
100 ps or the error never stays within a tenth of it. With cp_en held low the same deck failed it (Design
failures, Dead pump on the stepped loop bench).

The model bench measures, at its corner, the loop capacitor's preset and search levels, the lock
detector's window, each band's 128 tD at the search level (a deck a band from the idle line, as the
controller's trials in the cycles, settle and hold benches) and the chosen band's curve to the lock, the
pump's currents, reset overlap, static offset and charge tables, and the vc node's capacitance, then runs
the model. Its line decks, like those of the hold, cycles and settle benches, run at the whole core deck's
step settings (trtol 3 under 50 ps). Its decks that wait on none of each other run side by side in up to six
ngspice processes of one thread each (the search, preset and lock decks with the lock detector's window;
then the cold start, which waits on the chosen band's curve, beside the pump's static, mismatch and
missing-reference decks, the charge tables, the capacitance deck and the jitter decks, whose sum waits on the
loop gain), since its runs are the last to start in CI's run. The cycles bench runs its trials beside the pump's decks and its charge
table beside the capacitance deck, in up to three processes; every other bench runs one deck at a time. At ss the search picks band 1 (159 ps early at the search level; the
one deck of all four bands, band 1's launch after those of bands 3 and 2, read it 118 ps early and the search
picked band 0) and beta is 0.040, and the lock time is 1232 ns with the cold start's shares (1224 ns on the
settled table). It then estimates the random jitter of the worst selected edge at the lock (datasheet, Results): an
estimate from simulated sensitivities (charge kicks on four ring cells in one-launch line decks) and device
noise (`.noise` at the cell's bias points, vtoi and out_buffer), through the loop's transfer over 10 kHz to
62.5 MHz, with each source's share; `doc/jitter.png` is its phase noise by source at tt
(`doc/jitter_plot.py`). The line's thermal noise alone passes 1.5 ps (pending `jitter`).

`make memory` runs the line's memory of the previous period's error outside CI: launches one period apart
at a corner's lock with the spacing stepped, each 128 tD fitted against its prior error (Design failures,
Line memory of the prior error). The model has the term, held at 0 in CI (pending `line_memory`).

The logic bench runs the Icarus reset test and 25 cocotb cases that close dll_ctrl's loops around the
model, with parameter sets typed from the schematic runs of dae5d1f and the plan's gear ratio of 1.4
(`tests/cases/`, with their generator). dll_ctrl's band search runs its three trials back to back, so a
search takes 10 cycles at every band. The one case that fails is cold start at ss, which ends in cal_fail
because those parameter sets' line is too slow there.

The hold bench runs at -40 and 125 C (tt process and supplies): the controller's band search at the search
level at that temperature, then the chosen band at both ends of vc's range at the other end of the
temperature range. The restart bench restarts the whole transistor deck from line_reset with vc preset at
the slow end of band 3 and checks that the phase detector pairs each 128th edge with the reference edge
after its own launch.

The settle bench (`benches/settle.py`) is the specification's settling run with the line and lap counter
behavioural, fitted to its own line decks at the corner, and every other block of the core on transistors,
in the LOCKED gear, from about 112 ps early: 34 periods at tt and ff, and 50 at ss, where the LOCKED gear
removes about a third as much of the error a period. The project's row `settle_settling` holds its last
period's change to 1 ps; at ss it missed with 1.14 ps until the replica buffer; the run now settles
to 1.8 ps there and moves 0.73 ps in its last period. The cycles bench (`benches/cycles.py`) runs the whole transistor deck from the
model's lock, warm as the loop bench: four periods at T, then an 80 ps and a 1 ns period step, ten periods
as the specification's row names, with the model's response on the same run's block figures, and prints DNL
and INL at the selector's 128 codes (stretch rows `code_dnl` and `code_inl`). Both run in CI at every
corner. From the warm start the periods at T moved by about 30 ps (tt) and 18 ps (ff) from the first to the
second, since the first launch has no pulse ahead of it in the ring, and by 2.4 ps or less from the third
on; the transistor loop's paired error then sat at -38 ps (tt) and -16 ps (ff), where the model's sat at
+2.9 and +2.6 ps (signoff sim of 3a16fe7, six periods at T). At ss the pulse widened
from lap to lap on the twelve-period warm deck until lap 8 came before fb_en in the seventh period, and the
bench stopped there (Design failures, Pulse widening at ss); the ten-period deck holds 8 laps at ss in every
period, its seventh being the first after the 1 ns step. The cycles runs take more than the
45 CPU minutes that a run may take (pending `cycles_run_cost`). The lap counter now clears the launched flag two stages after lap 7
(Design failures, Launch refused near the lock at ss), so the cycles bench runs to its end at ss.

`doc/cold_start.png` is the model's cold start on the logic bench's tt parameter set (`tests/cases/`), vc and
the 128th edge's error from reset release with the controller's states marked; its generator is
`doc/plots.py`.

`make crossings` runs the pump bench at the four crossings of the ranges that the corners leave out
(`doc/crossings.rst`); on the pump of 9bc022e it misses at slow and cold (static error, reset overlap,
mismatch, up guard), fast and hot at low supply (up guard) and fast passives with slow devices (reset
overlap, mismatch). In CI the rows `static_error_fast_hot_low_supply` and `static_error_slow_cold` run the
pump bench's static decks (`pump_static`) at the first two.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The line's figures on launches one period apart in CI, the line's memory in the
model's CI runs, the selector's retimed lap codes and code-change bench, the drawn line, the logic flow and
the four planted faults are not built yet.

## CI's runs

Each bench prints its own CPU minutes (getrusage of the bench and its ngspice runs) and largest memory. The
built runs below come from the clean-clone run of b2a9020 on this machine (95 minutes of wall time on 8
cores, 687 CPU minutes in all, `SIGNOFF OPEN`), beside the clean-clone run of 2fc1cf6 (107 minutes, 787 CPU
minutes, the replica buffer before its fold) and CI's run of 71dc852 (727.5 CPU minutes, 107 minutes on CI).
The folded buffer made the decks with the pump cheaper than the buffer before it; the loop run still takes
84.0 CPU minutes against the 80 planned, the cycles runs at tt and ff and the model runs at tt and ff more
than the 45 that any other run may take, and the whole job 687 against 600 (pending `run_budget` and
`cycles_run_cost`). signoff starts the runs in the order in which the specification's rows first name the
benches: loop, settle, cycles, line, pump, model, pump_static, logic, hold, restart; the model runs started
about 55 minutes in. The column 'ended after' gives when each run ended, in minutes from the job's start,
from its log's time. The planned runs are estimates (review of the budgets, E5, and the runs named).

| run | corners | CPU minutes a run, clean-clone run of b2a9020 | ended after | CPU minutes a run, clean-clone run of 2fc1cf6 | CPU minutes a run, CI's run of 71dc852 | memory a run | state |
|---|---|---|---|---|---|---|---|
| loop | tt | 84.0 (four warm-up and 25 stepped periods) | 85 | 98.8 | 81.0 | 921 MB | built |
| cycles | tt, ss, ff | 49.1, 42.1, 76.9 (ten periods) | 54, 44, 81 | 58.0, 48.6, 82.8 | 58.3, 41.6 (stopped in its seventh of twelve periods), 86.9 | 226 to 262 MB | built |
| settle | tt, ss, ff | 37.3, 38.5, 43.4 | 39, 42, 49 | 39.0, 40.1, 52.8 | 34.5, 36.4, 43.0 | 177 to 196 MB | built |
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 5.7, 5.7, 9.2; samples 3.0 to 3.5 | 6, 12, 22; samples by 46 | 7.2, 5.9, 10.2; samples 3.4 to 4.2 | 11.0, 9.5, 14.7; samples 5.2 to 6.2 | 187 to 201 MB | built |
| pump | tt, ss, ff (charge tables within 50 ps) and 10 samples (static decks alone) | 10.7, 10.5, 10.7; samples 1.3 to 1.6 | 55, 61, 61; samples by 56 | 12.7, 11.9, 13.5; samples 1.4 to 2.1 | 19.5, 19.4, 21.0; samples 2.2 to 3.1 | 174 to 282 MB | built |
| pump_static | ff at 125 C, vdd 1.14 V, vcc 2.375 V; ss at -40 C (static decks alone) | 1.3, 1.7 | 60, 63 | | | 163 and 176 MB | built |
| model | tt, ss, ff (the cold start closed through the line's curve, to 1.8 us) | 52.7, 44.4, 63.9 | 89, 86, 94 | 61.1, 53.6, 76.2 | 38.4, 33.9, 46.8 | 259 to 275 MB | built |
| hold | tt at -40 and 125 C | 21.6, 20.3 | 91, 90 | 25.1, 23.5 | 20.4, 19.2 | 252 and 268 MB | built |
| restart | tt | 10.0 | 79 | 11.5 | 9.7 | 190 MB | built |
| logic | once | 0.1 | 56 | 0.2 | 0.2 | 106 MB | built |
| line's analog configuration: DRC, LVS, tuning range of the extracted line | tt, ss, ff | | | | about 35 in all | | planned |
| fault on a model row (a pump mirror or loop capacitor slip), which reruns the model bench | tt, ss, ff | | | | as the model bench, about 115 in all, about 75 without its jitter decks | | planned |
| fault on a second circuit slip (mux cells' select polarity), the line bench's end decks | tt, ss, ff | | | | about 35 in all | | planned |
| fault in the logic, the logic bench | once | | | | about 0.2 | | planned |
| fault in the drawn line, LVS | once | | | | a few | | planned |
| selector bench with code changes, taps from sources with the line's edge shape, lap counter on transistors | tt, ss, ff | | | | about 30 in all (about 100 with the transistor line) | | planned |
| memory bench (`make memory`) | tt, ss, ff | | | | 13 to 29 | | outside CI |
| pump bench's whole charge table (`make pump-table`) | one corner | | | | about 20 | | outside CI |

The runs of one signoff job share decks: a deck whose text, with the corner's header and the cells' netlist
taken by their statements, another run has simulated takes that run's results, and one that another run is
simulating waits for it (`ngspice.shared_decks`, with tests). The settle and cycles runs at a corner share
the detector's early window, the band trials and the loop capacitor deck, and the model and cycles runs the
pump's static, mismatch and missing-reference decks; a run's own CPU minutes leave out the decks it took
from another. The model runs run their decks that wait on none of each other in up to six processes and the
cycles runs in up to three. Every deck but the loop's and the cycles runs' whole decks and their thermal
pre-runs runs under nice 10 (`ngspice.command`), so that while the runs' processes outnumber the cores those
two chains, the longest, keep theirs. The line bench's decks take the whole deck's step settings, the pump's
mismatch samples run its static decks alone and its corners the seven charge-table errors that the rows
read, and the cycles runs take the pump's table beside their second round of near-lock decks.

The CPU minute of the machine varies between sessions: the clean-clone run of 6f22917, on an earlier session's machine, took 1,264 CPU
minutes and 172 minutes of wall time on decks that give the same figures, on a machine whose line bench at tt
took 15.4 CPU minutes against 10.8 on this one at the same settings (signoff sim of 47da439; Design failures,
CI past its 120 minutes). ngspice's own
analysis times, which the benches print as transient minutes, are clock times and grow while a run waits for
a core.

The planned runs add about 250 CPU minutes to the 687 of the clean-clone run of b2a9020, so about 940
against 600. The room has to come from the line's figures on launches one period apart measured once a
corner for the model, cycles and settle benches together, from one near-lock line deck in place of three in
the cycles and settle benches, and from cheaper points in the whole decks (loop and cycles, about 69 and 66 to 83 ms a
point in that run). Not built.

## Running

The project needs the `signoff` command on the PATH. It is the project's sign-off: it runs the benches at
the corners of the specification and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. It
also needs ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt` (cocotb among them), which both commands install.

| command | what it runs |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner (`signoff sim signoff/modulophase.toml loop --corner tt`) |
| `make test` | the measurement tests (pytest), then `signoff run signoff/modulophase.toml`, whole |
| `make line-sweep` | the line bench's whole sweep at tt, outside CI, its decks side by side |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI |
| `make settle`, `make cycles` | the settling run and the ten periods on transistors at one `CORNER` (tt by default) |
| `make pump-table` | the pump bench with its whole charge table, 3 ns early to 4 ns late, at one `CORNER`, outside CI; CI's pump runs take the seven errors within 50 ps that the rows read |
| `make memory` | the line's memory of the prior error on launches one period apart at one `CORNER`'s lock (`MEMORY_DECK=early` for the early side), outside CI (`signoff/memory.toml`) |

`.ci/run` runs `make test` and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one block a file, and the top `dll_core.spice` |
| `benches/` | the command benches (`line.py`, `pump.py`, `loop.py`, `model.py`, `hold.py`, `restart.py`, `cycles.py`, `settle.py`, `logic.py` with its cocotb cases and reset test, `crossings.py`), each a main on the deck modules in `modulophase/`, none importing another; `benches/fixtures/` holds behavioural stand-ins used only by benches, among them the settling run's line and lap counter |
| `modulophase/` | the measurement code (`measure.py`), the phase-domain model (`model.py`), the ngspice runner (`ngspice.py`) and the benches' decks: the line's schedule, deck text and launch examination with the line decks of the model, hold, cycles and settle benches (`line_decks.py`), the whole-core deck of the loop and restart benches (`core_decks.py`), the pump's chains, static points, charge tables, mismatch and missing reference (`pump_decks.py`), the loop capacitor, capacitance and lock detector runs and the band searches (`block_runs.py`), the cycles bench's band trials and stepped core deck (`cycles_decks.py`), and the settle bench's line decks, fit parameters and behavioural core (`settle_decks.py`) |
| `rtl/` | the control logic, `dll_ctrl.sv` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures, step settings, crossings, plots and their generator |
| `tests/` | tests of the measurement code, the ngspice runner and the model; `tests/cases/` holds the logic bench's parameter sets and their generator |
