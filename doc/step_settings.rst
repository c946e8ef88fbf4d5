Step settings
=============

ngspice's default chgtol (1e-14 C) is far above the charge on a node of a few fF, so with it the
truncation-error control never acts and the step ceiling alone sets every step, idle stretches included.
Every transient deck of the benches now takes its options and analysis line from ``ngspice.stepping``:
chgtol 1e-17 C, a relative tolerance (trtol) and a ceiling for the idle stretches.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - decks
     - trtol
     - ceiling
     - note
   * - line bench
     - 3
     - 50 ps
     - the whole core deck's setting, as every other bench's line decks; trtol 0.3 before (below)
   * - model and hold benches' line decks
     - 3
     - 50 ps
     - the whole core deck's setting, as the cycles and settle benches' line decks
   * - model bench: loop capacitor and capacitance decks
     - 0.3
     - 100 ps
     -
   * - model bench: detector decks
     - 0.3
     - 50 ps
     -
   * - cycles and settle benches' line decks (band trials, near-lock and large-step decks)
     - 3
     - 50 ps
     - the whole core deck's setting
   * - settle bench, settling run
     - 0.6
     - 10 ps
     - on Sparse 1.3, since KLU gave NaN at the deck's first step (below)
   * - loop bench, restart bench, cycles bench's core deck, the vc start decks
     - 3
     - 50 ps
     - trtol 5 stopped the loop deck with a time step too small at 30.55 ns (an output buffer npn13G2)
   * - pump bench
     - 1
     - 50 ps
     - from the operating point, no uic
   * - pump bench's and model bench's charge tables
     - 3
     - 50 ps
     - from the operating point, no uic

Checks against half the tolerance
---------------------------------

Each setting was run once beside the same deck at half the tolerance, at tt, through ``signoff sim`` on the
schematic. Points are ngspice's transient time points; CPU seconds are ngspice's transient analysis time,
taken on a shared machine and only roughly comparable between rows. ngspice times its analyses by the clock,
not by the process's CPU time: twelve copies of one whole-core deck side by side on eight cores each gave
169 to 180 s of analysis time for 119 to 124 s of user time, where one alone gave 111 s for 116 s (hand runs
of the restart bench's schematic deck of 47da439 at tt to 36 ns).

.. list-table::
   :header-rows: 1
   :widths: 26 16 10 10 38

   * - deck
     - settings
     - points
     - CPU s
     - compared figure and largest difference
   * - line, fast end (band 0, vc 0.30 V)
     - trtol 0.3, 50 ps
     - 5,240
     - 157
     - every tap 16 rise, within 0.26 ps (lap 7) of trtol 0.15 (6,326 points); delay 48.246 ps, within
       0.001 ps; laps, runts and widths (0.2 ps) equal
   * - model, four-band search deck (ff, vc 0.4319 V)
     - trtol 0.3, 50 ps
     - 16,918
     - 650
     - every tap 16 rise, within 0.062 ps of trtol 0.15; laps equal. The earlier settings (trtol 0.1,
       25 ps, default chgtol) were up to 3.16 ps off
   * - model, loop capacitor
     - trtol 0.3, 100 ps
     - 5,033
     - 4.5
     - preset and search levels within 1.5 uV, time constants within 0.038 ns
   * - model, coarse detector deck (19 offsets)
     - trtol 0.3, 50 ps
     - 26,263
     - 116
     - flags identical, flag edges within 0.096 ps
   * - loop, 4 periods from a +123 ps start (band 2)
     - trtol 3, 50 ps
     - 11,530
     - 583
     - paired 128th-edge errors within 1.02 ps of trtol 1.5 (15,196 points); the 5 ps ceiling with the
       default chgtol was within 0.58 ps of trtol 1.5. trtol 4 was 1.32 ps off its half and was not taken
   * - pump charge tables, seven errors from 4 ns early to 1 ns late, 0.55 V, both gears (an earlier switch
       drive of the same slices)
     - trtol 3, 50 ps
     - about 30 % fewer than trtol 1
     -
     - each pair's charge within 0.014 fC of trtol 1
   * - cycles, line decks at the search level 0.4050 V (bands 2 and 3) and band 3 at 0.5293 and 0.5600 V
     - trtol 3, 50 ps
     - 2,896; 2,946; 3,220; 3,268
     - 155; 183; 177; 178
     - every tap 16 rise within 0.52 ps of trtol 1.5 (3,648; 3,749; 4,089; 4,177 points), 128 tD within
       0.37 ps; laps equal. trtol 1.5 cost 8 to 21 % more CPU seconds
   * - model, whole bench (search deck of four bands, preset and lock decks, tt)
     - trtol 3, 50 ps
     - 16,397 in the line decks
     - 978
     - against trtol 1.5 (21,073 points, 1,187 CPU s): each band's 128 tD at the search level within 0.51 ps,
       lock vc within 0.07 mV, LOCKED bandwidth 2.1688 against 2.1686 MHz, lock time 1032 ns in both; the
       bench took 24.9 against 28.4 CPU minutes beside ten other runs (signoff sim of bc989ed)
   * - settle, settling run from +115 ps (tt, band 3, vc 0.5483 V, the fit of the bench's own line decks),
       four periods
     - trtol 0.3, 10 ps, Sparse 1.3
     - 14,254 rows
     -
     - paired errors 117.94, 109.04, 99.53, 90.59 ps, within 0.03 ps of trtol 0.15 (117.91, 109.04, 99.52,
       90.61 ps; 16,820 rows, 21,001 points and 255 CPU s for the four periods). Rows are the data rows to
       70 ns; the trtol 0.3 figures are the first four periods of the bench's whole run
   * - settle, the same deck and four periods
     - trtol 0.6, 10 ps, Sparse 1.3
     - 12,270 rows; 15,240 points
     - 213
     - paired errors 117.93, 109.07, 99.54, 90.60 ps, within 0.03 ps of trtol 0.3; the tolerance sets few
       of the steps (0.15, 0.3 and 0.6 took 16,820, 14,254 and 12,270 rows), so the run's cost is mostly
       its 10 ps ceiling and the transistor blocks' edges. Both settle rows ran outside ``signoff sim``, on
       the bench's deck functions with the header and netlist of its tt run
   * - line bench at tt: both ends and two mismatch samples at the lock point (band 2, vc 0.584 V)
     - trtol 3, 50 ps
     - 2,807 and 4,175; 3,760 and 3,556
     - 144 and 218; 190 and 191
     - against trtol 0.3 (5,645 and 8,591; 7,671 and 7,128 points; 253 and 382; 337 and 324 CPU s): cell
       delay at the ends 41.153 and 91.988 ps against 41.139 and 91.966, lock delay within 0.006 ps, DNL
       and INL within 0.0015 LSB (0.1178 and 0.1510 LSB against 0.1191 and 0.1507; 0.0921 and 0.1090
       against 0.0936 and 0.1077), lap 8 width within 1.6 ps, laps and runts equal; the four runs side by
       side on the schematic (signoff sim of 47da439 and of a copy with the change)
   * - pump, whole bench
     - trtol 1, 50 ps
     - 1,792 to 2,445 a deck
     - 47
     - static error within 0.085 ps, reset overlap 0.01 ps, mismatch 0.003 % (tt and ss), Icp and the
       missing-reference step unchanged, against trtol 0.5. The earlier mismatch deck (10 ps first
       step, no ceiling) read 0.91 % at tt where the resolved value is 0.56 %

Settings tried on the cycles bench's core deck and not taken, each on the bench's own deck (start and two
periods at T in band 3, vc held at 0.546 V, tt) run by hand outside ``signoff sim`` on the schematic of
b2b54e2, with the bench's header and netlist for that corner; CPU seconds are from a machine running about
ten simulations on eight cores, where the same deck run twice took 404 and 450 s:

- trtol 3 and chgtol 1e-17 (the bench's setting): 6,956 time points, 1,873 of them rejected, 24,296 Newton
  iterations, 404 s. At ff (band 3, vc 0.712 V) the same deck took 8,917 points, 2,415 rejected, 37,835
  iterations (4.2 a point against 3.5 at tt), 622 s.
- chgtol 1e-16: 4,320 points (38 % fewer), but every lap of tap 16 came about 1.3 ps longer and the paired
  128th edge 9.7 ps later, so the charge floor still sets steps that matter.
- abstol 1e-10 and vntol 1e-5: 7 % fewer Newton iterations, 2 % fewer points, tap edges within 0.31 ps, and
  no fewer CPU seconds (441 s).
- itl4 40: the same iterations and points to the last one, so no step is rejected for want of Newton
  convergence; every rejection is the truncation-error test's.

Settings tried by hand on the restart bench's whole-core deck of 47da439 (tt, schematic, to 42 ns: the 30 ns
start and 12 ns of running) and not taken; the deck's own setting took 3,620 points, 837 rejected, 12,516
Newton iterations and 214 s, four fifths of it in the devices' load:

- reltol 2e-3: 22 % fewer seconds, but tap 16 edges up to 1.7 ps off.
- trtol 5: 17 % fewer seconds and tap 16 edges within 0.7 ps here, but trtol 5 stopped the loop deck (above).
- method gear: 44 % more seconds and tap 16 edges up to 6.9 ps off; with trtol 5, 19 % more and up to 11 ps.

The variants ran four at once on eight cores, the deck's own setting alone; the seconds are ngspice's clock.

Also tried and not taken, at tt on the schematic (signoff sim of 47da439): a 25 ps ceiling on the settling
run, 77,599 points against 83,269 and 19.3 against 19.9 transient minutes, settled error 1.668 against 1.667
ps and last change 0.461 against 0.457 ps; a 200 ps ceiling on a line bench sample deck, 3,321 points against
3,760 and 172 against 190 s, every tap edge within 0.19 ps. Neither saves enough to move every bench's deck.

After each corner of the reference source the step starts again near 0.02 ps and doubles for about eight
steps; at four corners a period that is about 2 % of the deck's points, and much of the density near the
reference edges is the reference path switching. The npn13G2 junction saves that a line deck carries for its
largest vce cost about 1 % of its CPU seconds (the ff near-lock deck at 0.7053 V: 230 s with them, 227 s
without, the same 4,284 points).

The error control saves the idle starts: 910 points for the loop deck's 30 ns start against 6,028 at the
5 ps ceiling, and 1,038 for a line deck's. While the line runs it takes about as many points as the 5 ps
ceiling (193 a ns against 202 in the loop deck), and each accepted point costs more, so the whole loop run
of 17 periods on the line of d986c30 took 33.9 CPU minutes against 29.8 for the 5 ps ceiling, side by
side on the same machine.
At trtol 0.3 the line bench took 7 to 10 CPU minutes a corner and 4.0 to 4.7 a mismatch sample beside two
other runs, where CI's run of the earlier settings took 21 to 25 and 10 to 11 beside seven.

The settling run of the settle bench, on the line and lap counter of the fixture with the fit of its tt run,
stopped at its first step (5 fs: the temperature limiting function received NaN, then a time step too small in
the feedback gate) while the lap counter's arm came straight from a source on a digital bridge's output. With
arm through 1 kohm the bench's run at tt reached 45.0 ns, past the first launch, and stopped the same way in
the dummy launch gate's load (9,307 points, 280 CPU s). On the core with the pump of seven slices and the
loop capacitor of seven units the same deck stopped at its first step again, for two reasons: the preset
reached the inner nodes of four capacitor units only, so the other three pulled vc through 55 mohm with
amperes (the vc start decks then asked for a 0.90 V preset to hold 0.548 V), and with every unit preset it
still stopped there on KLU, with the old fixture or the new, with a smaller or larger first step, while the
same deck with the transistor line and counter, and the whole transistor core deck, passed. On Sparse 1.3 the
same deck runs, at 12.7 ms a point at tt against 30 ms for the KLU run that reached 45 ns.
