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
     - high takes vc to 0.30 V
   * - cp_en
     - in
     - CMOS, vdd
     - enables the pump; a rise clears the PFD guard and arms nothing by itself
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
     - Icp 50 uA, 5 pF
   * - vtoi
     - vdd, vcc
     - 0.6 mA
   * - selector
     - vcc, vdd in
     - 3.0 mA
   * - out_buffer
     - vcc
     - 2.0 mA

The measured current of each block is not tabulated yet; the loop bench gives the total power.

Results
-------

The results, each with the bench, corner and kind of netlist that made it, are tabulated in the README.
