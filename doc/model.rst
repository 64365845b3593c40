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
that the stage alone predicts it. The small-signal wp of the stage bench is 2.5 to 7.5% low, and a
stage driven by a plain sine of the ring's swing is even lower (6.2 to 9.7%, see Results), because in the ring
a stage is driven by the waveform of an identical stage, not by a sine (doc/failures.rst, Ring
frequency from the stage). So the bench drives the drawn ring, opened at its closure, with a differential
sine of the ring's own swing and common mode at vmid (the fundamental of s1 where the sweep passes
vmid). Every stage output carries the next stage, two buffer inputs and its extracted wiring, as
a ring node does. After two stages the waveform is the ring's, and the lag of the third stage's
output fundamental behind the second's, with the fourth as its load, is taken at 1.00 and 1.06
times the small-signal wp. A straight line through the two gives the 45-degree frequency (``wp_chain``),
which the row compares with the ring's frequency at vmid in bands 0, 7 and 15. The lag of the
first stage behind the sine gives the describing-function wp of the same run (``wp_sine``). The
bench prints all three comparisons (``ring_from_stage_pct``, ``ring_from_stage_ac_pct`` and
``ring_from_stage_sine_pct``), and fails if the lag does not grow with frequency or its
45-degree point lies more than 15% beyond the two runs.

Fault cp_unit_half_width
~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/cp_unit_half_width.patch`` draws MDA2, the bit-2 unit of the cp's DAC A (four
1.25 uA units), at half its width. Codes 12 to 15 then give two units less current, code 32 the
same. Row ``bandwidth_low`` catches it. signoff reruns a fault's row at every corner, here three
model bench runs of about 20 CPU minutes in all, so this fault runs with ``--release`` only; CI
runs the cp's fault on row ``cp_offset`` (doc/loop.rst).

The release run of commit 5b2b06a (``signoff run signoff/ambraq.toml --release -j 5``, 60 minutes
of wall time beside other work on the machine, 213 CPU minutes) caught all four faults. On the
patched copy the least bandwidth read 0.973 MHz at tt, 0.975 MHz at ss and 1.027 MHz at ff,
against 1.073, 1.130 and 1.098 MHz on the design, so the row failed at tt and ss. The run itself
ended ``SIGNOFF FAIL``, because a release allows no open row and ``quadrature``,
``quadrature_ring`` and ``buffer_load`` were missed (all three on the pending list; that commit
still had the quad and duty benches that started from ``.ic`` levels).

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

Each corner is one run of the bench on the extracted ring: ``signoff sim signoff/ambraq.toml model
--corner C -j 1 --out build/sim/model-C`` with C of tt (27 C, 1.2 V), ss (125 C, 1.14 V) and ff
(-40 C, 1.26 V), run one after another on one core. They took 481, 389 and 447 s, of which the
block runs and the model took 477, 385 and 443 s of CPU (the ``model: CPU seconds`` line of each
run): the ring runs 239 to 275 s, the stage 55 to 72 s, the stage chain 41 to 56 s and the cp 17
to 41 s. The ss run needs one ring run fewer, since its own temperature is one of the two ends.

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
     - 11.12
     - 11.12
     - 11.12
     - lock_time, met
   * - model.ramp_lock_losses
     - 0
     - 0
     - 0
     - 0
     - temperature_ramp, met
   * - model.bandwidth_min_mhz
     - at least 1
     - 1.073
     - 1.130
     - 1.098
     - bandwidth_low, met
   * - model.bandwidth_max_mhz
     - at most 3
     - 2.597
     - 2.788
     - 2.661
     - bandwidth_high, met
   * - model.phase_margin_min_deg
     - at least 55
     - 60.5
     - 59.8
     - 59.7
     - phase_margin, met
   * - model.kvco_edge_ratio
     - at least 0.7
     - 0.863
     - 0.851
     - 0.918
     - kvco_edges, met
   * - model.ring_from_stage_pct
     - at most 5
     - 0.60
     - 0.54
     - 0.54
     - ring_from_stage, met
   * - model.ring_from_stage_ac_pct
     -
     - 5.16
     - 2.50
     - 7.50
     -
   * - model.ring_from_stage_sine_pct
     -
     - 8.34
     - 6.18
     - 9.73
     -
   * - model.icp_code_error_pct
     -
     - 4.64
     - 5.54
     - 4.28
     -
   * - model.ring_model_error_pct
     -
     - 0.45
     - 0.54
     - 0.35
     -
   * - model.cv_fit_rms_ff
     -
     - 0.56
     - 0.62
     - 0.53
     -
   * - model.track_step_error_ps
     -
     - 2954
     - 2411
     - 3535
     - ramp_phase in ``signoff/pending``
   * - model.track_step_period_ps
     -
     - 38.8
     - 75.7
     - 22.6
     -
   * - model.ramp_error_ps
     -
     - 2696
     - 2791
     - 3430
     - ramp_phase in ``signoff/pending``
   * - model.ramp_period_ps
     -
     - 24.7
     - 59.2
     - 21.7
     -

The least bandwidth lies at vhi (N = 12 in band 1 with code 10 at tt, in band 0 with code 9 at ss
and in band 4 with code 11 at ff), and the greatest at vlo (N = 10 in band 7 with code 13 at tt,
N = 12 in band 1 with code 10 at ss and in band 6 with code 13 at ff), which also holds the least
margin. The lock time is the slowest of the three ratios. At each corner's own ratio the search
ends in the band of its preset in ``benches/loop_presets.toml`` (band 6 at tt, 0 at ss and 15 at
ff). Since the model takes each code's own current, the table's codes carry 4.3 to 5.5%
more current than the LSB of code 32 gives them (``icp_code_error_pct``), and
``scripts/icp_table.py`` centres the table on each code's measured current at each window point
(``model_bench.icp_at``). The spread over the window and the corners at one code, about 2.6 to 1
here, is what leaves so little room in the 3 to 1 of the two bandwidth rows.

The chain's wp lies within 0.60% of the ring at tt, 0.54% at ss and 0.54% at ff (worst of bands 0,
7 and 15). The small-signal wp is 2.5% (ss) to 7.5% (ff) low, more as the stage's gain A0 grows,
and the stage behind the sine 6.2% to 9.7% low. The stage's own waveform leads a sine of the same
swing by about two degrees, and a degree of lag is worth about 3.4% of frequency, which accounts
for the gap between the sine's wp and the chain's. The harder the stage limits, the more its
output departs from a sine, which is why the gap grows with A0. On the schematic, with a chain of
five separate stages, the chain's wp lay within 0.23%.

The model's ring frequency strays from the sweeps by up to 0.54% over the window (ss), since one
straight line in the band code and one varactor curve serve every band. The forced tracking step
and the ramp cost 2.4 to 3.5 ns of phase, because the tracking unit does not match a bank unit on
the extracted ring (``ramp_phase`` and ``track_match`` in ``signoff/pending``). No lock is lost.

Agreement
---------

The agreement bench compares the model with the whole transistor top on one run of 16 reference
cycles, both started in lock, with a reference phase step part-way so that the error takes both
signs. ``signoff sim signoff/ambraq.toml agree --corner CORNER`` runs ``scripts/agree_bench.py``,
which makes the model bench's block runs at the corner (``model_bench.measure_blocks``), one more
run of the pfd and cp at the loop's own code, then the transistor run and the model run, and
compares them cycle by cycle. Its model run keeps the corner's own temperature, so the block runs
leave out the ring at the other two temperatures and the stage chain: the model's temperature
terms stay zero there, where they multiply zero, and ring_from_stage is the model bench's alone. The same transistor run is the lock run of the two-run substitute of
doc/loop.rst, so rows ``lock_count`` and ``lock_correction`` read it.

Transistor run
~~~~~~~~~~~~~~

The deck is ``benches/loop.sp`` with the corner's preset from ``benches/loop_presets.toml``
(``loop_bench.deck`` and ``loop_bench.preset``), at a 40 ps maximum step. Its control block drives
the run with ngspice's ``stop`` and ``resume``, so one run does what the loop bench needs a start
run for:

#. With the reference silent and the cp off, the top runs from its operating point until the first
   rising div edge after 150 ns.
#. The reference pulse is moved (``alter``) so that its first edge comes 300 ps after that div edge,
   and the cp enable 2 ns after the reference edge, once the PFD has been cleared.
#. While ref is low after edge 5, the pulse is moved again, so every edge from edge 6 on comes
   600 ps early. Together with the start's 352 ps of div leading this gives decided errors of both
   signs at every corner.
#. The run stops 2 ns after reference edge 16.

Each stop condition stays armed across a ``resume``, so the block deletes it before the next one.
The ph0 frequency between 110 ns and the first reference edge, with the cp still off, is the top's
free-running frequency at the preset (``agree.free_run_mhz``).

The free run starts that late because the ring is still settling after its kicked start. The kick
leaves the coupling capacitors of the AC-coupled varactor gates (``vgn``, ``vgp``) up to 0.16 V off
their bias, and they settle with a time constant of about 25 ns. At tt, with vctrl held by the
filter and the cp off, the ring runs at 500.8 MHz over 40 to 60 ns and at 501.3 MHz from 200 ns on
(a free-running top deck run by hand, frequencies brought to 0.505 V). The frequency of the earlier
free run, from 30 ns, set the model's ring 0.1% slow, which the loop then made up with about a
millivolt of vctrl.

The off units of the band bank settled far more slowly while they were held only by a
diode-connected 0.15/2 um PMOS. Their nodes (``b0n`` and so on) still rose by about 20 mV every 100 ns at
300 ns at ss (0.77 V at the start, 0.90 V at 300 ns, stage 1 in band 2, by hand). The ring kept speeding
up with them, by 0.6 MHz between 150 and 470 ns at ss and by 0.16 MHz between 140 and 300 ns at tt.
The same device now has its gate on the unit's band bit, so an off plate sits at vdd from the
start (doc/ring.rst, Bank).

Model run
~~~~~~~~~

``model/agree_bench.sv`` runs the model alone (no logic) at the same band, Icp code and ratio. Both
loops start from the same state, taken from the transistor record:

* the top's free-running frequency and the average vctrl over the same span
  (``agree.free_run_mhz``, ``agree.free_run_vctrl_v``). The model's ring is scaled so that it runs
  at that frequency at that vctrl (``ring_factor``, printed as ``agree.ring_factor``);
* C1 and vctrl averaged over the 2 ns before the first div edge. The model takes them at its own
  first div edge (``agree.start_vctrl_mv`` is vctrl less C1, under 0.1 mV now that the start has
  settled).

The model's reference edges then come at the same times after its first div edge as the
transistors' after theirs (``agree_ref.txt``), and its cp comes on at the same moment. The bench
prints every ref, div and ph0 edge, and C1 and vctrl every 50 ps.

The model bench takes Icp from the DC current at code 32, but the loop runs at codes 10 to 18,
where the DAC is not a scaled copy of code 32, and a pulse delivers less than the DC current. At tt
code 13 gives 16.7 uA at DC and 14.4 uA in a pulse (``benches/agree_cp.sp`` and an operating point,
both by hand at 0.505 V), against the 16.0 uA that code 32 scales to. The bench therefore runs the
pfd into the cp at the preset's code and vc0 (``benches/agree_cp.sp``, ``agree_bench.cp_at_code``):
two cycles in lock, one with ref 1 ns ahead and one with div 1 ns ahead, each measured from 1 ns
before its edges to 19 ns after. The up and down pulse currents (``agree.icp_up_ua``,
``agree.icp_down_ua``) set the model's Icp and mismatch, and the charge of a locked cycle
(``agree.cp_lock_charge_fc``), less what the mismatch gives during the reset overlap, sets its
leakage. Every charge is the trapezoidal integral of the cp's output current, for the reason given
in doc/failures.rst (Agreement).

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
capacitance is about one reference period, so C1 still follows the earlier events for a cycle. The
model at its default parameters shows it: after five cycles of div leading, the first event with
div lagging still moves C1 down while the settled level goes up (``tests/test_agree_bench.py``).

Results
~~~~~~~

Each column is one run of the agreement bench in the CI run on a clean clone of commit 07918ed,
whose ring holds the bank's off plates at vdd through switches; ``signoff sim
signoff/ambraq.toml agree --corner CORNER -j 1`` repeats it. A run takes 374 to 425 s of CPU: 136
to 184 s for the block runs, 6 s for the cp at the loop's code, 217 to 241 s for the transistor run
and 6 s for the model.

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
     - 0 of 15
     - 0 of 15
     - 0 of 12
     - lock_correction, met
   * - agree.step_error_pct
     - 8.9
     - 11.8
     - 7.2
     - model_agreement, met
   * - agree.phase_error_pct
     - 8.9
     - 11.8
     - 2.5
     -
   * - agree.c1_error_pct
     - 3.6
     - 3.5
     - 7.2
     -
   * - agree.model_correction_errors
     - 0
     - 0
     - 0
     -
   * - agree.free_run_mhz
     - 504.13
     - 603.73
     - 400.34
     -
   * - agree.ring_factor
     - 1.0083
     - 1.0065
     - 1.0010
     -
   * - agree.icp_up_ua (code)
     - 14.32 (13)
     - 8.60 (9)
     - 23.05 (18)
     -
   * - agree.icp_down_ua
     - 14.20
     - 8.67
     - 22.50
     -
   * - agree.cp_lock_charge_fc
     - -0.22
     - -0.18
     - 0.04
     -
   * - agree.kvco_top_mhz_per_v
     - 218.2
     - 372.5
     - 117.1
     -
   * - agree.kvco_model_mhz_per_v
     - 215.3
     - 381.8
     - 112.1
     -

Before the bank's off plates were switched, the phase error at ss differed by 21.7%. Against the
model's ring at the same vctrl, the top's ring ran 0.18 MHz faster in the first cycle after the
free run and 0.76 MHz faster in the last, growing steadily while vctrl went down, up and down
again. That was the band bank's settling, not Kvco: the off plates, held only by diodes, crept up
for microseconds. The top's own Kvco (``agree.kvco_top_mhz_per_v``, a line through the ph0
frequency of each cycle against its vctrl) read low for the same reason, 199 MHz/V at tt against
the model's 217. With the plates switched to vdd the two Kvco figures agree within 1.3% at tt,
2.5% at ss and 4.5% at ff, and the row is met at every corner (doc/failures.rst, Agreement of the
filter charge, attempt 2).

The tt run before the bank's plates were switched, cycle by cycle (phase error in ps, C1 in uV
from event 0):

.. list-table::
   :header-rows: 1

   * - Edge
     - Error, transistors
     - Error, model
     - C1, transistors
     - C1, model
   * - 1
     - -450.9
     - -437.1
     - 22.6
     - -3.1
   * - 3
     - -540.5
     - -525.9
     - -298.2
     - -298.3
   * - 5
     - -577.9
     - -567.1
     - -785.1
     - -740.5
   * - 6
     - 19.5
     - 21.9
     - -1052.9
     - -983.3
   * - 8
     - -102.3
     - -91.0
     - -1234.2
     - -1130.7
   * - 12
     - -317.3
     - -309.4
     - -1622.7
     - -1430.2
   * - 16
     - -440.1
     - -428.2
     - -2321.2
     - -2034.1
