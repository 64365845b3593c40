Phases and duty
===============

The four phases come straight off the ring. Stage 1 gives ph0 and ph180 and stage 3 gives ph90
and ph270, each through its own ``cml2cmos`` on the stage's node pair (ph180 and ph270 with the
inputs swapped). Stages 2 and 4 carry the divider feed and three dummies, so all eight ring nodes
see two buffer inputs. Each buffer drives 50 fF of PHY load and about 10 fF of wire, and a
``duty_det`` averages its output and compares it with a tap of an rppd divider, once a reference
cycle. The logic reads the four ``duty_hi`` bits and trims each buffer with a 6-bit sign and
magnitude code (``rtl/ambraq_duty_trim.sv``).

Quadrature is left untrimmed. It depends on the ring's own 45 degrees a stage and on how evenly the
four buffers delay their edges, and nothing in the design corrects it later.

Benches
-------

Three benches hold the rows of the phases in the top, and a fourth keeps the former buffer's own
figures outside CI. The ``buffer`` and ``buffer_tran`` benches judge the pre-amplified cell alone
(Pre-amplified phase buffer, below).
The ``quad`` and ``duty`` benches simulate the ring extracted from ``build/gds/ring.gds``.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - What it simulates
     - Rows
   * - ``detector``
     - six ``duty_det`` cells fed by sources of known duty through 400 Ohm into 50 fF, with their
       averagers started at the final value, two clock edges
     - ``duty_taps``
   * - ``quad``
     - ring with bias, eight buffers and their loads at the loop's preset band and vctrl, trim code
       0, six periods of settling and ten written at period/100
     - ``quadrature``, ``quadrature_corners``, ``quadrature_stretch``, ``quadrature_ring``
   * - ``duty``
     - the ``quad`` circuit with a ``duty_det`` on every phase, the threshold search of each
       detector, then the logic's search on all four trims
     - ``duty``, ``duty_corners``
   * - ``buffer_trim``
     - the former buffer's duty, trim range and LSB, power and input capacitance at the corner
       frequency and at 720 MHz (``make buffer-trim``)
     - none

The ring runs at the band and vctrl that ``benches/loop_presets.toml`` gives for the corner's
divide ratio: band 6 at 0.559 V at tt, band 0 at 0.485 V at ss and band 15 at 0.542 V at ff, where
the ``quad`` bench reads 499.3, 602.2 and 400.3 MHz without mismatch (the runs of
``quadrature_corners`` in Results).

The ring starts from its DC operating point. A resistor-loaded pair with a constant tail keeps the
mean of its two nodes at vdd - I R / 2 whether it is balanced or switching, so the balanced ring
already holds every node, and every varactor's coupling cap, at its level in oscillation. A charge
kick of 20 fC across stage 1 (``ikick`` in ``benches/quad_fixture.sp``) sets it going. In records
written from the kick on (the ``quad`` deck run by hand, at ss without mismatch and in samples 2
and 19, and at tt and ff without mismatch) the pairs settled within three periods. The ``quad``
bench writes the ten periods after the sixth, and each reading of the ``duty`` bench follows four
periods. The parameters ``settle`` and ``read`` of the ``quad`` bench and ``settle`` of the
``duty`` bench set these counts, and ``make settle-check`` runs both at ss with a longer settling
(see Results).

Detector taps
~~~~~~~~~~~~~

Row ``duty_taps`` reads ``detector.det_window_ok``, which is 1 only when all six cases decide right:

.. list-table::
   :header-rows: 1

   * - Tap select
     - Tap
     - Duty fed
     - Must read
   * - ``sel_hi``
     - 51.5% of vdd
     - 51.8% and 51.2%
     - high, low
   * - ``sel_lo``
     - 48.5% of vdd
     - 48.2% and 48.8%
     - low, high
   * - neither
     - vdd/2
     - 50.25% and 49.75%
     - high, low

A tap stuck at vdd/2 reads 51.2% high, and the two outer taps swapped read 51.2% high and 48.8%
low, so either fails the row. The planted fault ``tests/faults/duty_taps_swapped.patch`` wires the
outer tap switches of ``xschem/duty_det.sch`` to each other's tap, and the row reads 0 at tt, ss
and ff on the patched copy (``signoff sim signoff/ambraq.toml detector --corner tt`` after
``patch -p1`` and ``make netlists``).

Quadrature
~~~~~~~~~~

``scripts/quad_measure.py`` takes the rising vdd/2 crossings of the four phases over the whole
record that the deck writes. For any two phases it reads the mean delay from an edge of the first
to the next edge of the second, in degrees of the ph0 period. ``quad.error_deg`` is the larger of
two figures: the worst deviation of the four adjacent pairs from 90 degrees (``spacing_deg``), and
the worst place of ph90, ph180 and ph270 against ph0 (deviation from 90, 180 and 270 degrees). The
places of ph90 and ph270 are the 0-90 and 270-0 pairs, so the second figure adds ph180, whose
error is the sum of two adjacent ones. Pairs of 91, 91, 89 and 89 degrees, for example, put ph180
2 degrees late although no pair is more than 1 degree off. A phase that is missing, flat or not
periodic fails the run.

The deck also writes the ring nodes that feed the phase buffers, and ``quad.ring_error_deg`` is the
same figure taken at their differential zero crossings: ph0 where s1p - s1n rises, ph180 where it
falls, ph90 and ph270 where s3p - s3n rises and falls. It holds row ``quadrature_ring`` (1.5
degrees, 20 samples at ss), the ring's share of the quadrature budget, so a miss of the 3-degree
row shows whether the ring or the buffers must move. At the ring, ph180 against ph0 is the duty of
stage 1's differential signal.

The script prints these figures, and the first four also with the prefix ``ring_`` for the ring's
crossings:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``error_deg``
     - the larger of ``spacing_deg`` and the worst of the three places against ph0
   * - ``spacing_deg``
     - worst deviation of the four adjacent pairs from 90 degrees
   * - ``pair_0_90_deg`` and the other three pairs
     - delay from ph0 to ph90 (and so on), degrees
   * - ``ph90_from_ph0_deg``, ``ph180_from_ph0_deg``, ``ph270_from_ph0_deg``
     - place against ph0, less 90, 180 or 270 degrees, positive when the phase is late
   * - ``ph270_from_ph90_deg``
     - ph270 against ph90, less 180 degrees
   * - ``freq_mhz``
     - frequency of ph0
   * - ``ring_swing_v``
     - least peak-to-peak swing of s1p, s1n, s3p and s3n

A pre-amplifier shared by the two phases of a stage moves them apart by twice its offset, which
is why ph180 against ph0 and ph270 against ph90 are printed. No row reads ``ring_swing_v``: 0.314 V
at ss without mismatch and 0.296 to 0.327 V over the 20 samples
(``signoff sim signoff/ambraq.toml quad --corner ss --samples 20 -j 3``).

Duty trim
~~~~~~~~~

A search through the detector's averaging filter takes about 35 minutes a sample, so the bench
splits each decision in two measurements made in the same sample, and in the same circuit so that
every device keeps its mismatch:

1. With the bias and ring off, each detector reads a DC level through its own filter, and eight
   halvings between 47% and 53% of vdd find the level where it turns, from one clock edge each.
   Each halving sets the levels, reloads the circuit and runs a transient of its own from its
   operating point, with the clock edge at 0.2 ns and the decision read 2 ns later.
2. With the ring running and the detector clock held low, each decision of the search is
   ``duty_hi`` = the phase's mean voltage over four whole periods is above that level. The mean is
   what the detector's filter settles to.

The search follows ``ambraq_duty_trim`` exactly: offset binary from 32, each trial bit kept while
``duty_hi`` is low, an end at 0 moved to 1, and an end at 0, 1 or 63 flagged as at the limit. Each
of the six decisions, and a seventh reading of the trimmed duty, is a transient of its own at the
trial values, from the ring's kick, read over four whole periods after four periods of settling.
The logic waits for the detector's filter before it decides, so every filter starts (``.ic``) at
the mean that the search expects: half of vdd for the first reading, and then the last mean moved
along the slope of the last two readings. A filter still charging would draw its current through
the buffer's output devices and move the phase's mean by about 0.7% of its distance from the mean
(``doc/failures.rst``, Phases and duty). A reading whose mean lies nearer its threshold than 2% of
its distance from the filter's start is therefore made again with the filter started at that
mean, at most twice.

Each reading is logged with its window and start levels, and the first and the seventh are
written out. ``scripts/duty_measure.py`` replays every decision against the logged means and
thresholds and fails the run if one differs from the logic's rule or lies within the 2% guard. It
prints the duty of every phase at code 0 and after trim (from vdd/2 crossings in the windows of
the first and the seventh reading), the value and code chosen, and each detector's threshold.
``duty.error_pct`` is the largest distance from 50% after trim.

Two things are not simulated. The tracking by one LSB that follows the search is left out, so the
figure is that of the search's end, which lies up to one LSB under the detector's threshold. The
threshold comes from the first clock edge, while in the top the comparator has been clocked for a
long time. Without mismatch at tt the detector turns at 50.00% of vdd after the first edge and at
50.02%, 49.98% and 49.98% after the 2nd, 5th and 20th (``scripts/duty_offset.py --nominal --corner
tt --edges N``). Under mismatch at ss each of 20 cells moved by 0.13 to 0.27 mV (downward) from the
first edge to the fifth, with seeds 1 and 2 (``--count 20 --seed 1``, then with ``--edges 5``), so
we take the first edge as representative. With a 200 ps maximum step the first-edge decision was
not repeatable within about 1.5 mV of the threshold, which is why the search runs at 20 ps.

Results
-------

The figures below are from the benches as they stand, on the extracted ring. Row ``duty_taps``
is read by the ``detector`` bench (Detector taps).

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Row
     - Limit
     - Result
     - Run
   * - ``quadrature_corners``
     - 3 deg
     - 0.008 deg tt, 0.010 deg ss, 0.009 deg ff
     - ``signoff sim signoff/ambraq.toml quad --corner tt --samples 0`` (and ``ff``), ``ss`` from
       the run below
   * - ``quadrature``
     - 3 deg
     - missed: 18.58 deg (sample 19), 20 samples from 1.52 to 18.58 deg, 19 over 3 deg
     - ``signoff sim signoff/ambraq.toml quad --corner ss --samples 20 -j 3``
   * - ``quadrature_stretch``
     - 1.5 deg
     - missed: 18.58 deg, all 20 samples over
     - same run
   * - ``quadrature_ring``
     - 1.5 deg
     - missed: 5.19 deg (sample 19), 20 samples from 0.32 to 5.19 deg, 11 over 1.5 deg
     - same run
   * - ``duty_corners``
     - 1.5%
     - 0.035% tt, 0.102% ss, 0.284% ff
     - ``signoff sim signoff/ambraq.toml duty --corner tt --samples 0`` (and ``ff``), ``ss`` from
       the run below
   * - ``duty``
     - 1.5%
     - 0.684% (sample 6), 10 samples from 0.109 to 0.684%
     - ``signoff sim signoff/ambraq.toml duty --corner ss --samples 10 -j 3``

The place of ph180 against ph0 sets the figure where it exceeds every adjacent pair: at the
outputs in samples 1, 8 and 12 (14.86 against 13.83, 11.35 against 9.64 and 8.06 against 5.43
degrees) and at the ring by more than 0.1 degrees in 8 samples (5.19 against 2.93 in sample 19,
4.91 against 2.91 in sample 11). Over the 20 samples ph180 against ph0 reaches 14.86 degrees
(sample 1) and ph270 against ph90 17.35 degrees (sample 18), at the ring 5.19 and 5.05 degrees.

Short readings against long ones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make settle-check`` runs the ``quad`` bench at ss with ``settle=90``, so that it reads periods 90
to 100 of a 100-period record, and the ``duty`` bench with ``settle=40``, ten times the settling
of each reading. Beside the runs of the rows above:

.. list-table::
   :header-rows: 1

   * - Run at ss
     - ``error_deg``, periods 6 to 16
     - periods 90 to 100
     - ``ring_error_deg``, periods 6 to 16
     - periods 90 to 100
   * - without mismatch
     - 0.010
     - 0.013
     - 0.014
     - 0.016
   * - sample 2
     - 15.151
     - 15.178
     - 1.812
     - 1.815
   * - sample 19
     - 18.581
     - 18.609
     - 5.189
     - 5.207

Over all 21 runs the two agree within 0.041 degrees on ``error_deg``, 0.020 on ``ring_error_deg``
and 0.055 on any printed pair or place. The long record reads a little higher throughout. Over
the same periods the ring's frequency falls by 0.07%, and in a 100-period record without mismatch
(by hand) the varactor gates' mean rises by 2.2 mV toward vdd as their rectified charge leaks
away through rhigh.

The ``duty`` bench agrees on every decision and value but one over the nominal run and the 10
samples. The last decision of ph270 in sample 8 lies 0.046 mV above its threshold in the short
reading and 0.019 mV below it in the long one, so that trim ends at 24 (49.54%) against 25
(49.86%). Row ``duty`` reads 0.684% against 0.683% (sample 6 in both), every other trimmed duty
agrees within 0.012% and every duty at code 0 within 0.022%. The means of a reading differ by up
to 0.63 mV where the filter starts far from the mean (90 mV in the first reading of ph180 in
sample 1) and by up to 0.48 mV where it starts within 1 mV. A 45-period run of such a reading
(sample 2, step 4, by hand) shows no trend after the fourth period, its 4-period means scattering
over 0.18 mV, and it reads 0.37 mV under the short reading at the same period, so this is the
resolution of the transient at reltol 1e-3 rather than settling. A decision within a few tenths
of a mV of its threshold, a tenth of a trim step, can go either way.

Without mismatch the four phases of a corner end on the same value:

.. list-table::
   :header-rows: 1

   * - Corner
     - Detector threshold
     - Duty at code 0
     - Value, code
     - Duty after trim
   * - tt
     - 49.988% of vdd
     - 49.654 to 49.658%
     - 33, code 1
     - 49.965 to 49.970%
   * - ss
     - 49.965% of vdd
     - 50.105 to 50.108%
     - 31, code 33
     - 49.898 to 49.901%
   * - ff
     - 49.988% of vdd
     - 49.151 to 49.156%
     - 34, code 2
     - 49.716 to 49.722%

Code 0 is value 32. A value under 32 is sign 1 (lowers the duty), and the code is the 6-bit word
driven into ``cml2cmos``. Under mismatch at ss the 40 thresholds spread from 49.47% to 50.36% of
vdd, with a standard deviation of 0.21% (2.35 mV), and the untrimmed duty reaches 7.99% off 50%
(sample 1, ph180 at 57.99%). That trim ends at value 1, the end of its range, where the logic sets
``cal_fail``, and leaves 50.42%. No reading of these runs had to be made again.

A ``quad`` run took 21 to 29 s at ss (507 CPU s for the 21 runs of the samples run), 24 s at tt
and 28 s at ff, and a ``duty`` run 147 to 200 s at ss (1874 CPU s for 11 runs), 241 s at tt and
213 s at ff, each one thread, with other jobs on the machine (``scripts/bench_times.py`` on each
run folder). The ``buffer_trim`` bench, which no row reads, gives the buffer's own duty, trim
range, LSB, power and input capacitance without mismatch (``make buffer-trim``).

Duty detector
~~~~~~~~~~~~~

``duty_det`` is a StrongARM comparator clocked by ref. Its ``avg`` input is the phase through two
RC sections of about 25 ns each (R1 and C1, R2 and C2), and its ``ref`` input is the selected tap
of an rppd divider through a copy of the same two sections (R7 and C4, R8 and C3). R7 is R1 less
the divider's own source resistance. The copy is there because every clock edge kicks charge from
the pair into both inputs. With equal networks the kick is common mode and settles alike, so the
threshold moves by no more than 0.02% of vdd over the first 20 edges at tt. With the tap on
``ref`` directly, a 12/1 um pair moved the threshold by 0.4 to 0.7% of vdd over the first few
edges (``doc/failures.rst``, Duty detector).

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Threshold spread at ss, this group alone
   * - pair M21, M22
     - 12/1 um, 6 fingers
     - 1.69 mV
   * - latch NMOS M23, M24
     - 6/0.5 um, 4 fingers
     - 1.24 mV
   * - latch PMOS M25, M26
     - 3/0.5 um, 2 fingers
     - 0.59 mV
   * - tap divider R3 to R6
     - 1 um wide, 558.9, 16.5, 16.5 and 558.9 um
     - 0.31 mV
   * - all devices
     -
     - 2.43 mV (seed 1), 2.41 mV (seed 2)

The spreads are those of 40 cells in one deck (``make detector-offset``, or
``python3 scripts/duty_offset.py --keep M21,M22`` for one group). The outer taps spread alike:
2.53 mV about 51.41% with ``sel_hi`` and 2.36 mV about 48.50% with ``sel_lo``
(``--select hi``, ``--select lo``), where the cell turns at 51.44% and 48.53% of vdd without
mismatch at ss. The divider draws about 4 uA, and the cell 14.8 uA at tt in all while it decides
once every 20 ns (14.1 uA before the resize; one cell by hand, inputs held at 50.3% and 49.7%
of vdd). The comparator decides 0.32 ns after the clock's mid-point at tt, 0.47 ns at ss and 0.24 ns
at ff, and the logic registers ``duty_hi`` at the next reference edge.

Pre-amplified phase buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

``phase_buffer`` is the phase buffer for the ring that comes next. One cell sits on each ring
stage: a resistor-loaded pre-amplifier takes the stage's node pair and drives two converters, one
for each phase of that stage (ph0 and ph180 on stage 1, ph90 and ph270 on stage 3, the divider feed
and a dummy on stage 2, two dummies on stage 4), so every ring node carries one pre-amplifier
input. The analog top keeps ``cml2cmos`` until a ring that can carry this cell's load is built, so
no bench of the loop uses it yet.

The pre-amplifier is an NMOS pair with rppd loads and three vbn units of tail. It has no current
mirror, so its offset is that of the pair and the loads alone. Small cap_cmim from each input to
the output that follows it cancel a third of the pair's gate-drain overlap. Each converter is a
five-transistor amplifier on ``pp`` and ``pn``. Its output node ``nb`` is held at the first
inverter's trip point by a 15 kOhm rppd from that inverter's output, and a second inverter drives
the phase. The pre-amplifier's DC gain of about 4 divides the converter's offset, its mirror
included, before it reaches the input.

The trim keeps the coding of ``cml2cmos``: bit 5 is the sign (0 raises the duty) and bits 4 to 0
the magnitude. Five binary current sources from vbn share a trim node, each switched at its ground
end, and the node goes to ``na``, the converter's diode node. Sign 0 sinks the current from ``na``
and sign 1 sources it into ``na`` through a small PMOS mirror, so both signs act on the node that
swings least (0.43 to 0.60 V at ss). The current makes the converter's output slew unevenly, and
the duty moves 0.115 to 0.137% a code at the three corners. Because the pre-amplifier limits, that
step hardly depends on the ring's swing: 0.132, 0.137 and 0.138% at 0.27, 0.41 and 0.64 V of node
swing at ss (the ``buffer_tran`` deck of the ss run below with its source amplitude changed, run by
hand).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``inp``, ``inn``
     - in
     - ring node pair
   * - ``outp``
     - out
     - phase that follows ``inp`` - ``inn``
   * - ``outn``
     - out
     - its complement
   * - ``tp0`` to ``tp5``
     - in
     - trim of ``outp``, ``tp5`` the sign
   * - ``tn0`` to ``tn5``
     - in
     - trim of ``outn``, ``tn5`` the sign
   * - ``vbn``
     - in
     - replica bias, mirrored by the tails and the trim units
   * - ``vdd``, ``vss``
     - supply
     -

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Devices
     - Size
     - Reason
   * - pair M1, M2
     - 50/0.4 um, 16 fingers
     - 20 um2 a side keeps the pre-amplifier's offset near 1.1 mV, and W/L 125 keeps gm/I high
       enough for a gain of 3 at ss
   * - loads R1, R2
     - rppd 2/25 um, 3.3 kOhm
     - 0.41 V of drop at tt; with the tail they add 0.25 mV of offset
   * - tail M0
     - three vbn units (24/0.5 um)
     - 250 uA at tt
   * - C1, C2
     - cap_cmim 2.2/2.2 um, 7.6 fF
     - 16 to 25 fF less on a ring node for 3% of the gain
   * - converter pair MP1, MP2 (MN1, MN2)
     - 4/0.35 um
     - 1.4 um2 keeps the load on ``pp`` and ``pn`` light
   * - mirror MP3, MP4
     - PMOS 10/0.8 um
     - ``na`` at 0.52 V at ss leaves the pair 0.26 V, and the mirror's gm is 0.7 of the pair's
   * - feedback RP1
     - rppd 0.5/29 um, 15 kOhm
     - the inverters' trip mismatch reaches the input divided by gm Rf (0.57 mV)
   * - inverters MP5 to MP8
     - 3/1.2 um, then 5/2 um, at 0.13 um
     - one P/N ratio, so the trip points match; the second drives 50 fF and 10 fF of wire
   * - trim units MP20 to MP24
     - 0.15/9 um, m = 1 to 16
     - 1/390 of a vbn unit at tt, 1/490 at ss and 1/300 at ff: the narrow unit's share falls
       where the converter's steps grow
   * - trim switches MP30 to MP34
     - 0.3/0.13 um, m = 1 to 16
     - at ground, so the trim node's load does not change with the code; widths follow the weight
   * - sign mirror MP44, MP45
     - PMOS 1/1 um
     - sign 1 sources the trim current into ``na``
   * - dummy MP46 to MP48
     - 0.3/0.13 um
     - a copy of the trim node's switches, on the side the sign leaves

Measurement
^^^^^^^^^^^

The ``buffer`` bench drives four cells, one for each stage of a die, from one differential source
through an rppd of the new ring's RL (1/2.2 um, about 0.6 kOhm, 0.4 of today's RL unit), with
50 fF of cap_cmim and 10 fF on every output. A DC sweep at a common mode of vdd - 0.3 V finds
each pre-amplifier's offset, where ``pp`` and ``pn`` cross, and each phase's input offset, the
input in the phase's own sense (``inp`` - ``inn`` for ``outp``) at which its output crosses
vdd/2. An AC run at 600 MHz at common modes of vdd - 0.2, 0.3 and 0.4 V then prints the
pre-amplifier's gain and the capacitance that a ring node sees, small signal about the balanced
point with a differential drive, so the Miller part counts.

Signoff takes one value a sample for a statistic (it refused a name printed eight times), so the
bench makes one estimate of each standard deviation a die and the rows average the 20 dies. The
eight phases spread about their own mean, which removes the offset that all of them share (1.61 mV
at ss without mismatch, a duty error that the trim takes out), and the four pre-amplifiers about
zero, where symmetry puts them. Each estimate is divided by c4 (0.9650 for eight values about their
mean, 0.9400 for four about zero), so that it is unbiased for normal offsets.

The ``buffer_tran`` bench runs seven cells on one sine pair at the corner's frequency, 0.45 V peak
to peak on each side about vdd - 0.3 V through the same rppd (0.41 V at the node). ``outp`` is at
codes -31, -1, 0, +1, +15, +16 and +31, and ``outn`` at code 0 in every cell. After five periods
it reads eight, and each duty comes from the vdd/2 crossings. The range is the duty at +31 less
that at -31, and the LSB the largest of the steps 0 to +1, -1 to 0 and +15 to +16 and the mean step.
The cell at code 0 has its own supply for its power and a probe on one input, from which the bench
takes the capacitance of the fundamental at that swing.

Figures
^^^^^^^

From the schematic of the cell as committed, with the commands given (``--samples 0`` for the runs
without mismatch):

.. list-table::
   :header-rows: 1
   :widths: 18 10 36 36

   * - Row
     - Limit
     - Result
     - Run
   * - ``buffer_offset``
     - 2.5 mV
     - 1.832 mV
     - ``signoff sim signoff/ambraq.toml buffer --corner ss --samples 20 -j 2``
   * - ``preamp_offset``
     - 1.4 mV
     - 1.114 mV
     - same run
   * - ``preamp_gain``
     - 3
     - 3.069 ss, 4.012 tt, 4.808 ff, each at vdd - 0.2 V
     - same run, and ``buffer --corner tt`` and ``ff``
   * - ``buffer_load``
     - 100 fF
     - missed: 163.4 fF ss, 188.5 fF tt, 221.8 fF ff, each at vdd - 0.2 V
     - same runs
   * - ``trim_range``
     - 5%
     - 8.36% ss, 7.69% tt, 6.40% ff
     - ``signoff sim signoff/ambraq.toml buffer_tran --corner ss --samples 0`` (and ``tt``, ``ff``)
   * - ``trim_lsb``
     - 0.2%
     - 0.137% ss, 0.126% tt, 0.115% ff
     - same runs

The same runs print figures that no row reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
   * - duty of ``outp`` at code 0
     - 50.55%
     - 50.04%
     - 49.93%
   * - shift of ``outn``'s duty over its partner's codes
     - 0.051%
     - 0.072%
     - 0.058%
   * - power of one cell
     - 569 uW
     - 666 uW
     - 787 uW
   * - capacitance of the fundamental at 0.41 V of swing
     - 135.6 fF
     - 155.4 fF
     - 187.5 fF
   * - phase offset without mismatch
     - 1.611 mV
     - 0.608 mV
     - -0.106 mV

With p = 1.11 mV for the pre-amplifier and c = 1.45 mV for each converter at the input (the root
of 1.832 squared less 1.114 squared), the position of ph180 against ph0 spreads by
0.155 sqrt(4 p^2 + 2 c^2) = 0.47 degrees at 0.45 V of ring swing, against 0.54 degrees in the
quadrature budget.

The plan keeps current mirrors out of the buffer's signal path, and the converter's PMOS mirror
(MP3, MP4) is the exception. It sits behind the pre-amplifier's gain, so its offset reaches the
input divided by about 4, and the converter's whole share of 1.45 mV at the input lies within the
1.5 mV that the budget gives a converter. A converter without a mirror was not tried.

The load row is not met, and the three attempts that show why are in ``doc/failures.rst`` (Phase
buffer): an offset of 1.4 mV takes 17 to 20 um2 a side, which puts 8 to 9 fF an um2 on a ring
node. The next ring must therefore be sized for 163 fF a node at ss in small signal, or 136 fF at
its swing. At tt four cells take 2.66 mW against the 2.5 mW budgeted for the pre-amplifiers and
converters together. Of each cell's 0.67 mW, the pre-amplifier's three units of 83 uA take about
0.30 mW, over its 0.2 mW, and each converter about 0.18 mW, under its 0.21 mW.

A ``buffer`` run took 3 to 5 s of CPU and a ``buffer_tran`` run 19 to 21 s in the runs above (at
most two at once on this machine), so the 23 runs of the first and the 3 of the second in CI come
to about 2.6 CPU minutes.

At the crossings (``signoff sim crossings/ambraq_crossings.toml buffer --corner C --samples 0``,
and ``buffer_tran``) the trim holds everywhere: its largest LSB is 0.195% at ss_cold and its least
range 5.42% at ff_hot_low. The gain holds except at ff_hot_low with a common mode of vdd - 0.2 V,
where it reads 2.39 (3.12 and 3.20 at vdd - 0.3 and vdd - 0.4 V). There the pair's gate-source
voltage is only 0.33 V, so 0.13 V is left across it and it leaves saturation (hand-run operating
point). The load reads 172 to 210 fF there.

Quadrature under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch both figures stay near zero at every corner (Results), so the error under
mismatch is all mismatch, and most of it is in the buffers.

Split on the present design
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make quad-split`` runs the quad bench at ss with its 20 samples (``signoff sim
signoff/ambraq.toml quad --corner ss --samples 20``), then ``scripts/quad_split.py`` splits
every sample by device group. ngspice draws a sample once, as it reads the deck. Every kit device
takes its w, l, threshold and mobility (rppd and rhigh their sheet resistance, width and length,
cap_cmim its area) from one random stream seeded with the sample number, in netlist order. The
script reruns each sample's own deck unchanged, so every device draws the same numbers, and before
the run it ``alter``\ s the devices of one group back to the values they take without mismatch.
Every other device keeps its draw, and three bench devices printed in every run show that the
stream is the same. Switching a group off with ``mm_ok=0`` would not do this, because a device
without mismatch skips its draws and every device after it then draws other numbers.

A group's part of a sample's error is the change that altering it makes to the four adjacent
pairs, read at the ring's crossings for a ring group and in the buffers' own delays (output pairs
less ring pairs) for a buffer group. Each run alters one ring group and one buffer group, so a
sample takes six runs. Each phase buffer's input offset is the differential input that puts its
output at vdd/2, found by DC sweeps of the same deck with the four phase buffers moved off the
ring onto their own inputs at the ring's crossing level (1 mV steps, then 10 uV steps about each
crossing). The groups are these, over all eight ``cml2cmos`` cells:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - ring pair
     - M1 and M2 of each stage (four 4/0.13 um fingers a side in the extracted ring)
   * - ring loads
     - R1 and R2 (rppd, 1/5.5 um)
   * - ring tail
     - M3 (sixteen 2/0.5 um fingers)
   * - varactors and bank
     - MOS varactors, their cmim coupling and rhigh bias, bank capacitors, switches and pull-ups
   * - tracking unit
     - its capacitor, switch, pull-up, ramp and fast drivers
   * - bias
     - every device of ``bias``
   * - buffer pair and tail
     - XM0 to XM2
   * - buffer NMOS mirror
     - XM7, XM8 (1.5/0.13 um)
   * - buffer PMOS loads and mirrors
     - XM3 to XM6
   * - buffer inverters
     - XM9 to XM12
   * - buffer trim
     - XM20 to XM24, XM30 to XM34, XM40 to XM43

The bench's vctrl resistor and PHY loads keep their draws in every run. The tables below come
from the samples of ``signoff sim signoff/ambraq.toml quad --corner ss --samples 20 -j 3`` on the
benches as they stand, split by ``python3 scripts/quad_split.py build/sim/quad-ss --out
build/quad-split -j 2`` (the two steps of ``make quad-split``, run with fewer cores). The split
took 49 CPU minutes for its 120 altered runs and 40 DC sweeps.

Worst adjacent pair at the ring's crossings and at the outputs (degrees; the rows' figures also
take ph180 against ph0), and input offsets of the phase buffers (mV):

======  ====  =======  =====  =====  =====  =====
Sample  Ring  Outputs    ph0   ph90  ph180  ph270
======  ====  =======  =====  =====  =====  =====
1       1.52    13.83    8.9    2.8  -47.1   12.2
2       1.62    15.15   14.3  -33.0   30.4   21.5
3       3.35     4.91   -1.0  -25.8  -18.8   18.2
4       1.66    10.64  -10.1  -44.5    0.3   14.1
5       0.87    16.30   24.9  -19.0    0.9   -6.4
6       2.13     3.66  -21.7   -8.2    6.7    7.6
7       1.68    11.72    7.4  -12.2   12.6  -32.7
8       0.69     9.64  -32.0    6.8   15.5  -16.4
9       1.31    11.19  -35.7   12.0  -18.9    7.8
10      1.28     9.88   12.1   -3.0   22.6  -14.0
11      2.91    12.32    0.2   22.5  -16.5   21.6
12      0.84     5.43  -21.3   -2.4   14.0   -4.2
13      2.17    12.61  -36.6   22.3   -3.5  -56.9
14      0.69    13.64  -34.2    6.3   -2.7   22.7
15      0.43    10.02   16.7  -28.8   -9.1   -3.0
16      0.32    10.95  -29.8  -28.5  -19.5   23.3
17      0.98    10.11  -20.5  -22.7    4.5   19.8
18      3.53    15.38   29.4   24.7  -22.0  -10.5
19      2.93    18.58   33.9  -16.0   10.1  -25.5
20      0.89     1.52   -0.3  -13.8  -12.5   -2.5
mean    1.59    10.88   -4.8   -8.0   -2.6   -0.2
std     0.97     4.34   23.0   19.9   18.3   21.5
======  ====  =======  =====  =====  =====  =====

Shares of each sample's output error (%). A share is the group's part projected on the sample's
four pair deviations, over their sum of squares, so the shares add up to 100% where the parts add
up to the error. None is the pattern without mismatch, and Rest is what the shares leave (at most
4.1%). A negative share is a part that cancels some of the error. Where the error is small, parts
of several degrees cancel, so sample 20 (1.52 degrees) has shares far beyond 100%. Var. is the
varactors and bank, Track the tracking unit, and the columns from B.pair on are the buffer groups.

======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====
Sample  None   Pair  Loads  Tail  Var.  Track  Bias  B.pair  B.nmir  B.pmos   B.inv  B.trim  Rest
======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====
1       -0.0   12.7   -1.6  -0.2   0.1    0.0   0.2    -3.8    77.1    19.0    -6.7     0.0   3.2
2        0.1    6.8   -1.2  -0.2   0.1    0.0   0.0    29.6    41.0    -0.2    23.9    -0.2   0.3
3       -0.0  -58.8   -7.1   0.7  -0.2   -0.0   2.4    67.4    17.6    69.7     6.2     6.3  -4.1
4        0.1   18.4   -3.0  -0.1  -0.0    0.0  -0.6    53.7    45.4   -13.1    -2.8     1.6   0.3
5        0.0    1.9    1.9  -0.0  -0.1    0.0   0.0    13.1    38.5    14.9    30.9     1.6  -2.7
6        0.2    9.8    4.3   0.4   0.1   -0.1  -0.0   124.9     4.1   -31.8   -17.7     6.1  -0.3
7        0.0    6.6    1.6  -0.4  -0.1   -0.0   0.1    37.8    61.3     2.0   -10.8     2.1  -0.3
8       -0.0    6.5   -1.1   0.2  -0.0    0.0   0.1    50.0    51.0   -16.1    11.2    -0.5  -1.3
9       -0.1    0.8    0.5  -0.8  -0.1   -0.0   0.1     6.9    44.3    56.9   -10.2     0.8   0.9
10       0.1    3.5    0.2   1.1  -0.1    0.0  -0.1     5.8    78.8     3.9     7.9    -1.9   0.7
11      -0.1   10.9    4.4   0.1   0.1    0.0  -0.0    41.2    24.0    24.1    -2.1    -2.3  -0.4
12       0.0   11.9   -3.1   0.7   0.1    0.1  -0.3    33.1   -12.5    68.4    -4.5     3.6   2.6
13      -0.0   -8.3   -8.4  -0.2  -0.0   -0.0  -0.4    56.5    12.8    36.3     7.6     1.0   3.0
14      -0.0    5.2   -2.0  -0.4   0.2    0.0   0.0    34.8    55.6    -9.6    17.7     0.7  -2.2
15       0.1    1.4   -2.6   0.5   0.1    0.0  -0.1    72.8    35.1    23.0   -28.3    -2.9   0.9
16      -0.0    0.5    1.8  -0.4  -0.1   -0.0  -0.0    52.2    15.0    51.8   -22.8     2.5  -0.3
17       0.0   -1.0   -1.5  -0.0   0.1    0.0   0.0    18.1    81.4   -24.8    27.7    -1.3   1.3
18      -0.0   19.2   -6.1  -0.1   0.0    0.0  -0.5    20.4    31.9    24.9     8.7     1.7   0.0
19       0.0    8.0    2.9  -0.1  -0.0    0.0   0.4    11.7    50.8    11.8    13.5     1.1  -0.1
20       0.4    8.1  -16.4  -5.1  -1.5    0.2  -0.3  -183.0   311.5   114.9  -125.7    -0.8  -2.2
mean     0.0    3.2   -1.8  -0.2  -0.1    0.0   0.1    27.2    53.2    21.3    -3.8     1.0  -0.0
std      0.1   16.0    4.9   1.2   0.4    0.1   0.6    57.5    65.7    36.7    32.9     2.4   1.9
======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====

Over all 80 pairs the outputs stand 7.88 degrees rms from quadrature, the ring's crossings 1.41
degrees and the buffers' delays 7.59 degrees:

.. list-table::
   :header-rows: 1

   * - Group
     - Part, rms a pair
     - Share of the output variance
     - Share of the ring's or the buffers' variance
   * - none (without mismatch)
     - 0.007 deg
     - 0.0%
     - -0.1% of the ring, 0.0% of the buffers
   * - ring pair
     - 1.35 deg
     - 6.1%
     - 90.0%
   * - ring loads
     - 0.47 deg
     - -0.8%
     - 10.0%
   * - ring tail
     - 0.054 deg
     - -0.1%
     - -0.1%
   * - varactors and bank
     - 0.012 deg
     - 0.0%
     - 0.1%
   * - tracking unit
     - 0.002 deg
     - 0.0%
     - 0.0%
   * - bias
     - 0.041 deg
     - 0.0%
     - -0.2%
   * - buffer pair and tail
     - 3.37 deg
     - 27.2%
     - 28.1%
   * - buffer NMOS mirror
     - 4.76 deg
     - 44.0%
     - 45.8%
   * - buffer PMOS loads and mirrors
     - 2.93 deg
     - 16.0%
     - 18.1%
   * - buffer inverters
     - 2.02 deg
     - 6.9%
     - 7.2%
   * - buffer trim
     - 0.21 deg
     - 0.6%
     - 0.6%

The ring's error is its pair (90%) and loads (10%). The buffers' is every stage of the converter,
with the NMOS mirror first, so a larger input pair alone would not bring the row in. The input
offsets spread by 18 to 23 mV a buffer, and they explain the buffers' part well: a fit of the 80
buffer pair deviations to the differences of the offsets gives 0.232 degrees a mV and leaves 1.92
degrees rms of 7.59 (by hand, from the same runs).

Three resized buffers were tried on the former bench (``doc/failures.rst``, Phase buffer). In the
best of them a 5 mV step on one gate moved a phase by about 1.2 degrees for the pair and 1.6 to
2.1 degrees for each current mirror. Because the ring crosses at only 0.88 V/ns at ss, the row
needs about 2.8 mV of input-referred offset for each buffer from all of its devices, which takes
a larger ring swing or a conversion without current mirrors.

Faults
------

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Caught by
   * - ``tests/faults/duty_taps_swapped.patch``
     - outer tap switches of ``duty_det`` wired to each other's tap
     - ``duty_taps`` on the ``detector`` bench, every corner
