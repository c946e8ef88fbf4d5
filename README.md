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
The figures come from the benches run one at a time with `signoff sim` on this version's circuits, outside
CI, unless a row names CI's run; the section below the table gives CI's own run.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| cell delay, band 0 at vc 0.30 V (fast end) | 41.2 ps | 55.5 ps | 31.9 ps | at most 56.8 ps | line bench |
| cell delay, band 3 at vc 0.90 V (slow end) | 92.0 ps | 116.1 ps | 74.4 ps | 71.0 to 120 ps | line bench |
| laps at tap 16, launch into the empty line at both ends; runts; pulses after lap 8 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | 8; 0; 0 | line bench |
| largest npn13G2 collector-to-emitter voltage | 1.75 V | 1.57 V | 1.90 V | 1.6 V (plan) | line bench |
| DNL, 10 mismatch samples at the lock point (band 2, 0.584 V) | 0.073 to 0.132 LSB | | | at most 0.25 LSB | line bench |
| INL, the same samples | 0.151 to 0.301 LSB | | | at most 0.5 LSB | line bench |
| launch spacing error; lap 8 width at tap 16, the same samples | 4.4 to 11.3 ps; 343 to 626 ps | | | 350 to 650 ps planned | line bench |
| static phase error, worst over vc 0.35 to 0.85 V | 15.9 ps | 19.4 ps | 22.3 ps | at most 25 ps | pump bench, CI of d986c30 (pump unchanged) |
| static phase error, 10 mismatch samples | 14.4 to 71.5 ps, 5 over 25 ps | | | at most 25 ps | pump bench, CI of d986c30 |
| PFD reset overlap | 182 ps | 253 ps | 133 ps | 120 to 200 ps | pump bench, CI of d986c30 |
| pump up/down mismatch | 0.91 % | 4.5 % | 0.34 % | at most 2 % | pump bench, CI of d986c30 |
| vc step after a missing reference edge | 50.7 mV | 47.6 mV | 52.8 mV | at most 60 mV | pump bench, CI of d986c30 |
| band chosen by the search; lock vc; line gain K at the lock | 3; 0.514 V; 10.4 ns/V | 0; 0.457 V; 5.9 ns/V | 3; 0.717 V; 8.2 ns/V | | model bench (blocks) |
| Icp up; vc node capacitance; detector window | 47.2 uA; 5.26 pF; 92.5 ps | 35.6 uA; 5.76 pF; 160 ps | 65.0 uA; 4.80 pF; 72.5 ps | | model bench (blocks) |
| lock time from cold start, 128th edge within 31 ps | 1232 ns | 1896 ns | 1120 ns | at most 1500 ns | model bench (model) |
| loop bandwidth, -3 dB | 1.96 MHz | 0.73 MHz | 2.34 MHz | at most 6.25 MHz; about 2 MHz at tt | model bench (model) |
| band held from -40 to 125 C: worst 128th-edge margin inside vc 0.35 to 0.85 V | 491 ps (band 3 chosen at either end) | | | at least 0 | hold bench |
| phase detector pairs after a restart with a line 1.47 periods long; wrong pairs | 3.77 ns expected, 3.77 ns measured; 0 | | | 0 | restart bench (whole transistor deck) |
LOOP_ROWS
| unknown outputs after reset | 0 | | | 0 | logic bench (Icarus) |
| failed cases of the logic bench | 4 of 14 | | | 0 | logic bench (cocotb on Icarus around the model) |

The line bench launches one pulse into the empty line at each end of the tuning range at every corner, and
one at the lock point in each mismatch sample, each deck from its own ramped start with line_reset held for
30 ns. Every tap carries the product's loads (the selector with its output buffer and 100 fF, the counter
clock and feedback gate on tap 16, the reference gates and converters). The band capacitors are switched
hv nmos gate oxide, whose thicker oxide at ss keeps the slow end 1.56 times from ff to ss, and the width
chain is eight half-current cells, so every launch makes 8 whole laps (`doc/failures.rst`). The whole sweep
(every band at vc 0.30, 0.60 and 0.90 V, the lock point, its gain and the R3 and R4 launch tests) takes about
250 CPU minutes a corner and is `make line-sweep`; it has not been run on this line, and `doc/tuning.png`
comes from an earlier line.

LOOP_TEXT

The model bench measures, at its corner, the loop capacitor's preset and search levels, the lock
detector's window, each band's 128 tD at the search level and the chosen band's curve to the lock, and the
pump's currents, reset overlap and static offset, then runs the phase-domain model (`modulophase/model.py`).
At ss the search takes band 0, where the line's gain is low, and the loop acquires at beta 0.036, so the
lock takes 1896 ns. `doc/cold_start.png` is the model's cold start on the tt parameters of `tests/cases/`,
with the controller's states marked.

The hold bench runs at -40 and 125 C (tt process and supplies): the controller's binary band search at the
search level at that temperature, then the chosen band at both ends of vc's range at the other end of the
temperature range. The restart bench restarts the whole transistor deck from line_reset with vc preset at the
slow end of band 3, so the first launches come back late, and checks that the phase detector, armed by the
lap counter at c = 2, pairs each 128th edge with the reference edge after its own launch.

The settle bench (`make settle`) is the specification's settling run with the line and lap counter
behavioural, fitted to its own line decks at the corner, and every other block of the core on transistors;
the cycles bench (`make cycles`) runs ten periods of the whole transistor deck from the model's lock with an
80 ps step of the reference period and compares the response with the model's. Both run outside CI: the
settling run passed 48 CPU minutes at tt without finishing, and the cycles bench takes about 64 CPU minutes
a corner. Their rows stand in `signoff/pending` with the figures of their runs outside CI.

The logic bench runs the Icarus reset test and 14 cocotb cases that close dll_ctrl's loops around the
model, with the model bench's own parameters of this version's circuits at tt, ss and ff (`tests/cases/`,
with their generator). Cold start reaches LOCKED at 1546, 1946 and 1546 ns at tt, ss and ff against
1500 ns, and a 3.6 ns reference phase step is corrected before it gives loss_of_lock; the other 10 cases
pass.

`make crossings` runs the pump and line benches at the four crossings of the ranges that the corners leave
out (`doc/crossings.rst`): the pump misses at slow and cold and at each passive crossing, and the line meets
its rows at the three crossings run so far.

The rows of the specification that are not met or not built yet stand in `signoff/pending`, each with its
best figure and reason. The selector's code-change bench, the drawn line, the logic flow and the four
planted faults are not built yet.

CI_TEXT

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
