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

``make crossings BENCHES=pump``, worst over vc 0.35, 0.60 and 0.85 V; the rows' limits are those of the
sign-off corners. The first run was on the schematic of 972eb0b; the second on the mended pump of this
version.

.. list-table::
   :header-rows: 1

   * - crossing
     - static error (ps)
     - reset overlap (ps)
     - pump mismatch (%)
     - Icp up, down (uA)
     - missing-reference step (mV)
     - largest npn13G2 vce (V)
   * - slow_cold, 972eb0b
     - 29.6
     - 243.0
     - 5.9
     - 40.0, 39.3
     - 63.0
     - 1.13
   * - slow_cold
     - 31.7
     - 243.0
     - 5.1
     - 40.2, 39.4
     - 57.3
     - 1.13
   * - fast_hot_low_supply, 972eb0b
     - 592.2 (vc 0.85 V)
     - 168.8
     - 20.4 (vc 0.85 V)
     - 48.6, 48.7
     - 44.6
     - 0.95
   * - fast_hot_low_supply
     - 22.5
     - 168.8
     - 0.6
     - 48.6, 48.9
     - 43.6
     - 0.95
   * - slow_passives_fast_devices, 972eb0b
     - 173.9 (vc 0.85 V)
     - 151.4
     - 4.9
     - 48.3, 48.2
     - 50.8
     - 1.05
   * - slow_passives_fast_devices
     - 32.0
     - 151.4
     - 0.3
     - 48.3, 48.3
     - 47.6
     - 1.05
   * - fast_passives_slow_devices, 972eb0b
     - -19.9
     - 215.7
     - 5.5
     - 48.1, 46.8
     - 57.3
     - 1.07
   * - fast_passives_slow_devices
     - 24.5
     - 215.7
     - 4.9
     - 48.4, 46.8
     - 54.7
     - 1.07

In the first run the pump's replica loop jammed at the top of the range when vdd was low or the devices
fast. At vc 0.85 V and vdd 1.14 V the replica amplifier's output sat on the tail of its nmos pair while the
trim device still sank 18 uA, so the replica node rose 105 mV above vc and the up source went into triode.
In a pulse its source fell to vc and the up current rose 20 % above the down current, which moved the static
error to 592 ps. The up source was also drawn as one 24 um finger, which the kit's model treats as about
10 um, so the 1:5 mirror ran near 1:2.1. The mended pump draws it as four fingers and rescales the trim and
the amplifier's pairs (see Design failures). What still misses: static error at slow_cold (31.7 ps) and
slow_passives_fast_devices (32.0 ps), reset overlap at slow_cold and fast_passives_slow_devices (as at ss),
and mismatch at slow_cold and fast_passives_slow_devices (as at ss). These cases are listed in
``signoff/pending`` under ``crossings``.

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
