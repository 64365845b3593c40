Crossings
=========

The signed-off corners pair the process with its own supply and passives. The specification's
ranges also allow crossings that no corner makes, so `make crossings` runs each block's shortest
bench once at four of them (``crossings/ambraq_crossings.toml``). CI never runs it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ss_passive_fast
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - ff_passive_slow
     - ff
     - 1.26 V
     - -40 C
     - wcs

Each bench runs at the crossing's own temperature, except where a row of the bench asks for -40
and 125 C (``at = {temp = [-40, 125]}``). Then it runs at both whatever the crossing's own
temperature, and both figures belong to the crossing. The pfd bench (row ``cp_offset``) and the
stage bench (rows ``stage_gain``, ``stage_gain_wp`` and ``track_fast``) are of that kind.

Charge pump and PFD
-------------------

The pfd bench on the present pfd, cp, filter and bias, from one ``make crossings
CROSSING_BENCHES=pfd`` (eight runs of one thread, 400 s in all by ``scripts/bench_times.py``). A
positive offset means up wins.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - Reset overlap
     - Pulse current
     - Static offset (row cp_offset, 20 ps)
   * - ss_cold
     - -40 C / 125 C
     - 0.545 / 0.562 ns
     - 15.69 / 15.00 uA
     - +18.39 / +2.66 ps
   * - ff_hot_low
     - -40 C / 125 C
     - 0.357 / 0.369 ns
     - 18.65 / 17.83 uA
     - -5.31 / +2.29 ps
   * - ss_passive_fast
     - -40 C / 125 C
     - 0.545 / 0.562 ns
     - 19.08 / 18.27 uA
     - +25.03 / +9.24 ps
   * - ff_passive_slow
     - -40 C / 125 C
     - 0.290 / 0.313 ns
     - 16.71 / 16.05 uA
     - -21.64 / -5.37 ps

Row ``cp_offset`` misses at both crossings of passives against transistors, and only at -40 C. The
sign follows the passives: fast passives (ss_passive_fast) make up win and slow ones
(ff_passive_slow) down, so a spread of the resistors and capacitors does not move the up and down
charge alike. A cp whose up and down currents follow one reference, so that such a spread moves
both together, is not built yet (DR36 in doc/design_review.rst), and the misses stand in ``signoff/pending``
(``crossings``). At ss_cold the offset holds with 1.6 ps to spare.

Earlier runs
------------

The benches below ran at the crossings before the ring was drawn, so every ring figure here is of
the schematic ring with estimated wire loads. They have not been run again on the extracted ring.
The first 28 runs come from one ``make crossings`` on the cells of the first loop (stage, pfd, cp,
div, bias, window and buffer benches, one thread each, 25.5 CPU minutes in all). Every bench ran
to its end at every crossing. The stage figures are the least over -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - stage, least A0 (row stage_gain, 1.414)
     - 2.201
     - 2.040
     - 2.110
     - 2.229
   * - stage, slowest fast switch-back (row track_fast, 20 ns)
     - 2.54 ns
     - 1.64 ns
     - 2.11 ns
     - 1.73 ns
   * - cp, Icp at code 16
     - 16.8 uA
     - 21.6 uA
     - 20.7 uA
     - 19.6 uA
   * - cp, up/down mismatch over 0.3 to 0.9 V (3.5%)
     - 1.89%
     - 0.95%
     - 1.00%
     - 1.13%
   * - cp, reference settling after enable
     - 149 ns
     - 87 ns
     - 106 ns
     - 110 ns
   * - div, ratio and 900 MHz input
     - divides
     - divides
     - divides
     - divides
   * - window, vhi and vlo trip
     - 0.809, 0.335 V
     - 0.810, 0.334 V
     - 0.808, 0.334 V
     - 0.894, 0.369 V
   * - bias, load drop and settling
     - 0.472 V, 0.49 us
     - 0.475 V, 0.32 us
     - 0.474 V, 0.35 us
     - 0.523 V, 0.40 us
   * - buffer, row duty_taps
     - met
     - met
     - met
     - met

The first-loop cp missed the 20 ps offset at every crossing, by most at ss_cold (-166.1 ps), where
the gate pass of the source cascode is nearly off at 1.14 V (DR13 and DR24 in
doc/design_review.rst). Those offsets were read at one temperature a crossing.

The cells that replaced the first loop's were then run again at the crossings by their benches
alone, still on the schematic ring:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - stage and window with the new ring and window
     - met
     - met
     - met
     - met
   * - div, row div_fast and both ratios
     - met
     - met
     - met
     - met
   * - bias, load drop and settling from enable (vbn, vbcp)
     - 0.472 V, 0.29 and 0.62 us
     - 0.475 V, 0.12 and 0.18 us
     - 0.474 V, 0.15 and 0.24 us
     - 0.523 V, 0.20 and 0.39 us
   * - buffer, row duty_taps with six cases
     - met
     - met
     - met
     - met
   * - stage with switched bank plates, least gain at wp over -40 and 125 C (row stage_gain_wp, 1)
     - 1.435
     - 1.342
     - 1.391
     - 1.441

The stage and window figures come from ``make crossings CROSSING_BENCHES="stage window"``: every
trip within 4 mV of its tap, the preset within 4.4 mV of 11/24 of vdd, and the least gain at wp
1.366 at ff_hot_low (doc/ring.rst). The div, bias and buffer figures come from one ``make crossings
CROSSING_BENCHES="div bias buffer"``, twelve runs of one thread and 12.6 CPU minutes in all
(``scripts/bench_times.py``). The div bench there is the one with the buffer-fed chain at
1.15 GHz, and the buffer bench the one cut to the six tap cases of row ``duty_taps``, which is now named
``detector``. The bias cell
is the first loop's, and its settling is counted from the enable at 200 ns, where the first table
counts from the start of the run. The stage bench was run once more after the bank's off plates
were switched to vdd (``make crossings CROSSING_BENCHES="stage"``), and every stage row held at all
four, with the least A0 2.040 and the slowest fast switch-back 2.54 ns.
