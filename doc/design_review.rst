Design review
=============

The plan was read by reviewers who had only the specification and the plan, each hunting one kind of
fault by working numbers through it without simulation. Every finding below was fixed in the plan
before design started, and no requirement was eased. A second reading of the plan, also without
simulation, added R11 to R15. R16 and R17 were met while closing the first loop. The last column names the
bench, run or part that covers each finding; a part that is not built yet stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta-multiplier tail moves by about 3.6x from -40 to 125 C. Hot at tt the swing reaches
       0.9 to 1.2 V and the tail leaves saturation, and cold it falls to 0.35 V. The same bias in the
       cp moves the crossover by 1.5 to 2x, so no Icp table holds 1 to 3 MHz at both ends.
     - high
     - Replica swing loop for the ring tails and buffers. The cp unit is vdd/R on an rppd, so Icp R
       holds. The beta multiplier only starts the bias. The stage is sized for A0 of 2 at 125 C.
     - stage bench at -40 and 125 C (A0, swing, tail current, headroom); bias bench; cp bench at
       -40 and 125 C (``make cp-bench``)
   * - R2
     - The eight varactors load vctrl with 0.25 to 0.45 pF, which the model would not see, and the
       third pole drops to 9 to 11 MHz.
     - high
     - C2 is the drawn cap_cmim plus the measured vctrl load.
     - ``make kvco`` prints the vctrl load at vlo, vmid and vhi; the model bench measures and adds it
   * - R3
     - The closed-loop -3 dB bandwidth is 1.5 to 1.7 times the crossover, so a crossover window of
       1.5 to 2.2 MHz breaks the 3 MHz row.
     - medium
     - Bandwidth means the closed-loop -3 dB frequency of the phase transfer. Crossover 1.25 MHz at
       tt, 0.8 to 1.8 MHz over every case.
     - rows ``bandwidth_low`` and ``bandwidth_high`` (model bench)
   * - R4
     - At ff with the old filter the margin at 1.2 MHz crossover is 54.7 degrees, under 55.
     - high
     - C1 32 pF with R 20 kOhm and C2 total C1/50. Target 58 degrees with the sampling delay.
     - lpf cell; row ``phase_margin`` (model bench)
   * - R5
     - A lock detector that flags a 64-cycle window off by two counts is blind below 1.56%
       frequency error, so a loop that slips a cycle every 3 us is declared locked.
     - high
     - A slip counter keeps the running difference of divided and reference cycles. Lock needs two
       32-cycle windows with no change and neither window flag set.
     - logic bench case with band 0 0.7% short; row ``temperature_ramp`` (model bench)
   * - R6
     - At ss and ratio 12, band search ends at band 0 with vctrl past vhi, and a step past band 0
       wraps to band 15.
     - high
     - Band 0 reaches 720 MHz at the fast window edge at ss in the schematic. The band code
       saturates, and a refused step sets cal_fail.
     - ring bench at the window edges; logic bench case holding vhi at band 0
   * - R7
     - The bank step follows cmim and the varactor does not, so the slowest bands overlap by 4.3%
       after extraction at ss.
     - high
     - The varactor swing is about 0.30 Cmin between vlo and vhi.
     - ring bench ``overlap_pct`` at -40 and 125 C at every corner
   * - R8
     - The reset overlap of sg13g2_dfrbp_1 is 0.36 ns at tt and 0.55 ns at ss, so 5% cp mismatch
       gives 28 ps of static offset.
     - medium
     - The overlap is what the cell allows. Cp up/down mismatch under 3.5% over 0.3 to 0.9 V.
     - pfd bench (``make pfd-bench``); cp bench (``make cp-bench``); loop bench phase error
   * - R9
     - The closed loop has about 430 devices and 100 steps a cycle, so a 3 us run at ss takes 33
       minutes.
     - medium
     - A 100 ns piece of the ss loop is timed first. The whole loop takes over 30 minutes a corner
       on the slower machine, so two runs serve in its place: ten reference cycles of the whole top
       on transistors, started in lock, and the settling run with the oscillator and dividers
       behavioural and fitted at the corner.
     - loop bench (lock run and settling run, row ``lock_count``, ``lock_correction`` pending); run
       times in doc/loop.rst; CPU time of each bench in the CI log
   * - R10
     - An abrupt drift step of one band moves 600 MHz by 8.5 to 9.3% at ss, and the phases wander
       by up to 8.8 ns while no loss of lock is flagged.
     - medium
     - A tracking unit on every node ramps over about 20 us. At its end the band steps by one while
       the unit switches back, so the capacitance holds.
     - ring_stage tracking unit; the model bench's forced tracking step at ss, ratio 12
       (``model.track_step_error_ps``, ``model.track_step_period_ps``), read by no row
   * - R11
     - In lock the divided clock and ref rise within 20 ps, and the ref-clocked logic reads the
       Gray count on that edge, so the reading alternates between D and D+1. Lock may never be
       declared, and a slip of one during the temperature ramp goes unflagged.
     - high
     - The count is captured on the falling edge of ref. Lock needs an exact hold, and a change of
       one is loss of lock.
     - logic bench (``rtl/ambraq_lock_detect.sv``)
   * - R12
     - Ratio comes only from a register written after the search has started, and a later write
       does not restart it, so lock takes over 100 us.
     - medium
     - A ratio input gives the register its reset value. A later write clears lock and restarts
       band search.
     - logic bench, ratio write in lock
   * - R13
     - Each duty detector compares with vdd/2 only, so the monitor can't tell a phase at 49.9% from
       a faulty one at 46%.
     - medium
     - The detector's rppd divider has taps above and below vdd/2 (sel_hi, sel_lo). The monitor
       reads the two limits and the trim loop the centre.
     - row ``duty_taps`` (detector bench, every corner); monitor (pending)
   * - R14
     - One track bit can't give both a slow ramp and a fast switch-back on each edge, so a band step
       either jumps the frequency by 4 to 9% or every ramp is a jump.
     - medium
     - A fast input from the logic selects the matched fast drivers, asserted with the band step.
       The ring netlist and the model use the same signal.
     - row ``track_fast`` (stage bench, every corner at -40 and 125 C); logic bench drift tracking;
       a ring bench of the band step with switch-back (pending, ``fast_select``)
   * - R15
     - Icp follows band and ratio only, while vctrl rests anywhere in the window. If the local Kvco
       at the window edges is half the mid-window slope, the bandwidth falls under 1 MHz.
     - high
     - Local Kvco is extracted at vlo, vmid and vhi in every band, and the model reports the worst
       bandwidth and margin over those points.
     - ``make kvco``; row ``kvco_edges`` and the bandwidth and margin rows (model bench), which
       take local Kvco at vlo, vmid and vhi (DR11)
   * - R16
     - The plan expects the loop to settle a 1 ns phase error to 50 ps in 0.9 us. The type-II loop
       with its zero at 250 kHz and crossover at 1.25 MHz overshoots and then creeps back with a
       time constant of about 0.6 us, so 50 ps needs about 1.8 us.
     - medium
     - The whole transistor run lasts 2 us. The settling run of the loop bench creeps back with a
       time constant of 1.0 to 1.1 us and lasts 3 us (doc/loop.rst).
     - loop bench at tt, ss and ff; ``make loop-full``; bring-up runs in doc/loop.rst
   * - R17
     - With the switches at the cascode sources, the off cascode's source floats, so each cp pulse
       rises slowly and leaves a subthreshold tail. At tt the pulse averaged 14.9 uA instead of
       20 uA and the lock offset was -46 to +111 ps.
     - high
     - The cp steers its current by switching the cascode gates, so no mirror node floats. At ss
       and -40 C the gate pass is nearly off and the offset is -166 ps, which stays open.
     - pfd bench (``make pfd-bench``); loop bench phase error; ``cp_cold_offset`` in pending

Review of the first loop
------------------------

The first loop (ten cells, the analog top and the loop bench) was read as a design review, the
circuits by one reader, the benches and sign-off by another and the simulation cost by a third,
with short runs at corners that CI does not make. A last reader took the revised plan and worked
four cases it still failed (DR23 to DR26). The rows below say where each finding now stands. A row
named in the last column is in ``signoff/ambraq.toml`` and is run by CI at every corner unless
noted; a row that is not met stands in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The NMOS varactor's C-V does not fit the window. At ss, -40 C and 1.14 V the local Kvco at
       the window edges is 0.005 of mid-window, and 0.09 at tt.
     - high
     - Per ring output a PMOS varactor on an n-well at vctrl, an NMOS slice with its gate on the
       output and an NMOS slice AC-coupled through cmim and held at vdd. Window at 7/24, 11/24 and
       15/24 of vdd (doc/ring.rst).
     - row ``kvco_edges`` (model bench); ``make kvco``
   * - DR12
     - With 415.8 MHz/V at mid-window and Icp code 16 the loop crosses over at 2.6 MHz (4.5 MHz
       bandwidth) at tt, and at the window edges it falls to 0.45 MHz.
     - high
     - Icp table from local Kvco measured at each ratio's frequency in the band each corner selects
       (``scripts/icp_table.py``).
     - rows ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` (model bench)
   * - DR13
     - Static phase offset of -166 ps at ss, -40 C and 1.14 V, because the source pass gate of the
       cp barely conducts there.
     - high
     - Static cascode gates, up and down steered at the cascode drains, the dump node held at vctrl
       by a bulk-driven buffer (doc/loop.rst).
     - row ``cp_offset`` (pfd bench, every corner at -40 and 125 C); ``make crossings``
   * - DR14
     - The cp clamps its references while off, so for four to five cycles after enable C1 steps
       with the enable and not with the error.
     - medium
     - References stay alive while the cp is off, and cp_en only steers.
     - row ``lock_correction`` (agreement bench)
   * - DR15
     - The bank's off plates sit on pull-ups of tens of kOhm, so each off bit is a lossy RC at wp.
       At ss, -40 C in band 0 the gain at the 45-degree frequency is 1.46 while A0 is 2.77.
     - high
     - PMOS pull-ups of 0.15/2 um gated by the bit, about 134 kOhm on at tt (first as diodes, whose
       off plates crept for microseconds).
     - row ``stage_gain_wp`` (stage bench, bands 0 and 15, -40 and 125 C)
   * - DR16
     - The ring does not run at the stage's -3 dB pole: at tt in band 0 it runs at 815.5 MHz, 2.1
       times that pole and 1.3% above the 45-degree frequency.
     - medium
     - wp is the 45-degree frequency, taken by the model bench from a chain of stages driven at
       the ring's swing, which predicts the extracted ring within 0.60% at every corner;
       doc/ring.rst and doc/model.rst state the relation with measured numbers.
     - row ``ring_from_stage`` (model bench)
   * - DR17
     - The lock rows pass from the settling run while the correction check of the lock run has no
       row.
     - high
     - Own row on the correction check.
     - row ``lock_correction`` (agreement bench)
   * - DR18
     - The settling run's divider has a 1 ps delay and a 30 ps edge, its offsets differ from the
       whole loop's, and a worst error alone passes an error sweeping from +45 to -45 ps.
     - medium
     - The divider's delay and edge come from the top's own start run at the corner, and the drift
       of the mean error over the last ten cycles is judged. The duty detectors on ref moved the
       offset by 0.74 ps at tt and tripled the run, so the settling run leaves them out
       (doc/loop.rst).
     - row ``settle_drift`` (loop bench); ``make loop-full`` at tt beside it (doc/loop.rst)
   * - DR19
     - ``duty_taps`` checks only 51.8% on dsel_hi and 48.2% on dsel_lo, which a stuck tap also
       decides.
     - high
     - Six cases on the three taps, 51.2% on dsel_hi and 48.8% on dsel_lo among them.
     - row ``duty_taps`` (detector bench); planted fault ``duty_taps_swapped``
   * - DR20
     - CI summed 267 CPU minutes, over two hours on 2 cores, before the model, quadrature, duty and
       jitter benches existed.
     - high
     - The ring bench at the window edges only, the top's start run at 20 ps, no lock run in the
       loop bench, power over four cycles, the buffer bench cut to its detectors.
     - the CPU time of each bench in the CI log: 6561 s of runs in all on a clean clone of commit
       693c775, the longest run 7.3 minutes (loop), with the two faults' reruns 24 s more
   * - DR21
     - loop_measure passes with the sign of the phase error ignored and with ph0 counted from ref
       edges, and loop_bench has no tests.
     - medium
     - Cases with div lagging and leading and with ph0 counted from div edges (now in the agreement
       bench's tests), known answers for loop_bench's decks, start run, divider edge and fit.
     - ``make test``
   * - DR22
     - The divider is never run above 900 MHz with the buffer driving div2, while band 0 reaches
       955 MHz at tt.
     - medium
     - The div bench drives div2 from cml2cmos at 1.15 GHz.
     - row ``div_fast`` (div bench)
   * - DR23
     - An Icp table sized per band at tt imports the band shift of the corners, a 4.7 to 1 span of
       loop gain.
     - high
     - Each entry from Kvco at the ratio's frequency in the band a corner selects there, with edge
       Kvco at least 0.7 of mid.
     - rows ``kvco_edges``, ``bandwidth_low``, ``bandwidth_high`` (model bench)
   * - DR24
     - A plain NMOS or PMOS buffer can't hold the cp's dump node at vctrl over the window at ss,
       -40 C and 1.14 V.
     - high
     - A bulk-driven input stage that covers the window there.
     - row ``cp_offset``; the pfd bench at the crossings (``make crossings``)
   * - DR25
     - Binary search can leave the target a whole band step from vmid, so lock waits for drift
       tracking and takes over 20 us at ss.
     - medium
     - One more count picks the nearer of the last two bands, and the model takes the tracking
       unit's capacitance against ramp time.
     - row ``lock_time`` (model bench); logic bench case at half a step from vmid
   * - DR26
     - An agreement run of 400 ns of the whole top costs 15 CPU minutes a corner and takes CI to
       about 240 CPU minutes.
     - high
     - One transistor run of 16 cycles serves as lock run and agreement run, comparing C1 as well
       as the phase.
     - rows ``model_agreement``, ``lock_count``, ``lock_correction`` (agreement bench)

Review of the drawn ring
------------------------

The drawn ring was read with its extracted netlist before the loop was re-fitted, the wiring by
one reader and the frequency plan by another, from ring bench runs at ss and ff on the extracted
ring and on trial netlists made from it. The rows below say where each finding now stands.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On the first drawn ring each node carries 44 to 46 fF of wiring, 15.4 fF of it to the other
       output of its stage, and band 0 reaches 562.6 MHz at ss and 125 C at the fast window edge.
     - high
     - The two wires of a stage run apart, every second stage is mirrored so that no drain crosses
       the axis, the AC cap sits over the loads and the bank's plates are joined on TopMetal2:
       26.3 to 26.8 fF a node, 0.65 fF between outputs (doc/layout.rst).
     - rows ``range_high`` (ring bench) and ``range_high_drawn`` (``signoff/ring.toml``)
   * - L2
     - The extra node capacitance takes band_overlap to 4.71% at ss and -40 C, because the
       varactor's span and the band step shrink with it.
     - high
     - Bank and tracking units of 3.0 um instead of 3.3 um.
     - row ``band_overlap`` (ring bench)
   * - L3
     - At ss and 125 C the search at ratio 12 ends in band 0, where the model bench's forced
       tracking step asks for band -1 and the logic rightly refuses it.
     - medium
     - Allowed by DR6 (band 0 past 630 MHz at the fast edge). The forced step in band 0 or 15 holds
       the side that leads into the range.
     - rows ``temperature_ramp`` and ``lock_time`` (model bench at ss)
   * - L4
     - The closure that the level above draws is not in the cell: s4n with inp carries 25.2 fF
       and s4p with inn 28.2 fF.
     - low
     - The top's closure must give the s4n side about 3 fF more wire; until the top is drawn the
       benches close the ring with ideal wires.
     - rows ``quadrature_corners`` and ``quadrature`` (quad bench)

Review of the drawn ring in the loop
------------------------------------

The loop on the extracted ring was read again, with reruns of the model, agreement and pfd benches
at tt and at crossings that CI does not make, and the loop recomputed by hand from the model bench's
own parameters (DR27 to DR38). The rows below say where each finding stands now. A finding marked
open is not repaired yet; what it touches stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Finding
     - Severity
     - Change
     - Row or run
   * - DR27
     - Quadrature at ss over 20 samples reaches 18.0 degrees; the buffers' input offset (18.4 mV)
       gives most of it and the ring 1.44 degrees a pair.
     - high
     - Open. The quad bench prints the ring's own error, and the split by device group holds each
       sample's draws (doc/phases.rst). The ring and buffer for a mismatch budget are in design.
     - rows ``quadrature`` and ``quadrature_ring`` (quad bench), ``make quad-split``; pending
   * - DR28
     - The model's cp is its DC current, while a phase error receives 0.78 to 0.87 of it.
     - high
     - Open.
     - ``bandwidth_low``, ``bandwidth_high``, ``phase_margin``
   * - DR29
     - The bandwidth rows read each corner's own temperature only.
     - high
     - Open.
     - the same rows over -40, 27 and 125 C
   * - DR30
     - The agreement figure divides by a swing that the imposed step makes.
     - high
     - Open.
     - ``model_agreement``
   * - DR31
     - Model parameters are typed in that block runs could give.
     - medium
     - Open.
     - doc/model.rst
   * - DR32
     - The tracking unit reads 0.43 to 0.73 of a bank unit on the extracted ring, read before it
       settles.
     - high
     - Open. The unit as a copy of a bank unit is in design.
     - ``track_match`` and ``ramp_phase`` in ``signoff/pending``
   * - DR33
     - The whole transistor loop was not rerun on the extracted ring, and the settling run
       overshoots half again as much.
     - medium
     - Open. The whole loop ran once on the extracted ring at tt for the review (``make loop-full
       CORNER=tt``) and had not settled within its 2 us. A run started near lock, and the settling
       run fitted to agree with it, are not built yet.
     - ``settle_offset`` in ``signoff/pending``
   * - DR34
     - Tests skipped where a tool was missing.
     - medium
     - Each test now asserts its tool.
     - ``make test``
   * - DR35
     - Figures and plots lag the design.
     - medium
     - The datasheet's tables and plots are made by ``make datasheet`` from one signoff run and
       name it; the split table of doc/phases.rst holds each draw. The remaining documents are
       remade with the quadrature repair.
     - doc/datasheet.rst, doc/phases.rst
   * - DR36
     - cp_offset misses at two crossings at -40 C.
     - medium
     - Open. The crossings now read both temperatures of the pfd bench (doc/crossings.rst), and a
       cp whose up and down currents follow one reference is not built yet.
     - ``crossings`` in ``signoff/pending``
   * - DR37
     - With vhi and vlo both set, or a loop that never locks, no flag rises.
     - medium
     - Open.
     - logic bench
   * - DR38
     - An unknown vhi is stored as a drift need.
     - low
     - Open.
     - logic bench

Review of the finished specification
------------------------------------

Once the routed logic, the self-test monitor, the jitter estimate and the datasheet had landed,
the project was read again as a design review, with reruns where a finding needed one: the quad
bench at ss on its 20 samples and over 100 periods, single pre-amplifier pairs and a ring node at
ss for the cost of the quadrature repair, the jitter bench at tt with the bias's .noise split by
device, the flow and a gated copy of the logic, the logic bench with monitor cases, the pfd bench
at the crossings, and the project set up as a new user would. Most fixes belong to the quadrature
repair and the work after it. A fix marked not built yet has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR39
     - The quad bench read its phases while the ring still settled from its start. The ``.ic``
       levels moved the ring nodes' means by up to 0.25 V, and the varactors' coupling caps,
       biased through rhigh, gave that charge back with about 31 ns (18 periods at ss). Over
       periods 18 to 25 the ring without mismatch read 0.68 degrees at the outputs against 0.02
       over periods 88 to 98, and sample 19 read 17.90 against 18.61 degrees. The fixed
       0.43-degree pattern of the extracted ring came from the bench. The duty bench starts the
       same way and reads after ten periods.
     - high
     - The varactor gates and ring nodes start at their operating levels (or the reading comes
       later), and the short reading is held once against a 100-period record, within 0.1 degree,
       with and without mismatch. The same for the duty bench.
     - quad and duty benches; the 100-period comparison in doc/phases.rst
   * - DR40
     - The quadrature budget put the worst of 20 samples at 2.3 standard deviations. For 20
       samples of four pairs the worst lies at a median of 2.6 and a 95th percentile of 3.4, so
       the plan's 0.93 degrees a pair gives a median worst of 2.41 degrees and passes 3 degrees in
       9% of draws, and the ring's 0.6 degrees gives 1.56 against its own 1.5. A resistor-loaded
       pre-amplifier at the ring's common mode at ss gives 2.3 to 3.3 at 600 MHz whatever its
       size, so the planned gain of 4 is out of reach.
     - high
     - The budget is set at 2.6 standard deviations: 0.75 degrees a pair in all, 0.45 for the
       ring and 0.6 for the buffers (2.5 mV of input offset at 0.45 V of swing), with a
       pre-amplifier gain of 3.
     - rows ``quadrature`` and ``quadrature_ring`` (quad bench), ``buffer_offset`` (buffer bench)
   * - DR41
     - 1.4 times the tail current is too little for the larger ring pair. At ss in band 0 a ring
       node holds 218 fF with its buffers, 128 fF of it tuning capacitance. The 39/0.32 um pair
       adds 37 to 41 fF of gate and a shared pre-amplifier about 50 fF, none of which tunes, so
       Kvco and the band overlap hold only if the tuning capacitance and the current grow with
       them: about 2.6 times with one pre-amplifier a stage, 3.3 times with one a phase. Scaling
       only R and I leaves the overlap near 4.4% and 3.9% (estimate).
     - high
     - One pre-amplifier a stage, so each node carries one input. Varactors, bank and tracking
       unit scale with the added load, RL falls about half and the tail current rises about 2.6
       times (about 4 mW of ring at tt), and the varactor bias and window are centred again. Not
       built yet: the ring stage sized for matching is the next piece of work
       (``quad_redesign`` in ``signoff/pending``).
     - rows ``band_overlap``, ``range_low``, ``range_high`` and ``kvco_edges`` on the new ring;
       the power bench's groups against the budget
   * - DR42
     - The quadrature figure was the worst spacing of adjacent phases, while a phase can stand
       further off against ph0: in sample 3 the ph90 to ph270 spacing is 6.02 degrees off where
       the figure read 5.34, and in sample 1 ph180 stands 14.74 degrees off ph0 against 14.38.
     - medium
     - The figure is the larger of the worst adjacent spacing and the worst position of ph90,
       ph180 and ph270 against ph0.
     - ``quad.error_deg`` and ``quad.ring_error_deg``; a test in ``tests/test_quad_measure.py``
       with phases that err only against ph0
   * - DR43
     - The jitter estimate took the cp's DC current for the loop gain, while a phase error gets
       0.78 to 0.87 of it (DR28). With the bench's own equations and spectra, 0.87 of the gain
       gives 12.22 ps at N = 10 and 12.60 ps at N = 12, and 0.78 gives 12.99 and 13.40 ps,
       against the 11.31 and 11.65 ps printed and the 12 ps row.
     - high
     - The estimate takes its loop from the same pulse charge and parameters as the model's
       bandwidth rows. A higher bandwidth suppresses more of the ring and bias: twice the Icp
       with the same filter gives 1.85 MHz, 60 degrees of margin and 7.94 ps at N = 10 by
       calculation. Not built yet.
     - row ``jitter`` at N = 8, 10 and 12 with the pulse gain, and a test that the estimate and
       the model use one loop; ``jitter_budget`` in ``signoff/pending``
   * - DR44
     - The bias gives 8.96 ps of the 11.31 at N = 10, where the plan allows 1 ps. vbn carries
       15.7 nV/sqrt(Hz) at 1 MHz and 96 at 10 kHz, mostly flicker, and the ring moves 1237 MHz/V
       with vbn, because the tail current sets the nodes' common mode under the varactors. By
       device the replica tail 8/0.5 um gives 5.05 ps, the amplifier pair 4.29, the followers
       3.18, their sinks 3.17 and the mirror 2.90. 62% of the bias part lies below the loop's
       corner. An RC on vbn alone would need about 20 pF and 796 kOhm for 1.25 ps. The ring
       tails' own low-frequency noise takes the same path and is left out (about 1.3 ps by
       scaling).
     - high
     - The ring's frequency sensitivity to its tail bias comes down (varactors referred to a level
       that the tail current does not move, or tails of lower gm/I), the replica and amplifier
       devices grow, and a modest RC with a start-up bypass follows; the tails' own noise goes into
       the estimate. Not built yet.
     - row ``jitter``, with ``jitter.bias_ps`` and the ring's df/dvbn printed;
       ``jitter_budget`` in ``signoff/pending``
   * - DR45
     - The kicks' linearity check compares the two signs at one size. They differ by 9.2, 7.5 and
       5.5% at 0.99, 1.26 and 1.52% of q_max, which shrinks as the kick grows, so it is no
       charge-squared term. It sits in the first harmonic.
     - low
     - Both signs are kicked at the same phases with two charge sizes, and the responses are
       compared. Not built yet.
     - the jitter bench's check; ``jitter_budget`` in ``signoff/pending``
   * - DR46
     - The routed logic takes 4.23 mW against a budget of 0.5 mW, and ``signoff/pending`` said
       that the flow's do-not-use list bars the kit's clock gate. That list only keeps the tools
       from choosing sg13g2_lgcp_1, which has full Liberty timing, and an instance in the RTL is
       placed and timed. Gating the Icp table (288 flops) on its writes and the settings (88
       flops) on APB writes routes with no violation, 0.330 ns of setup slack at slow and 0.111 ns
       of hold slack at fast, and takes 2.83 mW by the flow and 2.01 mW from a gate-level VCD in
       lock, against 3.63 mW. An Icp table read as a constant table of band and ratio with one
       override register removes 281 flops and about 14,000 um2.
     - medium
     - Registers that change only on a write are clocked through sg13g2_lgcp_1 placed in the RTL,
       the Icp table is a constant table with one override register, and the logic's budget is
       restated from the routed figure.
     - row ``power`` (``power.total_mw`` with the logic) and the flow rows; ``logic_power`` in
       ``signoff/pending`` while the budget is missed
   * - DR47
     - The monitor kept reading duty while a trim search ran. Releasing trim_force in lock starts a
       search with ready low, the monitor took its trial codes, and releases at 4 of 32 points of
       its gate left the sticky above and below flags set after the search had ended with correct
       trims.
     - low
     - The monitor takes no duty reading while ready is low, and its frequency gate runs on.
     - the logic bench's case of trim_force released in lock with the monitor on
   * - DR48
     - Rows of ``signoff/pending`` were untrue. ``crossings`` gave cp_offset 5.8 ps at ss with bcs
       passives, where the pfd bench reads 25.03 ps at -40 C, and 16.7 ps at ss_cold, where it
       reads 18.39 ps. ``settle_offset`` said that the whole loop had not run on the extracted
       ring. The 'tool:' row ``tool_netlist`` said that signoff calls every row's netlist the
       schematic, while signoff marks a row so when any cell of its bench has no layout, and names
       those cells, which is right. Commits of the pre-amplified buffer and the resized ring were
       cited that are on no branch of the project.
     - medium
     - Each row is written from its run, a crossing with both temperatures of its bench
       (``make crossings CROSSING_BENCHES=pfd``, doc/crossings.rst). ``settle_offset`` gives the
       whole loop's run on the extracted ring, and ``tool_netlist`` is gone, while the datasheet's
       generator keeps its own naming of what each bench simulates. A design that a row or a
       document cites is kept on a branch that lands, or its netlist and figures are recorded where
       it is cited.
     - ``signoff/pending``, read against the runs at each review
   * - DR49
     - The README had no table of results. It and the datasheet called quadrature the one missed
       row at 18.02 degrees from a release run, while ``signoff/pending`` gave 17.92 degrees and
       quadrature_ring 3.45 degrees from later benches. The loop document gave ring_from_stage
       7.0% at ff from the old small-signal fit, the tuning plot drew the window at 0.33 and
       0.77 V rather than vlo and vhi, and lock_tt.png showed the schematic ring with no caption.
     - medium
     - The README opens with a table of every row, written by ``make datasheet`` from the last CI
       run with the datasheet's own tables, and its other text states no figure of a row.
       ring_from_stage is given from the model bench's present runs (doc/model.rst). The tuning
       plot draws vlo and vhi as the window bench reads them at tt and names its run in the
       caption. lock_tt.png is removed until the whole loop on the extracted ring makes it again.
     - README; ``make datasheet``; ``make plots``
   * - DR50
     - CI took 51.7 minutes of wall time on 8 cores, because it ran at most four benches at once.
       With eight at once on a clean clone of the same commit, ``signoff run`` took 29.3 minutes on
       ``signoff/ambraq.toml`` (165 CPU minutes, the same verdict and figures) and 48 s on
       ``signoff/ring.toml``.
     - medium
     - ``.ci/run`` gives signoff one one-thread run for every core that its cgroup allows.
       signoff starts its runs in the order of the rows of the limits file, own rows after them
       whatever the order of the benches (shown with a throw-away configuration of command benches
       that only sleep), so nothing in the configuration starts the long agree and flow runs
       earlier. The benches stay cut to what their rows read.
     - the wall time of each signoff run and of ``.ci/run`` in the CI log. Not met yet: the CI run
       of commit 1807aee took 37.5 minutes and 218.7 CPU minutes at eight runs at once, with the
       duty bench grown and agree at ff last (pending ci_time, doc/loop.rst)

Review of the revised plan for the quadrature repair
----------------------------------------------------

The plan for the quadrature repair, revised after the findings above, was given with the
specification alone to a reviewer who had no part in it, to work cases through by reading and
small calculations. The plan was fixed as stated. None of these fixes is in the ring or buffers
that CI runs yet, and the ring stage sized for matching is the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR51
     - 0.45 V of swing at ss leaves the tail little room. The swing follows the replica's drop, so
       0.45 V takes about 0.69 V of drop and a node common mode near 0.80 V. With Vth at 0.6 V and
       0.10 to 0.15 V of overdrive, that leaves 0.05 to 0.10 V across the tail, which leaves
       saturation. The replica as written holds 0.5 V, which only doubles the current and keeps
       0.31 V of swing, and with W/L kept gm RL falls to 0.81 of today's.
     - high
     - The replica's drop is restated for the swing (about 0.69 V at ss), the tail keeps its VDS
       50 mV over its saturation voltage at ss, 1.14 V and -40 C, and the pair's W/L rises with
       the current so that its overdrive and the gain at wp hold. Not built yet
       (``quad_redesign``).
     - an own row on the tail's margin from the stage bench at every corner; ``stage_gain_wp``;
       the swing printed by the quad bench
   * - DR52
     - The band-0 target of 720 MHz on the schematic, 630 MHz after extraction, assumes a ratio of
       0.875, while a larger stage with four pre-amplifiers carries more wiring, so its ratio may
       fall under the drawn ring's 0.83 to 0.95.
     - medium
     - The extracted band 0 binds (``range_high_drawn``), and a new stage's schematic target
       comes from the ratio of its own first extraction. Not built yet (``quad_redesign``).
     - ``range_high_drawn`` on the new drawing
   * - DR53
     - A pre-amplifier shared by ph0 and ph180 moves them apart by twice its offset, so ph180
       against ph0 takes 0.155 sqrt(4 p^2 + 2 c^2) degrees, not the budget's 0.155 sqrt(2) 2.5:
       0.70 degrees with p = 2.0 and c = 1.5 mV, 0.78 with all 2.5 mV in the pre-amplifier. With
       the ring at 0.45 degrees the worst of 20 samples reaches 2.61 to 2.74 degrees at the 95th
       percentile against the plan's 2.4, and about 3.0 with DR51 and DR52.
     - medium
     - The pre-amplifier's own offset stays at 1.4 mV or less (about 15 um2 a side, 60 to 90 fF a
       node), each converter's under 4.5 mV, and the ring current and power rise to match (about
       3.3 times, 10.2 mW in all). The quad bench prints ph180 against ph0 and ph270 against ph90.
     - row ``preamp_offset`` (buffer bench); ``quadrature`` with positions against ph0, and the
       quad bench's print of ph180 against ph0
   * - DR54
     - Six times the pair's area does not reach the ring's 0.45 degrees. By the split's shares
       (pair 1.33, loads 0.48, the rest 0.29 degrees at 0.31 V of swing) the ring gives 0.49 to
       0.53 degrees at 0.45 V and 0.53 to 0.56 at 0.40 V.
     - medium
     - The pair is sized from the split for 0.45 degrees, about ten times its area, with the loads
       at four times. Not built yet (``quad_redesign``).
     - ``quadrature_ring``; ``make quad-split`` on the new ring
   * - DR55
     - The plan's table of CI cost summed to 218 CPU minutes, while CI of the drawn ring measured
       165 at eight runs at once (30 minutes), so 218 would take about 40.
     - low
     - The cost table gives the measured CPU time a run, and a bench that grows is cut to what its
       rows read. ``.ci/run`` reads each bench's CPU time from /proc while signoff runs and prints
       it with the wall time (``scripts/bench_times.py``).
     - the CPU time of each bench in the CI log (218.7 CPU minutes in the CI run of commit 1807aee,
       over the 200 that CI aims at; pending ci_time)

Finding on the logic's flags
----------------------------

From the logic closed around the real-number model with the cp's charge at zero, at tt and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR56
     - A dead cp leaving the open ring within one count in 64 of the target gives two clean
       windows: locked and ready rise, cal_fail never comes.
     - low
     - The documents name lol as its flag.
     - no bench case yet
