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
     - row ``duty_taps`` (buffer bench, every corner); monitor (pending)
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
       the ring's swing, which predicts the ring within 0.23%; doc/ring.rst and doc/model.rst
       state the relation with measured numbers.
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
     - row ``duty_taps`` (buffer bench); planted fault ``duty_taps_swapped``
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
     - Open.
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
     - Open.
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
