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
whole) on a clean clone of commit d69ec85 (CI=true, empty HOME, 8 cores), whose verdict was `SIGNOFF OPEN`
after 50.8 minutes of wall time; the commits after it change only documents, the wording of the
project's own items in `signoff/pending`, and the model bench's line decks, which now take the line
bench's step settings by default instead of through copies of them (the same deck text). Every miss stands in `signoff/pending`. An earlier run of the
same circuits and benches (3b7ef9c) printed the same figures in 44.1 minutes.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 41.1 ps | 55.5 ps | 31.9 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 92.0 ps | 116.1 ps | 74.4 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at both ends; runts; pulses after lap 8 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.75 V | 1.56 V | 1.90 V | 1.6 V (plan) | line bench |
| DNL, 10 mismatch samples at band 2, vc 0.584 V | 0.073 to 0.132 LSB | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.152 to 0.302 LSB | | | at most 0.5 LSB | line bench |
| launch spacing error; lap 8 width at tap 16, the same samples | 4.4 to 11.2 ps; 343 to 626 ps | | | 350 to 650 ps planned | line bench |
| static phase error, worst over vc 0.35 to 0.85 V | 15.7 ps | 19.1 ps | 21.9 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 14.4 to 71.9 ps, 5 over 25 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 181.3 ps | 252.8 ps | 132.6 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch | 0.56 % | 5.75 % | 0.39 % | at most 2 % | pump bench |
| Icp (up) | 48.1 uA | 36.6 uA | 62.8 uA | 50 uA planned | pump bench |
| vc step after a missing reference edge | 50.7 mV | 47.6 mV | 52.8 mV | at most 60 mV | pump bench |
| band chosen; lock vc of single launches | 3; 0.514 V | 0; 0.458 V | 3; 0.718 V | | model bench |
| lock time from reset, 128th edge within 31 ps (model) | 1232 ns | 1944 ns | 1120 ns | at most 1500 ns | model bench |
| loop bandwidth (model); beta | 1.95 MHz; 0.093 | 0.74 MHz; 0.036 | 2.34 MHz; 0.111 | at most 6.25 MHz | model bench |
| first paired 128th-edge error after cp_en rises (band 3, vc held 0.548 V) | +113.7 ps | | | at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 17 periods; their wander; last period's change | -9.1 ps; 5.3 ps; 0.8 ps | | | at most 31 ps | loop bench |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| wrap step; DNL and INL of the last settled period from gated_main | 71.8 ps; 0.15 and 0.17 LSB | | | | loop bench |
| launch gate and dummy launch gate, from launch_main | 29.1 and 33.5 ps | | | | loop bench |
| vc settled | 0.545 V | | | | loop bench |
| power, both supplies, settled periods | 58.9 mW | | | at most 60 mW | loop bench |
| band chosen at one end of -40 to 125 C, held at the other; 128th-edge margin | band 3 from either end; 783.2 ps searched at -40 C, 500.5 ps searched at 125 C | | | margin at least 0 | hold bench |
| phase detector pairs after a restart with a line 1.7 periods long; wrong pairs | 0 | | | 0 | restart bench (whole transistor deck) |
| unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |
| failed cases of the logic bench | 1 of 20 | | | 0 | logic bench (cocotb on Icarus around the model) |

The line's cells carry switched hv nmos gate-oxide band capacitors, whose oxide thickens at ss while the
loads grow, 1.22 um gate-oxide fixed loads, and a width chain of eight half-current width cells, so the
launched pulse is 8 tD wide and makes its 8 laps whole at both ends of the range at every corner. The
line bench in CI launches one pulse into the empty line at each end of the tuning range at every corner,
and one at band 2, 0.584 V in each mismatch sample, each deck from its own ramped start with line_reset
held for 30 ns. Every tap carries the product's loads (the selector with its output buffer and 100 fF, the
counter clock and feedback gate on tap 16, the reference gates and converters). The samples' point is
not where the loop runs (band 3 at 0.545 V at tt), and every figure still comes from a launch into the
idle line, where back-to-back launches run faster (pending `line_running_figures`). The whole sweep
(every band at vc 0.30, 0.60 and 0.90 V, the lock point, its gain and the R3 and R4 launch tests) is
`make line-sweep`; `doc/tuning.png` comes from its decks at tt on an earlier line and is not redrawn.

Every transient deck sets ngspice's chgtol to 1e-17 C, so that its truncation-error control acts, with
a tolerance and a ceiling for each bench (`doc/step_settings.rst`, with each setting's check against half
its tolerance).

The loop bench starts the whole transistor deck in band 3 with vc held at 0.548 V, so its first 128th
edge comes 114 ps late, and runs 17 periods. Edges before the first reference are dropped, each 128th
edge is paired one to one with the reference edge of the launch after its own, and tap 16 rises are
counted in each period from launch k + 8 tD. Its paired errors run 113.7, 80.8, 47.2, 19.3, 3.8, -5.6 ...
-7.6, -6.7 ps: it removes 29 to 80 % of its error a period over the first four periods, far more than the
model's beta of 0.093 (`doc/failures.rst`, Loop gain on transistors), overshoots to -12.7 ps and comes
back about 0.5 ps a period. The wrap step, 71.8 ps against 62.5 ps, carries that error (review of the
corners, C1).

The model bench measures, at its corner, the loop capacitor's preset and search levels, the lock
detector's window, each band's 128 tD at the search level and the chosen band's curve to the lock, and the
pump's currents, reset overlap and static offset, then runs the phase-domain model (`modulophase/model.py`)
with the pump as built (no gear slices, so both gears run on one current). It misses the lock time at ss,
where the search picks band 0 and the loop's beta is 0.036.

The logic bench runs the Icarus reset test and 20 cocotb cases that close dll_ctrl's loops around the
model, with parameter sets typed from the schematic runs of dae5d1f and the plan's gear ratio of 1.4
(`tests/cases/`, with their generator). The one that fails is cold start at ss, which ends in cal_fail
because those parameter sets' line is too slow there. The cases for a feedback lost for good in ACQUIRE
and for a launch that dies below 0.35 V end in cal_fail; acquisition locks in both gears.

The hold bench runs at -40 and 125 C (tt process and supplies): the controller's binary band search at the
search level at that temperature, then the chosen band at both ends of vc's range at the other end of the
temperature range. The restart bench restarts the whole transistor deck from line_reset with vc preset at
the slow end of band 3, so the first launches come back late, and checks that the phase detector, armed by
the lap counter at c = 2, pairs each 128th edge with the reference edge after its own launch.

The settle bench (`make settle`) is the specification's settling run with the line and lap counter
behavioural, fitted to its own line decks at the corner, and every other block of the core on transistors.
The cycles bench (`make cycles`) runs ten periods of the whole transistor deck from the model's lock with an
80 ps step of the reference period and compares the response with the model's step response on the same
run's block figures. Both run outside CI and have not run on this line or under the present step
settings; on the earlier line the settling run passed 48 CPU minutes at tt without finishing, and the
cycles bench took about 64 CPU minutes a corner.

`doc/cold_start.png` is the model's cold start on the logic bench's tt parameter set (`tests/cases/`), vc and
the 128th edge's error from reset release with the controller's states marked; its generator is
`doc/plots.py`.

`make crossings` runs the pump bench at the four crossings of the ranges that the corners leave out
(`doc/crossings.rst`); it misses at slow and cold and at each passive crossing. The line bench ran at the
crossings on this line under the earlier step settings and met its delay and launch rows at each.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The acquisition gear's pump slices and larger loop capacitor, the line's figures
on back-to-back launches, DNL at the selector's codes, the selector's retimed lap codes and code-change
bench, the drawn line, the logic flow and the four planted faults are not built yet.

Each bench prints its own CPU minutes and largest memory. The table comes from the same CI run of d69ec85,
which starts the loop run first; the model run at ff is over the 30 CPU minutes that a run may take
(pending `model`).

| bench | runs | CPU minutes a run | memory a run |
|---|---|---|---|
| loop | tt | 37.4 (57.8 ms a point, 1,778 points a period, 17 periods) | 202 MB |
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 10.0, 8.3, 13.5; samples 4.7 to 5.7 | 219 to 257 MB |
| pump | tt, ss, ff and 10 samples | 1.0 to 1.3 | 110 to 117 MB |
| model | tt, ss, ff | 27.2, 21.8, 36.6 | 332 to 396 MB |
| hold | tt at -40 and 125 C | 28.9, 26.6 | 266 and 251 MB |
| restart | tt | 7.8 | 178 MB |
| logic | once | 0.1 | 104 MB |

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
| `make settle`, `make cycles` | the settling run and the ten periods on transistors at `CORNER` (tt by default), outside CI |

`.ci/run` runs `make test` and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one block a file, and the top `dll_core.spice` |
| `benches/` | the command benches (`line.py`, `pump.py`, `loop.py`, `model.py`, `logic.py` with its cocotb cases and reset test, `crossings.py`); `benches/fixtures/` holds behavioural stand-ins used only by benches |
| `modulophase/` | the measurement code (`measure.py`), the phase-domain model (`model.py`) and the ngspice runner |
| `rtl/` | the control logic, `dll_ctrl.sv` |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review, design failures, step settings, crossings, plots and their generator |
| `tests/` | tests of the measurement code, the ngspice runner and the model; `tests/cases/` holds the logic bench's parameter sets and their generator |
