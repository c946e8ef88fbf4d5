Crossings
=========

The sign-off corners pair slow devices with slow passives, high temperature and low supply (ss), and fast
with fast, cold and high supply (ff). ``make crossings`` runs each block's shortest bench once, outside CI,
at the crossings that those corners leave out. ``benches/crossings.py`` writes each crossing's model header
from the kit's corner libraries and the cells' netlist from ``spice/``, and runs the bench script as signoff
would. Results land in ``build/crossings/results.txt``.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - rppd, cap_cmim
     - npn13G2
     - temperature
     - vdd, vcc
   * - slow_cold
     - ss
     - wcs
     - wcs
     - -40 C
     - 1.14, 2.375 V
   * - fast_hot_low_supply
     - ff
     - bcs
     - bcs
     - 125 C
     - 1.14, 2.375 V
   * - slow_passives_fast_devices
     - ff
     - wcs
     - bcs
     - 27 C
     - 1.2, 2.5 V
   * - fast_passives_slow_devices
     - ss
     - bcs
     - wcs
     - 27 C
     - 1.2, 2.5 V

Pump bench
----------

``make crossings BENCHES=pump`` on the schematic of 972eb0b (PFD, charge pump, converters and loop
capacitor). Worst over vc 0.35, 0.60 and 0.85 V; the rows' limits are those of the sign-off corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - static error (ps)
     - reset overlap (ps)
     - pump mismatch (%)
     - Icp up, down (uA)
     - missing-reference step (mV)
     - largest npn13G2 vce (V)
   * - slow_cold
     - 29.6
     - 243.0
     - 5.9
     - 40.0, 39.3
     - 63.0
     - 1.13
   * - fast_hot_low_supply
     - 592.2 (vc 0.85 V)
     - 168.8
     - 20.4 (vc 0.85 V)
     - 48.6, 48.7
     - 44.6
     - 0.95
   * - slow_passives_fast_devices
     - 173.9 (vc 0.85 V)
     - 151.4
     - 4.9
     - 48.3, 48.2
     - 50.8
     - 1.05
   * - fast_passives_slow_devices
     - -19.9
     - 215.7
     - 5.5
     - 48.1, 46.8
     - 57.3
     - 1.07

Every crossing misses a row. The pump's up source loses its headroom at the top of the range when vdd is
low or the devices are fast: at vc 0.85 V and vdd 1.14 V it has 0.29 V, and the up current falls 20 %
above the down current, which moves the static error to 592 ps. Slow and cold misses static error, reset
overlap, mismatch and the missing-reference step together, as ss does for the last three. These cases are
listed in ``signoff/pending`` under ``crossings`` and are not mended yet.

Line bench
----------

Not run yet at the crossings; it takes about 25 CPU minutes a crossing.
