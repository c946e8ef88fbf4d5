modulophase datasheet
=====================

modulophase generates 128 clock phases 62.5 ps apart from a 125 MHz reference, for the sampling clocks of a
time-interleaved ADC. One slice output is built. The figures below come from schematic simulations with
estimated wire loads; the line is not drawn yet, so no figure is from an extracted layout.

Ports of dll_core
-----------------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - ref_clk
     - in
     - CMOS, vdd
     - 125 MHz reference
   * - band0, band1
     - in
     - CMOS, vdd
     - band of switched load capacitance; 0 is the fastest
   * - preset
     - in
     - CMOS, vdd
     - high takes vc to 0.30 V and presets the pump's replica loop: the replica node and the replica
       branch tied to vc, the trim gate and compensation net to a copy of the trim at its running current
   * - search
     - in
     - CMOS, vdd
     - high takes vc to the band-search level, about 0.40 V; never high with preset
   * - cp_en
     - in
     - CMOS, vdd
     - enables the pump; a rise clears the PFD guard and arms nothing by itself
   * - gear
     - in
     - CMOS, vdd
     - high adds the pump's two gear slices to its five, the acquisition gear
   * - line_reset
     - in
     - CMOS, vdd
     - high empties the lap counter and resets the PFD
   * - flag_clr
     - in
     - CMOS, vdd
     - high clears the lock detector's flags
   * - code0 to code6
     - in
     - CMOS, vdd
     - phase code of slice 0, held static in this version
   * - slice_p, slice_n
     - out
     - CML, vcc
     - slice 0 sampling clock, 8 tD wide, into 100 fF a side
   * - vc
     - out
     - analog
     - control voltage, for observation
   * - early, late, ref_seen, fb_seen
     - out
     - CMOS, vdd
     - lock detector flags, sticky until flag_clr
   * - vcc, vdd, vss
     - supply
     - 2.5 V, 1.2 V, 0 V
     - HBT and CMOS supplies, each within 5 %

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - supply
     - planned current
   * - pulse_former
     - vcc, vdd in
     - 0.6 mA
   * - line (16 ring and 14 replica cells, two launch gates)
     - vcc
     - 9.0 mA
   * - lap_counter
     - vcc, vdd in
     - 3.5 mA
   * - lap_gate (each)
     - vcc
     - 0.3 mA
   * - cml2cmos (each)
     - vcc in, vdd
     - 0.2 mA
   * - pfd, charge_pump, loop_cap, lock_detector
     - vdd
     - Icp 50 uA planned in five slices, seven with gear; the pump 0.27 to 0.29 mA at tt over vc 0.35
       to 0.85 V, about 0.16 mA of it the replica branch and buffer (operating points, schematic trial
       decks); 8.98 pF on vc at tt, seven units (model bench, schematic, CI's run of 94cc0b2)
   * - vtoi
     - vdd, vcc
     - 0.6 mA
   * - selector
     - vcc, vdd in
     - 3.0 mA
   * - out_buffer
     - vcc
     - 2.0 mA

The measured current of each block is not tabulated yet; the loop bench and the cycles bench give the total
power (README).

Control logic
-------------

dll_ctrl (``rtl/dll_ctrl.sv``) runs on a 20 MHz clock. rst_n is asynchronous and released through two
flops, so the logic leaves RESET on the third clock edge after rst_n rises. The lock detector's four flags
pass through two-flop synchronisers. The logic clears them with a one-cycle flag_clr and samples what one
cycle gathered (about six reference periods) two cycles later, so in ACQUIRE and LOCKED a sample arrives
every second cycle. The band search does not wait for the synchronisers between its trials, so a search
with its preset takes 10 cycles (500 ns) whichever band it picks.

.. list-table::
   :header-rows: 1

   * - state
     - code
     - outputs
     - leaves when
   * - RESET
     - 0
     - preset, line_reset, flag_clr high; cp_en low
     - reset released and CTRL.enable set
   * - CALIBRATE
     - 1
     - search for 2 cycles, then three trials of 2 cycles back to back (band set with line_reset and
       flag_clr, then one cycle gathering): band 2, band 1, then band 3 if band 2 was early and band 0 if
       not; then preset and line_reset for 2 cycles, during which the last trial's flags arrive
     - the slowest band whose 128th edge is early at the search level is chosen; none gives FAIL
   * - ACQUIRE
     - 2
     - cp_en high from the entry after a preset, and after one cycle low on an entry from LOCKED or HOLD;
       gear
     - 4 clean samples in a row give LOCKED; 40 cycles from the entry, relaunches included, give a restart
       of CALIBRATE, the third gives FAIL
   * - LOCKED
     - 3
     - cp_en, locked
     - early or late in 2 of the last 4 samples gives loss_of_lock and ACQUIRE
   * - HOLD
     - 4
     - cp_en low, vc held on the loop capacitor
     - entered from ACQUIRE or LOCKED on a sample with ref_seen low (loss_of_ref); ACQUIRE when ref_seen
       returns
   * - FAIL
     - 5
     - cal_fail, preset
     - CTRL.restart

The search is binary. Band 1 is tried before band 2's flags have passed the synchronisers, and counts
only if band 2 was not early (early set and late clear), so every search runs three trials. Band 1's flags
pick band 1 over band 0. The third trial's flags pick band 3 or 2, or band 0 or FAIL, and arrive while the
preset holds the line empty, so the band changes only with line_reset high or at its release into an empty
line.

A sample with ref_seen high and fb_seen low in ACQUIRE or LOCKED gives line_reset and preset for 2 cycles,
then ACQUIRE, because the pump drains vc while no 128th edge comes; such a relaunch does not restart the
ACQUIRE time-out. gear is high in ACQUIRE and low in every other state; it switches on the charge pump's
two gear slices beside its five base slices. Three flagged samples in a row in
ACQUIRE drop cp_en for one cycle, which rearms the PFD after its guard has tripped on a lost reference edge.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0x00
     - CTRL
     - 0 enable (resets to 1; 0 forces RESET), 1 restart (reads 0; starts CALIBRATE and clears the restart
       count)
   * - 0x04
     - STATUS
     - 0 locked, 1 loss_of_lock, 2 loss_of_ref (both sticky, write 1 to clear; a new event wins over the
       clear), 3 cal_fail, 5:4 band, 10:8 state
   * - 0x10 to 0x2C
     - CODE0 to CODE7
     - 6:0 code of slice 0 to 7; CODE0 drives code0, and a write to it toggles code_load

The APB port has no wait states (pready is held high). Any other address gives pslverr with prdata 0, and a
write there changes nothing.

Results
-------

The results, each with the bench, corner and kind of netlist that made it, are tabulated in the README.

Successive periods alternate: the odd-even difference of the paired 128th-edge error, with the trend taken
out, puts a spur at 62.5 MHz on every slice's clock. Its cause is not found (Design failures, Odd-even
alternation of the settled loop).

.. list-table::
   :header-rows: 1

   * - run
     - periods
     - odd-even difference
   * - loop bench, tt, after the reference step
     - last 8 of 25
     - 0.10 ps

The row is schematic, from CI's run of 6c64d20.

Random jitter is an estimate, not a simulation of noise: ngspice has no periodic noise analysis and its
devices are silent in a transient. The model bench kicks small charges into the nodes of four ring cells in
one-launch line decks at the lock (impulse sensitivity of the edge), takes each node's noise from ``.noise``
of one delay cell at its switched and balanced bias points, vtoi's noise through the line's gate load and
out_buffer's output noise over its edge's slope, and combines them through the loop's transfer over 10 kHz to
62.5 MHz (``modulophase/jitter.py``, ``modulophase/noise_decks.py``). The pulse former, the selector's own
stages, the pump, the loop capacitor and the feedback path are not in it. The worst selected edge is code 0,
the 128th edge.

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - ss
     - ff
   * - line, thermal
     - 2.18 ps
     - 2.02 ps
     - 1.80 ps
   * - vc path through vtoi
     - 1.33 ps
     - 1.13 ps
     - 0.94 ps
   * - line, flicker
     - 0.06 ps
     - 0.07 ps
     - 0.07 ps
   * - selector and buffer (out_buffer alone)
     - 0.10 ps
     - 0.16 ps
     - 0.07 ps
   * - all, rms
     - 2.56 ps
     - 2.32 ps
     - 2.03 ps

Model bench estimates on the schematic (signoff sims of 2fc1cf6, band 1 at ss), against at most 1.5 ps; the line's thermal
noise, 185 and 173 fs a cell passage over 134 passages at tt and ss, fills it alone (pending ``jitter``). ``doc/jitter.png``
is the phase noise by source at tt, drawn by ``doc/jitter_plot.py``.
