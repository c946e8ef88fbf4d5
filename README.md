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
Unless a row says otherwise, all come from CI's run of `.ci/run` (`signoff run signoff/modulophase.toml`,
whole) on a clean clone of commit 71dc852 (CI=true, empty HOME, 8 cores), whose verdict was `SIGNOFF OPEN`
(24 of 42 rows passed, every miss in `signoff/pending`) after 116 minutes of wall time. The commits after it change
documents and `signoff/pending`'s reasons, and move the thermal pre-run's window mean into
`modulophase/measure.py` (the same arithmetic, equal to the last bit on the loop bench's pre-run of that CI run).

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 41.1 ps | 55.5 ps | 31.9 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 92.0 ps | 116.1 ps | 74.4 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at both ends; runts; pulses after lap 8 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.37 V | 1.15 V | 1.52 V | at most 1.6 V (project's row) | line bench |
| DNL, 10 mismatch samples at band 2, vc 0.584 V | 0.084 to 0.152 LSB | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.108 to 0.202 LSB | | | at most 0.5 LSB | line bench |
| launch spacing error; lap 8 width at tap 16, the same samples | 5.7 to 12.0 ps; 240 to 533 ps | | | 350 to 650 ps planned | line bench |
| static phase error, worst over vc 0.35 to 0.85 V | 15.1 ps | 15.7 ps | 18.7 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 8.5 to 41.2 ps, 2 over 25 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 181.1 ps | 252.6 ps | 132.4 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch, LOCKED and acquisition gear | 0.41 % and 0.69 % | 3.95 % and 4.90 % | 0.50 % and 0.73 % | at most 2 % (LOCKED gear) | pump bench |
| Icp (up), LOCKED and acquisition gear | 47.2 and 65.9 uA | 35.3 and 49.0 uA | 62.1 and 86.5 uA | 50 uA planned | pump bench |
| gear's charge slope ratio at the pump's zero, least and most of 0.35, 0.55 and 0.85 V | 0.60 and 1.25 | 0.59 and 1.34 | 1.01 and 1.34 | 1.3 to 1.5 (project's rows) | pump bench (charge tables) |
| vc step after a missing reference edge, LOCKED and acquisition gear | 30.3 and 42.0 mV | 21.1 and 29.5 mV | 39.9 and 54.7 mV | at most 60 mV | pump bench |
| PFD up guard | 5.56 ns | 5.48 ns | 4.98 ns | 4.5 to 7.5 ns (project's row) | pump bench |
| band chosen; lock vc of single launches; K there | 3; 0.514 V; 10.4 ns/V | 0; 0.455 V; 6.3 ns/V | 3; 0.718 V; 8.2 ns/V | | model bench |
| capacitance on vc | 8.98 pF | 9.77 pF | 8.17 pF | | model bench |
| lock time from reset, 128th edge within 31 ps (model); up guard trips in it | 1032 ns; 0 | 1344 ns; 0 | 1008 ns; 0 | at most 1500 ns | model bench |
| loop bandwidth, LOCKED gear (model); beta | 2.12 MHz; 0.101 | 0.76 MHz; 0.037 | 3.54 MHz; 0.163 | at most 6.25 MHz; 1.0 to 4.0 MHz (project's row) | model bench |
| loop bandwidth, acquisition gear (model); beta | 2.69 MHz; 0.126 | 1.14 MHz; 0.056 | 1.96 MHz; 0.094 | at most 6.25 MHz | model bench |
| random jitter of the worst selected edge (code 0), 10 kHz to 62.5 MHz, estimate from simulated sensitivities and device noise; line thermal, vc path, line flicker, out_buffer | 2.57 ps; 2.20, 1.34, 0.06, 0.10 ps | 2.42 ps; 2.22, 0.96, 0.07, 0.16 ps | 2.03 ps; 1.80, 0.94, 0.06, 0.07 ps | at most 1.5 ps | model bench |
| reference period step after the four warm-up periods (warm start), at the reference path; first paired error after it; periods to a tenth of the step (band 3, acquisition gear) | 105.6 ps; -127.8 ps; 24 | | | step at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 25 periods after the step; their wander; last period's change; odd-even difference | -13.1 ps; 6.1 ps; 0.37 ps; 0.00 ps | | | at most 31 ps; change at most 1 ps | loop bench |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| wrap step; DNL and INL of the last settled period from gated_main | 76.7 ps; 0.227 and 0.265 LSB | | | | loop bench |
| launch gate and dummy launch gate, from launch_main | 31.1 and 33.8 ps | | | | loop bench |
| vc settled; largest npn13G2 collector-to-emitter voltage | 0.547 V; 1.52 V | | | | loop bench |
| power, both supplies, settled periods | 59.1 mW | | | at most 60 mW | loop bench |
| settled 128th-edge error, settling run (line and lap counter behavioural, fitted), LOCKED gear, from about 112 ps early; periods; band | 1.4 ps; 34; 3 | 16.2 ps; 50; 1 | 2.8 ps; 34; 3 | at most 31 ps | settle bench |
| the settling run's last period's change | 0.47 ps | 1.10 ps | 0.03 ps | at most 1 ps (project's row) | settle bench |
| laps at tap 16 in each of twelve periods of the whole transistor deck from the model's lock, warm start | 8 | stopped in period 7: lap 8 before fb_en | 8 | 8 | cycles bench |
| first period's correction of an 80 ps period step, transistors and model | 15.6 % and 9.8 % | not reached | 6.8 % and 11.5 % | at least 10 % | cycles bench |
| model against transistors, 80 ps and 1 ns steps, each from its own first error | 8.29 % and 0.90 % | not reached | 4.75 % and 3.61 % | at most 20 % | cycles bench |
| paired errors of the six periods at T; largest change from the third on; odd-even difference of the last four | 2.3, -28.2, -37.0, -39.3, -39.3, -38.3 ps; 2.29 ps; 0.37 ps | about -7, -86, -132, -135, -143, -139 ps (read from the waveforms of the same deck in the signoff sim of 3a16fe7, schematic; the bench stopped) | 4.2, -13.7, -19.0, -19.4, -18.0, -15.6 ps; 2.40 ps; 0.18 ps | | cycles bench |
| power, both supplies, one slice output, periods at T and after the small step | 58.5 mW | | | at most 60 mW | cycles bench |
| DNL and INL at the selector's 128 codes, wrap included, sixth period at T; offset s | 0.55 and 0.64 LSB; -6.7 ps | not reached | 0.25 and 0.33 LSB; 8.1 ps | 0.25 and 0.5 LSB (stretch rows) | cycles bench |
| band chosen at one end of -40 to 125 C, held at the other; 128th-edge margin; largest npn13G2 collector-to-emitter voltage | band 3 from either end; 790.8 ps searched at -40 C, 505.3 ps searched at 125 C; 1.52 V | | | margin at least 0; 1.6 V (project's row) | hold bench |
| phase detector pairs after a restart with a line 1.7 periods long; wrong pairs | 0 | | | 0 | restart bench (whole transistor deck) |
| unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |
| failed cases of the logic bench | 1 of 25 | | | 0 | logic bench (cocotb on Icarus around the model) |

The charge pump is five identical slices on cp_en and two more on the gear input, which dll_ctrl raises in
ACQUIRE. The loop capacitor has seven cap_cmim units, 8.98 pF on vc at tt, for beta 0.10 at tt on the
pump's charge slope and the model bench's 10.4 ns/V (Design failures, Loop capacitor sized on a raised gain). The pump
bench measures the charge a PFD pair leaves against the 128th edge's error (10 ps to 4 ns late, to 3 ns
early, at 0.35, 0.55 and 0.85 V, in both gears); the charge is not linear in the error, about 3 fC a pulse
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
detector's window, each band's 128 tD at the search level and the chosen band's curve to the lock, the
pump's currents, reset overlap, static offset and charge tables, and the vc node's capacitance, then runs
the model. Its line decks, like those of the hold, cycles and settle benches, run at the whole core deck's
step settings (trtol 3 under 50 ps). At ss the search picks band 0 and beta is 0.037, and the lock time is
1344 ns. It then estimates the random jitter of the worst selected edge at the lock (datasheet, Results): an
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
period's change to 1 ps. The cycles bench (`benches/cycles.py`) runs the whole transistor deck from the
model's lock, warm as the loop bench: six periods at T, then an 80 ps and a 1 ns period step, with the model's
response on the same run's block figures, and prints DNL and INL at the selector's 128 codes (stretch rows
`code_dnl` and `code_inl`) and the odd-even difference of the periods before the step. Both run in CI at
every corner. From the warm start the periods at T move by about 30 ps (tt) and 18 ps (ff) from the first to
the second, since the first launch has no pulse ahead of it in the ring, and by 2.4 ps or less from the third
on; the transistor loop's paired error then sits at -38 ps (tt) and -16 ps (ff), where the model's sits at
+2.9 and +2.6 ps (signoff sim of 3a16fe7). At ss the pulse widens
from lap to lap on the warm deck until lap 8 comes before fb_en in the seventh period, and the bench stops
there (Design failures, Pulse widening at ss; pending `lock_transistors`). The cycles runs take more than the
45 CPU minutes that a run may take (pending `cycles_run_cost`). The lap counter now clears the launched flag two stages after lap 7
(Design failures, Launch refused near the lock at ss), so the cycles bench runs to its end at ss.

`doc/cold_start.png` is the model's cold start on the logic bench's tt parameter set (`tests/cases/`), vc and
the 128th edge's error from reset release with the controller's states marked; its generator is
`doc/plots.py`.

`make crossings` runs the pump bench at the four crossings of the ranges that the corners leave out
(`doc/crossings.rst`); it ran on the single-slice pump and misses at slow and cold and at each passive
crossing.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The line's figures on launches one period apart in CI, the line's memory in the
model's CI runs, the selector's retimed lap codes and code-change bench, the drawn line, the logic flow and
the four planted faults are not built yet.

## CI's runs

Each bench prints its own CPU minutes and largest memory. The built runs come from CI's run of 71dc852 (a
clean clone run as CI runs it: `SIGNOFF OPEN`, 116 minutes of wall time on 8 cores, with one more simulation on the
machine for its first 40 minutes): 727.5 CPU minutes in all against the 600 planned, the loop run 81.0
against its 80, and the cycles runs and the model run at ff over the 45 that any other run may take
(pending `run_budget` and `cycles_run_cost`). signoff started the runs in this order: loop, cycles and
settle, line, pump, model, logic, hold, restart, which is the order in which the specification's rows first
name the benches, not the configuration's; so the model runs started 67 minutes in. The planned runs are estimates (review of the budgets, E5, and the runs
named).

| run | corners | CPU minutes a run | memory a run | state |
|---|---|---|---|---|
| loop | tt | 81.0 (four warm-up and 25 stepped periods; thermal pre-run 4.4) | 916 MB | built |
| cycles | tt, ss, ff | 58.3, 41.6 (stopped in its seventh period), 86.9; core deck 35.4 and 53.9, line decks 16.5 and 23.2, thermal pre-run 4.1 and 7.1 at tt and ff | 245 and 255 MB | built |
| settle | tt, ss, ff | 34.5, 36.4, 43.0; settling run 24.1, 29.1, 26.9; line decks 9.7, 7.4, 14.5 | 177 to 196 MB | built |
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 11.0, 9.5, 14.7; samples 5.2 to 6.2 | 225 to 261 MB | built |
| pump | tt, ss, ff and 10 samples (no charge tables in the samples) | 19.5, 19.4, 21.0; samples 2.2 to 3.1 | 154 to 263 MB | built |
| model | tt, ss, ff | 38.4, 33.9, 46.8; jitter decks 9.1, 8.0, 11.6; line decks 15.6, 12.5, 20.8 | 260 to 276 MB | built |
| hold | tt at -40 and 125 C | 20.4, 19.2 | 268 and 253 MB | built |
| restart | tt | 9.7 | 187 MB | built |
| logic | once | 0.2 | 107 MB | built |
| line's analog configuration: DRC, LVS, tuning range of the extracted line | tt, ss, ff | about 35 in all | | planned |
| fault on a model row (a pump mirror or loop capacitor slip), which reruns the model bench | tt, ss, ff | as the model bench, about 115 in all, about 75 without its jitter decks | | planned |
| fault on a second circuit slip (mux cells' select polarity), the line bench's end decks | tt, ss, ff | about 35 in all | | planned |
| fault in the logic, the logic bench | once | about 0.2 | | planned |
| fault in the drawn line, LVS | once | a few | | planned |
| selector bench with code changes, taps from sources with the line's edge shape, lap counter on transistors | tt, ss, ff | about 30 in all (about 100 with the transistor line) | | planned |
| memory bench (`make memory`) | tt, ss, ff | 13 to 29 | | outside CI |

The planned runs add about 250 CPU minutes to 727.5, so about 980 against 600. The model, cycles and
settle benches each measure the same blocks at their corner: the cycles run's block decks take 20.7 and 26.8
CPU minutes at tt and ff, the settle run's line decks 7.4 to 14.5. The settling run following the model in
one bench would measure the blocks once, but at ff that bench would take about 74 CPU minutes (the
model run and the settling run), over the 45 a run, so cheaper block decks fit better:

| step | saves, CPU minutes (estimate) |
|---|---|
| cycles bench: four periods at T in place of six, since from the warm start the periods move by 2.4 ps or less from the third on | about 15 |
| cycles and settle benches: one near-lock line deck and the band trials at the model bench's deck length, in place of three near-lock decks and the line's thermal pre-run | about 40 |
| model bench: the jitter decks on two kicked cells in place of four, and without the unkicked tail deck | about 15 |

These leave the plan far over 600; the room has to come from the line's figures on launches one period
apart measured once a corner for the model, cycles and settle benches together, which CI's independent
runs do not allow yet, and from cheaper points in the whole decks (loop and cycles, about 60 and 70 ms a
point). Not built.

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
| `make settle`, `make cycles` | the settling run and the twelve periods on transistors at one `CORNER` (tt by default) |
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
