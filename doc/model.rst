Real-number model
=================

The model is SystemVerilog with real-valued nets, closed around the logic's RTL, and each equation
of the loop is one block of it (``model/ambraq_model.sv``). The ring runs at

.. math::

   f = \frac{1}{2 \pi R_L \left(C_0 + b\,C_u + C_v(v_{ctrl}) + C_{track}\right)}

with the band code b, the varactor's C_v as a table of 13 points along vctrl, and the tracking
unit's capacitance against the position of its gate ramp. The dividers count ph0, the PFD and cp
are piecewise-constant currents, and the filter's two states are advanced exactly between events.
The buffers' duty is an offset plus the trim code times the trim LSB. ``model/ambraq_checks.sv``
holds the assertions: vctrl within the rails, the band code within 0 to 15, and lock never
asserted while the slip count moves.

Every parameter comes from block runs that the model bench makes at the corner through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. Nothing is read from another bench or a committed
result, except the window points vlo, vmid and vhi, which are the ``vlo={X*vdd}`` parameters of
``benches/ring.sp``. The bench fails with a message if that deck or one of the three parameters
is missing, garbled, set twice or out of order.

Bench
-----

``signoff sim signoff/ambraq.toml model --corner CORNER`` runs ``scripts/model_bench.py``, which
does the following in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What it gives the model
   * - ring, corner temperature
     - ``benches/model_ring.sp``: the ring with its eight buffers. vctrl is ramped over the window
       in bands 0, 7 and 15, the tracking unit is switched on at vmid in band 7, and the last sweep
       carries trim 0 and trim +16 buffers for the trim LSB and the duty offsets
   * - ring, at -40 and 125 C where the corner is not
     - band 0 swept and band 15 at vmid, for the temperature coefficients of C0 and Cu and the
       varactor's shift along vctrl
   * - stage
     - ``benches/model_stage.sp``: RL from swing over tail current at each temperature, gain and
       small-signal 45-degree frequency in bands 0, 7 and 15 at vmid, the tracking unit's
       capacitance against its gate, and the gate's starved ramp and fast switch-back
   * - stage chain
     - ``benches/model_stage_chain.sp``: the stage's 45-degree frequency at its large-signal
       waveform in bands 0, 7 and 15 at vmid (see below)
   * - cp
     - ``benches/model_cp.sp``: up and down current at vlo, vmid and vhi at every code from the
       Icp table's smallest to its largest and at code 32, the filter's R, C1 and drawn C2, and the
       vctrl load of the window comparators and a cp output
   * - pfd
     - ``benches/model_pfd.sp``: reset overlap and the charge per cycle with ref and div aligned,
       which gives the leakage
   * - linearised loop
     - ``scripts/model_loop.py``: bandwidth and margin for every ratio, every band that holds the
       ratio's frequency, at vlo, vmid and vhi
   * - model runs
     - Verilator build of the model with the logic, then lock from reset at each ratio, the 1 ms
       ramp from -40 to 125 C and back at each ratio, and the forced tracking step at N = 12

Each case of the linearised loop takes the cp current of its own code at its own window point,
the mean of the measured up and down currents. The model runs take the up and down current of
each code at vmid (``ICP_UP_A`` and ``ICP_DN_A``, 64 entries each), straight between measured
codes and in proportion to the code above the largest. Code times one LSB would not do, because
code 32 gives 4.3 to 5.5% less than 32 times the LSB of the lower bits, and a fault in one of the
lower bits would go unseen (fault ``cp_unit_half_width`` below).

The C2 of the loop is the drawn C2 plus the measured vctrl load at the point: the ring's varactors,
the window comparators and the cp output. At a fixed output frequency Kvco is
2 pi RL f^2 dC/dvctrl, so each case takes dC/dvctrl at its point from the swept bands (a local
line through each band's own sweep, straight between bands 0, 7 and 15 along the band code) at the
ratio's frequency. The model runs use the 13-point table instead, which averages the curve over
48 mV and serves every band, so its slope is coarse near the window edges. The bench prints how
far the model's ring frequency strays from the sweeps over the window (``ring_model_error_pct``)
and the table's rms error (``cv_fit_rms_ff``).

Ring sweeps
~~~~~~~~~~~

A frequency comes from every zero crossing of the differential s1 to the next crossing of the same
sense, so there are two periods a cycle, each with the average vctrl over it. Each sweep starts
with its band change, waits 3 ns, holds two periods at the start level, ramps over the window with
40 mV to spare at each end, and holds 1 ns at the end. Only periods that lie wholly inside that
span are kept. The ramp lasts 24 periods of its band at the slowest frequency any corner gives
(ss at 125 C runs at 603, 362 and 245 MHz at the slow end of bands 0, 7 and 15, and the bench
assumes 10% less), so a 100 mV span holds about eight periods at ss and more elsewhere. The full
run simulates 282 ns and a reduced one 84 ns.

Each value at a vctrl point comes from a parabola through the periods within 50 mV of it. Where
fewer than seven periods lie there, the span widens to the seven nearest, up to 80 mV, and the
points must lie on both sides of the point. A sweep with fewer than 48 periods, a fit that can't
find its points, or a value that is not a finite number fails the bench.

The first version ramped each band in 20 to 44 ns, and the tt run stopped with four periods within
50 mV of vmid in band 15 (see doc/failures.rst).

Ring frequency from the stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring runs where each of its four stages lags 45 degrees, and row ``ring_from_stage`` checks
that the stage alone predicts it. The small-signal wp of the stage bench is 1.2 to 7.0% low, and a
stage driven by a plain sine of the ring's swing is even lower (6.1 to 10.0%), because in the ring
a stage is driven by the waveform of an identical stage, not by a sine (doc/failures.rst, Ring
frequency from the stage). So the bench drives a chain of five stages with a differential sine of
the ring's own swing and common mode at vmid (the fundamental of s1 where the sweep passes vmid,
0.338 V about 0.961 V at tt). Every stage output carries the next stage, two buffer inputs and
3 fF of wire, as a ring node does. Two stages in, the waveform is the ring's, and the lag of the
fourth stage's output fundamental behind the third's is taken at 1.00 and 1.06 times the
small-signal wp. A straight line through the two gives the 45-degree frequency (``wp_chain``),
which the row compares with the ring's frequency at vmid in bands 0, 7 and 15. The lag of the
first stage behind the sine gives the describing-function wp of the same run (``wp_sine``). The
bench prints all three comparisons (``ring_from_stage_pct``, ``ring_from_stage_ac_pct`` and
``ring_from_stage_sine_pct``), and fails if the lag does not grow with frequency or its
45-degree point lies more than 15% beyond the two runs.

Fault cp_unit_half_width
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/cp_unit_half_width.patch`` draws MDA2, the bit-2 unit of the cp's DAC A (four
1.25 uA units), at half its width. Codes 12 to 15 then give two units less current, code 32 the
same. Row ``bandwidth_low`` catches it at tt, where the least bandwidth falls from 1.090 MHz to
0.931 MHz (N = 10, band 5 at vhi, code 12 at 12.90 uA instead of 15.40 uA). At ss and ff it reads
1.006 and 1.054 MHz and still passes. The figures come from
``signoff sim signoff/ambraq.toml model --corner C`` in a copy of the project with the patch
applied and ``make netlists`` run again.

Forced tracking step
~~~~~~~~~~~~~~~~~~~~

After lock at N = 12 the bench holds vhi (or vlo, whichever side the unit is on) until the drift
logic steps the band by one with the unit's fast switch-back, and prints the peak phase error and
the largest change of the ph0 period from one cycle to the next over that step and the 5 us that
follow (``track_step_error_ps``, ``track_step_period_ps``). The bench fails if the band did not
step by exactly one. The ramp run prints the same two figures over its 2 ms
(``ramp_error_ps``, ``ramp_period_ps``).

Results
-------

Each corner is one run: ``signoff sim signoff/ambraq.toml model --corner C -j 1 --out
build/sim/model-C`` with C of tt (27 C, 1.2 V), ss (125 C, 1.14 V) and ff (-40 C, 1.26 V). Over
two runs of each corner, the block runs and the model took 159 to 180 s of CPU at tt and ff and
126 to 132 s at ss, which needs one ring run fewer. Of that, the ring runs take 79 to 114 s, the
stage chain 16 to 18 s and the cp 10 to 23 s (the ``model: CPU seconds`` line of each run).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Row
   * - model.lock_time_us
     - at most 20
     - 10.49
     - 11.12
     - 10.49
     - lock_time, met
   * - model.ramp_lock_losses
     - 0
     - 0
     - 0
     - 0
     - temperature_ramp, met
   * - model.bandwidth_min_mhz
     - at least 1
     - 1.090
     - 1.165
     - 1.136
     - bandwidth_low, met
   * - model.bandwidth_max_mhz
     - at most 3
     - 2.710
     - 3.031
     - 2.645
     - bandwidth_high, missed at ss
   * - model.phase_margin_min_deg
     - at least 55
     - 61.2
     - 59.6
     - 60.8
     - phase_margin, met
   * - model.kvco_edge_ratio
     - at least 0.7
     - 0.859
     - 0.843
     - 0.916
     - kvco_edges, met
   * - model.ring_from_stage_pct
     - at most 5
     - 0.18
     - 0.23
     - 0.19
     - ring_from_stage, met
   * - model.ring_from_stage_ac_pct
     -
     - 4.21
     - 1.15
     - 6.99
     -
   * - model.ring_from_stage_sine_pct
     -
     - 8.51
     - 6.10
     - 10.01
     -
   * - model.icp_code_error_pct
     -
     - 4.64
     - 5.54
     - 4.28
     -
   * - model.ring_model_error_pct
     -
     - 1.18
     - 1.50
     - 0.80
     -
   * - model.cv_fit_rms_ff
     -
     - 0.65
     - 0.70
     - 0.58
     -
   * - model.track_step_error_ps
     -
     - 694
     - 478
     - 1391
     - DR10
   * - model.track_step_period_ps
     -
     - 43.3
     - 148.0
     - 8.6
     - DR10
   * - model.ramp_error_ps
     -
     - 1765
     - 82.1
     - 51.5
     - DR10
   * - model.ramp_period_ps
     -
     - 15.0
     - 0.83
     - 0.30
     - DR10

The least bandwidth lies at vhi (N = 10 in band 5 with code 12 at tt, N = 12 in band 1 with code 9
at ss, N = 12 in band 4 with code 11 at ff), the greatest at vlo (N = 10, band 5, code 12 at ss).
Since the model takes each code's own current, the table's codes carry 4.3 to 5.5% more current
than the LSB of code 32 gave them, and the greatest bandwidth at ss rose from 2.886 to 3.031 MHz.
The Icp table in ``rtl/icp_table.svh`` was centred on code times that LSB by
``scripts/icp_table.py``, so it must be centred again on the measured codes
(``model_bench.icp_at``). Until then row ``bandwidth_high`` is listed in ``signoff/pending``.

The chain's wp lies within 0.23% of the ring at every corner, in all three bands. The
small-signal wp is 1.2% (ss) to 7.0% (ff) low, more as the stage's gain A0 grows (``stage_a0``:
2.19 at ss, 2.44 at tt, 2.67 at ff). At tt in band 0 the chain's fourth stage lags 43.66 degrees at
the small-signal wp of 767.4 MHz and 45.41 degrees at 813.4 MHz, which puts wp at 802.6 MHz, while
the stage behind the sine lags 45.72 and 47.24 degrees there. A degree of lag is worth about 3.4%
of frequency, so the two degrees by which a stage's own waveform leads a sine of the same swing
account for the 7.6% between the sine's wp (745.8 MHz) and the chain's. The harder the stage limits, the more its output departs from a sine, which
is why the gap grows with A0.

The model's ring frequency strays from the sweeps by up to 1.5% over the window, since one
straight line in the band code and one varactor curve serve every band.

Agreement
---------

The agreement bench compares the model with the whole transistor top on one run of 16 reference
cycles, both started in lock, with a reference phase step part-way so that the error takes both
signs. ``signoff sim signoff/ambraq.toml agree --corner CORNER`` runs ``scripts/agree_bench.py``,
which makes the model bench's block runs at the corner (``model_bench.measure_blocks``), then the
transistor run, then the model run, and compares them cycle by cycle. The same transistor run is the
lock run of the two-run substitute of doc/loop.rst, so rows ``lock_count`` and ``lock_correction``
read it.

Transistor run
~~~~~~~~~~~~~~

The deck is ``benches/loop.sp`` with the corner's preset from ``benches/loop_presets.toml``
(``loop_bench.deck`` and ``loop_bench.preset``), at a 40 ps maximum step. Its control block drives
the run with ngspice's ``stop`` and ``resume``, so one run does what the loop bench needs a start
run for:

#. With the reference silent and the cp off, the top runs from its operating point until the first
   rising div edge after 45 ns.
#. The reference pulse is moved (``alter``) so that its first edge comes 300 ps after that div edge,
   and the cp enable 2 ns after the reference edge, once the PFD has been cleared.
#. While ref is low after edge 5, the pulse is moved again, so every edge from edge 6 on comes
   600 ps early. That adds 600 ps of div lagging to an error of -59 ps at tt, +35 ps at ss and
   +360 ps at ff (the top's ring starts 0.5 to 1% slow), so every run has decided errors of both
   signs.
#. The run stops 2 ns after reference edge 16.

Each stop condition stays armed across a ``resume``, so the block deletes it before the next one.
The ph0 frequency between 30 ns and the first reference edge, with the cp still off, is the top's
free-running frequency at the preset (``agree.free_run_mhz``).

Model run
~~~~~~~~~

``model/agree_bench.sv`` runs the model alone (no logic) at the same band, Icp code and ratio. Both
loops must start from the same state, and the top's state is not quite the preset: at the first div
edge its vctrl sits 1.9 to 2.6 mV below C1, although both start at vc0. That is no DC load, since an
operating point of the cp (off and on) and the window with vctrl held at 0.611 V draws under 0.1 nA
(a deck run by hand at tt). The gap shrinks as the run goes on (3.0 mV averaged over 30 to 56 ns at
tt, 2.6 mV at 56 ns), which fits charge that the ring's varactors took from vctrl while the ring
started from its kick. So the bench takes its start from the transistor record:

* the top's free-running frequency, from ph0 between 30 ns and the first reference edge, and the
  average vctrl over the same span (``agree.free_run_mhz``, ``agree.free_run_vctrl_v``). The
  model's ring is scaled so that it runs at that frequency at that vctrl (``ring_factor``, printed
  as ``agree.ring_factor``);
* C1 and vctrl averaged over the 2 ns before the first div edge. The model takes them at its own
  first div edge (``agree.start_vctrl_mv`` is vctrl less C1).

The model's reference edges then come at the same times after its first div edge as the
transistors' after theirs (``agree_ref.txt``), and its cp comes on at the same moment. The bench
prints every ref, div and ph0 edge, and C1 and vctrl every 50 ps.

Figures
~~~~~~~

Both records go through the same functions. At each reference edge 0 to 16 the phase error is the
nearest div edge less the ref edge, and C1 and vctrl are sampled 0.5 ns ahead of the earlier of the
two edges.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``agree.count_errors``
     - Divider cycles 0 to 15 whose ph0 count differs from the ratio (row ``lock_count``)
   * - ``agree.correction_errors``
     - Events 1 to 15 with an error of 100 ps or more whose step of the settled filter level to the
       next event, times the sign of the model's Kvco at the start, has the other sign: up when div lags
       (row ``lock_correction``). Event 0 acts before the cp is on and is not judged
   * - ``agree.step_error_pct``
     - The larger of ``agree.phase_error_pct`` and ``agree.c1_error_pct``: the largest difference
       of model and transistors over edges 0 to 16 in the phase error and in C1 (from its value at
       event 0), each in percent of the transistors' own swing (row ``model_agreement``)
   * - ``agree.model_correction_errors``
     - The same correction count on the model's run

The settled level is (C1 v1 + C2 vctrl) / (C1 + C2), with C1 and the vctrl node's capacitance
(drawn C2 plus the measured load at vc0) from the block runs. It is the level that C1 reaches once an
event's charge has shared out. C1 alone is no good for the sign, because R times the vctrl node's
capacitance is 20 kOhm times 2.55 pF at tt, about two and a half reference periods, so C1 still
follows the earlier events for a cycle or two. The model at its default parameters shows it: after
five cycles of div leading, the first event with div lagging by 152 ps still moves C1 down by 54 uV,
while the settled level goes up by 92 uV (``tests/test_agree_bench.py``).

Results
~~~~~~~

Each column is one run, ``signoff sim signoff/ambraq.toml agree --corner CORNER``. A run takes 258
to 300 s: 107 to 141 s of CPU for the block runs, 146 to 162 s for the transistor run and 5 to 6 s
for the model.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - agree.count_errors
     - 0
     - 0
     - 0
     - lock_count, met
   * - agree.correction_errors
     - 1 of 11
     - 0 of 9
     - 0 of 14
     - lock_correction, missed at tt
   * - agree.step_error_pct
     - 36.5
     - 65.6
     - 15.3
     - model_agreement, missed at tt and ss
   * - agree.phase_error_pct
     - 29.9
     - 65.6
     - 15.3
     -
   * - agree.c1_error_pct
     - 36.5
     - 40.6
     - 10.0
     -
   * - agree.model_correction_errors
     - 0
     - 1
     - 0
     -
   * - agree.start_error_ps
     - -352.1
     - -351.6
     - -351.9
     -
   * - agree.step_ps
     - -600.4
     - -600.1
     - -599.6
     -
   * - agree.free_run_mhz
     - 497.01
     - 596.76
     - 395.90
     -
   * - agree.start_vctrl_mv
     - -2.56
     - -1.90
     - -2.40
     -
   * - agree.ring_factor
     - 0.9989
     - 1.0024
     - 0.9727
     -
   * - agree.kvco_top_mhz_per_v
     - 457.5
     - 475.5
     - 259.6
     -
   * - agree.kvco_model_mhz_per_v
     - 390.1
     - 429.6
     - 238.7
     -

The tt run, cycle by cycle (phase error in ps, C1 and the settled level in uV from event 0):

.. list-table::
   :header-rows: 1

   * - Edge
     - Error, transistors
     - Error, model
     - C1, transistors
     - C1, model
     - Settled, transistors
     - Settled, model
   * - 1
     - -262.7
     - -247.5
     - -62.8
     - -64.6
     - -13.5
     - -4.4
   * - 2
     - -180.7
     - -126.6
     - -109.5
     - -157.2
     - -28.5
     - -149.8
   * - 3
     - -105.5
     - -6.5
     - -143.9
     - -244.9
     - -38.4
     - -226.5
   * - 4
     - -50.4
     - 102.1
     - -137.1
     - -305.5
     - 14.5
     - -235.0
   * - 5
     - -58.7
     - 190.3
     - -39.3
     - -327.4
     - 209.8
     - -181.6
   * - 6
     - 612.7
     - 857.3
     - -71.9
     - -307.1
     - 106.6
     - -77.9
   * - 7
     - 552.8
     - 841.1
     - 119.3
     - -132.2
     - 471.7
     - 405.8
   * - 8
     - 484.7
     - 769.7
     - 332.3
     - 146.1
     - 758.7
     - 880.6
   * - 9
     - 402.8
     - 666.5
     - 553.7
     - 478.8
     - 1026.2
     - 1314.6
   * - 10
     - 327.5
     - 550.0
     - 768.3
     - 827.1
     - 1257.1
     - 1689.6
   * - 11
     - 251.4
     - 435.6
     - 969.0
     - 1162.7
     - 1447.8
     - 1998.0
   * - 12
     - 180.0
     - 331.3
     - 1149.4
     - 1467.4
     - 1609.6
     - 2241.1
   * - 13
     - 124.5
     - 244.4
     - 1303.3
     - 1731.1
     - 1737.4
     - 2424.8
   * - 14
     - 85.8
     - 175.3
     - 1431.4
     - 1950.7
     - 1832.0
     - 2559.0
   * - 15
     - 46.2
     - 125.7
     - 1540.1
     - 2127.8
     - 1907.9
     - 2653.9
   * - 16
     - 25.3
     - 92.5
     - 1622.3
     - 2267.2
     - 1952.4
     - 2720.6

The loops part in the first five cycles. The first-loop cp delivers little charge for four to
five cycles after its enable, since its mirror and cascode gates start from their clamps (DR14). In
events 1 and 2 at tt the transistors' C1 moves down by 47 and 34 uV, against 93 and 88 uV in the
model, although the transistors' errors are the larger, and in event 3, with div leading by 105 ps,
C1 rises by 7 uV and the settled level by 53 uV. That is the one correction error at tt. The model
meanwhile slows its ring further, so the step finds it 857 ps off where the transistors are 613 ps
off. The correction counts do not hang on the vctrl node's capacitance: with the window
comparators' load left out of it, or on C1 alone, they stay at 1, 0 and 0 at tt, ss and ff (the
runs' records, read again by hand).

The model's Kvco is also lower than the top's. A line through the top's ph0 frequency against its
vctrl, each averaged over a reference cycle of the run, gives 457.5, 475.5 and 259.6 MHz/V at tt, ss
and ff (``agree.kvco_top_mhz_per_v``), where the model gives 390.1, 429.6 and 238.7 MHz/V at the
start (``agree.kvco_model_mhz_per_v``). The model's 13-point table is straight over each 43 to 45 mV
segment, and the first-loop varactor curves within one (at ss the model gives 425 to 431 MHz/V in
the segment that holds the start and 545 to 565 MHz/V in the next). The Kvco gap is not the whole of
the ss figure, though: a model run by hand with its varactor table scaled by 1.107 (the ratio at ss)
on the same transistor record read 60.5% instead of 65.6%. After the step at ss the transistors pull
in from 665 ps to 8 ps by edge 16 while the model comes from 904 ps to 548 ps, and their C1 rises as
far (1816 and 1819 uV from edge 6), so the transistors gain more frequency for the same rise of
C1. We have not found why yet. It is not the cp's DC current: an operating point of the bias and
the cp at ss (a deck run by hand) gives 13.1 uA at code 12, against the 12.5 uA that the model takes
from code 32. At ff both loops stay closer, and the run meets the 20% limit.

The model's one wrong sign at ss is at event 4, with div lagging by 102 ps. Its up pulse carries
1.28 fC, less than the 1.48 fC that its cp leak (-74 nA, from the pfd run at ss) takes each cycle.
