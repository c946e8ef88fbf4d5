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
Unless a row says otherwise, all come from one run of `.ci/run` (`signoff run signoff/modulophase.toml`,
whole) on a clean clone of commit d986c30, whose circuits this version keeps. Its verdict was
`SIGNOFF OPEN`: every miss stands in `signoff/pending`.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 48.3 ps | 63.5 ps | 38.4 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 106.0 ps | 136.7 ps | 83.3 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at the fast end | 7 | 7 | 5 | 8 | line bench |
| laps at tap 16, launch at the slow end | 8 | 8 | 8 | 8 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.77 V | 1.56 V | 1.94 V | 1.6 V (plan) | line bench |
| DNL, 10 mismatch samples at the lock point | 0.10 to 0.14 LSB in 7; 3 lose the pulse | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.15 to 0.17 LSB in 7 | | | at most 0.5 LSB | line bench |
| launch spacing error, the same samples | 4.9 to 11.1 ps | | | | line bench |
| lap 8 width at tap 16, the same samples | 313 to 463 ps | | | 350 to 650 ps planned | line bench |
| band overlap, lock point, line gain | 27.4 ps; band 0 at 0.584 V; K = 10.9 ns/V | | | overlap at least 0 | `make line-sweep` decks on an earlier version, see below |
| static phase error, worst over vc 0.35 to 0.85 V | 15.9 ps | 19.4 ps | 22.3 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 14.4 to 71.5 ps, 5 over 25 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 182 ps | 253 ps | 133 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch | 0.91 % | 4.5 % | 0.34 % | at most 2 % | pump bench |
| Icp (up) | 48.1 uA | 36.7 uA | 62.8 uA | 50 uA planned | pump bench |
| vc step after a missing reference edge | 50.7 mV | 47.6 mV | 52.8 mV | at most 60 mV | pump bench |
| first paired 128th-edge error after cp_en rises | +123.4 ps | | | at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 17 periods | 23.1 ps | | | at most 31 ps | loop bench |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| wrap step; DNL and INL of the last settled period from gated_main | 53.0 ps; 0.15 and 0.23 LSB | | | | loop bench |
| launch gate and dummy launch gate, from launch_main | 30.5 and 33.3 ps | | | | loop bench |
| vc settled | 0.474 V | | | | loop bench |
| power, both supplies, settled periods | 63.6 mW | | | at most 60 mW | loop bench |
| lock time, bandwidth | stops before the model runs | stops | stops | 1.5 us; 6.25 MHz | model bench |
| band held from -40 to 125 C | stops: at -40 C band 2's launch at the search level makes 7 laps | | | margin at least 0 | hold bench, outside CI |
| phase detector pairs after a restart with a line 1.7 periods long; wrong pairs | 5.52 ns expected, 5.53 ns measured; 0 | | | 0 | restart bench (whole transistor deck), outside CI |
| ten periods from lock after an 80 ps reference period step: laps; correction of the first period; model against transistors | 8; -20.9 %; 33.3 % | stops | stops | 8; 10 to 100 %; at most 20 % | cycles bench (make cycles), outside CI |
| power, both supplies, ten periods | 63.0 mW | | | at most 60 mW | cycles bench, outside CI |
| unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |
| failed cases of the logic bench | 2 of 14 | | | 0 | logic bench (cocotb on Icarus around the model) |

The line bench in CI launches one pulse into the empty line at each end of the tuning range at every
corner, and one at the lock point in each mismatch sample, each deck from its own ramped start with
line_reset held for 30 ns. Every tap carries the product's loads (the selector with its output buffer and
100 fF, the counter clock and feedback gate on tap 16, the reference gates and converters). The whole
sweep (every band at vc 0.30, 0.60 and 0.90 V, the lock point, its gain and the R3 and R4 launch tests)
takes about 250 CPU minutes a corner and is `make line-sweep`; its figures above and `doc/tuning.png` come
from its decks at tt on an earlier version with the same line cells. At the fast end the pulse narrows every lap
and dies before lap 8 at every corner, and at the lock point it does so in 3 of the 10 samples, so the
launch rows, DNL and INL are open. The cause and a trial fix are in `doc/failures.rst`.

The loop bench starts the whole transistor deck with vc held 7 mV above its lock, so its first 128th edge
comes 123 ps late, and runs 17 periods at a 5 ps step. Edges before the first reference are dropped, each
128th edge is paired one to one with the reference edge of the launch after its own, and tap 16 rises are
counted in each period from launch k + 8 tD. The reference path now carries a dummy launch gate, so both
paths carry the same gates; the wrap step, 53.0 ps against 62.5 ps, carries the last period's error. The loop
removes about 21 % of the error a period toward a static error near 18 ps, so 14 periods left 31.5 ps in a
run outside CI and the bench runs 17.

The model bench measures, at its corner, the loop capacitor's preset and search levels, the lock
detector's window, each band's 128 tD at the search level and the chosen band's curve to the lock, and the
pump's currents, reset overlap and static offset, then runs the phase-domain model (`modulophase/model.py`).
In CI it stops at every corner before the model runs: at tt and ff the launch in the chosen band dies at
the preset level, and at ss no band is early at the search level. Run by hand on its tt parameters, with
the dying launch's 128 tD fitted from its 7 laps, the model gave a lock time of 1.32 us and 1.58 MHz; these
are not CI figures.

The logic bench runs the Icarus reset test and 14 cocotb cases that close dll_ctrl's loops around the
model, with parameter sets typed from the schematic runs of dae5d1f (`tests/cases/`, with their
generator). The two that fail are cold start at ss, which ends in cal_fail because the line is too slow
there, and cold start at ff, which reaches LOCKED at 1546 ns against 1500 ns.

The hold bench runs at -40 and 125 C (tt process and supplies): the controller's binary band search at the
search level at that temperature, then the chosen band at both ends of vc's range at the other end of the
temperature range. On this line it stops at both temperatures where a launch dies before lap 8. The restart
bench restarts the whole transistor deck from line_reset with vc preset at the slow end of band 3, so the
first launches come back late, and checks that the phase detector, armed by the lap counter at c = 2, pairs
each 128th edge with the reference edge after its own launch.

The settle bench (`make settle`) is the specification's settling run with the line and lap counter
behavioural, fitted to its own line decks at the corner, and every other block of the core on transistors.
The cycles bench (`make cycles`) runs ten periods of the whole transistor deck from the model's lock with an
80 ps step of the reference period and compares the response with the model's step response on the same
run's block figures. Both run outside CI: the settling run passed 48 CPU minutes at tt without finishing,
and the cycles bench takes about 64 CPU minutes a corner. At tt the cycles bench moves vc the right way in
every period, but the core's back-to-back launches run about 50 ps faster than the line deck's single
launch, so the start at the model's lock is early, and the pump's small-signal gain is about 1.6 times the
DC current that the model takes (`doc/failures.rst`, Model against the transistors).

A mended line (switched gate-oxide band capacitors, a half-current width chain of eight cells) meets every
line row at tt, ss and ff and lets the model bench complete at every corner in runs outside CI, but its loop
run at tt ran past the loop bench's 100-minute limit, so it is not in this version (`doc/failures.rst`, Loop
cost of the mended line).

`doc/cold_start.png` is the model's cold start on the logic bench's tt parameter set (`tests/cases/`), vc and
the 128th edge's error from reset release with the controller's states marked; its generator is
`doc/plots.py`.

`make crossings` runs the pump bench at the four crossings of the ranges that the corners leave out
(`doc/crossings.rst`); it misses at slow and cold and at each passive crossing. The line bench has run there
only on the mended line, which meets its delay and launch rows at every crossing.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The selector's code-change bench, the drawn line, the logic flow and the four
planted faults are not built yet.

Each bench prints its own CPU minutes and largest memory. The table comes from CI's run of `.ci/run` on a
clean clone of 694c922 (CI=true, empty HOME), except the loop, which comes from CI's run of d986c30. In
694c922 the loop deck carried a 0 V source in each block's supplies, and the loop stopped 13.2 ns in with a
time step too small, so that run ended `SIGNOFF FAIL` after 43.3 minutes of wall time; every other row it
judged was met or listed in `signoff/pending`. This version runs the loop deck of d986c30 again (the same
deck text), and the line, pump and model figures of both runs agree. No run of `.ci/run` on this version
itself has been seen.

| bench | runs | CPU minutes a run | memory a run |
|---|---|---|---|
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 21.4, 21.7, 24.5; samples 9.8 to 11.0 (3 stop) | 248 to 282 MB |
| pump | tt, ss, ff and 10 samples | 1.6 to 2.2 | 104 MB |
| model | tt, ss, ff | stopped after line decks of 17.2, 11.0 and 12.7 | not printed |
| hold | tt at -40 and 125 C | stopped after line decks of 4.8 and 11.2 | not printed |
| restart | tt | 17.5 | 162 MB |
| loop | tt (CI of d986c30) | 58.4 (99.2 ms a point, 1612 points a period, 17 periods) | 192 MB |
| logic | once | 0.3 | 105 MB |

The loop bench is over the 45 CPU minutes that it may take (listed in `signoff/pending` as
`loop_cpu_time`).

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
| `doc/` | design review, design failures, plots and their generator |
| `tests/` | tests of the measurement code, the ngspice runner and the model; `tests/cases/` holds the logic bench's parameter sets and their generator |
