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
     - ring bench prints the vctrl load at vlo, vmid and vhi; the model (pending) adds it
   * - R3
     - The closed-loop -3 dB bandwidth is 1.5 to 1.7 times the crossover, so a crossover window of
       1.5 to 2.2 MHz breaks the 3 MHz row.
     - medium
     - Bandwidth means the closed-loop -3 dB frequency of the phase transfer. Crossover 1.25 MHz at
       tt, 0.8 to 1.8 MHz over every case.
     - model bandwidth rows (pending)
   * - R4
     - At ff with the old filter the margin at 1.2 MHz crossover is 54.7 degrees, under 55.
     - high
     - C1 32 pF with R 20 kOhm and C2 total C1/50. Target 58 degrees with the sampling delay.
     - lpf cell; model phase-margin row (pending)
   * - R5
     - A lock detector that flags a 64-cycle window off by two counts is blind below 1.56%
       frequency error, so a loop that slips a cycle every 3 us is declared locked.
     - high
     - A slip counter keeps the running difference of divided and reference cycles. Lock needs two
       32-cycle windows with no change and neither window flag set.
     - logic bench with band 0 0.7% short, and the model ramp run (pending)
   * - R6
     - At ss and ratio 12, band search ends at band 0 with vctrl past vhi, and a step past band 0
       wraps to band 15.
     - high
     - Band 0 reaches 720 MHz at the fast window edge at ss in the schematic. The band code
       saturates, and a refused step sets cal_fail.
     - ring bench at the window edges; logic case holding vhi at band 0 (pending)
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
     - ring_stage tracking unit; model run with a forced tracking step (pending)
   * - R11
     - In lock the divided clock and ref rise within 20 ps, and the ref-clocked logic reads the
       Gray count on that edge, so the reading alternates between D and D+1. Lock may never be
       declared, and a slip of one during the temperature ramp goes unflagged.
     - high
     - The count is captured on the falling edge of ref. Lock needs an exact hold, and a change of
       one is loss of lock.
     - logic (pending, ``lock_detect``)
   * - R12
     - Ratio comes only from a register written after the search has started, and a later write
       does not restart it, so lock takes over 100 us.
     - medium
     - A ratio input gives the register its reset value. A later write clears lock and restarts
       band search.
     - logic (pending, ``ratio_pin``)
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
     - row ``track_fast`` (stage bench, every corner at -40 and 125 C); logic and model (pending,
       ``fast_select``)
   * - R15
     - Icp follows band and ratio only, while vctrl rests anywhere in the window. If the local Kvco
       at the window edges is half the mid-window slope, the bandwidth falls under 1 MHz.
     - high
     - Local Kvco is extracted at vlo, vmid and vhi in every band, and the model reports the worst
       bandwidth and margin over those points.
     - ring bench (``kvco_local_*``); model (pending). The first ring misses badly here, see
       doc/failures.rst.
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
