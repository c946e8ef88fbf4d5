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
whole) on a clean clone of commit dae5d1f, whose circuits and benches this version keeps. An earlier run on
a43dd69, before the line bench's windows moved into `modulophase/measure.py`, gave the same figures.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 48.3 ps | 63.5 ps | 38.4 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 106.0 ps | 136.7 ps | 83.3 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at the fast end | 7 | 7 | 5 | 8 | line bench |
| laps at tap 16, launch at the slow end | 8 | 8 | 8 | 8 | line bench |
| DNL, 10 mismatch samples at the lock point | 0.08 to 0.14 LSB in 8; 2 lose the pulse | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.14 to 0.19 LSB in 8 | | | at most 0.5 LSB | line bench |
| launch spacing error, the same samples | 4.5 to 11.2 ps | | | | line bench |
| lap 8 width at tap 16, the same samples | 125 to 464 ps | | | 350 to 650 ps planned | line bench |
| band overlap, lock point, line gain | 27.4 ps; band 0 at 0.584 V; K = 10.9 ns/V | | | overlap at least 0 | `make line-sweep` decks, see below |
| static phase error, worst over vc 0.35 to 0.85 V | 19.7 ps | 15.1 ps | 16.1 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 11.6 to 78.1 ps, 5 over 25 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 182 ps | 253 ps | 133 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch | 0.86 % | 7.0 % | 0.87 % | at most 2 % | pump bench |
| Icp (up) | 48.1 uA | 36.4 uA | 62.9 uA | 50 uA planned | pump bench |
| vc step after a missing reference edge | 53.6 mV | 49.3 mV | 56.9 mV | at most 60 mV | pump bench |
| UP guard time | 5.3 ns | 7.1 ns | 3.8 ns | about 6 ns | pump bench |
| cml2cmos delay, rise / fall | 173 / 208 ps | 232 / 273 ps | 137 / 168 ps | | pump bench |
| first paired 128th-edge error after cp_en rises | +114.5 ps | | | at least 100 ps | loop bench (whole transistor deck) |
| 128th-edge error, mean of the last 8 of 14 periods | 22.8 ps | | | at most 31 ps | loop bench |
| last period's error; fitted static error | 14.3 ps; 10.2 ps | | | | loop bench; fit of its 14 errors |
| share of the error removed a period | 21 % | | | | loop bench, same fit |
| laps at tap 16 in every settled period | 8 | | | 8 | loop bench |
| vc settled | 0.470 V | | | | loop bench |
| power, both supplies, settled periods | 61.4 mW | | | at most 60 mW | loop bench |

The line bench in CI launches one pulse into the empty line at each end of the tuning range at every
corner, and one at the lock point in each mismatch sample, each deck from its own ramped start with
line_reset held for 30 ns. Every tap carries the product's loads (the selector with its output buffer and
100 fF, the counter clock and feedback gate on tap 16, the reference gate and converters). The whole
sweep (every band at vc 0.30, 0.60 and 0.90 V, the lock point, its gain and the R3 and R4 launch tests)
takes about 250 CPU minutes a corner and is `make line-sweep`. Its figures above come from its decks at
tt, run in this version's bench partly under `signoff sim` and partly by hand with the same deck text;
`doc/tuning.png` is drawn from them. At the fast end the pulse narrows every lap and dies before lap 8 at
every corner, and at the lock point it does so in 2 of the 10 samples, so the launch rows, DNL and INL are
open.

The loop bench starts the whole transistor deck with vc held 6 mV above its lock, so its first 128th edge
comes 114.5 ps late, and runs 14 periods at a 5 ps step. Edges before the first reference are dropped,
each 128th edge is paired one to one with the reference edge of the launch after its own, and tap 16 rises
are counted in each period from launch k + 8 tD. The loop removes 21 % of the error a period, so the mean
of the last 8 periods still holds about 12 ps of the start against a fitted static error of 10.2 ps. A
longer run would exceed the CPU time that the loop bench may take (see below), and a step above 5 ps moved
the 128th edge by 1.9 to 16 ps. `doc/lock.png` is drawn from this run.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The control logic, the phase-domain model with its model, settle and cycles benches,
the selector's code-change bench, the drawn line, the logic flow and the four planted faults are not built
yet.

Each bench prints its own CPU minutes and largest memory. CI's run of `.ci/run` on a clean clone of dae5d1f
took 78.0 minutes of wall time on 8 cores, with the benches side by side (the run on a43dd69 took 85.5).

| bench | runs | CPU minutes a run | memory a run |
|---|---|---|---|
| line | tt, ss, ff (two decks each) and 10 samples (one deck each) | 24.6, 24.6, 28.3; samples 11.7 to 11.9 | 147 MB |
| pump | tt, ss, ff and 10 samples | 2.2 to 2.8 | 103 MB |
| loop | tt | 50.8 (99.7 ms a point, 1612 points a period); 56.6 on a43dd69 with more runs beside it | 176 MB |

The loop bench is over the 45 CPU minutes that it may take (listed in `signoff/pending` as
`loop_cpu_time`). The whole sweep of the line bench, `make line-sweep`, took about 250 CPU minutes at tt.

## Running

The project needs the `signoff` command on the PATH. It is the project's sign-off: it runs the benches at
the corners of the specification and holds each figure to the locked limits. Only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. It
also needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt`, which both commands install.

| command | what it runs |
|---|---|
| `make loop` | the main job: the whole transistor loop at the typical corner (`signoff sim signoff/modulophase.toml loop --corner tt`) |
| `make test` | the measurement tests (pytest), then `signoff run signoff/modulophase.toml`, whole |
| `make line-sweep` | the line bench's whole sweep at tt, outside CI, its decks side by side |

`.ci/run` runs `make test` and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one block a file, and the top `dll_core.spice` |
| `benches/` | the command benches (`line.py`, `pump.py`, `loop.py`); `benches/fixtures/` holds behavioural stand-ins used only by benches |
| `modulophase/` | the measurement code (`measure.py`) and the ngspice runner |
| `signoff/` | the configuration, the locked limits and the list of open items |
| `doc/` | design review, design failures, plots and their generator |
| `tests/` | tests of the measurement code |
