Phases and duty
===============

The four phases come straight off the ring. Stage 1 gives ph0 and ph180 and stage 3 gives ph90
and ph270, each through its own ``cml2cmos`` on the stage's node pair (ph180 and ph270 with the
inputs swapped). Stages 2 and 4
carry the divider feed and three dummies, so all eight ring nodes see two buffer inputs. Each buffer
drives 50 fF of PHY load and about 10 fF of wire, and a ``duty_det`` averages its output and
compares it with a tap of an rppd divider, once a reference cycle. The logic reads the four
``duty_hi`` bits and trims each buffer with a 6-bit sign and magnitude code
(``rtl/ambraq_duty_trim.sv``).

Quadrature is left untrimmed. It depends on the ring's own 45 degrees a stage and on how evenly the
four buffers delay their edges, and nothing in the design corrects it later.

Benches
-------

Three benches hold the rows of this part, and a fourth keeps the buffer's own figures outside CI.
The CPU time of a run of the first three is from the CI run on a clean clone of 328a15a, four
runs at once, and that of ``buffer_trim`` from an earlier run.

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - Bench
     - What it simulates
     - Rows
     - CPU a run
   * - ``detector``
     - six ``duty_det`` cells fed by sources of known duty through 400 Ohm into 50 fF, with their
       averagers started at the final value, two clock edges
     - ``duty_taps``
     - 10 to 12 s
   * - ``quad``
     - ring with bias, eight buffers and their loads at the loop's preset band and vctrl, trim code
       0, 25 periods at period/100
     - ``quadrature``, ``quadrature_corners``, ``quadrature_stretch``, ``quadrature_ring``
     - 26 to 42 s
   * - ``duty``
     - the ``quad`` circuit with a ``duty_det`` on every phase, the threshold search of each
       detector, then the logic's search on all four trims
     - ``duty``, ``duty_corners``
     - 120 to 151 s
   * - ``buffer_trim``
     - the former buffer bench: duty, trim range and LSB, power and input capacitance at the corner
       frequency and at 720 MHz (``make buffer-trim``)
     - none
     - 72 s

The ring runs at the band and vctrl that ``benches/loop_presets.toml`` gives for the corner's
divide ratio (band 6 at 0.611 V at tt, band 1 at 0.508 V at ss, band 12 at 0.6 V at ff). It starts
from one instant of its oscillation set by ``.ic``, so it needs no kick. That start leaves an offset
on the ring nodes that decays over three to four periods at ss, and it moved the quadrature pairs by
0.5 degrees after twelve periods. The ``quad`` bench therefore reads the seven periods after the
eighteenth of its twenty-five, and the ``duty`` bench the four periods after ten. Read over periods
18 to 25 rather than 18 to 30, the worst pair of the outputs reads 0.05 to 0.08 degrees more
(0.631 against 0.549 degrees without mismatch) and that of the ring's crossings 0.06 degrees less
to 0.06 degrees more (ss, without mismatch and samples 1 to 3, each read both ways from one record
of thirty periods, ``signoff sim signoff/ambraq.toml quad --corner ss --samples 3`` on 8ace30e).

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
and ff on the patched copy (``signoff sim signoff/ambraq.toml detector --corner tt`` after ``patch -p1`` and
``make netlists``).

Quadrature
~~~~~~~~~~

``scripts/quad_measure.py`` takes the rising vdd/2 crossings of the four phases and, for each pair
(0 to 90, 90 to 180, 180 to 270, 270 to 0), the mean delay from an edge of the first phase to the
next edge of the second, in degrees of the ph0 period. ``quad.error_deg`` is the largest deviation
of the four from 90 degrees. A phase that is missing, flat or not periodic fails the run.

The deck also writes the ring nodes that feed the phase buffers, and ``quad.ring_error_deg`` is the
same figure taken at their differential zero crossings: ph0 where s1p - s1n rises, ph180 where it
falls, ph90 and ph270 where s3p - s3n rises and falls. It holds row ``quadrature_ring`` (1.5 degrees,
20 samples at ss), the ring's share of the quadrature budget, so a miss of the 3-degree row shows
whether the ring or the buffers must move. The difference between the two figures pair by pair is
the spread of the four buffer delays. ``quad.ring_swing_v`` is the least peak-to-peak swing of those
four nodes over the same periods, which no row reads: 0.313 V at ss without mismatch and 0.303 V in
sample 19 (the quad bench's runs at ss of commit db663b5, read again by the script of this version).

Duty trim
~~~~~~~~~

A search through the detector's averaging filter takes about 35 minutes a sample, so the bench
splits each decision in two measurements made in the same sample, and in the same circuit so that
every device keeps its mismatch:

1. With the bias and ring off, each detector reads a DC level through its own filter, and eight
   halvings between 47% and 53% of vdd find the level where it turns, from one clock edge each.
   The deck is loaded once for the eight: each halving alters the level sources and runs a
   transient of its own from its operating point, with the clock edge at 0.2 ns and the decision
   read 2 ns later.
2. With the ring running and the detector clock held low, each decision of the search is
   ``duty_hi`` = the phase's mean voltage over four whole periods is above that level. The mean is
   what the detector's filter settles to.

The search follows ``ambraq_duty_trim`` exactly: offset binary from 32, each trial bit kept while
``duty_hi`` is low, an end at 0 moved to 1, and an end at 0, 1 or 63 flagged as at the limit. One
transient makes the six decisions and a seventh reading of the trimmed duty: it stops after each
reading, drives the next trial values into the trim sources with ``alter`` and resumes. The first
reading follows ten periods from the ring's start, each later one two periods at its new values,
and each is logged with its window. ``scripts/duty_measure.py`` replays
every decision against the logged means and thresholds and fails the run if one differs from the
logic's rule. It prints the duty of every phase at code 0 and after trim (from vdd/2 crossings in
the windows of the first and the seventh reading),
the value and code chosen, and each detector's threshold. ``duty.error_pct`` is the largest
distance from 50% after trim.

Two things are not simulated. The tracking by one LSB that follows the search is left out, so the
figure is that of the search's end, which lies up to one LSB under the detector's threshold. The
threshold comes from the first clock edge, while in the top the comparator has been clocked for a
long time. Without mismatch at tt the detector turns at 50.00% of vdd after the first edge and at
50.02%, 49.98% and 49.98% after the 2nd, 5th and 20th (``scripts/duty_offset.py --nominal --corner
tt --edges N``). Under mismatch at ss each of 20 cells moved by 0.13 to 0.27 mV (downward) from the
first edge to the fifth, with seeds 1 and 2 (``--count 20 --seed 1``, then with ``--edges 5``), so we
take the first edge as representative. With a 200 ps maximum step the first-edge decision was not repeatable within about
1.5 mV of the threshold, which is why the search runs at 20 ps.

Results
-------

The figures below are from the schematic ring with estimated wire loads, in the CI run on a clean
clone of commit 07918ed, whose ring holds the bank's off plates at vdd through switches. The
command in the last column repeats each.

On the extracted ring (CI run of commit 4f9af4c) the buffers see slower ring edges, and the
untrimmed duty under mismatch at ss spreads to 7.7% off 50%. The trim units of cml2cmos are now
4 um long, so one step moves the duty by 0.248% at ss, and the trimmed duty reads 0.65% at worst
over the ten samples (sample 4), none at the end of its range, and 0.44% without mismatch (ss).
Quadrature reads 0.55 degrees without mismatch (ss) and 18.02 degrees over the 20 samples (19 over
3 degrees), still unmet.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 36

   * - Row
     - Limit
     - Result
     - Run
   * - ``duty_taps``
     - 1
     - 1 at tt, ss and ff (all six cases)
     - ``signoff sim signoff/ambraq.toml detector --corner tt`` (and ``ss``, ``ff``)
   * - ``quadrature_corners``
     - 3 deg
     - 0.25 deg tt, 0.65 deg ss, 0.05 deg ff
     - ``signoff sim signoff/ambraq.toml quad --corner tt --samples 0`` (and ``ss``, ``ff``)
   * - ``quadrature``
     - 3 deg
     - missed: 18.48 deg, 20 samples from 3.41 to 18.48 deg, all over 3 deg
     - ``signoff sim signoff/ambraq.toml quad --corner ss -j 2``
   * - ``quadrature_stretch``
     - 1.5 deg
     - missed: 18.48 deg, all 20 samples over
     - same run
   * - ``quadrature_ring``
     - 1.5 deg
     - missed on the extracted ring: 3.39 deg (sample 19), 20 samples from 0.27 to 3.39 deg, 9 over
       1.5 deg, 0.43 deg without mismatch
     - ``signoff sim signoff/ambraq.toml quad --corner ss --samples 20 -j 4`` on commit db663b5
   * - ``duty_corners``
     - 1.5%
     - 0.23% tt, 0.37% ss, 0.27% ff
     - ``signoff sim signoff/ambraq.toml duty --corner tt --samples 0`` (and ``ff``), ``ss`` from
       the run below
   * - ``duty``
     - 1.5%
     - 0.67% (sample 5), 10 samples from 0.20 to 0.67%
     - ``signoff sim signoff/ambraq.toml duty --corner ss -j 2``

The duty codes before and after trim, without mismatch, from the duty bench's runs on commit
28e22af, before the bank's plates were switched. Code 0 is value 32. A value under 32 is
sign 1 (lowers the duty), and the code column is the 6-bit word driven into ``cml2cmos``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase
     - Duty at code 0
     - Value, code
     - Duty after trim
   * - tt
     - ph0, ph90, ph180, ph270
     - 49.76, 49.71, 49.54, 49.43%
     - 32, 33, 34, 33 (codes 0, 1, 2, 1)
     - 49.75, 49.93, 49.97, 49.65%
   * - ss
     - ph0, ph90, ph180, ph270
     - 50.37, 50.50, 49.88, 50.07%
     - 29, 31, 33, 31 (codes 35, 33, 1, 33)
     - 49.83, 50.05, 50.12, 49.62%
   * - ff
     - ph0, ph90, ph180, ph270
     - 49.17, 49.16, 49.08, 49.02%
     - 35, 36, 37, 36 (codes 3, 4, 5, 4)
     - 49.75, 49.91, 50.01, 49.77%

Without mismatch every detector turns within one search step of 50% of vdd (49.97% at ss, 49.99
and 50.01% at tt and ff). Under mismatch at ss the 40 thresholds spread from 49.47% to 50.27% of
vdd, with a standard deviation of 0.20% (2.3 mV), in the same runs. The untrimmed duty under mismatch reaches 5.8%
off 50% (sample 5). In sample 5 the ph90 trim ends at value 1, the end of its range, where the
logic sets ``cal_fail``, although the duty there ends within 0.33% of 50%. In the CI run of
07918ed it is again sample 5 on ph90 alone that ends at value 1.

In the CI run on a clean clone of 328a15a, with four one-thread runs at once, a ``duty`` run took
120 to 151 s (ss 120 s without mismatch and 123 to 151 s with it, tt 144 s, ff 149 s), a ``quad``
run 26 to 42 s and a ``detector`` run 10 to 12 s. With the fault's three reruns of the ``detector``
bench, the rows of this part took 43 CPU minutes in that run: 29.8 for 13 ``duty`` runs, 11.9 for
23 ``quad`` runs and 1.1 for 6 ``detector`` runs. Before the threshold search loaded its deck once,
it took 43 s of a ``duty`` run at tt (sample 1, by hand; doc/failures.rst, CI time).

The ``buffer_trim`` bench, which no row reads, gives the buffer's own figures without mismatch. It
drives each buffer from a copy of the ring stage's core fed by sine sources, at the corner's
frequency (``signoff sim signoff/ambraq.toml buffer_trim --corner tt``, also ``ss`` and ``ff``, or
``make buffer-trim``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty at code 0
     - Trim range
     - LSB (at the ends)
     - Duty at 720 MHz
     - Power
     - Input capacitance
   * - tt
     - 49.76%
     - 45.49 to 54.24%
     - 0.141% (0.150%)
     - 49.95%
     - 209 uW
     - 3.39 fF
   * - ss
     - 49.87%
     - 44.66 to 55.63%
     - 0.177% (0.194%)
     - 49.94%
     - 186 uW
     - 3.31 fF
   * - ff
     - 49.49%
     - 45.89 to 53.08%
     - 0.116% (0.120%)
     - 49.57%
     - 238 uW
     - 3.48 fF

The CPU times above were measured on the machine that made these runs.

Duty detector
~~~~~~~~~~~~~

``duty_det`` is a StrongARM comparator clocked by ref. Its ``avg`` input is the phase through two
RC sections of about 25 ns each (R1 and C1, R2 and C2), and its ``ref`` input is the selected tap
of an rppd divider through a copy of the same two sections (R7 and C4, R8 and C3). R7 is R1 less
the divider's own source resistance. The copy is there because every clock edge kicks charge from
the pair into both inputs. With equal networks the kick is common mode and settles alike, so the
threshold moves by no more than 0.02% of vdd over the first 20 edges at tt. With the tap on ``ref`` directly, a 12/1 um pair moved
the threshold by 0.4 to 0.7% of vdd over the first few edges (``doc/failures.rst``, Duty detector).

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

On the extracted ring 19 of the 20 samples at ss miss the 3-degree row (1.89 to 18.02 degrees), and
9 miss the ring's own 1.5-degree row (0.27 to 3.39 degrees). Without mismatch the outputs stand
0.55 degrees from quadrature and the ring's crossings keep a fixed pattern of 0.43 degrees, so the
error is nearly all mismatch, and most of it is in the buffers.

Split on the present design
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make quad-split`` runs the quad bench at ss with its 20 samples (``signoff sim
signoff/ambraq.toml quad --corner ss --samples 20 -j 4``), then ``scripts/quad_split.py`` splits
every sample by device group. ngspice draws a sample once, as it reads the deck. Every kit device
takes its w, l, threshold and mobility (rppd and rhigh their sheet resistance, width and length,
cap_cmim its area) from one random stream seeded with the sample number, in netlist order. The
script reruns each sample's own deck unchanged, so every device draws the same numbers, and before
the run it ``alter``\ s the devices of one group back to the values they take without mismatch.
Every other device keeps its draw, and three bench devices printed in every run show that the
stream is the same. Switching a group off with ``mm_ok=0`` would not do this, because a device
without mismatch skips its draws and every device after it then draws other numbers.

A group's part of a sample's error is the change that altering it makes to the four pairs, read at
the ring's crossings for a ring group and in the buffers' own delays (output pairs less ring pairs)
for a buffer group. Each run alters one ring group and one buffer group, so a sample takes six
runs. On sample 19 the eleven groups run one at a time (``--separate``, by hand) moved no part by
more than 0.13 degrees from the paired runs. Each phase buffer's input offset is the differential
input that puts its output at vdd/2, found by DC sweeps of the same deck with the four phase
buffers moved off the ring onto their own inputs at the ring's crossing level (1 mV steps, then
10 uV steps about each crossing). The groups are these, over all eight ``cml2cmos`` cells:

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

The bench's vctrl resistor and PHY loads keep their draws in every run. The tables below come from
``make quad-split`` on commit db663b5, whose script step ended on a fault in the offset sweep. That
was fixed in b63d22d, and the script step ran again with ``--keep`` (``python3 scripts/quad_split.py
build/sim/quad-split --out build/quad-split -j 4 --keep``), which read the 120 finished transient
runs of the same decks again and remade the sweeps. In all it took 92 CPU minutes (24 minutes of
wall time on 4 cores): 16.5 for ``signoff sim`` and 75 for the script's 120 altered runs (about 34 s
each) and its DC sweeps, the first 20 fine sweeps included.

Errors at the ring's crossings and at the outputs (degrees, worst pair), and input offsets of the
phase buffers (mV):

======  ====  =======  =====  =====  =====  =====
Sample  Ring  Outputs    ph0   ph90  ph180  ph270
======  ====  =======  =====  =====  =====  =====
1       1.95    14.31    8.9    2.8  -47.1   12.2
2       2.04    15.55   14.3  -33.0   30.4   21.5
3       2.97     5.30   -1.0  -25.8  -18.8   18.2
4       2.08    11.23  -10.1  -44.5    0.3   14.1
5       1.29    16.70   24.9  -19.0    0.9   -6.4
6       2.58     4.22  -21.7   -8.2    6.7    7.5
7       1.35    11.23    7.4  -12.2   12.6  -32.7
8       0.27     9.27  -32.0    6.8   15.5  -16.4
9       0.89    10.82  -35.7   12.0  -18.9    7.8
10      1.16     9.59   12.1   -3.0   22.6  -14.0
11      2.88    11.84    0.2   22.5  -16.5   21.6
12      0.71     5.70  -21.3   -2.4   14.0   -4.2
13      2.62    12.27  -36.7   22.3   -3.5  -56.9
14      1.10    14.20  -34.2    6.3   -2.7   22.7
15      0.82    10.39   16.7  -28.8   -9.1   -3.0
16      0.73    11.53  -29.8  -28.6  -19.5   23.3
17      0.66    10.71  -20.5  -22.7    4.5   19.8
18      3.14    14.91   29.4   24.7  -22.0  -10.6
19      3.39    18.02   33.9  -16.0   10.1  -25.5
20      1.30     1.89   -0.4  -13.8  -12.5   -2.5
mean    1.70    10.98   -4.8   -8.0   -2.7   -0.2
std     0.96     4.21   23.0   19.9   18.3   21.5
======  ====  =======  =====  =====  =====  =====

Shares of each sample's output error (%). A share is the group's part projected on the sample's
four pair deviations, over their sum of squares, so the shares add up to 100% where the parts add
up to the error. None is the pattern without mismatch, and Rest is what the shares leave (at most
3.4%). A negative share is a part that cancels some of the error. Where the error is small, parts
of several degrees cancel, so sample 20 (1.89 degrees) has shares far beyond 100%. Var. is the
varactors and bank, Track the tracking unit, and the columns from B.pair on are the buffer groups.

======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====
Sample  None   Pair  Loads  Tail  Var.  Track  Bias  B.pair  B.nmir  B.pmos   B.inv  B.trim  Rest
======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====
1        0.5   12.9   -1.8  -0.2   0.1    0.0   0.3    -2.8    76.1    18.7    -6.7    -0.0   3.1
2        3.2    6.7   -1.3  -0.1   0.0    0.0   0.0    29.0    39.9    -0.3    22.8    -0.2   0.3
3       11.0  -53.4   -7.6   0.5  -0.2   -0.0   1.9    60.6    13.5    68.5     3.5     5.2  -3.4
4        5.9   17.4   -2.9  -0.1  -0.0    0.0  -0.6    51.3    42.9   -12.6    -3.1     1.4   0.3
5        0.4    2.1    1.8  -0.0  -0.2    0.0   0.0    13.2    38.2    15.4    29.8     1.6  -2.4
6       15.5   10.9    4.0   0.4  -0.0   -0.1  -0.0   103.2     4.7   -25.5   -18.2     5.4  -0.2
7       -2.3    6.5    1.6  -0.4  -0.1   -0.0   0.0    39.8    63.8     0.7   -11.4     2.1  -0.4
8       -1.6    6.4   -1.2   0.2  -0.0    0.0   0.1    48.6    54.1   -17.2    12.6    -0.5  -1.4
9        0.1    0.1    0.4  -0.7  -0.0   -0.0   0.1     6.0    44.2    58.0    -9.9     0.8   1.1
10      -0.8    3.5    0.3   1.1  -0.1    0.0  -0.1     6.9    79.4     3.9     6.7    -1.7   0.8
11      -0.6   11.0    4.3   0.1   0.1    0.0   0.1    41.5    23.7    24.8    -2.4    -2.2  -0.6
12       2.7   11.1   -3.0   0.6   0.1    0.1  -0.3    26.0    -6.5    70.5    -6.4     3.4   1.9
13      -3.4   -7.9   -9.3  -0.2  -0.1   -0.0  -0.6    58.3    11.7    37.5    10.3     1.1   2.6
14       2.1    5.3   -2.2  -0.3   0.2    0.0   0.0    33.7    53.8    -8.3    17.1     0.7  -2.2
15       3.4    1.4   -2.4   0.5   0.0    0.0  -0.3    68.5    33.8    24.8   -28.0    -2.7   1.1
16       4.6    0.6    1.7  -0.4  -0.1   -0.0  -0.1    49.4    16.0    48.0   -21.6     2.4  -0.4
17       6.2   -1.1   -1.4  -0.0   0.0    0.0   0.1    16.7    75.8   -22.6    25.9    -1.2   1.4
18      -3.9   19.7   -6.4  -0.1   0.0    0.0  -0.4    21.2    32.8    26.2     9.1     1.8  -0.1
19      -0.9    8.2    3.0  -0.0  -0.0    0.0   0.4    11.7    51.5    12.2    13.2     1.0  -0.3
20      23.9   37.9  -23.2  -3.4  -0.4    0.1  -2.2  -118.2   256.8    63.2  -131.6    -0.8  -1.9
mean     3.3    5.0   -2.3  -0.1  -0.0    0.0  -0.1    28.2    50.3    19.3    -4.4     0.9  -0.0
std      6.8   16.7    6.1   0.9   0.1    0.0   0.7    42.9    54.3    30.5    33.9     2.2   1.7
======  ====  =====  =====  ====  ====  =====  ====  ======  ======  ======  ======  ======  ====


Over all 80 pairs the outputs stand 7.95 degrees rms from quadrature, the ring's crossings 1.44
degrees and the buffers' delays 7.62 degrees:

.. list-table::
   :header-rows: 1

   * - Group
     - Part, rms a pair
     - Share of the output variance
     - Share of the ring's or the buffers' variance
   * - none (without mismatch)
     - 0.47 deg
     - 0.7%
     - 5.4% of the ring, 0.1% of the buffers
   * - ring pair
     - 1.36 deg
     - 6.0%
     - 87.3%
   * - ring loads
     - 0.47 deg
     - -0.9%
     - 6.9%
   * - ring tail
     - 0.055 deg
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
     - 0.042 deg
     - 0.0%
     - 0.0%
   * - buffer pair and tail
     - 3.38 deg
     - 27.1%
     - 28.2%
   * - buffer NMOS mirror
     - 4.78 deg
     - 43.8%
     - 45.8%
   * - buffer PMOS loads and mirrors
     - 2.94 deg
     - 16.0%
     - 18.1%
   * - buffer inverters
     - 2.02 deg
     - 6.6%
     - 7.2%
   * - buffer trim
     - 0.21 deg
     - 0.6%
     - 0.6%

The ring's error is its pair (87%) and loads (7%). The buffers' is every stage of the converter,
with the NMOS mirror first, so a larger input pair alone would not bring the row in. The input
offsets spread by 18 to 23 mV a buffer, and they explain the buffers' part well: a fit of the 80
buffer pair deviations to the differences of the offsets gives 0.233 degrees a mV and leaves 1.9
degrees rms of 7.62 (by hand, from the same runs).

This split replaces a table that ran sample 16 of the first-loop ring four times, each with
``mm_ok=0`` on every device but one group. Each of those runs redrew every device after the first
one switched off, so its rows were different samples, and it gave the buffers' input pair and tail
13.9 of 16.7 degrees. With the draws held, the NMOS mirror carries the largest part of the
buffers' error and the input pair and tail the second.

Three resized buffers were tried (``doc/failures.rst``, Phase buffer). The best one holds the first
inverter's input at its trip point with an 8 kOhm feedback rppd and uses a 6/0.18 um pair, 0.2 um
loads and 0.3 um NMOS mirrors on a doubled tail. It brings the row to 9.59 degrees (16 of 20 samples
over 3 degrees; ``signoff sim signoff/ambraq.toml quad --corner ss -j 2``), and the ring's rows
still hold with its load, but row ``duty`` then read 1.567% at ss sample 5 because of a detector
of the former design that turned at 51.75%, so it is not in the project. In that cell a 5 mV step on one gate moves a
phase by about 1.2 degrees for the pair and 1.6 to 2.1 degrees for each current mirror. Because
the ring crosses at only 0.88 V/ns at ss, the row needs about 2.8 mV of input-referred offset for
each buffer from all of its devices, which takes a larger ring swing or a conversion without
current mirrors. The row stays in ``signoff/pending`` with the figure of the cell in the project.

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
