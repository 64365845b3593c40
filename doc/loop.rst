Closed loop
===========

The loop bench runs the whole analog top on transistors: the bias cell, the ring with its eight
buffers, both dividers, the PFD, the charge pump, the filter, the window comparators and the four
duty detectors. The logic is not built yet, so the codes that it would leave after band search
(band, Icp code, ratio) are static inputs driven through 1 kOhm, and the trims sit at code 0. The
reference is a 50 MHz pulse with 100 ps edges through 50 Ohm, and each phase drives 50 fF.

Start
-----

Every run starts from the corner's preset in ``benches/loop_presets.toml``: band, Icp code and the
filter voltage (both filter nodes are set by ``.ic``). The flip-flops of the dividers and the PFD
settle from the operating point in a state that depends on tiny disturbances, so the bench first
runs 60 ns with the reference silent and the cp off, and finds the first divider edge after 30 ns.
The main run is the same deck up to that point. Its first reference edge comes ``start_ps`` after
that divider edge and clears the PFD, and the cp is enabled 2 ns later. The phase error at that
first edge is ``loop.start_error_ps``. The same start with ``start_ps = 0`` serves the power bench,
which starts in lock at 600 MHz and averages the supply power from 100 to 300 ns.

Settling
--------

We first expected a 1 ns error to settle to 50 ps in 0.9 us. It does not. With the zero at 250 kHz
and the crossover near 1.25 MHz, the type-II loop overshoots and then creeps back with a time
constant of about 0.6 us, because the charge that the first error put on C1 must be taken off again.
The behavioural loop in the bring-up (swap 0 below) shows the same tail. The loop runs therefore
last 2 us. The largest phase error over the last ten reference cycles is ``loop.phase_error_ps``.

Bring-up
--------

The loop was closed on behavioural blocks first (``spice/behavioural.spice``: an XSPICE oscillator
and divider, and a PFD of XSPICE flip-flops with a B-source charge pump), and each was then swapped
for its transistors with a run after each swap (``make loop-swaps``, bench ``swap`` at tt, 2 us,
start error 2 ns unless noted).

.. list-table::
   :header-rows: 1

   * - Swap
     - Transistor blocks
     - Phase error, last ten cycles
     - Mean offset
     - Run
   * - 0
     - filter
     - 26.8 ps
     - 23.3 ps
     - build/run/lead/swap0
   * - 1
     - filter, bias, cp
     - 71.6 ps
     - 68.9 ps
     - build/run/lead/swap1
   * - 2
     - filter, bias, cp, PFD
     - 38.4 ps
     - 35.1 ps
     - build/run/lead/swap2
   * - 3
     - filter, bias, cp, PFD, dividers
     - 244.6 ps (start error 5.1 ns)
     - -203.4 ps
     - build/run/lead/swap3
   * - 4
     - every block (the loop bench)
     - see below
     - 
     - build/run/lead/loop3-tt

Swap 1 shows the cp behind an ideal 100 ps reset overlap, which is shorter than the transistor PFD
gives and leaves the cp current unsettled. Swap 3 started 5.1 ns off, because the transistor
dividers leave their start state at another time than the behavioural one, and it had not settled
after 2 us. These runs are not repeated in CI.

Run time
--------

A 100 ns piece of the ss loop (600 MHz, ratio 12) took 70 s of CPU, about 160 time points a ring
cycle (build/run/lead/loop100-ss). The whole 2 us run at tt took 27 minutes (build/run/lead/loop2-tt),
inside the 30-minute bound per corner, so the closed loop is simulated whole at every corner and the
two-run substitute is not needed.

LOOP_RESULTS
