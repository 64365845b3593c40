Design failures
===============

Each failure met while designing, with its cause and the fix. Runs are named by bench and corner.

Bias
----

vbn not off with en low (bias, tt)
   With en low vbn sat at 62 to 112 mV and the cell drew 83 to 141 uA, because the ladder floated to
   vdd and the amplifier's input pair fought the pull-down. The ladder switch moved to the top, so the
   taps fall to 0, and the amplifier's inner nodes are clamped when off. The cell now draws 0.1 uA.

Replica drop 40 mV short (bias, tt)
   The NMOS-input swing amplifier at a 0.7 V input level left vbn only 0.11 V above its tail node, and
   the drop read 0.460 V. Source followers now shift both inputs to 0.33 V, and a PMOS-input stage
   drives vbn. The drop is 0.498 V.

Icp 3% high (bias, tt)
   The PMOS mirror of the vdd/R reference had unequal drain voltages. A PMOS cascode biased from the
   ladder's 3/12 tap brought the unit to 1.257 uA.

Floating rppd bodies (loop, ss)
   The first bias and window cells left the rppd body on a local ``sub!`` net, which has no DC path
   inside a subcircuit. The closed loop's operating point did not solve (singular matrix at
   ``xtop.xwindow.sub!``). Every rppd body is now on vss.

Window
------

Comparator hysteresis of 25 mV (window, tt)
   The SR latch loaded the two comparator outputs with state-dependent capacitance, so vhi tripped at
   0.875 V. Equal inverters now sit between the comparator and the latch.

Kickback of 5.2 mV on vctrl (window, tt)
   Each comparator's vctrl input now has 25 kOhm and 1 pF, matched to the tap's own 25 kOhm and 1 pF,
   so the kick is common mode. It is 0.58 mV on a 1 pF node.

Preset 9 mV short of vmid (window, tt)
   The divider's top and bottom switches had unequal drops and the transmission gate was weak. Both
   were resized, and vctrl reaches 0.597 V after 1 us.

Charge pump and PFD
-------------------

Up/down mismatch up to 6% at 125 C (cp, tt at 125 C)
   The NMOS reference cascode was in triode, because with lv devices its gate sat at 0.26 V. The mirror
   is now a thick-oxide sg13_hv_nmos, which raises that gate to 0.64 V.

Icp 5.5% high (cp, tt)
   The DAC units ran at a Vds of 0.8 V against 0.36 V in the bias cell's reference unit. A DAC cascode
   brought code 16 to 20.2 uA.

Slow pulses with switches at the cascode sources (pfd, tt)
   The off cascode's source floats, so the pulse current rose slowly and left a subthreshold tail. The
   pulse averaged 14.9 uA instead of 20 uA, and the lock offset was -46 ps with large cascodes and
   +111 ps with small ones. The cp now steers by switching the cascode gates, so no mirror node ever
   floats. This departs from the plan, which put the switches at the cascode sources.

Ground by a net name (cp, tt)
   A net called ``gnD`` is ngspice's ground, whose name ignores case. The net was renamed.

Slow PMOS cascode gate drive (pfd, tt)
   The lock offset was -233 ps. A transmission-gate pass to vcp, inv_2 outputs on the PFD and larger
   sink drivers bring it to -4.8 ps.

Ring
----

Band 0 at 2.6 GHz (ring, tt)
   The first sizing left about 41 fF on each node against about 120 fF needed for the plan's band 0.
   A fixed 92 fF cap_cmim on each output brought band 0 to about 960 MHz at tt.

Overlap 4.92% at ss and -40 C (ring, ss)
   The bank is not quite binary. Bit 0 counts for about 0.8 of a unit, because the pull-up that holds
   the off plate is comparable to the unit capacitor's impedance at the ring frequency, so some code
   steps are 1.3 to 1.6 units. A wider varactor (5 um instead of 4.5 um) gives 6.13%. A weaker pull-up
   cost band 0 too much frequency and was dropped. Evening out the bank weights is the lasting fix.

Tracking ramp from 4 to 42 us over corners (stage, ss and ff)
   A 0.15/20 um reference on vbn with a 1/13 mirror starved the driver too unevenly. A 1/8 um reference
   with a 1/140 mirror, and the fast-path transmission gate at L 0.3 um (its leakage sped the ramp at
   ff and 125 C), give 13 to 23 us.

Ring start from .ic (ring, tt at 125 C)
   Releasing the rf varactors from a forced start stopped the run with a time step too small on vctrl.
   The bench now starts the ring with a kick from a kit NMOS on s1p, with a twin idle device on s1n,
   and feeds vctrl through a 90 Ohm rppd.

Flat Kvco at the window edges (ring, every corner)
   The MOS capacitor's C-V step is narrower than the tracking window. The local Kvco at vlo and vhi is
   0.09 of the mid-window slope at tt and 27 C and 0.005 at ss and -40 C, and the vctrl load runs from
   63 fF at vhi to 664 fF at vlo. The varactor was replaced (see Ring repair below).

Buffers and detectors
---------------------

Trim too strong (buffer, tt)
   Trim units of 0.3/2 um gave a range of +/-11% with a 0.36% LSB. Units of 6.5 um length give 45.5 to
   54.2% with a 0.14% LSB.

Symbol pin order (buffer, tt)
   xschem orders the pins of a made symbol by side and height and writes the .subckt line in that
   order, not in the order of the schematic's pins. The buffer supply landed on the wrong port and the
   cell drew no current. The symbol's pins are now in port order, and every netlist was checked.

Comparator latch offset (buffer, tt)
   A NAND latch fed straight from the StrongARM outputs loaded them unequally, and the decision came
   out wrong at +2.7 mV. The outputs are now buffered into a NOR latch.

Trim-0 duty off centre (buffer, tt)
   It was 50.49%. The first inverter's PMOS went from 1.25 to 1.5 um, and trim 0 gives 49.8%.

Bias stand-in in the buffer bench (buffer, tt)
   The first buffer bench made vbn with a replica and an ideal amplifier, which is no way to drive an
   IP block. It now uses the bias cell.

Closed loop
-----------

PFD state at the start (loop, tt)
   The operating point left the dn flop set, so the cp sank 20 uA from the preset filter before the
   first reference edge, and vctrl fell from 0.71 V to 0.54 V in 15 ns. The bench now enables the cp
   after the first reference and divider edges have cleared the PFD.

Preset frequency 4% off (loop, tt, ss and ff)
   The first presets came from the ring bench and put the ring 4% off in frequency at the start. The
   loop then integrated several nanoseconds of phase error, and 2 us was not enough to settle
   (170 ps at tt, 253 ps at ss; at ff band 11 could not come down to 400 MHz and vctrl ran to 0 V).
   The presets are now the locked vctrl of an earlier loop run at the same corner, and ff uses band 12.
   The free-running frequency at a given vctrl is not repeatable between runs of the top yet
   (``lock_point`` in ``signoff/pending``).

Whole loop over its time bound (CI, every corner)
   Each run of the whole transistor loop was stopped at its 50-minute bound in CI. On the slower
   machine a 2 us run takes over an hour a corner. Two runs now serve in its place (doc/loop.rst),
   CI gives signoff one core for each one-thread run, and the long benches have bounds of at least
   four times their CPU time alone.

Negative frequency in the fitted oscillator (loop, tt)
   The XSPICE oscillator interpolated its frequency over a control range of -1 to 2 V. With the
   fitted slope of 416 MHz/V the low end came out at -172 MHz, and the oscillator ran at 577 MHz
   where 498 MHz was asked. The range is now 0 V to vdd, where both ends stay positive.

Model
-----

Timestep too small in the ring sweeps (model, tt)
   The ring sweep deck stopped at 92.5 ns at 27 C with a timestep too small at the bias ladder,
   where the track step and a vctrl ramp shared a breakpoint. The deck now integrates with Gear.

Too few periods for the local fit (model, tt and ss)
   Each sweep ramped over the window in 20 to 44 ns, which gave 28 periods in band 15 at tt and
   22 at ss, and the fit stopped with four points within 50 mV of vmid at tt (three within 50 mV
   of vlo at ss). Each ramp now lasts 24 periods of its band at the slowest corner, only periods
   wholly inside a sweep are kept, and the fit widens to its seven nearest points up to 80 mV.
   The sweeps of the tt run now hold 9 to 17 periods within 50 mV of every window point.

Icp from code 32 alone (model, tt, ss and ff)
   The model took every code's current as the code times one LSB from code 32. Code 32 gives 39.4
   uA at tt, where the lower bits give 1.284 uA a unit, so the Icp table's codes 9 to 18 carried
   4.6% (tt), 5.5% (ss) and 4.3% (ff) more than the model assumed (``icp_code_error_pct``), and a
   DAC unit of those bits at half its width went unseen. The cp run now measures every code from the
   table's smallest to its largest and code 32 at vlo, vmid and vhi in one nested dc sweep, the
   linearised loop takes each case's own code and point, and the model runs each code's up and down
   current. Fault ``cp_unit_half_width`` guards it. With the measured currents the greatest
   bandwidth at ss is 3.031 MHz, over the 3 MHz of row ``bandwidth_high``
   (``signoff sim signoff/ambraq.toml model --corner ss``), until the table is centred again.

Phases and duty
---------------

Taps that a stuck select passes (buffer, every corner)
   Row ``duty_taps`` fed only 51.8% to the ``sel_hi`` tap and 48.2% to the ``sel_lo`` tap. A tap stuck
   at vdd/2 decides both right, and so do swapped select lines. The bench now adds 51.2% on
   ``sel_hi`` (must read low), 48.8% on ``sel_lo`` (must read high) and both sides of vdd/2.

Comparison read as a redirection (duty, tt)
   In the ngspice control language ``let a = b > c`` writes ``b`` to a file named ``c``, so every
   decision held a mean voltage and the search ran off. Comparisons in ``let`` now use ``gt`` and
   ``eq``.

Ring start offset (quad and duty, ss)
   The ring's ``.ic`` start leaves an offset on its nodes that decays over three to four periods at
   ss. After twelve periods the quadrature pairs were still 0.5 degrees off and the duty 0.3% low.
   The quad bench now reads the last twelve of thirty periods and the duty bench the four periods
   after ten.

Threshold search stopped on a timestep too small (duty, tt and ss)
   The detector's latch, released from its operating point with a nearly even input, stopped trap
   with a 200 ps maximum step in two of ten samples at ss, and the thresholds moved by up to 5 mV
   between trap and Gear. At a 20 ps maximum step both give the same thresholds, and the search runs
   Gear. The 50 MHz clock's breakpoints among the ring's edges stopped a ring run at tt in the same
   way, so the clock's first edge now lies past the end of those runs.

Quadrature 16.7 degrees under mismatch (quad, ss)
   Over 20 fixed-seed samples at ss the quadrature error reaches 16.7 degrees, against 0.003 degrees
   without mismatch. The four buffers' delays of about 66 degrees differ by up to 10 degrees, and
   in the worst sample the mismatch of the buffers' input pairs alone gives 13.9 degrees, that of
   their single-ended stages 5.6 and that of the ring 1.9. This is not fixed. The buffer's delay
   spread must come down about five times, and the row stays in ``signoff/pending``.

   The tt run now has 9 to 17 periods within 50 mV of every point.

Varactor coupling caps charged by the ring's start (quad and duty, ss)
   The ``.ic`` start set the ring nodes up to 0.27 V away from their mean level of 0.914 V, and
   the operating point charged each varactor's 9 x 9 um cmim coupling cap to that step. The charge
   leaked away through the 0.5/60 um rhigh with about 31 ns, 18 periods at ss, so the reading over
   periods 18 to 25 still held the start-up: 0.63 degrees at the outputs and 0.50 at the ring
   without mismatch, against 0.02 for both over periods 88 to 98 (one 100-period record of the
   bench's ss deck, run by hand). The entry "Ring start offset" above took this for a decay of three
   to four periods, and the ring's fixed 0.43-degree pattern came from it. The ring now starts from
   its DC operating point, where the balanced pairs hold every node at its mean level in
   oscillation, and a 20 fC charge kick across stage 1 sets it going. The pairs then settle within
   three periods (doc/phases.rst, Benches).

Detector filters charging during the duty search (duty, ss)
   With the ring started from its operating point, the short reading (the first after six
   periods, each later one two periods after its trim change) and a long one (90 and 10 periods)
   ended on other values in 9 of the 16 phases of the nominal run and samples 2, 6 and 8, and row
   ``duty`` read 0.608% against 0.723%. At the operating point the phases sit at 1.087 V, and each
   detector's filter started there and charged toward the phase's mean with a slow mode of about
   150 ns. Its current flowed through the buffer's output devices and moved the phase's mean by
   0.7 to 0.9% of the filter's distance from it: 3.6 mV at the first short reading and still
   1.6 mV after 90 periods, where the search resolves 3 mV a step. Every reading is now a
   transient of its own with the filters started (``.ic``) at the mean that the search expects,
   and a reading whose decision lies within 2% of that distance is made again from its own mean.
   The threshold search sets its levels with ``alterparam`` and reloads the circuit, so that the
   same ``.ic`` holds each filter at its level there, at about 9 s more a run.

Quadrature figure blind to ph180 against ph0 (quad, ss)
   The figure took the worst of the four adjacent pairs. Two adjacent errors of the same sign add
   up in the place of ph180 against ph0, which can then exceed every pair. In sample 1 ph180 stands
   14.86 degrees early while the worst pair reads 13.83, and at the ring's crossings of sample 19
   5.19 degrees against 2.93. The figure is now the larger of the worst pair and the worst place
   of ph90, ph180 and ph270 against ph0 (figures from ``signoff sim signoff/ambraq.toml quad
   --corner ss --samples 20 -j 3``).

Agreement
---------

Wrong-sign C1 step on an ideal loop (agree, the model at its defaults)
   The first version judged each correction on the step of C1 alone, as the loop bench's lock run
   does. R times the vctrl node's capacitance is two to three reference periods, so C1 still
   follows the earlier events for a cycle or two. The model at its default parameters, whose cp
   always pumps the right way, gave one wrong sign: the first event after the phase step (div
   lagging by 140 ps) still moved C1 down by 62 uV. Each correction is now judged on the settled
   level (C1 v1 + C2 vctrl) / (C1 + C2).

Stop condition armed after resume (agree control block, a small deck run by hand)
   ngspice keeps a ``stop when`` condition after it has fired, so the first ``resume`` stopped
   again at once and the run ended at 45 ns. The control block deletes each condition before it
   sets the next.

Model started from the preset, not from the top's state (agree, tt and ss)
   The first version started the model with both filter nodes at vc0 and its ring scaled to the
   top's free-running frequency at vc0. The top's vctrl, however, sits about 2.5 mV below C1 at
   the first div edge, and its free-running frequency belongs to that lower vctrl, so the two loops
   began with different filter states. ``agree.step_error_pct`` read 94.7% at tt and 79.9% at ss.
   The model now takes C1 and vctrl from the transistor record at its first div edge, and its ring
   is scaled at the average vctrl of the free run. The runs with this start read 36.5% at tt and
   65.6% at ss, on transistor runs that repeat the earlier ones to the picosecond.

Charge pump with steered drains
-------------------------------

Dump buffer at a gain of 15 (cp, tt, hand-run DC sweep)
   The first bulk-driven buffer let the dump sit 50 mV above vctrl at 0.3 V and 25 mV below it at
   0.95 V. Its input pair ran in triode, because the folding nodes sat at 0.35 V, and the loads of both
   legs on the dump took most of the output resistance. A tail of 32 units, 4/4 um NMOS cascodes that
   put the folding nodes near 0.2 V, and long load devices bring the error under 5 mV from 0.5 to
   0.7 V at tt and ss.

Mirrors of unequal finger width (cp, tt)
   A 26 um tail mirrored from a 2 um diode carried 5.7 uA instead of about 18 uA, since at 1.25 uA the
   diode runs in weak inversion and the narrow device's threshold differs. Every mirror in the buffer
   now uses fingers of its reference's width.

Slow pass gates (pfd, tt)
   nor2_1 and nand2_1 driving 12 um of pass gates gave 300 ps edges on a 0.4 ns pulse. The gate
   swings put 2.7 fC a cycle on the filter, a static offset of 170 ps. Gates of size 2 and 2 um
   passes cut it to 0.56 fC.

Floating drain node at each edge (pfd, every corner)
   With break-before-make passes both gates of a leg are off for about 80 ps around mid-rail at every
   edge, and the drain node ran up to 0.14 V away from vctrl. The offset reached 52 ps over the
   corners, and its sign moved with temperature. The passes now overlap: out closes before the dump
   opens and opens after it closes.

Offset at ss and -40 C (pfd, ss at -40 C)
   At 1.14 V and -40 C the source drain node sits 0.2 V above vctrl, where only the PMOS pass
   conducts, and the offset there stood 25 to 40 ps above the other corners. Switch size moves every
   corner together, so the source leg's PMOS passes went to 5 um and the sink leg's to 1 um, which
   brings the six runs within -18.7 to 16.7 ps.

Ring repair
-----------

Band 0 at 500 MHz with the new varactor (ring, tt)
   The PMOS varactor of 22u / 1u adds about 0.2 pF to each output, so with the fixed 92 fF cmim
   still in place band 0 ran at 465 to 561 MHz across the window and band 15 at 250 to 277 MHz. The
   fixed cmim was dropped, since the varactor now sets the base capacitance. Band 0 then runs at 696
   to 912 MHz and band 15 at 307 to 344 MHz at tt and 27 C.

Trip points 40 to 50 mV off with small comparator filters (window, tt)
   The comparators' 25 kOhm and 1 pF input filters hung about 1.9 pF on vctrl. Shrinking the filter
   capacitor to 40 fF cut the load but left a node that the StrongARM kickback moved during its own
   decision: vhi tripped at 0.790 V against 0.750 V, and vlo stayed set down to 0.300 V. The inputs
   now sit on vctrl directly, which is the large node. The trips are 0.7518 and 0.3506 V and the load
   is 26 fF.

Vctrl load over C1/50 (ring_curves, tt)
   The eight varactors alone load vctrl with 1158, 910 and 734 fF at vlo, vmid and vhi, over the
   640 fF that C1/50 asks for with C1 at 32 pF. The drawn C2 was cut to 13 fF. The total is then
   about 0.95 pF at vmid (model bench, tt), C1/34, and the model bench checks the phase margin with it.

No operating point without a cmim on vctrl (loop, ss)
   With the drawn C2 removed altogether, the loop bench's first run at ss stopped on its transient
   operating point (gmin and source stepping failed, every node nan), although tt ran. The same deck
   with the old filter, or with 13 fF of cmim on vctrl, solves. The 13 fF C2 stays for that reason.

Band-15 sweep too short at ss (model, ss)
   The model bench's ring run sweeps band 15 over 44 ns, sized for the first ring. The new band 15
   runs at about 260 MHz at ss, so only four periods fell within 50 mV of vlo and the capacitance fit
   stopped. A copy of the bench with a 64 ns sweep, run by hand, served for the Icp table at ss. The
   bench's own schedule has to follow.


Phase buffer
------------

Every quadrature figure below is the worst of the 20 fixed-seed samples at ss. Each attempt was run
on the decks of ``signoff sim signoff/ambraq.toml quad --corner ss -j 2`` with the new buffer netlist
swapped in by hand, and attempt 3 was then run through that command itself. The cell in the
project gives 16.7 degrees (18 samples over 3 degrees) with the ring at 599 MHz at the ss preset,
and it stays as it is, because the best attempt misses row ``duty``.

Attempt 1: larger and longer devices (quad, ss)
   The kit spreads every drawn length by 2 nm and every threshold by 3.9 mV um (NMOS) or 2.2 mV um
   (PMOS) over the square root of the area, so minimum-length devices mismatch through their length
   as much as through their area. The pair went to 6/0.3 um, the loads and mirrors to 0.2 and 0.3 um,
   and the inverters were widened. With one tail unit this gave 11.3 degrees at worst on five of the
   old cell's worst samples, and with the tail doubled to 166 uA it gave 14.8 degrees over all 20
   (every sample over 3 degrees). The ring fell from 599 to 525 MHz at the preset. The first
   inverter's input (``ota``) still slewed from a rail, so any error in the mirror currents turned
   into delay, and this cost more than the larger pair gained.

Attempt 2: feedback resistor across the first inverter (quad, ss)
   An 8 kOhm rppd from ``mid`` back to ``ota`` holds ``ota`` at the inverter's own trip point,
   within about 0.2 V, so the node no longer slews from a rail and the inverter's own offset
   cancels. With the attempt-1 pair and two tail units this gave 10.5 degrees (15 samples over 3),
   with the ring at 523 MHz.

Attempt 3: smaller pair, with the loads and mirrors as the target (quad, ring and duty, ss)
   In the attempt-2 design a 5 mV step on one gate of one buffer moved its phase by 1.23 degrees
   for the pair, 2.06 for the PMOS mirror output, 1.55 for the other PMOS mirror, 1.81 for the NMOS
   mirror and 0.55 for the first inverter's NMOS (nominal ss deck with the step in ``xbuf0`` only),
   so the mirrors, not the pair, set most of the spread. On that design, mirrors at a lower W/L
   (6/0.3 and 2/0.6 um) raised the mirror step to 2.52 degrees, because the slower ``na`` node
   weakens the signal against the same offset, and mirrors of 2.25 times the area at the same W/L
   gave 8.96 degrees (16 samples over 3).

   The best balance was the attempt-2 cell with the pair back to 6/0.18 um: pair 6/0.18 um (ng 4),
   tail 16/0.5 um, PMOS loads and mirrors 8/0.2 um (ng 4), NMOS mirror 4/0.3 um, first inverter
   8/3 um and output inverter 12/4.5 um at 0.13 um, the 8 kOhm rppd (0.5/14.5 um), and trim DAC
   units 0.6 um wide so that a unit stays 1/350 of the doubled tail. It gives 9.59 degrees (sample
   6, 1.31 to 9.59, 16 samples over 3; ``signoff sim signoff/ambraq.toml quad --corner ss -j 2``)
   and 0.0014 degrees without mismatch, with the ring at 553 MHz at the preset. The ring's rows
   hold with its load: band 0 at 721.5 MHz and 5.54% least overlap at ss
   (``signoff sim signoff/ambraq.toml ring --corner ss``), 327.7 MHz, 955.7 MHz and 9.63% at ff
   (``--corner ff``). Row ``duty``, however, reads 1.567% at ss sample 5
   (``signoff sim signoff/ambraq.toml duty --corner ss -j 2``; 0.59 to 1.57% over ten samples,
   0.073% without mismatch). There the ph270 detector turns at 51.75% of vdd and the search ends
   0.18% under it, as it should. The buffer trims to the detector, so the miss is the detector's
   offset on a new draw of the samples (the added resistor moves the fixed-seed draws of every
   device after it), but the row was met before, so this cell is not kept. The ring bench at tt,
   the duty bench without mismatch at tt and ff, and ``buffer_trim`` were not run on it.

Why 3 degrees is out of reach with this ring
   At ss each ring node swings only 0.25 V peak to peak, so the differential crossing slope is about
   0.88 V/ns at 553 MHz, and 1 mV of input offset moves a phase by 0.25 degrees. The row asks about
   1 degree of standard deviation for the difference of two buffers, so about 0.7 degrees or 2.8 mV
   for each buffer from all of its devices together. The pair alone then needs about 3.9 um2 a side
   if nothing else contributed, and about twice that once the mirrors take their share, which is
   four to seven times the 1.08 um2 of attempt 3. That pair already lowers the ring from 599 to
   553 MHz at the preset. A buffer that meets the row needs a larger ring swing at ss or a
   conversion without current mirrors, which changes the ring and the cell's topology, not just its
   sizes. Attempt 3 also needs a detector with less offset before it can replace the cell.

Pre-amplified cml2cmos, one pre-amplifier a phase
   A first pre-amplified cml2cmos put one resistor-loaded pre-amplifier ahead of each converter. It
   met the offset budget but loaded the ring too heavily, and neither its schematic nor its benches
   are in the project. Its sizes and figures are kept in the entries that follow. Every offset
   figure there is the standard deviation over the 20 fixed-seed samples at ss of that cell's own
   offset bench, and every duty figure is from the ``buffer_trim`` deck at the corner named, both on
   working copies of that cell. The former cml2cmos reads 24.4 mV on the same offset bench.

Pre-amplifier ahead of the converter
   A pre-amplifier of 16/0.5 um a side, rppd loads of 0.5/11.5 um and one vbn unit, ahead of the
   unchanged converter, gave 6.92 mV with a gain of 2.6. The converter's minimum-length devices
   still dominated. With a 24/0.35 um pair, 0.5/16 um loads, a 4/0.26 um converter pair, PMOS of
   4/0.5 um and an NMOS mirror of 3/0.5 um it gave 2.89 mV.

   Converter mirrors of 6/1.5 um (NMOS) and 6/0.75 um (PMOS) brought the offset to 2.07 mV, but the
   nodes ``na`` and ``nc`` slowed so much that the duty at code 0 read 41.3% at ss, 25.6% at
   720 MHz, and the largest trim codes stopped the output. The whole converter at 0.26 um was fast
   (48.2% at code 0) but gave 3.49 mV. That cell kept 4/0.5 um PMOS and a 4/1 um NMOS mirror.

   Moved to the pre-amplifier's outputs, the trim set a voltage offset, and its step in duty follows
   the edge slope at ``pp`` and ``pn``: 0.17% at ss but 0.064% at tt and 0.028% at ff, a range of
   only 1.7% at ff. On the converter's diode nodes it unbalances the current that slews them, and
   the step varied by 2.2 times over the corners (1.5 in the former cell). The trim stayed there,
   with units of 0.3/24 um in place of 0.3/4 um, because the converter slewed faster.

Pre-amplifier gain under 4 at the ring's frequency (that cell's offset bench, ss and tt)
   The gain read 2.90 at 600 MHz at ss and 3.95 at 500 MHz at tt. The input common mode of
   vdd - 0.25 V puts the pair's source near 0.5 V at ss, so the load drop and the pair's
   drain-source voltage share about 0.63 V. A larger drop starves the pair's output resistance and
   a smaller one lowers R. In hand-run AC decks at ss, pairs from 12/0.5 to 40/0.25 um with 0.31
   to 0.35 V of drop gave DC gains of 2.7 to 3.8 and 2.5 to 3.3 at 600 MHz. A cascode has no room
   at 1.14 V. The shared pre-amplifier below reaches 3 with three vbn units.

Input capacitance of 95.5 fF (buffer_trim deck, tt)
   The former cell put 3.39 fF on a ring node. The offset target sets the pair's area, so its gate
   capacitance follows. The pair's 11.2 um2 a side gave 34 fF of gate-source capacitance at ss,
   and the gate-drain capacitance times the gain gave most of the rest. In hand-run AC decks at ss,
   cross-coupled neutralising devices (gate on one input, drain and source on the opposite output,
   0.13 um long) of 14 and 28 um took the cell from 90.3 to 76.8 and 73.8 fF at 600 MHz, and its
   gain from 2.90 to 2.50 and 2.18, so they were not used.

Ring slowed to 59% by the buffer load (duty, tt and ff)
   With that cell on every ring node (two inputs of 95.5 fF each at tt in place of 3.39 fF), the
   ring of the ``duty`` bench ran at 296 MHz at tt (band 6 at 0.611 V, where the loop expects
   500 MHz) and at 253 MHz at ff (400 MHz expected), read from the vdd/2 crossings of
   ``duty_code0.dat`` in ``signoff sim signoff/ambraq.toml duty --corner tt --samples 0`` (and
   ``ff``) with that cell in place of cml2cmos. The search then found no four periods in its window,
   so rows ``duty`` and ``duty_corners`` could not be read, and the runs were stopped. The ring must
   be designed for the load, or the load cut, which led to the shared pre-amplifier below.

Shared pre-amplifier: the cell phase_buffer
   One pre-amplifier a ring stage drives the converters of both phases of that stage, so each ring
   node carries one input (doc/phases.rst, Pre-amplified phase buffer). The entries below are in
   the order they were met. Those marked hand-run come from decks built by hand around trial copies
   of the cell at the corner named, which are not in the project; the others name their bench.

Converter pair in triode (hand-run, ss)
   With PMOS loads of 2/0.5 um in a converter of two mirrors, ``na`` sat at 0.29 V at ss, so the
   converter pair had 70 mV across it, and 7 and 10 of 30 cells under mismatch did not cross within
   20 mV on their two outputs. A five-transistor converter with a 4/1 um PMOS mirror left the pair
   60 mV (``na`` at 0.36 V). The 10/0.8 um mirror holds ``na`` at 0.52 V and gives the pair 0.26 V.

Inverter offsets through the feedback resistor (hand-run, ss)
   With the 7.5 kOhm feedback rppd (0.5/14.5 um) of the earlier attempts, the two inverters alone
   gave 1.20 mV of offset at the input over 30 cells, more than the converter pair (1.05 mV). Their trip
   points differ by the mismatch, and the converter's current must carry that difference across
   Rf. At 15 kOhm (0.5/29 um) they give 0.57 mV. At 22 kOhm they gave 0.41 mV, but the duty at
   code 0 moved to 52.2% at ss, so 15 kOhm is kept.

Uneven trim steps on the converter's output node (hand-run, ss)
   In the five-transistor converter, sign 1 first sank the trim current from ``nb``, the output
   node, which swings 0.35 to 0.82 V at ss. Steps of one code on that side ranged from 0.071 to
   0.200% against 0.11% on the ``na`` side, because the trim node's capacitance is charged with
   ``nb``. Sign 1 now sources the current into ``na`` through a 1/1 um PMOS mirror, so both signs
   act on the diode node (0.43 to 0.60 V), and a dummy trim node keeps ``na``'s load the same for
   both signs. With the switches of the next entry as well, the first step across the sign read
   0.136% against 0.152% on the other side.

Trim bits with their switches in the drain (hand-run, ss)
   With each bit's switch between its current source and the trim node, the trim node's load
   changed with the code: the lowest bit moved the duty by 0.121% and the next, of twice its
   current, by 0.210%. With the switches moved between each source and ground at one width, the
   top bit's switch took enough of its 16 units' gate drive that code 15 to 16 moved the duty by
   0.037% against about 0.10% for the other steps. The switch widths now follow the bit's weight,
   and steps of one code from -2 to +5 read 0.135 to 0.153% at ss.

Trim LSB spread over the corners (hand-run, ss and ff)
   Units of 0.3/4 um gave a mean step of 0.93% at ss and 0.38% at ff, 2.4 times apart, so no unit
   could hold the 0.2% LSB at ss and the 5% range at ff. A 0.15 um wide unit is 1/440 of a vbn
   unit at ss and 1/270 at ff (0.15/8 um), where a 0.3/4 um one goes from 1/125 to 1/91, so its
   current falls where the converter's steps grow. With the trim on ``na``, 0.15/8 um units met
   both rows at the three corners (largest step 0.151% at ss, range 7.11% at ff), but at the
   ss_cold crossing the largest step read 0.214% (``signoff sim crossings/ambraq_crossings.toml
   buffer_tran --corner ss_cold --samples 0``). At 0.15/9 um it reads 0.195% there, and the least
   range is 5.42% at ff_hot_low (same command).

Ring-node load over 100 fF (buffer, every corner)
   Row ``buffer_load`` holds the capacitance that a ring node sees at 600 MHz at most 100 fF, while
   row ``preamp_offset`` needs the pre-amplifier's offset at 1.4 mV or less and row
   ``preamp_gain`` a gain of at least 3 at ss. Each attempt below was run with
   ``signoff sim signoff/ambraq.toml buffer --corner ss --samples 20 -j 2`` and ``--corner tt``
   and ``--corner ff`` with ``--samples 0``, before the bench's prints were made safe against a
   failed measure (which changed no figure of the kept cell). All have three vbn units in the
   pre-amplifier's tail, 2/25 um rppd loads, and the converters of the kept cell but for trim units
   of 0.15/8 um, which carry no current at code 0.

   Attempt 1, a 50/0.4 um pair (16 fingers) for the offset: 1.128 mV of pre-amplifier offset,
   1.887 mV a phase, a gain of 3.173 at ss, and 178.9, 210.2 and 247.2 fF at ss, tt and ff.

   Attempt 2, the same pair with cross-coupled cap_cmim of 2.6/2.6 um (about 10 fF) from each input
   to the output that follows it, which cancel part of the gate-drain overlap's Miller charge:
   1.114 and 1.832 mV, a gain of 3.028 at ss, and 158.1, 180.8 and 212.6 fF.

   Attempt 3, a 24/0.3 um pair (8 fingers) sized for the load: 78.5, 91.6 and 105.8 fF, but
   1.851 mV of pre-amplifier offset, 2.565 mV a phase and a gain of 2.974 at ss, so three rows miss.

   The cell keeps the pair of attempt 1 with 2.2/2.2 um neutralising capacitors (7.6 fF at tt):
   1.114 and 1.832 mV, a gain of 3.069 at ss, and 163.4, 188.5 and 221.8 fF. Row ``buffer_load``
   stays unmet.

Why 100 fF is out of reach with a 1.4 mV pre-amplifier
   The kit spreads an NMOS pair's offset by 5.5 mV um over the root of its area, and the loads and
   tail add about 0.25 mV, so 1.4 mV with some margin for 20 samples takes 17 to 20 um2 a side
   (1.23 and 1.15 mV for 44/0.4 and 50/0.4 um over 160 hand-run cells at ss). At ss such a pair
   puts 8 to 9 fF an um2 on its input. A 34/0.5 um pair in a hand-run AC deck held 71 fF of
   intrinsic gate capacitance, 14 fF of gate-source overlap and 14 fF of gate-drain overlap
   (0.42 fF an um of width each), and the last counts about four times through the gain. At ff and
   -40 C the gain rises to 4.8, so the Miller part grows further. The neutralising capacitors of
   attempt 2 took 20.8 fF off at ss for 4.6% of the gain, and the gain has only a few percent to
   give. A narrower, longer pair of the same area loses gm/I and gain faster than it loses overlap,
   and a cascode leaves the pair in triode at vdd - 0.2 V of common mode (both hand-run). Meeting
   100 fF takes about 7 um2 a side, which gives 1.85 mV (attempt 3). The next ring is to be sized
   for the cell's load instead.

Ring frequency from the stage
-----------------------------

Small-signal wp (model, ff)
   The stage bench's wp, the frequency where the stage lags 45 degrees in an AC run at its balanced
   operating point, lies under the ring's frequency at vmid by up to 4.21% at tt, 1.15% at ss and
   6.99% at ff, over the 5% of row ``ring_from_stage`` at ff (``model.ring_from_stage_ac_pct`` of
   ``signoff sim signoff/ambraq.toml model --corner C``). The ring swings 0.31 to 0.37 V peak
   differential at vmid, so the stage does not work at its bias point.

Attempt 1, describing function (model, tt, ss and ff)
   The stage, loaded by the next stage, two buffer inputs and 3 fF of wire as a ring node is, was
   driven by a differential sine of the ring's own swing about its common mode (the fundamental of
   s1 at vmid in the same run, 0.338 V about 0.961 V at tt), and wp taken where the output
   fundamental lags 45 degrees. That wp is lower still, and the ring runs 8.51% (tt), 6.10% (ss)
   and 10.01% (ff) above it (``model.ring_from_stage_sine_pct``, same runs). The swing is right,
   though: at the ring's frequency the sine-driven stage's fundamental gain was 1.01 and its lag 47
   degrees (ff at 0.55 V, a deck run by hand). Loading the next stage's own outputs as ring nodes
   too moved the lag by only 0.1 to 0.25 degrees (same hand run). Driven instead by the ring's own
   recorded s1 waveform (a PWL from the ff ring run, band 7 at vmid), the stage lagged 44.7 degrees
   at the ring's frequency, so the deck matches the ring and the sine's shape is what is wrong.

Attempt 2, stage chain (model, tt, ss and ff)
   In the ring every stage is driven by an identical stage, whose output is not a sine. The bench
   now drives a chain of five stages with the same sine and takes the lag of the fourth stage
   behind the third, whose input has passed two stages, at two frequencies (doc/model.rst). Its wp
   lies within 0.18% (tt), 0.23% (ss) and 0.19% (ff) of the ring in bands 0, 7 and 15
   (``model.ring_from_stage_pct``, same runs), and the row is met. The stage's own waveform leads a
   sine of the same swing by about two degrees, and a degree is worth about 3.4% of frequency. The
   harder the stage limits (A0 of 2.19 at ss, 2.44 at tt, 2.67 at ff), the further its output is
   from a sine, which is why the small-signal gap grew with A0.

Agreement of the filter charge
------------------------------

Before the work below, ``agree.step_error_pct`` read 48.2% at tt, 50.5% at ss and 23.7% at ff. The
transistors' C1 fell about twice as far as the model's over the 16 cycles, about 2 fC a reference
cycle more. A copy of the tt deck with vctrl split into one node for each block, joined through
0 V sources, showed where the charge goes (run by hand, each current integrated over every
reference cycle). The ring, the window, the wire load and the filter's C2 only store charge as
vctrl moves, and none of them holds a DC current of more than a few nA. The cp gives, per event,
14.2 uA times the phase error less 0.78 fC, where the model gave 16.0 uA times the error plus
2.08 fC.

Leakage read from meas integ (model bench, pfd run, every corner)
   The trapezoidal method leaves the current of every 0 V source on the cp's output ringing from
   step to step (plus and minus 11.8 uA on alternate 40 ps steps in the off switches at tt).
   ngspice's ``meas integ`` applies Simpson's rules wherever steps are equal, and on that ringing
   it is off by about 2 fC a cycle. The model bench's pfd run read +2.14 fC over its locked cycle at
   tt, where the trapezoidal integral of the same vector (``integ()``) gives +0.33 fC and the
   filter voltage agrees with the latter. The model's leakage was therefore +104 nA into vctrl
   instead of about +13 nA. The pfd bench of row ``cp_offset`` runs at a fixed 5 ps step, where both
   ways agree (-5.5 and -5.7 ps at tt by hand). The pfd run now takes the trapezoidal integral.

Attempt 1: the cp at the loop's code, and a settled free run (agree, every corner)
   The bench now runs the pfd and cp at the preset's code and vc0 and gives the model the pulse
   currents and locked charge it measures there (doc/model.rst, Agreement). At tt code 13 gives
   14.4 uA in a pulse, against 16.0 uA scaled from code 32 at DC. The free run that scales the
   model's ring moved from 30 to 55 ns to 110 to 155 ns, after the coupling capacitors of the
   varactor gates have settled from the kick. This gives 12.2% at tt, 21.7% at ss and 2.6% at ff,
   with rows ``lock_count`` and ``lock_correction`` met at all three
   (``signoff sim signoff/ambraq.toml agree --corner CORNER -j 1``). The run's CPU time grew from
   about 5 to 5.8 to 6.3 minutes.

Why ss still misses
   At ss the top's ring runs ever faster than the model's at the same vctrl, by 0.18 MHz in the
   first cycle and 0.76 MHz in the last. The off units of the band bank hold their nodes only
   through a diode-connected 0.15/2 um PMOS, and those nodes rise from 0.77 V at the start to
   0.90 V at 300 ns and are still rising (stage 1 in band 2, a free-running top at ss run by
   hand), while the bias, the varactor gates, the tracking gate and the ring's common mode have
   settled by 200 ns. A free run long enough for them would cost far more than the bench's budget.

Attempt 2: off units held at vdd (agree, every corner)
   In a copy of the project, the gate of each unit's 0.15/2 um PMOS went from its own node to the
   unit's band bit, so an off unit's node is switched to vdd instead of floating up through a
   diode. The operating point at ss then needed ``rshunt=1e10`` in the copy's loop fixture (the
   project's 1e12 failed in gmin and source stepping). The agreement bench in that copy read 8.4% at
   tt, 2.7% at ss and 9.8% at ff (ss and ff with ``rshunt=1e10``), with rows ``lock_count`` and
   ``lock_correction`` met and the top's Kvco within 0.4% of the model's at ss (386.9 against
   385.5 MHz/V). The ring runs about 1% faster at the presets (607.9 MHz at ss). The cell now has
   this change, and the loop fixture ``rshunt=1e10``. With the Icp table and the presets made again
   from the model bench on it, the CI run on a clean clone of that commit read 8.9% at tt, 11.8%
   at ss and 7.2% at ff, and every ring, stage, loop and model row held; band overlap at ss and
   -40 C went from 5.74% to 5.23%.


Duty detector
-------------

The spreads below come from ``scripts/duty_offset.py``, which puts 40 ``duty_det`` cells in one
deck with the kit's mismatch sections at ss (1.14 V, 125 C) and finds each cell's threshold at the
mid tap from its first clock edge, as the duty bench does (``python3 scripts/duty_offset.py --seed 1``,
or ``make detector-offset`` for seeds 1 and 2). With ``--keep`` every other device gets
``mm_ok=0``. The cell before this section's change was run through ``--netlist`` with its own
netlist.

Detector offset of 6.5 mV against 3 mV (duty, ss)
   The 40 thresholds of the old cell spread with a standard deviation of 6.5 mV (seed 1) and
   6.0 mV (seed 2). With the mismatch on one group at a time, seed 1, the spread was:

   .. list-table::
      :header-rows: 1

      * - Devices keeping their mismatch
        - Old cell
        - New cell
      * - pair (M21, M22)
        - 3.81 mV
        - 1.69 mV
      * - latch NMOS (M23, M24)
        - 6.19 mV
        - 1.24 mV
      * - latch PMOS (M25, M26)
        - 0.88 mV
        - 0.59 mV
      * - tap divider (R3 to R6)
        - 0.54 mV
        - 0.31 mV
      * - tail and reset devices (M20, M27 to M30)
        - 0.43 mV
        - 0.15 mV
      * - set and reset inverters, output latch and buffers (M31 to M46)
        - 0.30 mV
        - 0.18 mV
      * - all
        - 6.50 mV
        - 2.43 mV

   The 4/0.5 um pair alone was already over 3 mV, since 3.9 mV um over the root of 2 um2 is
   2.8 mV a device and 3.9 mV for the pair. The 1/0.13 um latch NMOS set most of the rest. In hand
   runs of the same deck a long latch NMOS (2/1 um) made it worse (9.9 mV with an 8/1 um pair),
   and with the NMOS fixed the 1/0.13 um latch PMOS came next (2.5 mV).

Attempt 1: larger pair and latch only (duty_offset and a two-edge hand run, tt and ss)
   A 12/1 um pair, 6/0.5 um latch NMOS and 3/0.5 um latch PMOS brought the spread to 2.2 mV
   (seed 1) and 2.4 mV (seed 2). The larger pair, however, kicks ``avg`` and ``ref`` by several
   times more charge at every edge. ``ref`` hangs on the tap divider and ``avg`` on the averager,
   which recovers more slowly, so the difference swings for the first few cycles after the clock
   starts. Without mismatch at tt the threshold read after the second edge was 50.43% of vdd and
   after the fifth 50.67%, against 50.01% after the first and 50.08% after the twentieth
   (the search of ``duty_offset.py --nominal --corner tt --edges 2`` on that cell's netlist). In a hand run with 50.3% of vdd on the
   input the second decision came out low, so the 0.25% cases of row ``duty_taps`` would fail.
   The supply current of one cell also rose from 14.1 to 22 to 23 uA at tt, as the latch and pair drains are
   charged every cycle. Not kept.

Attempt 2: the reference through a copy of the averager (duty, buffer, ss, tt and ff)
   The tap switches now drive ``tsel``, and ``ref`` follows it through R7, C4 and R8, which copy
   R1, C1 and R2. R7 is R1 less the tap divider's own source resistance, so both comparator
   inputs see the same network and the kick settles alike on both. The divider went to three
   times its length (558.9/16.5/16.5/558.9 um), which keeps the taps' ratios, cuts its current
   from about 12 to 4 uA and pays for the latch's switching current. The threshold after the
   2nd, 5th and 20th edge is 50.02%, 49.98% and 49.98% at tt without mismatch, the spread
   2.43 mV (seed 1) and 2.41 mV (seed 2) at ss, and the supply current 14.8 uA at tt (14.1 uA
   before). Row ``duty`` reads 0.706% at ss (sample 4, 10 samples 0.14 to 0.71%;
   ``signoff sim signoff/ambraq.toml duty --corner ss -j 2 --out build/sim/duty-ss``), where the
   duty bench's 40 thresholds spread 49.47 to 50.27% of vdd with a standard deviation of 2.3 mV.
   Row ``duty_taps`` holds at tt, ss and ff (``signoff sim signoff/ambraq.toml buffer --corner tt``,
   ``ss``, ``ff``). This cell is kept. The comparator decides 0.32 ns after the clock's
   mid-point at tt (0.47 ns ss, 0.24 ns ff), against 0.18, 0.26 and 0.13 ns before. The logic
   registers ``duty_hi`` at the next reference edge, 20 ns later.

Ring layout
-----------

AC slice gate left open (signoff run signoff/ring.toml --only drc,lvs)
   The TopMetal1 strip to the ramp cap's upper plate stopped 0.04 um short of it, because the
   cmim PCell keeps its TopMetal1 0.43 um inside a 12.2 um MIM but 0.39 um inside a 3.3 um one
   and 0.09 um inside a 9 um one. LVS found tg split from the cap. The script now reads each
   plate from the PCell and laps the strip onto it.

NMOS capacitors with one side open (same run)
   The source bar of a one-finger MOS capacitor covered only its source stripe, so the drain's
   link to it landed on nothing and vctrl lacked 16 source/drain terminals. The bar now spans the
   drain stripe too.

Tails beyond the substrate ties' reach (the kit's LU.b checked for each part of N+Activ)
   The only p-taps near each tail sat at the ends of its row, 21.2 and 21.5 um from its middle,
   so the middle 2.6 um of every tail lay over the 20 um that LU.b allows from N+Activ outside
   NWell to a substrate tie. The kit's deck, which signoff runs, passes a whole N+Activ shape that
   touches a tie's reach anywhere, and passed the ring. Each tail now has a p-tap of its own on the
   axis between its gate bar and the vss bus, and ``layout/ring.py`` fails on any part of N+Activ
   out of reach (doc/layout.rst, Checks).

Outputs coupled by 15.4 fF (signoff extract signoff/ring.toml ring)
   With the stage-to-stage tracks at 0.6 um pitch each output had 46.3 fF (p) and 43.9 fF (n) of
   wiring, 15.4 fF of it to the other output, and the outp side saw the AC slice's gate track as a
   neighbour that the outn side did not. The tracks went to 1.5 um apart, the loads and varactors
   got their own local output track, and the order of the tracks was balanced. The two outputs
   then read 34.30 and 34.24 fF, 4.07 fF of it between them.

Band 0 slowed by the bank's lower plates (hand runs of the ring fixture, ss, 1.14 V, 125 C)
   With the switches and pull-ups in the bottom rows, each bit's lower plate ran 50 to 65 um down
   on Metal4 and carried 10 to 23 fF of wiring. In band 0 these plates hang on the pull-ups, so the
   wiring loads the ring node through the units. Band 0 at 0.625 vdd ran at 623 MHz on the
   extracted ring. With the lower plates' capacitors to every net but the bank and the ring nodes
   deleted from the netlist it ran at 698 MHz, and with the ring nodes' wiring deleted at
   732 MHz. The switches and pull-ups moved right under the bank and the stage narrowed from 88
   to 66 um. The lower plates now carry 4 to 14 fF, and the same run gives 653 MHz.

Range and overlap of the first extracted ring (`signoff sim signoff/ambraq.toml ring --corner ss`)
   On the first drawn ring, with 44 to 46 fF of wiring on each ring node, band 0 at the fast
   window edge read 562.6 MHz at ss and 125 C (833 MHz on the schematic), under the 600 MHz of
   range_high, and band_overlap fell from 5.27% to 4.71% at ss and -40 C. The schematic had been
   sized with 3 fF of estimated wire on each node. Extra capacitance costs overlap in proportion
   (the varactor's span and the band step are both fractions of the node's whole capacitance), so
   the slowest bands, which carry the most, set the row. Trial runs on 15 and 25 fF of added load
   and on trial netlists made from the extracted one with other sizes gave the fix: the bank unit
   and the tracking unit went from 3.3 to 3.0 um (17 to 14 fF), which shortens the band step
   and takes capacitance off band 15, and the layout moved the bank and cut the wiring to 26.3 to
   26.8 fF a node (next entries). On that ring the rows read 687.0 MHz (ss, 125 C), 379.8 MHz
   (ff, -40 C) and 6.71% (ss, -40 C) in the trial runs.

Band search at ss ends in band 0 (model bench, ss)
   On the extracted ring band 0 runs at about 590 MHz at vmid at ss and 125 C, so at ratio 12 the
   search ends in band 0 with vctrl above vmid. Lock, the ramp and every loop row hold there,
   which is the case design review DR6 allows (band 0 past 630 MHz at the fast edge after
   extraction). The model bench's forced tracking step at ratio 12 always held vhi with the unit
   off, a step to band -1 that the logic rightly refuses with cal_fail, and the bench stopped. It
   now holds the side that leads back into the range in band 0 or 15. Putting ss into band 1
   needs about 10% more speed: trial netlists with a tail of 4.5 units and rppd loads of 4.9 um
   (the same swing) reached 758 MHz at ss, but put band 15 at 395.4 MHz at ff (row 400 MHz at
   most) or, with a 3.3 um unit, band_overlap at 5.22%. Neither margin was taken, and the sizes
   stay.

Ring nodes at 35 fF (signoff extract signoff/ring.toml ring)
   After the stage-to-stage tracks were spread, each ring node still carried 34.8 fF, 13 fF of it
   to vss, and band 0 at ss stayed near 624 MHz at the fast edge. Every second stage is now
   mirrored, so that each pair device drives its own side and no drain crosses the axis, each
   stage-to-stage wire is one straight Metal3 track, the AC cap sits over the loads, the output
   climbs one Metal4 trunk to it and on up the bank's inner column, and the bank's upper plates
   are joined on TopMetal2. The nodes now carry 26.3 to 26.8 fF, 0.65 fF of it between the two
   outputs. About 15 fF of that comes from the PCells themselves (the varactor's contact stripes
   4.3 fF, the cmim cells' margin about 6 fF across the bank, the pair and the AC cap), so the
   20 fF aimed at was not reached. Stage-to-stage tracks on Metal5 and narrower TopMetal1 bars
   were each slightly worse.

Duty after trim on the extracted ring (`signoff sim signoff/ambraq.toml duty --corner ss`)
   With the extracted ring the buffers' untrimmed duty spread under mismatch grew to 7.7% off 50%
   (5.8% on the schematic), beyond the trim range of about 5.2%. Sample 1 ended with ph180 at the
   trim limit and 2.46% off, and sample 4 at 1.68%, against the 1.5% row. The trim units of
   cml2cmos went from 6.5 to 4 um long, so a step moves the duty by 0.248% instead of 0.168% at
   ss (model bench). The same run then gives 0.65% at worst over the ten samples, none at the
   limit.

Agreement at ss on the extracted ring (`signoff sim signoff/ambraq.toml agree --corner ss`)
   The first agreement run on the extracted ring gave 22.5% at ss (6.8% at tt, 4.9% at ff), all
   of it in the C1 trajectory: from cycle 7 the model's C1 rose about 20% faster than the
   transistors'. The ring's leakage off vctrl was not in the model, and the bench now measures it
   (an operating point at the start of the ring run) and adds it to the model's leakage. It reads
   0.45 nA at ss and 125 C, too little to explain the gap. With it and the longer trim units the
   same run gives 14.1%, the ring's fitted figures having moved slightly (edge-to-mid Kvco 0.844
   to 0.851, tracking unit 8.9 to 8.4 fF). The cause of the 22.5% was not isolated further, and
   the row's margin at ss is smaller than at the other corners.

Tracking unit on the extracted ring (model bench in `.ci/run`, every corner)
   The band step of drift tracking lands with the tracking unit's fast switch-back, so the two
   must move the ring by the same capacitance. On the extracted ring the model bench measures the
   unit at 0.60, 0.73 and 0.43 of a bank unit at tt, ss and ff (6.3 against 10.5 fF at tt), where
   the schematic gave about 0.94. In the model's temperature ramp the peak phase error rose to
   2696, 2791 and 3430 ps at tt, ss and ff, and the forced tracking step to 2954, 2411 and
   3535 ps. No lock is lost and row temperature_ramp holds. Which part of the drawn unit (its
   lower plate, its switch driven from the ramp gate, or the gate's wiring of 42 fF) takes the
   difference has not been found; the unit is not yet resized, and the figures stand under
   ramp_phase in signoff/pending.

Fast edges kick vbn (`make fast-select` on commit 6888065, tt, ss and ff)
   In the drawn ring the fast bus runs beside vbn across every stage (the buses run vdd, tg, track,
   fast, vbn, vss), and the extracted netlist couples the two with 41.7 fF. When fast rises for a
   switch-back, vbn moves up by 7.8 to 8.0 mV and the tails draw more. When it falls, vbn drops by
   4 to 6 mV and recovers with 21 to 44 ns. Against the period before the step, the ring's periods
   run up to 32 ps short while fast is high and up to 44 ps long after it falls. Over a whole
   switch-back the two nearly cancel in phase, but any reading taken while fast is high is off by
   0.2 to 0.36 of a band step. That explains most of the gap between the tracking unit of the
   model bench (0.60, 0.73 and 0.43 of a bank unit, read 12 ns after switch-on with fast high) and
   the 0.95, 1.06 and 0.85 that the band step bench reads once settled (doc/ring.rst, Band step
   with switch-back). The fix is in the layout: a vss bus between fast and vbn. Swapping fast and
   track would not do, since track switches at the same edge. The model bench should read the unit
   after fast has fallen and settled. Neither is done yet.

Self-test monitor
-----------------

Duty taps read one edge late (logic bench, monitor cases)
   The first monitor read each tap three edges after its last cycle, taking the reading's path as
   the ``dsel`` register, the detector's comparator and the logic's input register. In the bench
   the input register catches the comparator on the same edge, because the logic's clock follows
   ref, so the path is two edges. Each read then saw the other tap, and every phase of every
   monitor case was flagged on both sides. On the chip the path is two or three edges, depending
   on the clock tree's delay against the comparator's. Each tap is now read one cycle after its
   last, which gives the tap's own reading for a path of two to ``tap_cycles`` + 1 edges, and the
   trims stay held for four cycles after a tap.

Jitter
------

Ragged ISF at 100 steps a period (jitter, tt, N = 10)
   The first kick runs took 100 steps a period. The ISF came out ragged, with neighbouring phases
   up to 0.7 apart, and runs with 0.6 and 0.9 fC kicks gave the same pattern, so it was no
   property of the ring. The likely cause is the first-order steps that ngspice takes after the
   breakpoints of each kick's pulse, which at 20 ps steps moved the following crossings by up to
   2 ps, depending on where in the cycle the kick fell. At 200 steps a period the ISF is smooth and
   the two signs of kick agree within 10%.

Bias noise on vbn (jitter, tt)
   The estimate at tt gives the bias 8.0, 9.0 and 9.4 ps at N = 8, 10 and 12, against 1 ps in
   the plan, and the row 10.5 to 11.7 ps against its 12 ps, with little margin for the parts not
   yet in the estimate. vbn carries about 16 nV/sqrt(Hz) at 1 MHz and 6 nV/sqrt(Hz) at 10 MHz
   with the ring as its load (the replica loop passes its amplifier's noise up to a few MHz, where
   the 2 pF on vbn and the tails' gates take over), and the ring moves by
   890 to 1600 MHz/V with vbn, 5.7 to 7.6 times its Kvco, probably because the tail current sets
   the swing and the output's common mode, which the varactors see. Most of that noise falls near and
   above the loop bandwidth, where the loop no longer suppresses it. Not fixed yet: vbn needs a
   low-pass at the ring well under the loop bandwidth (within the bias cell's 1 us settling), or a
   quieter replica amplifier.

Physical design of the logic
----------------------------

STATUS read 0.72 ns late (flow, slow corner)
   The slip count in STATUS is decoded from the Gray capture flops, which run on the falling edge of
   ref, and reaches ``prdata`` through two subtractions and the read mux without a register. That
   leaves half a period less the output delay. With 6 ns (30%) of output delay the routed path
   missed by 0.72 ns at the slow Liberty. The APB and control ports now have 4 ns (20%, as in the
   flow's own example designs), and the path has 0.75 ns of slack. A registered slip count would
   remove the half-cycle path, and the RTL does not have one yet.

Detailed routing over 11 CPU minutes (flow)
   The small cells (``sg13g2_o21ai_1``, ``nand2_1``, ``a21oi_1``) hold up to four pins on five
   Metal2 tracks. With the cells packed side by side the router's first pass left 1600 to 1700 Metal2
   shorts and spacing errors, whatever the core utilisation (35 to 45%), and took 11 CPU minutes to
   clear them. Two sites of padding each side of a cell cut the first pass to a few hundred errors,
   and the router to under 5 CPU minutes.

Clock tree of sg13g2_buf_16 (flow)
   The tree builder picked ``sg13g2_buf_16`` for every level and leaf, which cost about 0.5 mW at
   typical. ``CTS_BUF_LIST`` now offers ``sg13g2_buf_2``, ``_4`` and ``_8``.

Logic power seven times its budget (flow, typical)
   The routed logic takes 3.45 mW against the 0.5 mW of the plan. The 646 flip-flops are clocked on
   every reference cycle and take 1.80 mW between them, nearly all of it on the clock edges, and the clock tree
   takes 1.27 mW. Half of the flops hold the Icp table and the settings, which change only on an
   APB write. Not fixed yet: gating their clock with the kit's latch clock gate
   (``sg13g2_lgcp_1``, which the flow's platform lists as do-not-use) or a smaller table would be
   the cure. The power row still holds at 7.23 mW of 14 mW. With the self-test monitor the routed
   logic takes 4.23 mW and the power row reads 8.01 mW (release run of commit 033f41f).

CI time
-------

CI over 200 CPU minutes (CI, every corner)
   CI on a clean clone of d1f28d5 summed 14873 s of one-thread runs (247.9 CPU minutes) and on
   8ace30e 14150 s (235.8 minutes), over the 200 of the plan, on a machine that ran the unchanged
   benches 1.37 times as long as in a CI run that morning (``signoff/pending``, ``ci_budget``). The
   runs that take the time are the agreement bench (about 880 s a corner, of which the whole top
   424 s and the block runs 276 s at tt), the ring bench (about 330 s a run), the duty bench (13
   runs of 95 to 175 s), the loop bench (the settling run 436 s at tt) and the model bench
   (465 s at tt), from ``signoff sim signoff/ambraq.toml BENCH --corner tt -j 1`` of each on
   8ace30e. The cuts now made, each timed by hand on the decks of those runs:

   - Duty bench: the threshold search loads the deck once and alters the level sources, where it
     re-loaded it for each halving, and clocks its one edge at 0.2 ns instead of 2 ns. The search
     alone took 26 s against 43 s at tt (sample 1) and 34 s against 47 s at ss without mismatch,
     with the same thresholds, the same decisions and the same trimmed means at tt (sample 1) and
     at ss (samples 1 and 2).
   - Quad bench: 25 periods instead of 30, read from the eighteenth as before (doc/phases.rst).
   - Settling run: a maximum step of 100 ps instead of 50 ps (doc/loop.rst, Settling run).
   - Ring bench: the bands in pairs, the odd band of each pair switched on after the even one in
     the same transient, and each level's run stopped once its two counted periods lie within it
     (doc/ring.rst). The two runs at tt took 502 s against 596 s, with the machine under different
     loads.
   - ``.ci/run`` runs at most four benches at once. Eight copies of one ring deck run at once on
     this 8-core machine took 54.2 to 64.8 s of CPU each (59.6 s on average), four at once 51.0 to
     52.7 s and one alone 47.8 s, so with eight at once every run counts about a quarter more CPU
     time than it needs, and a CI machine of two cores runs two.

   The CI run on a clean clone of 328a15a then summed 11287 s (188.1 CPU minutes): ambraq benches
   10756 s (agree 2040, duty 1787, loop 1459, ring 1434, model 1290, quad 716, jitter 541, flow
   483, power 286, pfd 265, div 233, stage 150, logic 43, buffer 31), fault reruns 345 s and the
   ring configuration 185 s, with the longest run 12.1 minutes (agree at ff) and 53.8 minutes of
   wall time in all. The margin under 200 minutes is small against the speed of this machine,
   which ran one ring deck in 40.7 s of CPU beside one other run and an hour later in 47.8 s alone.

   Tried and not kept:

   - KLU (``.options klu`` in the ring bench at tt): 582 s against 596 s, the same frequencies to
     the last digit; the transistors' evaluation, not the matrix, takes the time.
   - Ring bench in groups of three bands in one transient: where a band step switches a bank unit
     off, the unit's plates pull up through 140 kOhm for far longer than the two settling periods,
     and band 8 read 1.04% low at vlo after band 7 (tt, -40 C), which makes the overlap look larger
     than it is. Only bit 0 switching on is now left within a transient.
   - Settling run at 200 and 500 ps: the offset read 10.11 and 9.46 ps against 9.48 ps at 50 ps and
     the spur -51.79 and -52.91 dBc against -51.83 dBc (tt, 4 us each), where 100 ps reads 9.46 ps
     and -51.83 dBc; 200 ps took about as long as 100 ps.
   - A settling oscillator at f/N, whose edges are those of a divide-by-N of the oscillator at f:
     at the same 50 ps step it took 105 s against 101 s for 1 us at tt, since the step bound and
     not the oscillator's edges sets the points.
   - The logic flow with three sites of padding a cell or a global routing layer adjustment of 0.5
     instead of 0.3: the router's first pass still left 1560 to 1590 errors with three sites, and
     its step took 491 s against 371 s, since it met one antenna violation after routing and
     routed again; the adjustment's whole run took 477 s against 517 s, with the machine under
     different loads.

Logic
-----

No flag for a loop that never locks (logic bench, no_lock and both_reset)
   With ``vhi`` and ``vlo`` both set, or with a loop that never reached a refused band step, the
   logic neither locked nor raised a flag, because nothing timed the lock and drift tracking took
   the two comparators together as no need. The sequencer now sets ``cal_fail`` when no lock is
   declared within 2000 cycles (40 us) of reset or of a restart, and 16 cycles of ``vhi`` with
   ``vlo`` set it too. A dead cp with the ring half a band step off now raises ``cal_fail``
   40.009 us after reset, and both comparators held from reset raise it after 1.37 us (``signoff
   sim signoff/ambraq.toml logic --corner tt``).

Unknown vhi counted as a step (logic bench, unknown-level case in Icarus)
   An X on ``vhi`` failed the drift logic's test for no need and fell through to the branches that
   count and step, so band, track and icp went unknown until the next search. In a copy with that
   drift logic the unknown-level case read band ``xxx0`` and track X, with 3 failed checks. The
   counting branch is now taken only on a known need, and an X fails both tests, so the state
   holds.

Monitor read the trims' trial codes (logic bench, trim_release)
   Releasing ``trim_force`` in lock starts a trim search with ``ready`` low, and the monitor, once
   running, went on selecting and reading its taps. A trial code held over the next gate's taps
   was flagged and stayed flagged after the search ended with correct trims: in a copy with that
   monitor the case flagged the releases at gate cycles 194 to 218, 4 of its 32 points
   (``monitor_failures = 9``). A gate now takes duty readings only if ``ready`` is set at its
   start and stays set, and its frequency gate runs on.

Logic power over its budget (flow, typical)
   All 748 flip-flops were clocked every reference cycle. The Icp table held 288 of them and the
   settings about 90, though they change only on an APB write, and band search and the monitor
   hold theirs idle in lock. The Icp table is now a constant table of band and ratio with one
   override register, each register is clocked through the kit's ``sg13g2_lgcp_1`` only on its
   own write, and band search, the sequencer and the monitor have clock gates of their own. The
   routed logic now has 480 flip-flops and 10 clock gates in 55192 um2 (86558 before) and takes
   1.689 mW at typical (4.227 before), with 0 violations, setup slack 0.613 ns at slow and hold
   slack 0.106 ns at fast (``signoff sim signoff/ambraq.toml flow --corner tt``), and the power
   row reads 5.467 mW with it (``signoff sim signoff/ambraq.toml power --corner tt``). Setup slack
   fell from 0.774 ns because the half-cycle STATUS path now starts about 1 ns late, behind the
   delay buffers that balance the free tree against the gated ones.

Detailed routing of the gated logic (flow)
   At a core utilisation of 35% the smaller gated logic took 527 s of detailed routing, because
   the router cleared its last violation over several passes, and the whole flow took 637 s
   against 473 s before. At 30% the flow takes 397 s, with the slack above.
