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

``make crossings BENCHES=pump`` on the schematic of 9bc022e, worst over vc 0.35, 0.60 and 0.85 V; the
rows' limits are those of the sign-off corners. At slow_cold the bench stopped in its missing-reference
deck, so its static error there comes from the pump bench's static decks at that crossing (the row
``static_error_slow_cold``, signoff sim of 9bc022e) and its mismatch from the bench's mismatch decks run
alone (trial run of those decks, schematic).

.. list-table::
   :header-rows: 1

   * - crossing
     - static error (ps)
     - reset overlap (ps)
     - pump mismatch (%)
     - Icp up, down (uA)
     - missing-reference step, LOCKED and acquisition gear (mV)
     - up guard (ns)
     - largest npn13G2 vce (V)
   * - slow_cold
     - 28.6 (vc 0.60 V)
     - 242.4
     - 3.9
     - 31.5, 32.4
     - not measured: no guard within 8.4 ns
     - over 8.4
     - 1.14
   * - fast_hot_low_supply
     - 10.8
     - 168.0
     - 0.6
     - 48.7, 48.7
     - 21.9 and 30.5
     - 3.54
     - 1.15
   * - slow_passives_fast_devices
     - 15.1
     - 150.6
     - 0.2
     - 45.8, 45.9
     - 29.5 and 41.0
     - 6.13
     - 1.20
   * - fast_passives_slow_devices
     - 18.7
     - 215.1
     - 4.1
     - 41.8, 41.8
     - 27.6 and 38.6
     - 5.05
     - 1.21

What misses: at slow_cold the static error (28.6 ps against 25), the reset overlap and the mismatch (as at
ss), and the up guard, which had not ended the up pulse 8.4 ns after the missing reference edge when the
deck stopped, against at most 7.5 ns; at fast_hot_low_supply the up guard, 3.54 ns against at least 4.5 ns;
at fast_passives_slow_devices the reset overlap and the mismatch (as at ss). The up guard at slow_cold is
the same on the pump of 4222193 and that of fcf1002 (missing-reference decks alone), so it is the PFD's.
These cases are listed in ``signoff/pending`` under ``crossings`` and ``static_error_slow_cold``.

Line bench
----------

``make crossings BENCHES=line`` on this version's line (switched gate-oxide band capacitors, half-current
width chain), run under the earlier step settings (a 5 ps ceiling with ngspice's default chgtol) and not
again since: one launch into the empty line at each end of the range, band 0 at vc 0.30 V and band 3 at vc
0.90 V, with the product's tap loads.

.. list-table::
   :header-rows: 1

   * - crossing
     - fast end (ps)
     - slow end (ps)
     - laps, pulses after lap 8, runts
     - largest npn13G2 vce (V)
     - CPU minutes
   * - slow_cold
     - 46.2
     - 105.5
     - 8, 0, 0
     - 1.84 (output buffer)
     - 27.5
   * - fast_hot_low_supply
     - 39.5
     - 84.5
     - 8, 0, 0
     - 1.60 (selector set latch)
     - 24.4
   * - slow_passives_fast_devices
     - 42.5
     - 97.7
     - 8, 0, 0
     - 1.84 (selector set latch)
     - 24.5
   * - fast_passives_slow_devices
     - 39.7
     - 86.3
     - 8, 0, 0
     - 1.77 (output buffer)
     - 26.3

The delay rows (56.8 ps or less at the fast end, 71.0 to 120 ps at the slow end) and the launch rows hold at
every crossing. The largest vce breaks the plan's 1.6 V there as at tt and ff (listed under
``npn_vce``).
