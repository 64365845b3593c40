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

.. list-table::
   :header-rows: 1
   :widths: 14 40 26 20

   * - Bench
     - What it simulates
     - Rows
     - CPU a run
   * - ``buffer``
     - six ``duty_det`` cells fed by sources of known duty through 400 Ohm into 50 fF, with their
       averagers started at the final value, two clock edges
     - ``duty_taps``
     - 8 s
   * - ``quad``
     - ring with bias, eight buffers and their loads at the loop's preset band and vctrl, trim code
       0, 30 periods at period/100
     - ``quadrature``, ``quadrature_corners``, ``quadrature_stretch``
     - 15 s
   * - ``duty``
     - the ``quad`` circuit with a ``duty_det`` on every phase, the threshold search of each
       detector, then the logic's search on all four trims
     - ``duty``, ``duty_corners``
     - 100 to 108 s
   * - ``buffer_trim``
     - the former buffer bench: duty, trim range and LSB, power and input capacitance at the corner
       frequency and at 720 MHz (``make buffer-trim``)
     - none
     - 72 s

The ring runs at the band and vctrl that ``benches/loop_presets.toml`` gives for the corner's
divide ratio (band 6 at 0.611 V at tt, band 1 at 0.508 V at ss, band 12 at 0.6 V at ff). It starts
from one instant of its oscillation set by ``.ic``, so it needs no kick. That start leaves an offset
on the ring nodes that decays over three to four periods at ss, and it moved the quadrature pairs by
0.5 degrees after twelve periods. The ``quad`` bench therefore reads only the last twelve of its
thirty periods, and the ``duty`` bench the four periods after ten.

Detector taps
~~~~~~~~~~~~~

Row ``duty_taps`` reads ``buffer.det_window_ok``, which is 1 only when all six cases decide right:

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
and ff on the patched copy (``signoff sim signoff/ambraq.toml buffer --corner tt`` after ``patch -p1`` and
``make netlists``).

Quadrature
~~~~~~~~~~

``scripts/quad_measure.py`` takes the rising vdd/2 crossings of the four phases and, for each pair
(0 to 90, 90 to 180, 180 to 270, 270 to 0), the mean delay from an edge of the first phase to the
next edge of the second, in degrees of the ph0 period. ``quad.error_deg`` is the largest deviation
of the four from 90 degrees. A phase that is missing, flat or not periodic fails the run.

Duty trim
~~~~~~~~~

A search through the detector's averaging filter takes about 35 minutes a sample, so the bench
splits each decision in two measurements made in the same sample, and in the same circuit so that
every device keeps its mismatch:

1. With the bias and ring off, each detector reads a DC level through its own filter, and eight
   halvings between 47% and 53% of vdd find the level where it turns, from one clock edge each.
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
     - ``signoff sim signoff/ambraq.toml buffer --corner tt`` (and ``ss``, ``ff``)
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

A ``duty`` run took 91 to 123 s of wall time in this run at ss (tt and ff about 104 s), and
100 to 108 s of CPU at ss on the former detector, of which about 20 s is the threshold search, a
``quad`` run 14.5 s and a ``buffer`` run 8 s. With the fault's three reruns of the ``buffer``
bench, the rows of this part take about 29 CPU minutes in CI: 23 for 13 ``duty`` runs, 5.6 for 23
``quad`` runs and 0.8 for 6 ``buffer`` runs.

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

Quadrature under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

At ss 18 of the 20 samples miss. Without mismatch the pairs agree with 90 degrees to 0.003 degrees,
so the error is all mismatch, and most of it comes from the buffers' input pairs. We ran the deck of
sample 16 at ss (16.7 degrees) by hand four times, each time with the kit's mismatch switched off
(``mm_ok=0``) on every device but one group:

.. list-table::
   :header-rows: 1

   * - Devices keeping their mismatch
     - Quadrature error
   * - ring stages and bias
     - 1.9 deg
   * - input pair and tail of each ``cml2cmos`` (XM0 to XM2)
     - 13.9 deg
   * - single-ended stages of each ``cml2cmos`` (XM3 to XM12)
     - 5.6 deg
   * - trim DAC of each ``cml2cmos``
     - 1.1 deg

Their root sum of squares is 15.2 degrees, close to the 16.7 of the whole sample. The input
pair's offset does not act through the input slope alone, which at 0.98 V/ns (tt) would need about
55 mV to move an edge by 10 degrees. It unbalances the currents into the diode loads and the
mirror, and the slow single-ended node turns that into a delay. In a hand run of sample 16 at tt
the ring's differential crossings stood within 2.3 degrees of quadrature, while the four buffers
delayed their phases by 75.8, 62.1, 65.9 and 66.7 degrees, so a buffer delay of about 66 degrees
(370 ps at 500 MHz) that moves by up to 10 degrees sets the error.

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
     - ``duty_taps`` on the ``buffer`` bench, every corner
