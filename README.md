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
All come from one run of `signoff run signoff/modulophase.toml` on this version, except the loop
figures, which come from `make loop` on the same version (the same deck and seed).

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V | 42.5 ps | no value | 34.0 ps | at most 56.8 ps | line bench, one-pass runs |
| cell delay, band 3 at vc 0.90 V | 92.3 ps | no value | 73.8 ps | 71.0 to 120 ps | line bench, one-pass runs |
| lock point | band 1 at 0.632 V, band 2 at 0.549 V | | | inside 0.35 to 0.85 V | line bench, one-pass runs |
| line gain K = d(128 tD)/d(vc) at lock, band 1 | 10.1 ns/V | | | | line bench, one-pass runs at 0.592 and 0.672 V |
| static phase error, worst over vc 0.35 to 0.85 V | 19.7 ps | 15.1 ps | 16.1 ps | at most 25 ps | pump bench |
| static phase error, 10 mismatch samples | 11.6 to 78.1 ps | | | at most 25 ps | pump bench |
| PFD reset overlap | 182 ps | 253 ps | 133 ps | 120 to 200 ps | pump bench |
| pump up/down mismatch | 0.69 % | 7.8 % | 0.89 % | at most 2 % | pump bench |
| Icp (up) | 45.6 uA | 35.2 uA | 59.8 uA | 50 uA planned | pump bench |
| vc step after a missing reference edge | 53.6 mV | 49.3 mV | 56.9 mV | at most 60 mV | pump bench |
| UP guard time | 5.3 ns | 7.1 ns | 3.8 ns | about 6 ns | pump bench |
| cml2cmos delay, rise / fall | 173 / 208 ps | 232 / 273 ps | 137 / 168 ps | | pump bench |
| 128th-edge error, mean of the last 8 periods | 10.0 ps | | | at most 31 ps | loop bench (whole transistor deck), `make loop` |
| wander over those periods | 0.63 ps | | | | loop bench |
| tap 16 pulses per period | 9.14 | | | 8 | loop bench |
| first paired error | 8.9 ps | | | at least 100 ps asked | loop bench |
| vc settled | 0.469 V | | | | loop bench |
| power, both supplies | 61.4 mW | | | at most 60 mW | loop bench |
| CPU time, 37 periods after a 33 ns start | 78.4 min, 70.8 ms a point, 1612 points a period | | | | loop bench |

The loop bench meets its row, but the run is not yet the case the row stands for: its first paired error
was 8.9 ps, not the 100 ps or more that it must start from (vc drifts during the 30 ns start), and tap 16
pulses 9.14 times a period instead of 8, so the lock may be a lap long. Both are open.

The line bench gives no signed-off figure yet: after its one-pass sweep its lock run (line, pulse former
and lap counter) finds no operating point, at every corner and in every sample, and at ss the sweep itself
fails in band 0. The one-pass delays above are read from the sweep's own runs by `doc/plots.py`, which also
draws `doc/tuning.png`.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The control logic, the phase-domain model with its model, settle and cycles benches,
the selector's code-change bench, the drawn line, the logic flow and the four planted faults are not built
yet.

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
