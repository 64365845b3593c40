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

The presets are the average vctrl of an earlier loop run at the same corner, once locked. A start
from the ring bench's figures was 4% off in frequency and had not settled after 2 us. The start run
prints the frequency at the preset as ``loop.preset_mhz``. The free-running frequency at a given
vctrl has not been repeatable between runs of the top: at tt in band 6 we saw 478 MHz at 0.600 V,
498 MHz at 0.611 V and 521.5 MHz at 0.668 V, and two tt runs from different starts locked at
500 MHz with average vctrl of 0.611 V and 0.670 V. The ring holds some state that we have not found
yet, and it stands open in ``signoff/pending`` (``lock_point``).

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
     - swap 0 at tt
   * - 1
     - filter, bias, cp
     - 71.6 ps
     - 68.9 ps
     - swap 1 at tt
   * - 2
     - filter, bias, cp, PFD
     - 38.4 ps
     - 35.1 ps
     - swap 2 at tt
   * - 3
     - filter, bias, cp, PFD, dividers
     - 244.6 ps (start error 5.1 ns)
     - -203.4 ps
     - swap 3 at tt
   * - 4
     - every block (the loop bench)
     - see below
     - 
     - loop at tt

Swap 1 shows the cp behind an ideal 100 ps reset overlap, which is shorter than the transistor PFD
gives and leaves the cp current unsettled. Swap 3 started 5.1 ns off, because the transistor
dividers leave their start state at another time than the behavioural one, and it had not settled
after 2 us. These runs are not repeated in CI.

Run time
--------

A 100 ns piece of the ss loop (600 MHz, ratio 12, the loop deck cut to 100 ns and run through
``signoff sim`` at ss) took 70 s of CPU, about 160 time points a ring cycle. A whole 2 us run at tt
took 27 minutes alone on the machine and 32 minutes with three corners side by side. The 60 ns start
run costs more than its length suggests, because the operating point needs source stepping and the
ring starts up from its kick.

A larger time step does not help. With the deck's maximum step at 40 ps instead of 10 ps (the loop
bench through ``signoff sim`` at tt and ss, with four runs side by side on the machine), a tt run
took 2520 s for 51,367 time points at 4.5 Newton iterations a point, and the phase error over the
last ten cycles read 14.6 ps against 4.0 ps. The step stays at 10 ps.

A first CI run on the CI machine stopped each loop run at the 50-minute bound, while the benches of
a few minutes passed. Its three loop runs alone held a core for 150 minutes within 67 minutes of
wall time, so signoff ran more than two runs at once. We read that as more one-thread runs than
cores: signoff starts one for every CPU that a machine shows, and the CI machine has two cores.
``.ci/run`` now gives ``signoff run`` as many cores as the CPU quota of its cgroup allows
(``scripts/ci_cores.py``), and the long benches have time bounds of at least four times their CPU
time alone (ring 60 minutes, loop 150, power 60). On two cores the whole run takes at least half
its CPU time, about 67 minutes for the 134 CPU minutes of the last run on eight cores. A longer run
or a slower corner would need the two-run substitute (behavioural ring and dividers for the
settling, ten reference cycles on transistors).

Results
-------

With the presets in ``benches/loop_presets.toml`` (the loop bench through ``signoff sim``, and the same
figures again from CI's ``signoff run`` on a clean clone):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, Icp code, vc0
     - Preset frequency
     - Start error
     - Phase error, last ten cycles
     - Mean offset
     - Spur
   * - tt, 500 MHz
     - 6, 16, 0.611 V
     - 497.9 MHz
     - 1201.6 ps
     - 4.0 ps
     - 2.7 ps
     - -55.5 dBc
   * - ss, 600 MHz
     - 1, 12, 0.508 V
     - 598.0 MHz
     - 1201.4 ps
     - 15.8 ps
     - 12.6 ps
     - -53.8 dBc
   * - ff, 400 MHz
     - 12, 16, 0.600 V
     - 396.3 MHz
     - 1201.7 ps
     - 16.8 ps
     - -13.5 ps
     - -59.1 dBc

The spur is that of a noiseless run, taken from the time error of the ph0 edges at 50 MHz over the
last 20 reference cycles, and it says nothing of random jitter. ``doc/plots/lock_tt.png`` shows the
tt run (``scripts/plot_lock.py``), and ``doc/plots/tuning_tt.png`` the tuning curves of the ring
bench at tt and 27 C (``scripts/plot_tuning.py``), both made by ``make plots``.
