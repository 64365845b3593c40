Closed loop
===========

The whole analog top on transistors is the bias cell, the ring with its eight buffers, both
dividers, the PFD, the charge pump, the filter, the window comparators and the four duty detectors.
The logic is not built yet, so the codes that it would leave after band search (band, Icp code,
ratio) are static inputs driven through 1 kOhm, and the trims sit at code 0. The reference is a
50 MHz pulse with 100 ps edges through 50 Ohm, and each phase drives 50 fF.

A run of the whole top from a 1.2 ns phase error until it has settled takes over 30 minutes a
corner here (see Run time), so the loop bench makes a settling run in its place at every corner:

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Length
     - Figures
   * - start run
     - the whole top on transistors, reference silent and cp off
     - 60 ns
     - ``loop.preset_mhz``, ``loop.div_delay_ps``, ``loop.div_rise_ps``
   * - settling run
     - bias, PFD, cp, filter and window on transistors, oscillator and dividers behavioural
     - 4 us from a 1.2 ns error
     - ``loop.start_error_ps``, ``loop.phase_error_ps``, ``loop.settle_drift_ps``, ``loop.spur_dbc``

The whole top in lock, which shows that the transistor loop divides by the ratio and corrects with
the right sign, is the agreement bench's transistor run (doc/model.rst, Agreement): rows
``lock_count`` and ``lock_correction`` read it. It runs 16 reference cycles with a reference phase
step after the fifth, so the error takes both signs, and judges each correction on the filter's
settled level. The loop bench's own ten-cycle lock run, which served those rows before, is gone. At
tt it showed the first-loop cp delivering little charge for four to five cycles after its enable (C1
stepped by -85, -64, -47, -4 and +87 uV both from 200 and from 300 ps off).
With the cp of steered drains, whose references stay alive while it is off, that lock run (10 ps
step) gave C1 steps of -91, -137, -112, -83 and -55 uV at tt while the error fell from -352 to -2 ps,
and no correction of the wrong sign at tt, ss and ff (of 6, 5 and 9 decided cycles).

The settling run keeps every block on vctrl and on the PFD inputs as transistors and replaces the
ring, its buffers and the dividers by an XSPICE oscillator that drives a divider by the ratio
(``spice/behavioural.spice``, ``vco_div_behav``). The oscillator is fitted at the corner within the
same bench. Its frequency at the preset vctrl is the top's own free-running frequency from the start
run below, and its slope and vctrl load come from the ring alone in the preset band, 20 mV below and
above the preset (``benches/loop_fit.sp``, printed as ``loop.fit_kvco_mhz_per_v`` and
``loop.fit_cvctrl_ff``). The load enters as a capacitor on vctrl, since the varactors are a large part
of C2. The whole transistor run stays as ``make loop-full`` (bench ``full``), which no row uses.

Charge pump and PFD
-------------------

The cp mirrors its current from the bias cell's vdd/R reference (``vbcp``) through a 6-bit DAC of
1.25 uA units, so Icp times the filter R holds over process and temperature. Each leg is a mirror
with a cascode whose gate sits at a static reference (``vcp``, ``vcn``), and the leg is steered at
the cascode drain by two transmission gates, one to ``out`` (vctrl) and one to a dump node. The
mirror and cascode never switch, so a pulse carries the full current from its first edge and no
mirror node ever floats. The references stay biased while ``en`` is low, and ``en`` only forces both
legs into the dump. The first reference cycle after enable carries 98.1% of the settled charge at tt
(``enable_first_cycle_pct``, cp bench), where the earlier cp delivered little charge for its first
four to five cycles.

The dump node is held at vctrl by a unity-gain buffer, so the drain node carries no charge to vctrl
when a leg is switched over. At ss, -40 C and 1.14 V neither a gate-driven NMOS nor a PMOS pair
covers vmid, so the buffer is a folded cascode with a bulk-driven PMOS pair: the gates sit at vss
and vctrl and the dump drive the n-wells. Each input needs its own n-well in layout. The cp loads the
dump with the output resistance of both legs, which holds the buffer's loop gain to about 40. In a DC
sweep of the cp alone with both legs dumping (a deck run by hand at ss and ff at -40 and 125 C, and
at tt), the dump stays within 5 mV of vctrl from 0.5 to 0.7 V except at ff and 125 C, where it is
up to 15 mV high, and it is 17 to 42 mV high at 0.35 V, where the bulk-driven pair runs out of gain.

The two passes of a leg overlap at both edges, so the drain node never floats: ``out`` closes on
``up`` and opens after the copy of ``up`` taken from ``upb`` two gates later, and the dump does the
reverse. With break-before-make passes the drain node ran up to 0.14 V from vctrl for some 80 ps at
each edge, and the static offset reached 52 ps over the corners. The remaining offset comes from the passes
themselves, and it moves with their size. The source leg's PMOS passes are 5 um and the others 1 um,
because at ss and -40 C the source drain node sits 0.2 V above vctrl, where only the PMOS conducts.

The pfd bench drives the PFD and cp at code 16 into the filter with three cycles in lock, a cycle
with the reference 1 ns ahead and one with the divider 1 ns ahead. The charge of the two later lock
cycles, against the charge of the 1 ns lead, gives the static offset, and ``pfd.offset_ps`` is its
magnitude (row ``cp_offset``). A positive offset means up wins. The row is held at code 16. The
offset grows with the code, because the pass drops grow with the current: the same deck at tt and
27 C, run by hand with the code changed, gives 14.5 ps at code 32 and 34.6 ps at code 63.

.. list-table:: ``signoff sim signoff/ambraq.toml pfd --corner C --at temp=-40,125`` (tt, ff); crossing ss_cold of ``make crossings CROSSING_BENCHES=pfd`` (ss)
   :header-rows: 1

   * - Corner
     - Temperature
     - Reset overlap
     - Pulse current
     - Static offset
   * - tt
     - -40 C / 125 C
     - 0.393 / 0.413 ns
     - 18.3 / 17.7 uA
     - -3.2 / -11.7 ps
   * - ss, 1.14 V
     - -40 C / 125 C
     - 0.545 / 0.562 ns
     - 15.69 / 15.00 uA
     - 18.39 / 2.66 ps
   * - ff, 1.26 V
     - -40 C / 125 C
     - 0.290 / 0.313 ns
     - 21.1 / 20.4 uA
     - -18.7 / -5.9 ps

The tt and ff rows come from the runs made when this cp landed. The ss row comes from the crossing
ss_cold, whose pfd bench at -40 and 125 C runs exactly the ss corner (ss devices and passives at
1.14 V). It reads 18.39 ps at -40 C where the first ss run read 16.7 ps, so the tt and ff rows may
also have moved a little since, and they have not been run again.

The cp bench (``signoff sim signoff/ambraq.toml cp --corner C``) gives 20.25 uA up and 20.19 uA down
at code 16 at tt, and an up/down mismatch over 0.25 to 0.75 of vdd of 1.08% at tt, 1.37% at ss and
1.11% at ff at code 16. At code 63 it is 4.86% at tt, 2.68% at ff and 11.5% at ss, where the source
drain node sits high enough at the top of the sweep to take the source cascode out of saturation.
No row holds code 63 yet.

The planted fault ``tests/faults/cp_source_three_quarters.patch`` draws the source mirror MPO1 at
72 of its 96 um, so up delivers about 0.75 of down. On the patched copy the pfd bench at tt and
-40 C reads 397.6 ps of offset (``signoff sim signoff/ambraq.toml pfd --corner tt --at temp=-40``
after ``make netlists``), and row ``cp_offset`` catches it. CI runs this fault, which reruns the
short pfd bench; fault ``cp_unit_half_width`` (doc/model.rst), which reruns the model bench at three
corners, runs with ``--release`` only.

At the crossings of ``crossings/ambraq_crossings.toml`` the pfd bench runs at -40 and 125 C
(``make crossings CROSSING_BENCHES=pfd``, doc/crossings.rst gives all eight runs). It misses the
20 ps of ``cp_offset`` at both crossings of passives against transistors at -40 C: +25.03 ps with
ss devices, bcs passives and 1.14 V (ss_passive_fast), and -21.64 ps with ff devices, wcs passives
and 1.26 V (ff_passive_slow). At 125 C the same crossings read +9.24 and -5.37 ps. The sign follows
the passives, and both misses stand in ``signoff/pending`` (``crossings``) until the up and down
currents follow one reference (DR36). The cp bench at the crossings, run before the ring was drawn,
gave a first cycle after enable of 97.3 to 100.5% of the settled charge and a code-16 mismatch of
1.2 to 2.1%.

Divider
-------

div2 is a TSPC divide-by-2, and div456 a synchronous counter by 4, 5 or 6 of kit flip-flops. The div
bench drives two chains from inverters at 600 and 900 MHz, and a third as the ring does: a ring
node pair at 1.15 GHz, the highest band-0 frequency (band 0 runs fastest at ff and -40 C), drives
the divider feed cml2cmos and its dummy, and the buffer drives div2. ``div.fast_ok`` is 1 when div2
divides by exactly 2 and the chain by exactly the ratio over 240 input cycles (row ``div_fast``, held
at ff). It reads 1 at ff (``signoff sim signoff/ambraq.toml div --corner ff``, ratio 8) and at ss
(ratio 12, 125 C).

Start
-----

Every run starts from the corner's preset in ``benches/loop_presets.toml``: band, Icp code and the
filter voltage (both filter nodes are set by ``.ic``). The flip-flops of the dividers and the PFD
settle from the operating point in a state that depends on tiny disturbances, so the bench first
runs 60 ns with the reference silent and the cp off, and finds the first divider edge after 30 ns.
The next run is the same deck up to that point. Its first reference edge comes a set time after
that divider edge and clears the PFD, and the cp is enabled 2 ns later. That time is ``start_ps`` (1150 ps) for the settling run, which makes its own start run on the
behavioural divider. The phase error at the first edge is ``loop.start_error_ps``. The same start with ``start_ps = 0`` serves the power bench, which starts in
lock at 600 MHz and averages the supply power over the four reference cycles from 100 to 180 ns at a
40 ps step. With the cp of steered drains, the ring with switched bank plates, the resized duty
detectors and the Icp table of this version it reads 3.77 mW at tt and ratio 12 (the CI run on a
clean clone of commit 07918ed; ``signoff sim signoff/ambraq.toml power --corner tt`` repeats it),
against 3.72 mW on the first loop over 100 to 300 ns at 10 ps.

The power run also splits the analog power by the groups of the plan's budget table. The script
writes a copy of the top into the run folder in which each group's blocks take their supply from
a net of their own, fed from vdd through a 0 V source, and the deck averages each source's current
over the same cycles: ring, buffers (the eight ``cml2cmos``), bias, dividers, pfd and cp, window
and detectors, as ``ring_mw`` and so on. ``other_mw`` is what the supply gives outside these
groups. An instance on vdd that is in no group stops the run.

.. list-table:: Power at tt, ratio 12, against the plan's budget (``signoff sim signoff/ambraq.toml power --corner tt`` on commit 0fc99f4; logic from ``flow.py power`` in the same run)
   :header-rows: 1

   * - Group
     - Power
     - Budget
   * - Ring
     - 1.563 mW
     - 3.5 mW
   * - Eight buffers
     - 1.703 mW
     - 3.0 mW with the pre-amplifiers
   * - Bias
     - 0.178 mW
     - 1.2 mW for these five groups
   * - Dividers
     - 0.053 mW
     -
   * - PFD and cp
     - 0.195 mW
     -
   * - Window
     - 0.018 mW
     -
   * - Detectors
     - 0.062 mW
     -
   * - Analog in all
     - 3.771 mW
     - 7.7 mW
   * - Logic
     - 4.240 mW
     - 0.5 mW (``logic_power`` in ``signoff/pending``)
   * - Total
     - 8.011 mW
     - 8.2 mW; row ``power`` at most 14 mW

The presets come from ``scripts/icp_table.py --presets``, which writes them with the Icp table from
the model bench's parameters at tt, ss and ff: at each corner's own temperature the band that
search selects at the ratio's frequency, its table code, and the vctrl at which the model's ring
runs at that frequency. The start run prints the top's frequency at the preset as
``loop.preset_mhz``: 504.08 MHz at tt for 500 MHz, 603.72 MHz at ss for 600 MHz and 400.34 MHz at ff
for 400 MHz (same CI run). On the first-loop
ring the top's free-running frequency at a given vctrl was not repeatable between runs (at tt in
band 6, 478 MHz at 0.600 V and 498 MHz at 0.611 V), which stands open in ``signoff/pending``
(``lock_point``).

The ring's frequency follows the stage's poles as follows. The stage is not a single pole, so the
ring does not run at its -3 dB frequency. It runs near wp, where one stage lags 45 degrees. The
model bench takes wp from a chain of extracted stages driven at the ring's own swing, and that wp
lies within 0.60% of the ring at tt, 0.54% at ss and 0.54% at ff over bands 0, 7 and 15 (row
``ring_from_stage``; ``signoff sim signoff/ambraq.toml model --corner C -j 1 --out
build/sim/model-C``, doc/model.rst). The small-signal wp of an AC run lies 5.2% under the ring at
tt, 2.5% at ss and 7.5% at ff, more where the stage's gain is highest (doc/ring.rst gives wp and
the gain at wp at every corner).

Settling
--------

We first expected a 1 ns error to settle to 50 ps in 0.9 us. It does not. With the zero at 250 kHz
and the crossover near 1.25 MHz, the type-II loop overshoots and then creeps back, because the
charge that the first error put on C1 must be taken off again. The whole transistor loop at tt
creeps back with a time constant of about 0.6 us, and the settling run with about 1.0 us at tt and
1.1 us at ss. At 3 us it still read 43.1 ps at ss (27.8 ps at tt, 11.1 ps at ff), so the settling
run lasts 4 us, where it reads 35.4 ps at ss. What is left by then is mostly a static offset of 24 ps
at tt, 35 ps at ss and -12 ps at ff, against 2.7, 12.6 and -13.5 ps for the whole loop. The divider
output of the settling run was a 30 ps bridge edge 1 ps after the oscillator's, while the PFD of the
whole loop sees div456's own edge, and the PFD's delay follows its input slew. So the bench now takes
the divider's delay after ph0 and its 10-90% rise time from the top's own start run at the corner
(median over the divider edges after 30 ns) and gives them to the behavioural divider. At tt that is
568 ps and 127 ps, and the settling run's offset moved from 24.7 ps to -9.6 ps (the whole loop
gave 2.7 ps). The duty detectors clock on ref in the top. With the four of them on ref in the
settling run the offset at tt read -8.9 ps against -9.6 ps without, and the run took 11.7 minutes
instead of 4.3, so the bench leaves them out (``signoff sim`` of the loop bench at tt, and the same
settling deck by hand without the detectors). The largest phase error over its last ten reference cycles is
``loop.phase_error_ps``. Its maximum time step is 100 ps, since every edge that
the PFD sees comes from a source or an XSPICE bridge, whose breakpoints set the steps at the edges.
At tt, with the divider counting the oscillator's own digital edges, a run at 50 ps stayed within
5 ps of a run with a 10 ps step and a bridged divider over the 2 us that the latter lasted. The
same settling deck at tt (8ace30e, run by hand from the loop bench's run folder) read an offset of
9.458 ps at 100 ps against 9.475 ps at 50 ps, a largest error of 9.501 against 9.558 ps, a drift of
0.035 against 0.063 ps and a spur of -51.83 dBc both ways, in 71,411 time points against 107,296;
at 200 ps the offset read 10.106 ps, for about the same CPU time as at 100 ps.

A worst error alone passes an error that is still sweeping, say from +45 to -45 ps over the last ten
cycles. So ``loop.settle_drift_ps`` gives the change of the mean error from the first five to the
last five of those cycles, and row ``settle_drift`` holds it at 5 ps. At tt it reads 0.032 ps (CI run of
07918ed).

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

In the first session that closed the loop, a 100 ns piece of the ss loop (the loop deck cut to
100 ns and run through ``signoff sim`` at ss) took 70 s of CPU, about 160 time points a ring cycle,
and a whole 2 us run at tt took 27 minutes alone. The machine of later sessions is slower, and so, by
its bench times, is the CI machine. Here one ring run at tt and -40 C takes 15.5 minutes alone (``signoff sim`` of the ring
bench), and the 60 ns start run of the top takes about 4 minutes, because the operating point needs
source stepping and the ring starts up from its kick. A first CI run stopped each whole loop run at
its 50-minute bound. Its three loop runs held a core for 150 minutes within 67 minutes of wall time,
so signoff ran more than two runs at once. A 2 us run of the whole loop on the extracted ring at tt
(``make loop-full CORNER=tt``, bench ``full``) took 1 h 16 min on one core (DR33).

The step of the top's start and lock runs was checked once at tt against the 10 ps runs that the
bench used before (``signoff sim signoff/ambraq.toml loop --corner tt`` at each step, one run alone
on this machine):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Start run
     - Lock run
     - Free-running ph0
     - Phase error, cycles 1 to 6
     - C1 steps, cycles 1 to 5
     - Correction errors
   * - 10 ps
     - 3.2 min
     - 5.2 min
     - 497.86 MHz
     - -352, -270, -207, -156, -132, -160 ps
     - -85.0, -63.4, -47.0, -3.3, +87.5 uV
     - 1
   * - 20 ps
     - 0.8 min
     - 3.2 min
     - 497.70 MHz
     - -352, -262, -193, -136, -107, -129 ps
     - -84.9, -63.4, -47.0, -3.2, +88.3 uV
     - 1
   * - 40 ps
     - 0.5 min
     - 1.9 min
     - 497.07 MHz
     - -352, -235, -144, -59, -1, -5 ps
     - -84.9, -63.4, -47.0, -2.8, +97.6 uV
     - 0

At 40 ps the ring runs 0.16% slow, which over ten reference cycles moves the phase error by up to
130 ps, so that step changes the correction figure. At 20 ps the error stays within 31 ps of the
10 ps run and every count and correction figure is the same, so the start and lock runs use 20 ps.
The settling run is unchanged (24.45, 24.58 and 24.70 ps at 10, 20 and 40 ps). The power bench
runs at 40 ps and averages over four reference cycles in lock from 100 ns (3.729 mW at tt against
3.72 mW over 200 ns at 10 ps), in 1.8 minutes.

An earlier attempt with the whole 2 us loop at 40 ps gave no saving: a tt run took 2520 s for
51,367 time points at 4.5 Newton iterations a point, and the phase error over the last ten cycles
read 14.6 ps against 4.0 ps.

The two runs in place of the whole one take 8.3 minutes at tt at the 20 ps step, one run alone on
this machine: 0.8 minutes for the start run, 3.2 for the lock run, 0.3 for the fit and 3.9 for the
4 us settling run with its own start run (11.2 minutes at 10 ps).

With the cp of steered drains, and before the lock run left the bench, the loop bench took 12.7,
14.0 and 14.6 minutes of wall time at tt, ss and ff at the 10 ps step, each run on a core of its own
with one other run beside it.

CI
~~

``.ci/run`` gives ``signoff run`` one one-thread run for every core that the CPU quota of its
cgroup allows (``scripts/ci_cores.py``), eight on an 8-core machine. At the design review of the
finished specification, ``signoff run`` on ``signoff/ambraq.toml`` took 29.3 minutes of wall time
and 165 CPU minutes with eight runs at once, against 51.7 minutes with four, for the same verdict
and figures, and ``signoff/ring.toml`` took 48 s (DR50).

signoff starts its runs in the order of the rows of the limits file, each bench with the first row
that reads it, and the own rows of ``signoff/ambraq.toml`` come after every locked row, whatever
the order of the ``[[bench]]`` entries and their ``minutes``. We checked this on a throw-away
configuration whose command benches only slept: reordering the benches, adding an own row on the
long bench, and including an own file ahead of the limits file each left the order as it was, and
runs queued behind a busy core started as soon as one came free. So nothing in the configuration
starts the long agree and flow runs earlier, and they set CI's wall time from late in the run.
Every long bench is bounded at 20 minutes a run (``minutes = 20``).

The CI run on a clean clone of commit 1807aee (``CI=true HOME=$(mktemp -d) bash .ci/run``, eight
runs at once) took 37.5 minutes of wall time in all, of which ``signoff run`` took 35.5 minutes on
``signoff/ambraq.toml`` (32.6 for the rows, 2.8 for the three faults' reruns) and 47 s on
``signoff/ring.toml``. Its runs took 218.7 CPU minutes: agree 2247 s, duty 2714 s, ring 1660 s,
loop 1529 s, model 1402 s, quad 585 s, jitter 617 s, flow 385 s, power 358 s, pfd 288 s, div
246 s, stage 148 s, buffer 75 s, logic 74 s, buffer_tran 67 s, detector 33 s, the fault reruns
450 s and the ring configuration 242 s. The longest run was agree at ff, 13.6 minutes. It started
19 minutes into the run, behind the runs of the rows before it, and it ended the rows' part. Both
the wall time and the CPU sum are over what CI aims at (30 minutes and 200 CPU minutes), and the
duty bench, whose seven readings now run a transient each from the ring's kick, took 2714 s
against 1543 s in the CI run of commit 390b8a2 (four runs at once there) (``signoff/pending``, ci_time).

signoff keeps no CPU time, so while it runs ``scripts/bench_times.py watch`` reads /proc once a
second and keeps, for every run folder, the CPU time of the process that signoff started there and
of all below it. After each configuration ``.ci/run`` prints the runs, wall time and CPU time of
every bench and of each fault's reruns, and the longest run. At its end it prints its own wall time
and the CPU time of everything it waited for. A run's CPU time may read up to one second short,
because what it spends after the last reading is lost.

Results
-------

The loop bench in the CI run on a clean clone of commit 07918ed (cp of steered drains, ring with
switched bank plates, presets in ``benches/loop_presets.toml``); ``signoff sim
signoff/ambraq.toml loop --corner C`` repeats each column. The Kvco and vctrl load are those that
the settling run's oscillator is fitted with, and the last four columns belong to the settling run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, Icp code, vc0
     - Preset frequency
     - Fitted Kvco, vctrl load
     - Divider delay, rise
     - Start error
     - Phase error, last ten cycles
     - Mean offset
     - Spur
   * - tt, 500 MHz
     - 6, 13, 0.497 V
     - 504.08 MHz
     - 215.9 MHz/V, 976 fF
     - 565 ps, 127 ps
     - 1200.2 ps
     - 17.3 ps
     - 17.3 ps
     - -47.8 dBc
   * - ss, 600 MHz
     - 2, 9, 0.541 V
     - 603.72 MHz
     - 378.6 MHz/V, 923 fF
     - 652 ps, 174 ps
     - 1200.2 ps
     - 8.7 ps
     - 8.7 ps
     - -46.8 dBc
   * - ff, 400 MHz
     - 14, 18, 0.594 V
     - 400.34 MHz
     - 111.5 MHz/V, 918 fF
     - 548 ps, 93 ps
     - 1200.3 ps
     - 16.6 ps
     - 16.6 ps
     - -54.8 dBc

Before the bank's plates were switched the settling run read 14.8, 3.2 and 16.5 ps at tt, ss and
ff (CI run of 420a85a). The mean offsets of 8.7 to 17.3 ps lie within the 20 ps that row
``cp_offset`` holds for the pfd bench.

With the earlier cp the settling run gave 24.5, 35.4 and 12.3 ps over its last ten cycles at tt, ss
and ff, with mean offsets of 24.3, 34.7 and -12.3 ps. The settling run's offset is not the pfd
bench's (-3.2 to -11.7 ps at tt, -18.7 to -5.9 ps at ff over -40 to 125 C), because its divider edge
is a stiff 30 ps bridge edge into the PFD while the reference comes through 50 Ohm, and the PFD's
delay follows its input slew. Fitting that edge to the div bench is open (``settle_drift``).

The whole transistor loop, run for 2 us in the first session (then the loop bench, now ``make
loop-full``), gave 4.0 ps at tt, 15.8 ps at ss and 16.8 ps at ff over its last ten cycles, with
mean offsets of 2.7, 12.6 and -13.5 ps and spurs of -55.5, -53.8 and -59.1 dBc. It settles faster
than the settling run, and its offsets are smaller. We have not found why yet. The slow state of
``lock_point`` and the slow cp start are the first places to look.

On the repaired loop (cp of steered drains, linear varactor, window on vctrl, bank plates switched
to vdd) the whole transistor loop at tt ran once for 2 us from a start error of 1216 ps (``make
loop-full CORNER=tt`` on commit 07918ed, that is ``signoff sim signoff/ambraq.toml full --corner
tt``, 39 CPU minutes). Over its last ten cycles it gave a largest phase error of 19.3 ps, a mean
offset of -11.0 ps, a drift of the mean error of 8.5 ps and a spur of -49.5 dBc, at 499.96 MHz.
The settling run at tt gives 17.3 ps, +17.3 ps and 0.032 ps over the last ten of its 4 us (CI run of
07918ed). So the two agree on the size of the error but not on the sign of the offset, 28 ps
apart, and the whole loop, which stops at 2 us, is still creeping back there by about 8 ps over
ten cycles, where the settling run has had twice the time. Before the bank's plates were
switched, the same run (commit 3162300) gave 21.1 ps, -15.0 ps, 6.4 ps and -50.0 dBc against the
settling run's 14.8 ps and -9.6 ps. Where the settling run's offset comes from, beyond its fitted
divider edge, is not yet shown.

On the extracted ring, with the presets and Icp table made again from it, the settling run gives
9.6, 8.9 and 17.0 ps over its last ten cycles at tt, ss and ff, mean offsets of +9.5, +8.8 and
+17.0 ps, drifts of 0.063 ps at most and spurs of -51.8, -46.6 and -55.1 dBc (CI run of 4f9af4c).
The presets are band 6, code 13 and 0.559 V at tt (N = 10), band 0, code 9 and 0.485 V at ss
(N = 12) and band 15, code 19 and 0.542 V at ff (N = 8).

The whole transistor loop ran once on the extracted ring at tt for the design review of the
finished specification (``make loop-full CORNER=tt``, 2 us, 1 h 16 min on one core, DR33 in
doc/design_review.rst). From a start error of 1216.8 ps it overshot to +388 ps at 0.54 us, and over
its last ten cycles it read 49.8 ps at most and +44.0 ps on average, still falling by 6.2 ps. So it
had not settled within its run, and it meets the 50 ps only at the edge. The settling run, from
1200.2 ps, overshoots to +586 ps at 0.5 us, half again as far, reads 43.3 ps at 1.94 us where the
whole loop reads 40.8 ps, and settles to 9.4 ps by 4 us, with its vctrl 5.2 mV above the whole
loop's at the end. A whole-loop run started near lock from the settling run's state, and a settling
run fitted until its overshoot and its error at 2 us agree with the whole loop's within 20%, are
not built yet (``settle_offset`` in ``signoff/pending``).

The spur is that of a noiseless run, taken from the time error of the ph0 edges at 50 MHz over the
last 20 reference cycles, and it says nothing of random jitter. ``doc/plots/lock_settle_tt.png``
shows the settling run at tt on the extracted ring, from the CI run named in doc/datasheet.rst
(``make datasheet``). No plot of the whole transistor loop on the extracted ring is made yet.
