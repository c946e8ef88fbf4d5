Design failures
===============

Each entry gives what failed, its cause and the fix. Entries marked open are not fixed yet and stand in
``signoff/pending`` where they touch a row.

Line
----

Operating point of npn13G2 stacks
   A chain of eight or more line cells found no DC operating point: gmin and source stepping failed with
   "temperature limiting function received NaN". Newton starts the self-heating node of each npn13G2
   far from its bias and diverges. The line bench gives ``.nodeset`` guesses for every cell net, which
   let a 12-cell chain converge directly. The whole line still fell back to gmin stepping (about 1500
   iterations, 150 to 180 s), and the line with the lap counter did not converge at all.

Follower with its base tied to its collector
   An npn13G2 follower with base and collector both on vcc left its internal collector node singular in
   the DC solve. Its base is now fed through an rppd (delay_cell, lap_gate, dll_core's reference
   enable).

Corner spread of the slow end
   With a cap_cmim fixed load the slow end (band 3, vc 0.90 V) moved from 75.5 ps (ff) to 124 ps (ss) in
   a 12-cell chain, a ratio of 1.65 where the 71 ps floor and the 120 ps ceiling allow 1.69, and ss broke
   the ceiling. The cap_cmim and rppd both move 10 % and vtoi's I0 falls 18 % at ss. The fixed load is now
   hv nmos gate oxide, which moves less, and the ratio fell to 1.49 (69.2 to 103.2 ps in the chain).

Simulation cost of the line
   The whole line costs about 32 ms CPU a time point with SPARSE (20 ms with KLU), so the line bench
   cannot afford one run for each band and vc point. Open: the bench is being restructured.

Lap control
-----------

Launch gate sampled with the accept latch
   The first lap_gate closed its enable latch within about 15 ps of its input edge, as fast as the accept
   latch. An accept change at the launch_skip edge could then reach the launch_main gate but miss the
   launch_skip gate, so half a launch entered the line (the case of R4). The gate's latch clock now
   passes a slow 40 uA stage and samples 15 to 50 ps after the input edge, after accept has settled.

Refused launch toggling the launched flag
   Taking the toggle enable of the launch half of L1 straight from accept toggled it for a refused launch
   when L1 cleared between launch_skip's fall (7 tD) and launch_main's fall (8 tD), so L1 stayed set over
   an empty line. accept is held once more in a latch closed while launch_main is high, and the toggle
   takes that held value.

Slow release of line_reset
   A 100 kohm pull-up in the reset level shifter released the counter about 2 ns late, so a launch 1 ns
   after line_reset fell made only one lap. The pull-up is 25 kohm, drawing 100 uA only during reset.

arm converter in triode
   An hv nmos pair driven one vbe below vcc sat in triode against its pmos mirror on vdd, and arm rose
   about 900 ps late. One more follower shift and an lv nmos pair now drive the mirror; arm rises about
   0.5 ns after the count reaches 2.

Slow counter clock
   A 30 uA follower driving sixteen latch bases delayed the tap 16 clock by 43 ps, and sel fell 212 ps
   after the trailing edge at tt. A 100 uA follower brought it to 185 ps. Open: sel takes 267 ps at ss,
   more than 5 tD at the fast end of the range.

Selector and output buffer
--------------------------

Weak tail switches
   hv nmos switches driven from the 1.2 V code bits could not carry the tail current (Vth near 0.7 V,
   about 21 uA a square at 1.2 V), and two in series dropped more than the 0.3 V under a tail. Each
   switched tail is now an hv mirror whose gate a small NOR on the bias rail connects or grounds, so no
   switch sits in the current path.

Set/clear flip-flop setting itself
   With a single-ended reference at vcc - 0.15 V in its upper stage, the flip-flop set itself again when
   clear released, because the output rose before the upper stage's emitter node settled. A 25 uA bleed
   keeps the upper stage conducting while clear is high, and the reference sits at vcc - 0.12 V.

Output buffer current
   A 131 um tail mirrored from a 4 um diode carried 27 % less current per micron than the diode (width
   effect of the hv model), giving 1.4 mA and 0.23 V of swing. The tail is 165 um.

Tap 15 loaded more than the others
   Open: tap 15 also clocks the retimed lap code, so its edges come about 2 ps late. A zero-current dummy
   follower base on the other fifteen taps would balance the loads.

Lap-code setup at tap 12
   Open: with the lap code 200 ps after tap 16's trailing edge, code 12 rises 3.7 ps late at tt. The lap
   counter's clock-to-code delay is 126 to 168 ps at tt and up to 237 ps at ss. Retiming both lap codes
   from taps inside the selector would take the counter's delay out.

Phase detector and charge pump
------------------------------

PFD reset overlap over corners
   Open: the reset path gives 163 ps at tt, 227 ps at ss and 120 ps at ff against 120 to 200 ps at every
   corner. Gate delay moves 1.96 times between ss and ff, and resistor-biased currents move 1.6 times the
   same way, so a current-starved stage does not cancel it.

Replica loop railing
   At vc 0.85 V at ss the pump's replica amplifier could not drive the up source low enough, and the
   replica node settled 0.1 V below vc (mismatch -10 to -17 %). The loop now trims a small current into a
   pmos diode that mirrors 1:5 into the up source.

pmos-only up switch
   A pmos steering switch with its source at 0.35 V turned on late and off early, giving -100 ps of static
   error. Every steering switch has complementary halves.

Static phase error
   Open: about -4 fC lands on vc after the up and dn pulses end, giving -14 to -80 ps of static error
   over vc 0.35 to 0.85 V at tt.

Converter delay
   Open: cml2cmos takes 173 ps rising and 208 ps falling at tt. The mirror-load comparator's output
   stage sets it.
