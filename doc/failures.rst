Design failures
===============

Each entry gives what failed, its cause and the fix. Its figures come from schematic trial decks run outside
signoff and not kept, unless an entry names a bench. Entries marked open are not fixed yet and stand in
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

Pulse narrowing in the ring
   A launch entered the idle line whole, but its pulse narrowed by about 2.4 ps a cell (472 ps at launch,
   301 ps at tap 1 in lap 5) and died after five laps. The one-stage cell's load time constant was about
   133 ps, 2.2 tD, so at the falling edge of a 500 ps pulse the output had not settled and the edge crossed
   early. At half a lap of duty this runs away: each loss makes the next larger. An inverted pulse narrowed
   the same, so no p/n asymmetry was involved. Each cell now has two stages, the interpolating stage and a
   constant-current buffer, each with half the time constant. The line draws about 1.5 times the current
   it did.

Self-heating memory
   Open: after a long idle each npn13G2 of the idle state stays warmer (about 11 kK/W, 5 ns), so every pair
   slightly favours the old state and a pulse still loses 6 to 9 ps a lap in the ring (535 ps at launch,
   478 ps at lap 8 at tt). Nx=2 on the switching pairs made it worse.

Simulation cost of the line
   The whole line costs about 32 ms CPU a time point with SPARSE and about 17 ms with KLU and a 5 ps
   largest step, and each operating point of the line needs true gmin stepping (60 to 110 s). A line bench
   run at one corner takes about 25 minutes. Open: a start from preset nets would remove the operating
   points.

Operating points of the line bench
   Open: the line bench's lock run (line, pulse former and lap counter from an operating point with vtoi's
   nets given and guesses elsewhere) found no operating point at ff and in every mismatch sample (time
   step too small at the first time point), and its one-pass sweep found none at ss in band 0 at vc 0.6 V.
   So the bench gives no figure at any corner. The loop bench's start from zero with preset nets and a
   settle under line_reset works for the same blocks at tt and is the fix to try.

Start from zero with supplies ramped
   With supplies ramped and only vtoi's outputs preset, the tails' gate-drain capacitance kicks i_main and
   i_skip during the ramp, and their diodes restore them over about 12 ns, so a line measured 4 ns after
   the ramp ran at 98 ps instead of 65 ps. The loop bench holds line_reset for 30 ns before the first
   reference edge; the line bench takes an operating point instead.

Pulse dying at the fast end of the range
   On the loaded line of d986c30 a launch into the empty line at vc 0.30 V narrowed every lap, faster each
   lap, and died: at tt in band 0 the tap 16 pulse went 329, 313, 297, 277, 251, 214 and 136 ps and lap 8 never
   came; at ss it made 7 laps and at ff 5. The model bench saw the same in the chosen band at the preset
   level, so acquisition there had no 128th edge. The launched pulse was only 7.2 tD wide (348 ps at tD
   48.1 ps), because the eight width-chain cells drive only each other and ran about 10 % faster than the
   loaded ring cells. Below half a lap each trailing edge starts from a less settled state than the leading
   edge and crosses early, and each loss makes the next larger; self-heating gave about 30 % of the loss.
   Seven half-current width cells (7.7 tD) still left lap 8 at the ff fast end a runt. A width chain of
   eight half-current width cells, with the band capacitors of the next entry, gave 8 whole laps and no runt
   at both ends of the range at tt, ss and ff, a lap 8 width of 167 ps at the ff fast end against the 128 ps
   runt limit, and 8 whole laps in every mismatch sample at the lock point (line bench, schematic, outside
   CI). That line is in this version: 8 whole laps and no runt at both ends at tt, ss and ff, and lap 8
   widths of 343 to 626 ps in the ten samples (line bench, signoff sim of this version's tree).

Loaded line over the corners
   With the product's tap loads and cap_cmim band capacitors the fast end (band 0, vc 0.30 V) was 48.3 ps
   at tt, 63.5 ps at ss and 38.4 ps at ff, and the slow end (band 3, vc 0.90 V) 106.0, 136.7 and 83.3 ps.
   At ss the fast end missed 56.8 ps and the slow end broke the 120 ps ceiling. Smaller fixed loads
   (1.22 um gate oxide) recover the fast end, but the slow end then spread 1.71 times from ff to ss where
   the rows allow 1.69, since the cap_cmim band capacitors grow at the wcs corner together with the rppd
   loads. Switched hv nmos gate-oxide band capacitors (1.02 and 1.55 um square), whose oxide thickens at
   ss, brought the spread to 1.56: fast end 41.2, 55.5 and 31.9 ps, slow end 92.0, 116.1 and 74.4 ps at tt,
   ss and ff, DNL 0.073 to 0.132 and INL 0.151 to 0.301 LSB over the 10 samples (line bench, schematic,
   outside CI). On that line the model bench completes at every corner (lock time 1232, 1896 and 1120 ns,
   bandwidth 1.96, 0.73 and 2.34 MHz at tt, ss and ff) and the hold bench holds band 3 from -40 to 125 C
   with 491 ps to spare. This version carries that line, and its line bench gives the same ends to 0.1 ps
   under the present step settings.

Arm follower over 1.6 V
   At ff the lap counter's arm follower (lap_counter_tocmos) had 1.94 V from collector to emitter, with its
   collectors on vcc two vbe above the output. Collectors fed from vcc through an rppd that drops about
   0.5 V took it out of the worst place; the largest vce at ff was then 1.90 V in the selector's set latch,
   and at tt 1.75 V in the output buffer. The mend is in this version with the line of the entries above.

Lower pairs over 1.6 V
   A lower-pair device whose base sits one or two vbe down and whose collector sits on a load sees vcc less
   its base level less Vbe: 1.90 V at ff in the selector's set gate (xselector.xaset.xqan), 1.75 V at tt in
   the output buffer (xbuffer.xqp), 1.83 V in the hold bench in the lap counter's reset latch
   (xcounter.xs3.xq7, vc 0.85 V), and once those were mended 1.78 V at ff in the pulse former's step pair
   (xpulse.xqb1), 1.70 V in the lap gates' xqa2 and 1.73 V in the pulse former's width-side xqa2 (line
   bench, signoff sim of 0fbde66 and of the merged work before its last cascode). Fix: a cascode npn13G2
   with its base at vcc on each such device, in the selector, output buffer, lap counter, lap gate and
   pulse former, which adds no current, and a hv nmos on the tail for the lap counter's reset in place of
   its npn13G2 (signoff sim of d884cf6: every lap counter device under 1.53 V). In the selector the cascode
   moved the output edge by +2.5, +4.0 and +7 ps at ff, tt and ss, the same at every code (a hand deck of
   the selector and output buffer).

Loop cost of the mended line
   The mended line's loop run that passed 100 CPU minutes ran on the loop deck that carried a 0 V meter in
   each block's supplies (see Supply meters in the loop deck), not on the line's own cost. On the deck
   without meters the mended line ran 17 periods at tt in 31.8 CPU minutes at 54.4 ms a point and 1,612
   points a period, against 29.8 minutes and 51.0 ms for the line of d986c30 beside it on the same machine
   (loop bench at the 5 ps ceiling, schematic, outside CI). vc held at 0.527 V starts that line 118 ps
   early in band 3; 0.549 V gives +125 ps, and a start of +144 ps or later loses the next launch, because
   tap 16's lap 7 pulse (496 ps wide) then ends too near it.

Launch spacing
   Open: launch_main minus launch_skip is 69.3 ps against a ring step of 61.6 ps at the lock point at tt,
   an error of 7.7 ps (0.12 LSB). launch_main carries the reference gate, a launch gate, a counter shift,
   the selector's tap load and 10 fF, so the last replica cell is slower than a ring cell. launch_skip and
   launch_main should be loaded like the taps.

Lap 8 width
   Open: the lap 8 pulse at tap 16 is 344 ps wide at the lock point at tt, below the plan's 350 ps.
   Open: in CI's run of 6c64d20, with the mended lap counter and the cascodes, the line bench's ten samples
   at band 2, 0.584 V gave lap 8 widths of 240 to 533 ps, against 343 to 626 ps in CI's run of 8da6b30 and
   the plan's 350 to 650 ps; every launch still made 8 laps with no runt. The cause is not yet separated
   between the pulse former's cascodes and the lap counter.

Line memory of the prior error
   Open: the memory bench (``make memory``, outside CI) runs one line deck of seven launches one period
   apart at a corner's lock vc of single launches, from a warm start, with the spacing stepped, and fits
   each launch's 128 tD against its prior error, the 128th edge of the launch before less its own time zero
   (gated_main), positive late, paired by the loop benches' pairing. Figures: signoff sim, schematic; tt
   and ss one step each way (+40 then -40 ps, the deck of e921c89; ff the same on 75abf48), tt and ff the
   early side (+40, +80 ps and back, 5002f01).

   .. list-table::
      :header-rows: 1

      * - corner, band, vc, deck
        - prior errors (ps)
        - m, all launches (rms, largest residual)
        - m from the second launch (rms)
        - m and carry c (rms)
        - CPU minutes (deck, bench)
      * - tt, 3, 0.546 V, steps
        - -47 to +56
        - -0.040 (34.7, 63.4 ps)
        - -0.48 (31.0 ps)
        - -0.68, 1.33 (5.1 ps)
        - 17.4, 20.8
      * - tt, 3, 0.546 V, early
        - -79 to +56
        - -0.032 (7.7, 16.0 ps)
        - -0.21 (4.7 ps)
        - -0.25, 0.66 (3.5 ps)
        - 13.5, 16.6
      * - ss, 0, 0.455 V, steps
        - -219 to -80
        - +0.151 (8.6, 12.0 ps)
        - -0.029 (4.3 ps)
        - -0.040, 0.34 (0.45 ps)
        - 10.3, 13.1
      * - ff, 3, 0.718 V, early
        - -68 to +42
        - +0.042 (2.7, 5.3 ps)
        - -0.015 (1.7 ps)
        - -0.033, 0.38 (0.73 ps)
        - 25.2, 29.4
      * - ff, 3, 0.718 V, steps
        - -27 to +54
        - -0.010 (4.2, 8.1 ps)
        - -0.047 (2.0 ps)
        - -0.044, 0.41 (0.88 ps)
        - 22.7, 26.9

   The carry fit is 128 tD_k = D0 + m e_k + c (128 tD_k-1 - D0). The first-order form fails at tt and fits
   ss and ff only to several ps. On the early side the prior error moves 128 tD little (-0.04 a ps at tt
   from -33 to -79 ps, under 0.05 at ss and ff); as it nears zero or comes late the line speeds up and the
   pulse widens lap by lap: at tt a launch with its prior at +6 ps ran 21 ps faster than one at -76 ps,
   and at +40 ps 54 ps faster, its tap 16 width growing from 585 to 687 ps over 8 laps and the next
   launch's from 591 to 721 ps, 32 ps faster again. So the state that carries from launch to launch is the
   pulse width that the launch before leaves, and the prior error sets how close its tail runs to the new
   launch. The first launch into the empty line runs slower than the next: 46, 72 and 21 ps at tt, ss and
   ff, so the single launches of the model's curve are not the running line, and at ss the lock vc of
   single launches puts running launches 150 to 220 ps early. At ss, 0.484 V, the first launch's 128 tD
   was 8.171 ns and the next launch, a period later, was refused. With that spacing 200 ps longer
   (75abf48, MEMORY_LEAD=200) four more launches ran with prior errors of -26, +68, +151 and +63 ps and
   128 tD of 8.109, 8.145, 8.103 and 8.090 ns: late prior errors slowed the line there, where they speed it
   at tt. The launch at +68 ps came 42 ps late of its reference's spacing, since its time zero waits for the
   line, and the launch after the 40 ps shorter spacing was refused, so no fit. The model's ``memory`` term
   (m times the prior error) takes none of this yet: on these figures it is between -0.02 and -0.05 on the
   early side, and the late side is neither linear nor the same sign at every corner.

Slow follow of vc
   After a vc step i_main and i_skip settle with a time constant of about 8 ns (vtoi and the line's
   tails), so a deck cannot step vc between launches in less than about 25 ns. The line bench runs one
   deck for each band and vc, each from its own start. A band step in a running deck also took 2 ns or
   more to show; the cause is not found.

Line bench cost
   With the product's tap loads a line deck costs 70 to 100 ms CPU a point (about 3 Newton iterations),
   and a 20 ps step ceiling lost the ring's pulse after one lap. The 30 ns start is about 6,000 points, 7
   to 8 CPU minutes a deck, so the whole sweep (12 points, lock, gain and launch tests) takes about 250
   CPU minutes a corner. The line bench in CI runs the two ends of the range at each corner and the lock
   point in each sample; the whole sweep is make line-sweep.

Band bus settling
   Open: each band bit drives the switch gates of all 30 line cells, about 2 to 3 pF, through one kit
   buffer. In the model bench's decks band0 settled in about 5 ns and band1 still moved the lap time 6 ns
   after its edge at tt, and at ss it took about 30 ns. The model bench waits 10 and 20 ns after a band
   change; the band search in dll_ctrl changes the band with a cycle of line_reset and has 50 ns before its
   first sample. A band driver inside the line is the fix to try.

Step lost at the stop time
   Open: one deck (band 2, vc 0.90 V, tt) stopped with a time step too small exactly at its stop time, at
   vdd_bench's branch, with trap and with gear. The run is treated as failed.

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

Dead pulse leaving the counter stuck
   Open: once a launch dies in the ring, L1 stays set and c never reaches 7, so every later reference
   edge is refused until line_reset. A 0.5 ns line_reset pulse did not clear L1 at tt or ss (it did at
   ff). dll_ctrl must see the missing fb edges and hold line_reset long enough.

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
   Open: the reset path gives 182 ps at tt, 253 ps at ss and 133 ps at ff (pump bench) against 120 to
   200 ps at every corner. Every stage from the converter edge to the pump switches slows 1.9 to 2.0 times
   from ff to ss, and the window allows 1.67. A kit rppd and cap_cmim delay spreads at least 1.49 times, so
   adding one cannot bring the path under 1.67, and MOS currents cannot help because the pmos thresholds at
   ss and hot and at ff and cold are nearly equal. Only an element that speeds up when hot can close it,
   such as a stage starved by (vdd - vbe) / R from an npn13G2 diode, which is not built.

Replica loop railing
   At vc 0.85 V at ss the pump's replica amplifier could not drive the up source low enough, and the
   replica node settled 0.1 V below vc (mismatch -10 to -17 %). The loop now trims a small current into a
   pmos diode that mirrors 1:5 into the up source.

pmos-only up switch
   A pmos steering switch with its source at 0.35 V turned on late and off early, giving -100 ps of static
   error. Every steering switch has complementary halves.

Static phase error from the switch drive
   About -4 fC landed on vc after the up and dn pulses ended, giving -14 to -80 ps of static error over vc
   0.35 to 0.85 V at tt. The up and dn switch chains were slow and unlike, so the up current arrived after
   up had fallen, and the source nodes jumped 0.2 to 0.3 V at the break between the vc and replica paths.
   Up and dn now have identical drive chains and switches, and the vc path closes before the replica path
   opens. Net charge at zero offset fell to under 1 fC.

Fast replica path
   Opening the replica path fully inside the 180 ps lock pulses raised the net charge to +1 to +2.8 fC,
   because the replica pmos turned off after the nmos and its gate charge went into vc. A slow two-inverter
   delay keeps the replica path partly on at lock.

Replica offset at ss
   At ss and vc 0.35 V the replica node sat 26 mV below vc, so during lock pulses the up current leaked to
   the replica node and the static error reached -83 ps. Shorter amplifier tails cut the offset to 15 mV,
   and a wider trim device (1.3 um) brought the ss static error to 15 ps and tt to 20 ps. Open: the offset
   still rises about 10 mV from vc 0.35 to 0.85 V at every corner, because the pmos half's nmos loads sit
   0.5 V below its output; cascoded or folded loads would keep it flat. Longer loads and 4 to 16 times the
   tail current did not help.

Static phase error across mismatch
   Open: across 10 mismatch samples at tt the static error spreads from 11.6 to 78.1 ps, half of them over
   25 ps. The replica amplifier's offset mismatch moves the pump's zero.

Pump mismatch at ss
   Open: 4.0 % at ss against 2 % (7.0 % before the up source was redrawn). Once settled, up and down agree
   within 1 to 1.5 %. The rest is a turn-on transient inside the bench's window (0.5 to 1.5 ns after the
   source edge): at ss the vc path closes 350 to 390 ps and the replica path opens only 520 to 570 ps after
   the edge, because of the slow two-inverter delay, and the pmos replica switch's charge gives a spike on
   up and a shortfall on dn. Faster drive fixed the window (1.5 to 2.4 %) but let the replica switch dump its
   charge on vc in short lock pulses, +56 to +72 ps of static error, the fault of the fast replica path
   above. Dummy switches that cancel that charge, then a shorter delay, are not tried. The bench drives five
   pumps from one kit buffer, where the product drives one from the PFD.

Up source beyond the model's finger width
   The up source was one sg13_lv_pmos finger 24 um wide. The kit's model treats so wide a finger as about
   10 um (30.4 uA against 73.0 uA for four 6 um fingers at the same bias), so the 1:5 mirror ran near 1:2.1
   at 2.4 times the planned current density and needed 0.21 to 0.23 V to stay in saturation. It is now four
   fingers (ng=4), with the sink and trim rescaled.

Replica amplifier range at the ends of vc
   At vc 0.85 V with vdd 1.14 V and fast devices (crossing fast_hot_low_supply) the replica amplifier's
   output sat on the tail of its nmos pair while the trim device still sank 18 uA. The replica node rose
   105 mV above vc, the up source went into triode, and in a pulse its source fell to vc and the up current
   rose 20 % above the down current: 592 ps of static error. The output reaches only from vc less an nmos
   gate voltage to vc plus a pmos one, so one trim device fails one end of vc or the other. A weaker, longer
   trim (0.55 um by 5 um) with a larger fixed sink, a 1 um by 1 um nmos pair and longer loads on the pmos
   pair keep the replica node within 6.4 mV of vc at every corner and crossing; that crossing now gives
   22.5 ps.

Static error follows the replica offset
   Each pulse moves the source nodes from the replica level to vc, and their capacitance times that offset
   lands on vc: about 3.5 ps of static error a mV of offset at ss. The replica amplifier's offset mismatch
   spreads the mismatch samples for the same reason. Less source-node capacitance or offset would help both.

Replica loop at a cold start
   From power-up under dll_ctrl's sequence (preset 150 ns, search 400 ns, preset 100 ns, then ACQUIRE) the
   replica node sat 162 mV below vc at the ACQUIRE entry at ss and 135 mV at tt, and with every 128th edge 1
   ns early the pump lowered vc by 62 mV at ss over the next 850 ns (first pairs -54 to -31 fC). The
   amplifier's 0.5 uA output had to bring the trim gate from 0 V to about 0.6 V through its 1.5 pF
   compensation net, over a microsecond, and at the preset level the nmos pair is off. The benches missed it
   because the whole decks preset the replica node and the compensation net from an operating point, the pump
   bench starts from one and the model took the settled tables. The pump now takes preset: while it is high,
   the replica node is tied to vc and the trim gate and compensation net to a diode of eight trim devices fed
   from the bias at eight times the trim's current. At the entry the node sits within 2 mV of vc at tt, ss and
   ff and the first pair raises vc (44 fC at ss, 55 fC at tt; vc up 396 mV at ss and 776 mV at tt by 1.5 us,
   trial decks; 402.9 mV at ss in the pump bench of a clean-clone run of 6dd0868, which ran the deck to 1.5 us). The
   rows ``cold_start_replica`` and ``cold_start_rise`` keep it on the model bench's deck, to 0.8 us at every
   corner.

Replica sag under one-sided pumping
   In acquisition each long up pulse took its current off the replica node while the dn sinks kept drawing
   from it, so the node fell 40 to 70 mV under vc at ss, and the make-before-break overlaps let vc feed it.
   Current meters in one base and one gear slice of a trial deck at ss, every 128th edge 1 ns early, put the
   whole loss in those overlaps: a slice's up charge into vc fell from 8.6 to 6.8 fC and its dn charge from vc
   rose from 2.2 to 4.3 fC, and the pairs gave 17 fC against about 49 fC on the table. The model took measured
   shares for 17 pairs at that fixed error and the table after them, so its lock time at ss, 1384 ns, passed
   the 1.5 us row (clean-clone run of e00ba73). The model bench's cold start, closed through band 1's measured
   curve, showed the fault: the replica node up to 46 mV under vc at the pairs' reference edges, the pairs at
   32 to 58 % of the table until the first rearm gap, the deck settled at 1656 ns and the model on its shares
   at 1648 ns (signoff sim of ed8660f at ss). Attempts before, kept out of the product: the replica amplifier
   at sixteen times its size with a 4 pF replica capacitor dipped only to 44.5 fC at ss, but the faster loop
   raised the missing-reference step at ff to 63.9 mV against 60 (pump bench at ff, signoff sim on the circuit
   of 6925514); eight times with 4 pF dipped to 31 fC at ss; four times the tail current alone to 27 fC. Fix:
   the trim loop compares vc with an always-on replica branch of one slice's up source and dn sink, and a
   two-stage buffer with a one-stage helper at four times the bias holds the replica node at vc. A two-stage
   buffer alone dipped to 41.6 fC at ss, and one-stage buffers alone had offsets of 7 to 120 mV at the ends of
   vc's range (trial decks). At ss the cold start's pairs now give 92 to 100 % of the table, the node sits at
   most 2.3 mV under vc at their reference edges, and the deck settles at 1208 ns (signoff sim of 2fc1cf6).
   The pump draws about 100 uA more at tt, and the LOCKED gear's charge slope at the zero at tt fell from 87
   to 73 uA, so the LOCKED bandwidth there fell from 2.13 to 1.70 MHz (model bench, same sims; ss and ff
   within 1 %), for a cause not yet found; its static error at ss rose from 15.7 to 18.1 ps, and the worst of
   ten mismatch samples at ss from 43.3 to 49.3 ps, 8 over 25 ps where 5 were (pump bench at ss, signoff sims
   of both netlists; CI runs the samples at tt, where they gave 16.4 to 39.6 ps, 4 over).

Behavioural 128th edge between time steps
   The cold start's 128th edge is a behavioural source whose crossing hangs on vc, so it sets no time step of
   its own: with every edge 1 ns early its crossing at the converter's input came 11 to 15 ps late, the same
   in every period, and in a deck of the edge alone it moved by up to 80 ps under a 250 ps step ceiling
   (trial decks; an ideal switch and an XSPICE one-shot moved it by up to 10 ps). Fix: a source of no load
   puts a corner every 20 ps over the leads that the band's curve spans, which brought the crossing within
   0.6 ps of its lead (0.1 ps on a 10 ps grid, at about four time points a corner); an edge off that grid
   fails the bench.

Replica buffer at the top of vc's range
   The replica buffer's nmos pair took a pmos mirror load, which put its drains one pmos vsg under vdd,
   0.45 to 0.61 V, while its gates sat at vc; at vc 0.85 V it ran in triode at every corner (vds 0.03 to
   0.06 V) and the pmos pair's tail was off. The helper then carried the output stage's imbalance, so the
   replica node sat 14.8 mV above vc fast and hot at low supply and 26.1 mV below it slow and cold (the pump
   alone, vc held), within 1.3 mV at tt, ss and ff. The output source, one 32 um pmos finger, ran at a 0.43 V
   threshold where 8 um fingers have 0.35 V, since the kit's model raises the threshold of a single pmos
   finger over about 16 um. The static error at vc 0.85 V was 40.6 ps fast and hot at low supply and -52.8
   ps slow and cold (pump bench at those crossings, signoff sims of fcf1002, schematic), where the pump
   before the buffer gave 2.4 and -19.6 ps. CI's pump bench runs at the corners alone. Fix: the nmos pair folds into
   pmos cascodes over fold sources of their own low-density bias, onto an nmos mirror; drive feeds an nmos
   output sink at that mirror's current density, so drive sits at the mirror's level, and the output source
   is a fixed 40 uA in fingers. The node now sits within 1.4 mV of vc over vc 0.35 to 0.85 V at the three
   corners and the four crossings (trial decks), and the rows ``static_error_fast_hot_low_supply`` and
   ``static_error_slow_cold`` hold the pump bench's static error there: 10.8 ps fast and hot at low supply,
   and 28.6 ps slow and cold, where the miss at vc 0.35 and 0.60 V is that of the pump before the buffer
   (signoff sims of 9bc022e). At tt, ss and ff the static error is 13.5, 15.7 and 12.9 ps, the cold start at
   ss settles at 1216 ns, and the LOCKED bandwidth at tt is 2.13 MHz again, where the buffer before its fold
   gave 1.70 MHz; the model's step response at ss differs from the transistors' by 33.4 % against 28.7 %
   before the fold, still listed (clean-clone run of b2a9020). The pump draws about 60 uA more.

Capacitance deck at ff
   With the preset devices in the pump, the capacitance deck at ff stopped on a time step too small at 71 ns,
   at the pump's bias node, with vc long settled, and the model and cycles benches failed with it (clean-clone
   run of 6dd0868). A reltol of 1e-4 let the model bench's deck run (signoff sim of b4cb72d) but not the
   cycles bench's, 3 mV lower (clean-clone run of 3767bea). Hand runs of that deck with one preset device at a
   time tied to the rails found the cause: the transmission gate from rep to vc, whose two devices sit off
   with rep and vc a few mV apart; either device alone runs. It is an nmos alone now, since vc sits near 0.3
   V under preset, and the deck runs at tt, ss and ff in about 840 time points, where it took 5000 to 6500
   with the gate; the capacitance moves by 0.2 % at tt and ss and by 0.01 % at ff. The deck keeps the
   reltol of 1e-4.

CI past its 120 minutes
   CI's run of 6dd0868 did not end within its 120 minutes. The pump bench's 1.5 us cold start at ss took 855
   CPU seconds more (clean-clone run of 6dd0868), and the model bench's cold start lengthened the runs that end
   last: the model runs start behind 33 other runs (67 minutes in, CI's run of 71dc852) and ran their decks one
   at a time. The pump bench no longer runs the cold start, since the model bench's deck holds both of its
   rows at every corner, and the model bench runs its decks that wait on none of each other in three ngspice
   processes, since cores are free at the end of CI's run. The whole decks' own time-outs (loop 100 and cycles 60 minutes) stopped the cycles
   bench at tt in a clean-clone run of 3767bea on a machine 1.9 times as slow a CPU minute; they are 170, 120
   and, for the settling run, 90 minutes now, as the bench time-outs leave room for a machine twice as slow.
   CI's run of 98bf187 did not end within its 120 minutes either; CI printed nothing past the lock check, so
   which run ended last is not known. This machine now runs a CPU minute 1.4 times as slow as in the
   clean-clone run of 71dc852 when idle (line bench at tt 15.4 CPU minutes against 11.0) and 1.6 times under
   a full load (17.6); the loop run, which starts first, took 145.1 CPU minutes against 81.0 and ended after
   162 minutes (clean-clone run of 6f22917, 172 minutes in all). The runs of
   one signoff job now share decks of the same text, the model bench runs its four search decks and its
   jitter decks beside its other decks, the cycles bench its trials and pump decks, and the cycles bench runs
   the specification's ten periods in place of twelve.
   CI's run of b849635, with those changes, did not end within its 120 minutes either. The decks of that
   commit give the same figures on a machine whose line bench at tt took 10.8 CPU minutes (signoff sim of
   47da439), so the machines' CPU minutes differ by about 1.4 times between sessions, and ngspice's analysis
   times, which the benches had printed as CPU minutes, are clock times: twelve copies of one whole-core deck
   on eight cores each took 169 to 180 s by ngspice's clock for 119 to 124 s of user time (hand runs of the
   restart bench's schematic deck of 47da439 at tt to 36 ns). Fix: the line
   bench's decks take the whole deck's step settings (0.58 times the CPU minutes; Step settings), the pump's
   samples run its static decks alone and its corners the seven charge-table errors that the rows read (the
   whole table is make pump-table), the cycles bench runs the pump's table beside its second round of
   near-lock decks, every deck but the loop's and cycles' whole decks runs under nice 10, the benches name
   ngspice's times transient minutes, and .ci/run prints the bench runs under way every ten minutes. The
   clean-clone run of 5fe9822 ended after 79 minutes and 584 CPU minutes, the loop run after 76 with 76.3,
   and that of e00ba73 after 76 minutes and 560 CPU minutes, the loop run after 75 with 75.4.

Missing reference edge beyond the run
   The pump bench found no up pulse after the missing reference edge at ss, because the guard takes 7.1 ns
   there (5.3 ns at tt, 3.8 ns at ff) and the run stopped 7 ns after the edge. The run is 2 ns longer. The
   guard's spread follows its rppd bias.

Icp against the missing-reference step
   Raising Icp to 50.8 uA kept the static error under 10 ps at tt but raised the vc step after a lost
   reference to 59.6 mV against 60 mV, because the step is Icp times the guard time. Icp stays at about
   45.5 uA at tt until the guard time is steadier over the corners.

Pump current read from the samples inside its window
   The pump bench integrated each current over the time points inside a 1 ns window and divided by 1 ns.
   With steps of up to 50 ps the points covered less than the window, so Icp read 45.6 uA where it is
   48.1 uA at tt, and up and down could read apart by a step's share. The window's bounds are now
   interpolated (``measure.charge``). The pump mismatch at ss reads 7.0 % instead of 7.8 %, so most of it
   is real.

Mismatch deck without a ceiling
   The pump bench's mismatch deck ran with a 10 ps first step, no ceiling and ngspice's default chgtol, so
   the truncation-error control never acted and the steps inside the current window were too coarse: it
   read 0.91 % at tt and 4.5 % at ss where the deck under chgtol 1e-17, trtol 1 and a 50 ps ceiling reads
   0.56 % and 5.75 %, within 0.003 % of half that tolerance (pump bench, schematic; Step settings).

Converter delay
   Open: cml2cmos takes 173 ps rising and 208 ps falling at tt. The mirror-load comparator's output
   stage sets it.

Lock detector
-------------

Window set by a sampling flop
   A flop sampling the delayed fb state on the ref state edge gave an effective window of about 250 ps,
   from its setup time and slow state edges. Buffered state outputs and a nand mutex now race the delayed
   fb state against the ref state.

Flag following the reference
   With fb missing, early rose with ref and fell at the time-out, because an output node reused a mutex
   node's name. The nodes were renamed.

Pairing time-out
   The time-out fired 5.3 ns after the first edge, because the threshold of its inverter sits above vdd/2.
   The resistor is 45 kohm, giving about 4 ns.

Window too wide
   Open: the window is 64 to 68 ps at ff and over 70 ps at tt against 30 to 60 ps on the detector alone.
   Through the core's converters, with the PFD on the same nets, the model bench's runs by hand found the
   early and late flags setting at 92.5 ps at tt and about 160 ps at ss. The delayed mutex input comes from
   a weak inverter with a slow edge.

Time step too small
   Open: the detector's own bench stopped with a time step too small at tt and ss in the -48 ps case, and
   at ss the -2 ns case set no flag. The cause is not isolated.

Control logic
-------------

Pump held off after a lost reference edge in ACQUIRE
   The logic bench found that one reference edge lost while ACQUIRE pumps trips the pump's 6 ns guard,
   which holds the pump off until cp_en rises again. ACQUIRE kept cp_en high, so the loop timed out and
   recalibrated 1.5 to 1.8 us later. Three flagged samples in a row in ACQUIRE now drop cp_en for one
   cycle.

Lock time of the first sequence
   The first sequence observed for three cycles at a time and took 450 ns a band trial and 24 cycles to
   LOCKED, so the model settled at 1.50 us and LOCKED came at 2.8 us at tt. Observations now gather for one
   cycle every second cycle, a trial takes four cycles, and four clean samples give LOCKED (1.45 us at tt
   with the logic bench's parameter sets). Open: 1.55 us at ff.

Code driven from the wrong register
   An early dll_ctrl drove code0 from CODE4. The logic bench's register case caught it.

Relaunch without end in ACQUIRE
   dll_ctrl cleared its ACQUIRE timer at every relaunch, and the time-out needs 40 cycles. A launch that
   dies after arming the phase detector leaves DN on, vc runs to the fast end where the pulse dies sooner,
   and the first sample without fb relaunches: the controller relaunched every 300 ns for ever with STATUS
   reading ACQUIRE. The logic bench's model line never lost a pulse, so no case saw it. The timer now
   counts from the entry to ACQUIRE across relaunches, and the logic bench has a line that loses its pulse
   for good and one whose launches die below 0.35 V; both end in cal_fail, and the first runs one new band
   search before it.

Guard step in the acquisition gear
   Open: with the gear's extra pump slices on, a lost reference edge moves vc by the gear ratio times the
   step of the LOCKED gear, since the 6 ns guard does not change: the plan's 1.4 times the pump bench's
   50.7 mV at tt is 71 mV against 60 mV, and the model's guard step scales the same way (model tests). The
   loop capacitor that brings beta to 0.10
   roughly halves both steps; it is not built yet.

Closed loop
-----------

No operating point for the whole deck
   The whole dll_core deck found no DC operating point (gmin and source stepping failed, then the
   transient fallback). The loop bench starts from zero with the supplies ramped, presets the slow nets
   (vc, the loop capacitor, vtoi and the charge pump from an operating point of those two blocks alone),
   and holds line_reset for 30 ns.

Preset lost behind the capacitor's resistance
   An initial condition on vc alone did not hold: the kit's cap_cmim keeps its charge on an inner node
   behind 55 mohm, which started at zero and pulled vc to 0.05 V. The inner nodes are preset as well.

vc lost at power-up
   With vc preset to 0.525 V the loop bench released the line at 0.497 V, and its first error was about
   +316 ps where about +170 ps was planned. vtoi's 200 um steering pmos has its gate on vc, and ngspice takes
   no initial condition on a transistor's inner nodes, so the channel forms as vcc ramps and its charge comes
   off the loop capacitor (25 to 28 mV). Removing vtoi from a trial deck removed the drop. The loop bench now
   finds the preset that leaves vc at the wanted value at release, from two 30 ns runs of the pump, loop_cap
   and vtoi alone.

Edges paired from power-up
   The loop bench took edges from t = 0 and paired each reference edge with the nearest feedback edge, so a
   feedback edge could be used twice and power-up crossings counted. Its first error printed as 8.9 ps was
   about +300 ps. Edges before the first reference are now dropped and each 128th edge is paired one to one
   with the reference edge of the launch after the one that made it; a missing or doubled edge fails the
   run (``measure.pair_edges``).

Lap count divided by one period too few
   The loop bench divided the tap 16 rises of 8 periods by 7 and printed 9.14 laps; a lock a lap short would
   have printed 8.000. Tap 16 rises are now counted in each period from launch k + 8 tD to launch k+1 + 8 tD
   (``measure.lap_counts``), and every settled period must count exactly 8.

Loop bench memory
   The loop bench kept every node of the deck for every time point, 6.5 GB. It now saves only the vectors
   that it reads, 174 MB.

Loop bench time step
   A step ceiling above 5 ps does not hold the 128th edge: against 5 ps, 6 ps moved it by up to 1.9 ps, 8 ps
   by 7.2 ps, 10 ps by 15.8 ps, and at 15 ps the ring lost its pulse in the second period (start plus 3
   periods at tt, outside signoff, not kept). The moves grow with the square of the step, so the 5 ps run is
   itself about 1.4 to 4.5 ps off on the first corrections. The ceiling stays at 5 ps.

Loop settling against its CPU time
   Open: from +123 ps the loop removes about 19 % of the 128th edge's error in the first period and about
   9 % by the fourteenth, as if a slower mode or a static error near 18 ps sat under the first-order
   correction (a fit of a*r^k + s to the 14 errors gives r = 0.79, s = 18.6 ps, residuals under 0.4 ps).
   With the dummy launch gate and the mended pump the mean of the last 8 of 14 periods was 31.5 ps (loop
   bench, signoff sim at tt, outside CI), over the 31 ps row, where CI had 22.8 ps before. The same fit
   gives about 25 ps over the last 8 of 17 periods, so the bench runs 17, about 61 CPU minutes against the
   45 it may take. Which of the dummy gate and the pump moved the static error is not separated. A start
   nearer lock or a deck cheaper a point are the levers left; the slow mode is not found.

Loop deck cost a point
   Open: rebuilding the selector's code decode from transmission-gate multiplexers (466 to 344 sg13_lv
   devices) and sharing one kit buffer among the code bits of one level cut the cost a point by 6.6 %,
   and the dummy launch gate's mux-cell load took most of it back (1.6 % net, 103 ms a point under load).
   Profiles of trial decks at tt: device evaluation 79 % of the time; without the lock detector 6.5 % less
   a point; band switches as fixed resistors 9.3 % less; controls straight from sources 22 % more, because
   Newton took 25 % more iterations. A 6 ps step ceiling saved 14 % but moved the 128th edge by 0.62 ps, over
   the 0.5 ps allowed.

Shared tail switch in the selector
   One tail switch feeding two tails moved the 128th edge by 1.1 ps and the slice edge by -1.7 ps: an on
   tail's mirror gate is held only through a weakly conducting pmos pair from the bias rail, so sharing it
   coupled one tap's emitter ripple into the other tail. Each tail keeps its own switch.

Shared preset and search buffer in the loop bench
   Driving preset and search from one kit buffer drained vc by 2.4 mV at power-up, and the preset run (pump,
   loop capacitor and vtoi alone) did not see the same loads, so the first error fell by 21 ps. preset and
   search keep a buffer each; only the code bits of one level share one.

Dummy launch gate load
   Loaded with both alt pairs of a mux cell, the dummy launch gate took 40.2 ps against 30.6 ps for the ring's
   launch gate, because the reference gate's own input pair already stands for one of them. With one alt
   pair it takes 33.3 ps against 30.5 ps (loop bench). The 2.8 ps left is open. The dummy and its load draw
   about 0.86 mA from vcc, which raised the loop bench's power from 61.4 to 63.6 mW.

Selector bias rail on a code change
   Open hazard for the code-change bench: the tail switches charge the mirror gates from the selector's
   shared bias rail, and in a logic-only trial deck with a code change every 1.5 ns the rail fell from
   0.953 V to about 0.85 V. A separate rail for the switches or more decoupling is the fix to try.

Duplicate instance names in the selector
   The selector netlist used xts1, xts2, xtc1 and xtc2 twice each, once for a decode multiplexer and once
   for a tap tail. ngspice accepted it. The tap tails are now xtset1 to xtset16 and xtclear1 to xtclear16.

Repeated time rows
   ngspice writes repeated time rows at a source's breakpoint once wrdata rounds to ten digits, and
   ``measure.crossings`` refuses a time that does not rise. ``ngspice.read_data`` keeps the first row of
   each time.

Pump replica loop not preset
   In a 14-period run from a late start the loop pulled vc through the lock point to the fast end, and up
   pulses lowered vc. The pump's replica node and compensation net had started from zero, so the replica
   node sat far from vc and each switching event shared charge between them. Both are now preset from the
   pump's operating point at the start vc. The product's own preset of the replica loop (Replica loop at a cold
   start) acts only while preset is high, which these decks never raise.

Model against the transistors
   Open: in the cycles bench at tt (band 2, an 80 ps reference period step from the model's lock point at
   0.4671 V) the 128th edge's error went -84.0, -100.7, -98.6, -90.3 and then down to -33.0 ps in the tenth
   period, where the model gave -74.7 falling to -33.1 ps. Two causes show in the run. The line deck measures
   one launch into the empty line, but in the core a launch follows the last one by a period: the first
   launch ran 9 ps faster than the line deck's curve at its vc, the second 37 ps and the fourth to tenth 51 to
   53 ps, so a start at the model's lock is about 50 ps early on transistors and the first period moves away
   from lock although vc rises. The pump moved vc by 71 to 91 uA a ps of error, against the 47 uA that the
   model takes from the middle of 2 ns pulses; the pump bench's own offset sweep gives 76 to 81 uA. The fixes
   to try are a second launch a period after the first in the near-lock line decks, measured on the second,
   and the pump's gain taken from the offset sweep.

Loop gain on transistors
   On the line of 3b7ef9c the whole transistor loop at tt (band 3, from +113.7 ps) removed 29, 42, 59 and
   80 % of its error in its first four periods, where the model's beta was 0.093. Two causes were found.
   The line speeds up as it warms after its idle start: in a deck of launches one period apart at tt (band
   3, 0.545 V) 128 tD shortened by 36 to 42, 20 to 21 and 15.5 to 16.3 ps from launch to launch, and the
   first launch ran 40 to 63 ps slower than the third (line decks of launches one period apart, signoff sim
   of the line bench's work at tt); that drift alone moves the error without the pump. And the pump's
   charge a pair is not linear in the error: at tt, 0.55 V its local gain is 80 to 115 uA within 25 ps of
   its zero and falls to the DC current, about 48 uA, beyond 1 ns, as if each pulse carried about 3 fC
   more than its current times its width (pump bench charge table, signoff sim at tt). Fix: the model takes
   the pump's charge a pair from its measured table in both gears (modulophase/model.py, ChargeTable),
   and the loop capacitor grew from four to nine units (11.4 pF on vc) for beta 0.10 at tt on the table's
   slope and the gain of launches one period apart (12.3 ns/V). The model's line gain still comes from
   single launches in CI (pending ``line_running_figures``).

Loop capacitor units left at zero in the start
   The first loop run in the acquisition gear started with vc 0.50 V where 0.548 V was asked, and its first
   error was -386.7 ps (loop bench at tt, signoff sim of a23a8ab with seven capacitor units).
   The loop deck's preset_lines set the inner plates of units 1 to 4 only, so the three new units started at
   0 V and took their share of vc's charge when the run began. The units are now read from loop_cap's netlist.
   With every unit preset the start deck holds vc at 0.548 V at 30 ns (vtoi, pump and loop_cap alone, tt).

Loop capacitor sized on a raised gain
   The loop capacitor went to nine units for beta 0.10 at tt on a line gain of 12.3 ns/V from a model
   bench run on launches one period apart, whose upper point's second launch had been refused, so its
   third launch followed an idle period and read slow. Launches one period apart at the same position
   give 10.2 to 10.5 ns/V at tt, and the model bench in CI (single launches, 10.4 ns/V) gave beta 0.081,
   1.69 MHz (CI's run of 587f288). Fix: seven units. The loop bench at tt on seven units (signoff sim of
   3051d9f, acquisition gear, 32 periods) paired 114.0, 82.8, 51.4, 24.0, 8.5, -1.5 ... -13.5 ps in the
   tenth period, then back to 0.3 ps in the 32nd: settled -1.1 ps, wander 3.2 ps, last change 0.07 ps,
   56.8 CPU minutes on a machine with two runs. The same deck cut at 24 periods gave -7.0 ps with a last
   change of 0.54 ps, still on the slow tail.

Gear ratio at the pump's zero
   Open: the gear slices raise the pump's DC current by 1.28 to 1.40 (the charge at 1 ns and 4 ns,
   tt, ss and ff), but its slope at the zero by only 1.02 to 1.41, least at high vc at ss (pump bench
   charge tables, signoff sim at each corner). Near its zero each gear's charge holds the 3 fC a pulse of
   the pump's switch transients, which the gear slices add to only in part. The model takes each gear's
   own table, so its acquisition-gear bandwidth is the table's, not 1.4 times the locked one; at ff, at
   the lock vc of 0.718 V, the model bench's tables gave a slope of 162 uA at the zero in the LOCKED gear
   and 93 uA with the gear, so the acquisition gear's bandwidth there, 1.52 MHz, is under the LOCKED
   gear's 2.73 MHz (CI's run of 587f288).

Seven slices on one switch drive
   Open, kept out of the product: seven named slices (five on cp_en, two on the gear) on one switch drive
   with its last stages scaled 1.4 times, the gear switching only the two gear slices' current-source gates
   between the bias and the rail. The gear then acted as planned: the slope ratio at the pump's zero was
   1.41 to 1.43 at 0.35, 0.55 and 0.85 V at every corner and the DC current rose 1.400 times (pump bench at
   tt, ss and ff, signoff sim of a24197d). But in the LOCKED gear the two idle slices' switches still run
   and each adds its switch charge with no current behind it, about 0.18 fC a pair at tt and 0.35 V (copies
   of the bench's static deck run by hand): the static error rose from 15.1 to 22.2 ps at tt, from 15.8 to
   19.0 ps at ss and from 18.7 to 27.9 ps at ff, over its 25 ps, and the mismatch at ss from 3.95 to 4.43 %.
   Narrowing every vc switch (pmos 0.45 um, nmos 0.3 um) brought the static error at tt to 11.2 ps but the
   mismatch at tt to 3.0 % at 0.475 V (pump bench at tt, signoff sim of e09179f). The product keeps the
   pump of five and two slices, each its own instance in place of m=5 and m=2 on the same nets, with the
   gear slices' own drive, and the pump bench now prints the gear's slope ratio at its zero
   (rows ``pump_gear_slope_low`` and ``pump_gear_slope_high``). Next: cut each slice's own switch charge,
   for example with dummy switches, rather than trading switch width against the mismatch.

   Third attempt: the two idle slices' charge was the cause. With the gear slices left out of a24197d's
   pump the static error at ff fell from 27.95 to 18.49 ps at 0.35 V, and at zero error their charge was
   +0.56 fC a pair there (the pump bench's static, mismatch and 25 ps table decks run by hand outside
   signoff). A dummy switch with both ends on vc cannot cancel it, since its charge over a period is zero.
   The idle charge also rises with the error, so it cut the LOCKED gear's slope at the zero (tt, 0.35 V:
   3.90 fC for 50 ps with them, 4.17 without), and a24197d's ratio of 1.41 came partly from that. Fix: the
   gear slices' vc side goes to vc through a gear switch (pmos 16 um, nmos 8 um, two fingers each) and to
   rep while gear is low. A 2 um switch gave a ratio of 1.29, since its resistance lowers the gear slices'
   share. rep's capacitor is 4 pF: at 2 pF rep moved with seven slices running and each slice's slope
   fell (1.32 at 16 um, 1.35 at 4 pF). The same switch, always on, in every slice brought the mismatch at
   tt to 4.3 %, so it was not kept. Pump bench at tt, ss and ff (signoff sim of 2e94929, schematic):
   static error 14.6, 16.7 and 18.1 ps; mismatch 0.89, 4.01 and 0.26 %; slope ratio 1.347 to 1.376,
   1.351 to 1.379 and 1.345 to 1.371; missing-reference step 30.1 and 41.7, 21.1 and 29.3, 39.4 and 54.5
   mV in the LOCKED and acquisition gears; guard 5.56, 5.48 and 4.98 ns; reset overlap 181.1, 252.6 and
   132.4 ps. Model bench, same run: LOCKED bandwidth 1.89, 0.79 and 2.91 MHz, acquisition 2.89, 1.09 and
   4.12 MHz, lock time 1016, 1320 and 1000 ns. The mismatch samples and the loop bench were not run. Open, kept
   out of the product for now: the LOCKED gear's slope at tt fell with the idle charge (bandwidth 2.12 to
   1.89 MHz), and the cycles bench's first-period correction at tt, 11.8 % against its 10 % row, stands on
   that slope, so the pump waits for the loop, cycles and settle benches to run on it.

Up guard at ff
   The old guard charged a cmim capacitor with (vdd - Vsg)/R from a pmos bias up to an inverter's
   threshold, so the supply, the MOS threshold and the RC corners all moved it the same way: 5.28, 7.11 and
   3.80 ns at tt, ss and ff (pump bench, CI's run of 8da6b30), and at ff a 3.63 ns cold-start UP pulse
   tripped it. The model took a typed 6 ns. Fix: the timer current is (vdd - Vbe)/R from an npn13G2 diode,
   mirrored into the capacitor, and a second npn13G2 at the same current trips it, so the guard is
   R C Vbe/(vdd - Vbe) and Vbe's fall at ss (125 C) and rise at ff (-40 C) offset the RC corners: 5.56, 5.48
   and 4.98 ns at tt, ss and ff, reset overlap 181.05, 252.56 and 132.38 ps (pump bench without its charge
   tables, signoff sim of 617dc93). The model takes the measured guard and counts its trips: none in the
   cold start at any corner (model bench, signoff sim of 1ae1a5d). The first sizing, a 5 um capacitor, gave
   6.26 ns at tt and 5.63 ns at ff, where a lost reference then moved vc by 62.05 mV in the acquisition gear
   (pump bench at ff, signoff sim of fbf8671, read from its deck's output since the run was stopped in its
   charge tables); so at ff the guard must lie between 4.5 and about 5.4 ns, and the capacitor is 4.6 um.

Up guard at the crossings
   Open: at slow_cold the missing-reference deck's up pulse had not ended 8.4 ns after the missing reference
   edge when the deck stopped, against at most 7.5 ns, so the bench stopped there; at fast_hot_low_supply the
   guard is 3.54 ns against at least 4.5 ns (make crossings on the schematic of 9bc022e; the slow_cold deck
   alone stopped alike on the pumps of 4222193 and fcf1002). The guard is R C Vbe/(vdd - Vbe), whose Vbe
   term offsets the RC corners only as the sign-off corners pair them (slow with hot, fast with cold); at
   these crossings Vbe and RC move the same way and vdd is low. Not mended; listed under ``crossings``.

Line figures on launches one period apart over budget
   Open: line decks of launches one period apart cost 3 to 4 CPU minutes a launch at the line decks' step
   settings (trtol 0.3 under 50 ps). The line bench with its figures from the third such launch, at the band
   that the search keeps and the lock vc by a secant, took about 83 CPU minutes at tt and was stopped at its
   60-minute wall limit; the model bench took 59.7. At trtol 3 (checked against 1.5) and with fewer decks
   they took 40.9 and 38.1 CPU minutes at tt, still over 30, and the third launch's DNL at its lock vc
   carried the secant's 20.9 ps residual in its wrap step (0.269 LSB). Launches 3 and 4 still differ by
   15 to 16 ps. The line and model benches in CI keep single launches (pending ``line_running_figures``).

Line width on wide launches one period apart
   Open: with the pulse former's width input driven, launches one period apart of 625 to 730 ps at ss grew
   lap by lap and stalled the line, a 588 ps launch at tt grew to 762 ps by lap 8, and a 250 ps launch died
   at ff (a selector deck of the line, lap counter, selector and out_buffer, trtol 3 under 50 ps, signoff
   sim at ss and tt). The width chain keeps launches of 400 to 560 ps.

Lap codes retimed on taps 2 and 10
   Open, kept out of the product: each lap code bit through two master-slave flip-flops, on tap 2 and
   then tap 10, with each gate taking the copy 6 tD after its clock, moved code 28's set at ss from a lap
   late to its tap, but at tt 12 of 24 checked edges were wrong (codes 4, 8, 12 and 15 each lost a whole
   period's pulse, cause not found), and at ss the counter's code changed 168 to 264 ps after tap 16's
   trailing edge, leaving the tap 2 capture 42 ps at a width near 700 ps (selector deck as above). The
   capture taps must move later (about taps 4 and 12) with the gate groups and targets derived again.

Lap codes retimed on taps 3 and 11
   Kept out of the product: each lap code bit through two master-slave flip-flops (50 uA master latch open
   while its tap is low, 100 uA slave, a 100 uA clock follower on each tap), the first copy clocked by tap 3
   from the counter and the second by tap 11 from the first; set gates on taps 10 to 16 and 1 take the
   first copy and those on taps 2 to 9 the second, each clear gate the other copy, with the set target
   gray(u - 1) on taps 10 to 15 and gray(u - 2) elsewhere and the clear target gray(u - 2) on taps 16 and 1
   and gray(u - 1) elsewhere (u = code[6:4]). In a selector codes deck of one slice, its output buffer and
   load, with codes held still on launches one period apart, no output edge was wrong and every margin was
   at least 159 ps: code 12 at tt (0 of 2 wrong, 210.7 ps, 5.8 CPU minutes), codes 4, 8, 12, 15, 28 and
   124 at ss (0 of 12, 188.5 ps, 28.4) and at ff (0 of 8, 159.3 ps, 59.8 in two runs), lap 8 widths 280 to
   627 ps (signoff sim of that selector's work). The first cut, with the groups split at taps 8 and 16,
   left tap 8's set gate 66.4 ps and tap 16's clear 87.1 ps at ss. Open before it can enter the product:
   the flip-flops add about 0.9 mA by their mirror ratios (not measured) where the cycles bench gives
   58.1 mW against 60 at tt; the deck costs about 60 CPU minutes at ff; at ff codes 4, 8, 12 and 15
   powered up with their outputs high, since the selector has no reset; the whole loop has not run with it.
   Two hazards showed on the way: six slices on the same taps (codes 4, 8, 12, 15, 28 and 124 in one
   deck) lost the first launch at tap 12 at tt and ss with a 413 ps launch, the extra tap loads and the
   narrow launch not separated, so the decks run one slice each as the product's taps carry; and at ss in
   band 0 with vc held at 0.49 V 128 tD was about 8.24 ns and every second launch was refused, so the
   decks hold vc a little fast of the lock at each corner.

Settle from a stored state
   A coarse settle of the whole deck stored and reloaded with .ic did not start: ngspice reaches no
   device-internal node with .ic, and with every terminal preset and the npn13G2 inner nodes at zero, the
   self-heating received NaN at the first time point. A .nodeset of the stored state with vc held by .ic
   found no operating point in 10 minutes. The settle with a 50 ps step ceiling also stopped at 0.43 ns of
   the 0.5 ns supply ramp (a 3 ns ramp passed at 100 ps). The cycles bench keeps the loop bench's 30 ns
   settle.

Settling run cost
   Open: the settle bench's run (line and lap counter behavioural, every other block on transistors) passed
   48 CPU minutes at tt without finishing, after 27 minutes of line decks. In 1 ns trial decks with every
   behavioural part held constant, the transistor blocks alone took steps of about 1 ps at about 230 ms a
   point during the power-up, so removing the line saves little a point. Two costs of the behavioural parts
   were found and fixed: the XSPICE logic set ngspice's truncation tolerance to 1 (the deck then set
   xtrtol=7; with chgtol 1e-17 and trtol 0.3 it now needs none, since ngspice cuts trtol to 1 only from
   above), and a spurious launch during the power-up (a slot now starts only with vcc up and the pulse
   past a third of its swing). A start-up time step too small went away when the behavioural line reads vc
   through a 1 ps filter. A shorter bias settle and a two-deck band search are the next things to try; the
   bench runs outside CI meanwhile (make settle).

Settling run on behavioural cells
   With the arm output driven straight from a source on a digital bridge, the settling run at tt stopped at
   its first step with a NaN in the self-heating; through 1 kOhm it started, then stopped at 45.04 ns with a
   NaN and a time step too small in the dummy load's follower (xdummy_load.xq21), after the behavioural
   lap counter had refused the second launch at 41 ns. The behavioural line took accept at the pulse edge,
   where the transistor line takes it at its skip gate's latch instant (5.29 cell delays later at tt), and
   the counter's accept delay was not fitted (186 ps against the transistors' 297 ps at tt); once refused,
   the launched flag kept every later launch out. Fix: each slot takes accept at the fitted latch instant,
   the counter raises accept after the fitted delay, and slots and the width phase clear over 50 ps and
   more, not 20 fs. With every loop capacitor unit preset the deck still gave a NaN at its first step on
   KLU, and ran on Sparse 1.3, which the settling run now takes. The settle bench then reached its end at
   tt (settled 5.3 ps from a late start, 33.4 CPU minutes) and at ss (39.8 ps from an early start, not
   settled in 34 periods, 30.3 CPU minutes) (signoff sim of the settle work); ff was not run to its end, and
   the bench as committed has not run in full. It runs outside CI (make settle).

Supply meters in the loop deck
   Open: with a 0 V source between each supply and every block of dll_core, for each block's current, the
   whole transistor loop at tt stopped 13.2 ns into its bias settle with a time step too small in the dummy
   load's output follower (xdummy_load.xq21), after ngspice's warning of the npn13G2's power dissipation
   (CI's run of 694c922). A 2 ns trial of the same deck had passed. With the mended line and the same
   meters the step fell to 0.3 to 1.25 ps at about 0.5 s a point from 5 ns on; with the seven meters of
   blocks that draw under 10 uA left out, the deck ran its 62 ns in 12,492 points with the same 36,908
   Newton iterations as without meters (tt, band 3, runs by hand). ngspice also holds each source's
   branch current to its convergence tolerance, which a meter of nA to uA may never meet; that is a guess,
   not tested. The loop bench runs the core without meters; each block's current is still to be measured,
   by meters on the blocks of more than about 30 uA or a run of its own.

Launch refused near the lock at ss
   In the cycles bench at ss (signoff sim of 64443a6), started at the model's lock, the second launch was
   refused, and with the first period 250 ps longer (signoff sim of 5ec2bf6) the third: near the lock lap 7
   leaves tap 16 only 456 to 469 ps before the next launch, and the lap counter cleared L1 through a toggle
   of b on j2's fall, its shift and the xor, about 456 ps after lap 7's trailing edge (the settle bench's
   fit at ss). Fix: b copies a while j2 is high (counts 3 to 6), and L1 is j2 or started, so only the slave
   latch and one gate lie between the clock and accept. Accept now rises 252 to 255 ps after lap 7 at ss
   (the cycles bench's line decks at ss, signoff sim of d884cf6), and the cycles bench at ss ran all ten
   periods with 8 laps each, lap 7 ending 445 to 519 ps before launch_main (34.4 CPU minutes). Restart at tt
   gave no wrong pair, and the line bench at tt and ss 8 laps and no runt (signoff sim of d884cf6).

Recirculate late after a launch into an empty line at ss
   Open: with L1 as j2 or started, sel rises 312 to 315 ps after gated_main's fall at ss in single launches
   into the empty line, about 65 ps later than before, only 45 to 56 ps before tap 15 of lap 1, and lap 1 to
   2 through cell 1 takes 86 to 91 ps against 63 to 65 ps for later laps (the cycles bench's line decks at
   ss, signoff sim of d884cf6; at tt sel rises 191 ps after, against 153). In the loop it shows only in the
   first period, since at lock sel rises on c7's fall. A launch near 650 ps wide at ss may reach tap 16 and
   cut lap 2; not run. Cause: started passes a shift and the L1 gate before the sel gate. Fix, not tried:
   started on the L1 gate's top input with j2 through a fast follower below, or more current in started's
   shift.

Settling run at ss
   The settle bench at ss removed about 2 % of its error a period at first, and its 34 periods went from
   -112.0 to -33.0 ps (settled 39.8 ps, signoff sim of 64443a6). The LOCKED gear's beta there is 0.035 (model
   bench), a third of tt's. Fix: 50 periods at ss, where the run settled to 14.4 ps with its last period
   still moving 1.12 ps (signoff sim of 5ec2bf6, 31.8 CPU minutes); the project's row ``settle_settling``
   holds that change to 1 ps and was missed at ss, 1.14 ps. With the pump's replica buffer (Replica sag
   under one-sided pumping) the run at ss settles to 3.1 ps and moves 0.97 ps in its last period
   (clean-clone run of 2fc1cf6), though the LOCKED gear's beta there is unchanged; the lasting fix is still a
   LOCKED bandwidth that holds over the corners.

Cycles run cost at ff
   Open: at ff the cycles bench's six line decks took 25.3 CPU minutes (2.9 to 5.5 a deck, two of them
   for the large step, since the first, aimed 50 ps past the large step's lock, fell short), its other
   block decks 5.5, and its core deck had not finished when the run reached its 75-minute limit on a
   machine running ten simulations on eight cores (signoff sim of 64443a6). The large-step deck now aims
   150 ps past its lock, and one sufficed. In CI's run of 8da6b30 the run took 63.1 CPU minutes: line decks
   16.9, core deck 40.2 (2,196 points a period at 72 ms a point, against 1,629 at 57 ms at tt), pump and
   detector decks 4.7, over the 45 that a run may take. The large-step line deck now runs only when the
   model's periods leave the near-lock curve, which they did at neither tt nor ff (2.5 and 4.1 CPU minutes
   saved); with the six periods at T below, the run took 72.3 CPU minutes at ff: core deck 51.0 (start
   2.3, six periods at T 22.2, small step 11.4, large step 15.2, shared among its parts by saved rows),
   line decks 14.5, other block decks 5.7 (signoff sim of 391fca5; 39.5 at tt). A core period at ff costs
   about 3.7 CPU minutes (2,276 points at 78 ms a point) and the block decks 21, so seven core periods
   already pass 45, and a split repeats the block decks. Open: cheaper points at ff need a step setting
   checked against its half; trtol 4 was 1.32 ps off and was not taken.
   The cycles bench now takes the pump's charge table in the LOCKED gear alone: the run then took 63.9 CPU
   minutes at ff (core deck 43.7 at 2,383 points a period and 64 ms a point, line decks 14.5, pump 2.8,
   detector 1.4) and 45.0 at tt (core deck 29.6, line decks 10.1, pump 2.7) (signoff sim of d5aaec3, ff and
   tt side by side with about ten other simulations). Against CI's run of 6c64d20 the model's first-period
   correction at tt read 9.70 against 9.8 % and the 80 ps step's model difference 5.11 against 5.02 %, the
   odd-even difference 0.38 against 0.59 ps (tt) and 0.57 against 0.44 ps (ff), and the paired errors at T
   moved by 0.2 ps or less, since the model's lock, where the core deck starts, comes from the new table.
   The core deck's own settings are unchanged, yet it took 43.7 against 50.3 minutes at ff, so the
   machine's load moves a run by that much. At ff the core
   deck alone is near the 45 minutes, and no step setting tried cut its points without moving the 128th
   edge (Step settings, settings tried on the cycles bench's core deck). Open.

Cycles bench warm-up
   In the four periods at T the line still warmed after its idle start (1.7, -33.7, -52.9 and -60.7 ps at
   tt). With six periods at T the paired errors ran 1.7, -33.7, -52.9, -60.7, -63.4 and -63.1 ps at tt and
   4.1, -27.9, -41.2, -46.2, -46.4 and -41.6 ps at ff, the last change before the step +0.35 and +4.8 ps
   (signoff sim of 391fca5). vc still rose about 0.5 mV a period, about 5 ps a period of the loop's
   correction, so the line was not yet fully warm (an estimate from vc 1 ns before each reference edge),
   and the transistor loop sat 63 ps (tt) and 46 ps (ff) early where the model starts at +3.7 and +2.4 ps.
   The first period after the 80 ps step then removed 13.6 % of it at tt and 7.7 % at ff against 10 %.
   Schematic line decks outside the product (the line deck builder of b2b54e2 at tt, band 3, vc 0.545 V from an ideal
   source, 20 launches 8 ns apart) put the drift in the transistors' self-heating, not in the bias nets: 128 tD
   fell 42.9, 23.6, 15.8, 11.3, 7.4, 4.8, 3.2 and 1.8 ps from launch to launch and then by 0.5 ps or less
   (8.081 to 7.967 ns in all); with i_main and i_skip held by ideal sources it fell 33.5, 24.0, 16.2, 11.0, 8.1,
   4.9 and 3.2 ps, the same within about 1 ps from the second launch on. The thermal nodes rise on the same
   scale (a ring cell's output device 0.20, 0.46, 0.68 K in the first three periods, 0.77 K by the ninth,
   0.78 K at the end), as does the lap counter's nb (0.987 to 1.062 V by the ninth period, not sized). So
   the product's line also warms over about ten periods after an idle start. In the idle line each pair's
   on device carries the whole tail current, so the idle thermal state is far from the running one.
   Fix: every whole deck now starts warm. A pre-run of the same deck (settle and one period, about 3.8 CPU
   minutes for the 995 npn13G2 of the loop deck) gives each device's mean power over that period, and rth
   (read with showmod) times it gives its running rise (largest 5.7 K, mean 0.24 K at tt); each thermal node
   is held there by a behavioural current until the first launch and then released over 50 ps, and the lap
   counter's bias starts at its own operating point (Lap counter bias at the launch). The holds cost about
   7 % more a point. With it the cycles bench's periods at T ran 2.3, -28.2, -37.0, -39.3, -39.3 and -38.3
   ps at tt (signoff sim of 3a16fe7): from the third period on they moved by 2.3 ps or less, against 8 to
   18 ps from the cold start, but the first period still moves by about 30 ps, since the first launch has no
   pulse ahead of it in the ring (review of the budgets, E7). At ss the warm deck broke the bench (Pulse
   widening at ss).

Loop bench on a period step
   The loop bench's first error of +114 ps was mostly the line warming after its idle start: with cp_en
   held low the same deck ran 114, 87, 72, 59, 56, 51 ... 42 ps over 32 periods (review of the true-gain
   version, D1). A step of the reference's phase alone would not do instead: the phase detector pairs each
   128th edge with the reference edge after its own launch, so a phase step lengthens one period, gives one
   paired error, and asks no lasting change of vc. The bench now runs nine periods of the reference at
   T - 105 ps with vc held near the lock there, the pump off for six (the line sped up by 31.9, 19.6, 13.2,
   6.0 and 5.0 ps a period) and on in the acquisition gear for three, then the period T: every later
   reference edge comes 105 ps later than the warm-up period would put it, and vc must move until 128 tD is
   T again. The reference path measured the step as 104.96 ps, and the error went from -103.2 ps to within a
   tenth of the step in 14 periods, settled 2.4 ps, last change 0.085 ps after 27 periods (loop bench at tt,
   signoff sim of 0a3aa06, 80.7 CPU minutes on a loaded machine, over the loop run's 80). The bench now stops
   25 periods after the step: on that run's errors the last change there is 0.14 ps and the settled value
   +0.8 ps. Its first period after the step moved only 2.2 ps, so the line may still have been warming by a
   few ps a period; that is not separated. In CI's run of 6c64d20, with the mended lap counter and the cascodes,
   the step was 105.7 ps, the first error after it -133.0 ps, the error within a tenth of the step after 22
   periods, settled -11.2 ps with a last change of 0.09 ps, in 82.3 CPU minutes, over the loop run's 80
   (pending ``run_budget``).

Dead pump on the stepped loop bench
   With cp_en held low all run (a patch to a copy of 0a3aa06, signoff sim at tt, 80.6 CPU minutes), the
   error stayed at -95.5 to -99.7 ps after the 105 ps step, and the bench failed because the error never came
   within a tenth of the step; its settled error, 99.6 ps, is also over the 31 ps row, while its last change,
   0.09 ps, is under the 1 ps row.
   On the warm deck with four warm-up periods (a patch to a copy of 3a16fe7 that holds cp_en low in the core
   deck's control levels, signoff sim at tt, 82.8 CPU minutes) the bench failed again as it must: the
   warm-up errors ran 55.4, 9.8, -5.7 and -14.2 ps, and after the 105.6 ps step -127.9, -104.1, -100.5 and
   -99.3 ps, then drifted by about 0.05 ps a period to -100.3 ps at the end, outside a tenth of the step.
   From the cold start the drift after 32 periods was still 0.3 ps a period.

Lap counter bias at the launch
   The lap counter's bias nb comes through 125 um of rppd into its mirror gates, and in the thermal trial
   decks (tt, band 3, vc 0.545 V) it rose from 0.971 V at the first launch to 1.058 V five periods later,
   while every other bias net had settled within 1 mV; the counter's clock devices' thermal nodes followed
   it. Fix: the whole decks start nb at the lap counter's own operating point (1.062 V at tt), taken from an
   operating point of the lap counter alone, and so do the warm line decks, though a single launch into the
   line moved by only 0.18 ps with it.

Pulse widening at ss
   Open: at ss on the warm deck (cycles bench, signoff sim of 3a16fe7) the pulse at tap 16 widened from lap
   to lap, and more each period: lap 8 was 544 ps wide in the first period after the release and 627, 670,
   696, 719 and 752 ps in the next five, so the gap between lap 7's trailing edge and lap 8's leading edge
   fell from 454 to 251 ps. fb_en rises 230 to 250 ps after lap 7's trailing edge, since the counter steps on
   the trailing edge, so it opened 186, 89, 70, 51 and 23 ps before lap 8, and in the seventh period, lap 8
   145 ps after lap 7, 99 ps after it: the feedback gate passed no edge and the bench stopped (0 feedback
   edges against the reference edge at 89.8 ns). At tt the same bench's lap 8 widths stayed 605 to 620 ps
   (gap about 390 ps) over twelve periods. The widening grows while the thermal nodes run free, so the
   likely cause is the pulse's duty heating each pair's on side more than its off side; not proven. The
   cold deck of CI's run of 6c64d20 passed at ss, with the line still warming. The cycles bench now runs the
   specification's ten periods, four at T, and at ss it held 8 laps in each (clean-clone run of 6f22917); its
   seventh period is the first after the 1 ns step, 1.08 ns longer, and the lap 8 widths of that run were not
   read, so the widening is still open. Next: the width held by its chain against the warm line, or fb_en
   taken from lap 7's leading edge.

Jitter decks at ff
   The model bench's first run with the jitter estimate at ff stopped after its jitter decks: the estimate
   took out_buffer's slope at the launch's selected edge, and at ff the selector comes up set, so that edge
   never rose in the one-launch deck (signoff sim of c9733c8). Fix: the slope is taken at the slice's first
   edge either way (a1df75c); the model bench at ff then ran to its end with 2.03 ps (signoff sim of
   af56b46 and CI's run of 71dc852).

Odd-even alternation of the settled loop
   Open: in the stepped loop run at tt (signoff sim of 0a3aa06) the last eight errors alternate by 0.40 ps
   (even less odd, trend removed) and the approach's steps go +1.40, +0.15, +1.03, +0.14, +0.75, -0.09 ps.
   Split by path with a script outside the product: the ring's 128 tD alternates by +0.57 ps, the launch
   gate by -0.19 ps, the select's rise after the launch by +0.22 ps, vc over each flight by 2.4 uV (about
   0.03 ps), and the launch, dummy, reference and feedback paths by 0.02 ps or less. So it is in the line and
   its lap control, not in vc or the reference path. The lap counter's a and b, each toggling once a period
   into L1, are the suspects; not proven. With the pump dead and the line 99 ps early the alternation was
   -0.03 ps. The cycles bench gave 0.49 ps at tt and -0.06 ps at ff before its step (signoff sim of 391fca5).
   The loop bench prints the split (odd_even_ring_ps, odd_even_launch_ps, odd_even_select_rise_ps). In
   CI's run of 6c64d20, with the mended lap counter and the cascodes, the loop's settled periods alternated
   by 0.10 ps (ring 0.08 ps, launch gate 0.00 ps) and the cycles bench's periods at T by 0.59, 1.11 and
   0.44 ps at tt, ss and ff; the cause is still not found.
   A schematic line deck outside the product (the line deck builder of b2b54e2 with the selector and output buffer, tt,
   band 3, vc 0.545 V from an ideal source, 16 launches 8 ns apart, trtol 0.3 under 50 ps) showed no
   alternation: signed second differences over launches 6 to 14 gave 0.05 +- 0.10 ps in 128 tD, 0.02 ps or
   less in each lap and -0.008 ps in the launch gate, while the lap counter's a crossed 0.36 ps apart on
   its rising and falling periods. On the same non-alternating sequence measure.odd_even_difference read
   0.58 ps over launches 6 to 14 and 1.31 ps over 4 to 14, since a straight trend does not remove a decaying
   one (sliding windows of eight: 3.77 down to 0.13 ps). So part of the printed figures may be the line's
   warm-up, not alternation; the loop's approach steps (+1.40, +0.15, +1.03, +0.14 ps) alternate beyond
   that. Open: an estimator that removes the decaying trend, and a probe with vc moving by a loop-sized
   step each launch or with the pump and detector in.

LOCKED bandwidth at ss against the missing-reference step
   Open, kept out of the product: the LOCKED gear's beta is 0.035 at ss (0.71 MHz) against 0.103 at tt,
   since the search picks band 0 there, where the line gains 5.95 against 10.4 ns/V, and the pump's slope at
   the zero is 57.8 against 88.8 uA (model bench, CI's run of 8da6b30). The loop capacitor's units were put
   on the band: four units and a smaller one fixed, one unit switched in by band0 and two by band1 through
   transmission gates, an unused unit parked on the search tap, so band 0 keeps 0.70 of band 3's
   capacitance (6.87 against 9.83 pF at ss) in the same cap_cmim area. The model bench then gave 1.02, 2.15
   and 3.51 MHz at ss, tt and ff (beta 0.050, 0.102, 0.161) and a lock time of 1168 ns at ss (signoff sim
   of 95cf2c5), and the missing-reference step in band 0 was 55.3, 57.6 and 59.8 mV in the acquisition gear
   with the old up guard (pump bench without charge tables, same commit). With the new up guard (4.98 ns at
   ff against 3.80) the band-0 step at ff would be about 78 mV, over its 60 mV. Cause: beta is q K / C and
   the step is the guarded charge over C, so their ratio does not depend on C; at ss the acquisition gear's
   step is about 1.1 V times beta, so 60 mV allows beta up to about 0.055. Next: the step judged in the
   bands that a corner can lock in, a shorter guard at ss, or more pump slope for the same DC current.

Lap codes retimed at lower mirror ratios
   Kept out of the product (third attempt): the retiming on taps 3 and 11 with the cascoded selector, clock
   followers cut to 50 uA and slave latches to 75 uA, adds about 0.52 mA at tt (a hand deck of the selector
   and output buffer, 5.575 against 5.051 mA), against about 0.9 mA before, which would put the cycles
   bench near 59.4 mW against 60 (an estimate, not run). The selector codes decks gave no wrong edge: ss
   codes 4, 8, 12, 15, 28 and 124, 0 of 12 with margin 192.3 ps (33.6 CPU minutes), tt code 12, 0 of 2 with
   214.8 ps (signoff sim of 0ee9fc6). Still open: ff not run (about 60 CPU minutes), the outputs power up
   high at ff since the slice flip-flop has no clear, and neither power nor the whole loop was run with it.
