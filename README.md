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
whole) on a clean clone of commit 8da6b30 (CI=true, empty HOME, 8 cores), whose verdict was `SIGNOFF OPEN`
(20 of 36 items passed, every miss in `signoff/pending`) after 75 minutes of wall time. The commits after
it change documents only.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 41.1 ps | 55.5 ps | 31.9 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 92.0 ps | 116.1 ps | 74.4 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at both ends; runts; pulses after lap 8 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.75 V | 1.56 V | 1.90 V | 1.6 V (plan) | line bench |
| DNL, 10 mismatch samples at band 2, vc 0.584 V | 0.073 to 0.132 LSB | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.152 to 0.302 LSB | | | at most 0.5 LSB | line bench |
| launch spacing error; lap 8 width at tap 16, the same samples | 4.4 to 11.2 ps; 343 to 626 ps | | | 350 to 650 ps planned | line bench |
| static phase error, worst over vc 0.35 to 0.85 V | 15.1 ps | 15.8 ps | 18.7 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 12.2 to 45.2 ps, 4 over 25 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 181.2 ps | 252.8 ps | 132.5 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch | 0.41 % | 3.95 % | 0.50 % | at most 2 % | pump bench |
| Icp (up), LOCKED gear | 47.2 uA | 35.3 uA | 62.1 uA | 50 uA planned | pump bench |
| pump charge slope at its zero, 0.55 V, LOCKED and acquisition gear | 86.4 and 114.3 uA | 78.5 and 88.3 uA | 107.6 and 147.1 uA | | pump bench (charge tables) |
| vc step after a missing reference edge, LOCKED and acquisition gear | 28.8 and 39.9 mV | 27.5 and 38.3 mV | 30.2 and 41.5 mV | at most 60 mV | pump bench |
| PFD up guard | 5.28 ns | 7.11 ns | 3.80 ns | 6 ns planned | pump bench |
| band chosen; lock vc of single launches; K there | 3; 0.514 V; 10.4 ns/V | 0; 0.458 V; 5.9 ns/V | 3; 0.718 V; 8.2 ns/V | | model bench |
| capacitance on vc | 8.98 pF | 9.77 pF | 8.17 pF | | model bench |
| lock time from reset, 128th edge within 31 ps (model) | 1032 ns | 1368 ns | 1008 ns | at most 1500 ns | model bench |
| loop bandwidth, LOCKED gear (model); beta | 2.17 MHz; 0.103 | 0.71 MHz; 0.035 | 3.55 MHz; 0.163 | at most 6.25 MHz | model bench |
| loop bandwidth, acquisition gear (model); beta | 2.68 MHz; 0.126 | 1.08 MHz; 0.053 | 1.96 MHz; 0.094 | at most 6.25 MHz | model bench |
| first paired 128th-edge error after cp_en rises (band 3, vc held 0.548 V, acquisition gear) | +114.0 ps | | | at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 32 periods; their wander; last period's change | -1.1 ps; 3.2 ps; 0.07 ps | | | at most 31 ps; change at most 1 ps | loop bench |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| wrap step; DNL and INL of the last settled period from gated_main | 64.4 ps; 0.095 and 0.127 LSB | | | | loop bench |
| launch gate and dummy launch gate, from launch_main | 28.3 and 33.4 ps | | | | loop bench |
| vc settled | 0.546 V | | | | loop bench |
| power, both supplies, settled periods | 58.9 mW | | | at most 60 mW | loop bench |
| settled 128th-edge error, settling run (line and lap counter behavioural, fitted), LOCKED gear, from about 112 ps early; periods | 1.5 ps; 34 | 14.4 ps; 50 | 2.6 ps; 34 | at most 31 ps | settle bench |
| the settling run's last period's change | 0.46 ps | 1.12 ps | 0.04 ps | at most 1 ps (project's row) | settle bench |
| laps at tap 16 in each of ten periods of the whole transistor deck from the model's lock | 8 | none: a launch refused | 8 | 8 | cycles bench |
| first period's correction of an 80 ps period step, transistors and model | 8.5 % and 9.8 % | | 7.1 % and 11.6 % | at least 10 % | cycles bench |
| model against transistors, 80 ps and 1 ns steps, each from its own first error | 1.23 % and 0.91 % | | 4.49 % and 3.05 % | at most 20 % | cycles bench |
| paired errors of the four periods at T | 1.7, -33.7, -52.9, -60.7 ps | | 4.1, -27.9, -41.2, -46.2 ps | | cycles bench |
| power, both supplies, one slice output, periods at T and after the small step | 58.1 mW | | | at most 60 mW | cycles bench |
| DNL and INL at the selector's 128 codes, wrap included, fourth period at T; offset s | 0.90 and 0.97 LSB; -29.2 ps | | 0.73 and 0.80 LSB; -22.8 ps | 0.25 and 0.5 LSB (stretch rows) | cycles bench |
| band chosen at one end of -40 to 125 C, held at the other; 128th-edge margin | band 3 from either end; 779.8 ps searched at -40 C, 498.7 ps searched at 125 C | | | margin at least 0 | hold bench |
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
reference period. The reference runs at T - 105 ps for nine periods with vc held near the lock there, the
pump off for six while the line warms after its idle start and on for three, then at T for 25 periods, so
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
step settings (trtol 3 under 50 ps). At ss the search picks band 0 and beta is 0.035, and the lock time is
1368 ns.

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
model's lock: six periods at T while the line warms, then an 80 ps and a 1 ns period step, with the model's
response on the same run's block figures, and prints DNL and INL at the selector's 128 codes (stretch rows
`code_dnl` and `code_inl`) and the odd-even difference of the periods before the step. Both run in CI at
every corner. After six periods at T the paired error still moves a few ps a period and sits tens of ps
early of the model's lock (Design failures, Cycles bench warm-up), so the codes' DNL and the step responses
are not yet those of a settled lock. At ff the cycles run takes more than the 45 CPU minutes that a run may
take (pending `cycles_run_cost`). The lap counter now clears the launched flag two stages after lap 7
(Design failures, Launch refused near the lock at ss), so the cycles bench runs to its end at ss.

`doc/cold_start.png` is the model's cold start on the logic bench's tt parameter set (`tests/cases/`), vc and
the 128th edge's error from reset release with the controller's states marked; its generator is
`doc/plots.py`.

`make crossings` runs the pump bench at the four crossings of the ranges that the corners leave out
(`doc/crossings.rst`); it ran on the single-slice pump and misses at slow and cold and at each passive
crossing.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The line's figures on launches one period apart in CI, the selector's retimed lap
codes and code-change bench, the drawn line, the logic flow and the four planted faults are not built yet.

Each bench prints its own CPU minutes and largest memory. The table comes from the same CI run of 8da6b30,
which starts the loop run first; its runs took 543 CPU minutes in all. The loop run is within its 80 CPU
minutes by the bench's own count; the cycles run at ff is over the 45 that any other run may take (pending
`cycles_run_cost`), and the cycles run at ss stopped at its refused launch.

| bench | runs | CPU minutes a run | memory a run |
|---|---|---|---|
| loop | tt | 66.7 (56.8 ms a point, 1,916 points a period, 32 periods) | 227 MB |
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 8.8, 7.1, 11.7; samples 4.7 to 5.4 | 220 to 257 MB |
| pump | tt, ss, ff and 10 samples (no charge tables in the samples) | 15.6, 15.0, 16.2; samples 1.5 to 1.9 | 133 to 219 MB |
| model | tt, ss, ff | 22.9, 20.6, 27.8 | 258 to 272 MB |
| cycles | tt, ss, ff | 41.0, 32.4 (stopped at the refused launch), 63.1 | 196 and 201 MB (ss not printed) |
| settle | tt, ss, ff | 25.0, 26.9, 32.1 | 175 to 192 MB |
| hold | tt at -40 and 125 C | 17.7, 16.5 | 265 and 251 MB |
| restart | tt | 8.1 | 182 MB |
| logic | once | 0.1 | 105 MB |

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
