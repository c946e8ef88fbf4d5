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

RESULTS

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
