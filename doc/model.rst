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
       45-degree frequency in bands 0, 7 and 15 at vmid, the tracking unit's capacitance against
       its gate, and the gate's starved ramp and fast switch-back
   * - cp
     - ``benches/model_cp.sp``: up and down current at code 32 at vlo, vmid and vhi, the filter's
       R, C1 and drawn C2, and the vctrl load of the window comparators and a cp output
   * - pfd
     - ``benches/model_pfd.sp``: reset overlap and the charge per cycle with ref and div aligned,
       which gives the leakage
   * - linearised loop
     - ``scripts/model_loop.py``: bandwidth and margin for every ratio, every band that holds the
       ratio's frequency, at vlo, vmid and vhi
   * - model runs
     - Verilator build of the model with the logic, then lock from reset at each ratio, the 1 ms
       ramp from -40 to 125 C and back at each ratio, and the forced tracking step at N = 12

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

Each corner is one run: ``signoff sim signoff/ambraq.toml model --corner tt`` (27 C, 1.2 V),
``--corner ss`` (125 C, 1.14 V) and ``--corner ff`` (-40 C, 1.26 V). A run takes 117 to 145 s of
CPU, 95 to 115 s of it in the ring runs.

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
     - 10.48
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
     - 0.229
     - 0.321
     - 0.270
     - bandwidth_low, missed
   * - model.bandwidth_max_mhz
     - at most 3
     - 4.08
     - 3.53
     - 4.48
     - bandwidth_high, missed
   * - model.phase_margin_min_deg
     - at least 55
     - 28.1
     - 41.6
     - 26.7
     - phase_margin, missed
   * - model.kvco_edge_ratio
     - at least 0.7
     - 0.027
     - 0.070
     - 0.021
     - kvco_edges, missed
   * - model.ring_from_stage_pct
     - at most 5
     - 3.58
     - 0.90
     - 6.88
     - ring_from_stage, missed at ff
   * - model.ring_model_error_pct
     -
     - 3.08
     - 3.09
     - 2.79
     -
   * - model.cv_fit_rms_ff
     -
     - 0.82
     - 0.94
     - 0.63
     -
   * - model.track_step_error_ps
     -
     - 1056
     - 689
     - 1258
     - DR10
   * - model.track_step_period_ps
     -
     - 100.6
     - 162.1
     - 70.7
     - DR10
   * - model.ramp_error_ps
     -
     - 16.2
     - 93.6
     - 13.1
     - DR10
   * - model.ramp_period_ps
     -
     - 0.118
     - 0.807
     - 0.193
     - DR10

Every case of the linearised loop uses code 16, since the Icp table of the logic is not yet set
from measured Kvco. The least bandwidth and margin are at N = 12 at vhi, where local Kvco is 15.5
to 32.3 MHz/V, and the greatest bandwidth at N = 12 at vmid with 532 to 577 MHz/V. The varactor
of the first loop is flat at the window edges: its edge Kvco is 0.02 to 0.07 of mid-window in
bands 0 and 15, so at one code the loop gain spans 37 to 1 over the window at tt, 34.7 to 1 at
ff and 16.5 to 1 at ss (the ``loop_gain_*`` figures, relative to the design point), where the two
bandwidth rows allow 2.85 to 1. The widest-bandwidth case, at vmid, has 40.8 to 41.7 degrees of
margin, with the window comparators' input filters adding 1.75 to 1.98 pF to the 0.27 to 0.33 pF
of drawn C2.

At ff and -40 C the ring at vmid runs up to 6.9% away from the stage's 45-degree frequency over
bands 0, 7 and 15, against 3.6% at tt and 0.9% at ss. The stage bench is a small-signal run
at the balanced operating point and the ring is not. The gap grows with the stage's low-frequency
gain (``stage_a0``: 2.19 at ss, 2.45 at tt, 2.67 at ff), which fits a ring that limits harder
than the linear 45-degree condition assumes, but no run has tested that yet.

The model's ring frequency strays from the sweeps by up to 3.1% over the window, since one
straight line in the band code and one varactor curve serve every band. That is about a third
of a band step.

In the tracking step, the bank steps by one unit (13.6 fF at tt, in the run's
``model_parameters.json``) while the unit (11.0 fF) jumps back within 1.44 ns. The period jumps for the one cycle in which the gate is still moving, and
the 2.6 fF that the unit lacks leaves a frequency step of about 1.5%, which the loop takes up.
