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

Results
-------

All 28 runs below come from one `make crossings` on the cells of the first loop (stage, pfd, cp,
div, bias, window and buffer benches, one thread each, 25.5 CPU minutes in all). Every bench ran to
its end at every crossing. The stage bench runs at -40 and 125 C at each crossing, the others at
the crossing's own temperature.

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
   * - pfd, static phase offset (20 ps)
     - -166.1 ps
     - 27.5 ps
     - -24.2 ps
     - 28.7 ps
   * - pfd, reset overlap
     - 0.52 ns
     - 0.36 ns
     - 0.54 ns
     - 0.28 ns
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

The first-loop cp misses the 20 ps offset at every crossing, and badly at ss_cold, where the gate
pass of the source cascode is nearly off at 1.14 V (DR13, DR24 in doc/design_review.rst). The
static-cascode cp that replaces it carries its own row, cp_offset, at every corner at -40 and
125 C. These crossings are to be run again on it, and until then the crossing stays open in
``signoff/pending`` (``crossings``). Every other block keeps its rows at every crossing.
