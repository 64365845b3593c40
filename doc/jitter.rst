Random jitter estimate
======================

The jitter row asks for at most 12 ps rms of random jitter from 10 kHz to 25 MHz at tt, at every
ratio. ngspice has no periodic noise analysis, and its devices are silent in a transient, so no
simulation here shows random jitter directly. We estimate it instead from two things we can
simulate: how much the ring's phase moves for a small charge put on a ring node at each point of
the cycle (the impulse sensitivity function, ISF), and the noise that each block's devices make at
their bias points (``.noise``). The linearised loop then shapes each source, and we integrate the
result over the row's band. Every figure on this page is such an estimate, and the bench, its
printout and the plot say so. No jitter of a noiseless transient is ever read as random jitter.

The jitter bench (``scripts/jitter_bench.py``, bench ``jitter``) runs at tt for N = 8, 10 and 12,
with the band, Icp table code and vctrl of the ``jitter.tt-N`` preset in
``benches/loop_presets.toml``. The presets come from ``scripts/icp_table.py --presets``: the band
that search selects at tt and the vctrl where the model's ring runs at N x 50 MHz. The equations
are in ``scripts/jitter_budget.py``, with known-answer tests in ``tests/test_jitter_budget.py``.

Method
------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

One transient of the ring with its bias, its eight buffers and their 50 fF loads
(``benches/ring_fixture.sp`` through ``benches/jitter_kick.sp``, extracted ring) puts 20 charge
kicks between s1n and s1p. Each kick is a 20 ps triangle of 0.6 fC, about 1.3% of q_max at N = 10,
and the kicks alternate in sign. They are spaced 2 + 1/16 periods apart, so each lands 1/16 of a
cycle after the one before, the two signs interleave, and the 20 kicks still cover the cycle where
the ring runs 0.5% off its preset. The step is a two-hundredth of a period with the trapezoidal
rule.

The zero crossings of v(s1p) - v(s1n) between kicks are fitted with one offset for each stretch
between kicks, a common half period and rising-to-falling offset, and a cubic drift for the slow
settling of the ring (its period still creeps by about 1 ps over the run). The crossings in the
first 0.75 period after a kick are left out, since the amplitude is still recovering there. The
step of the offset at each kick is its time shift, and

.. math::

   \Gamma(x) = -\frac{2\pi\,\Delta t}{T}\,\frac{q_{max}}{\Delta q}

is positive where a charge into s1p advances the phase. q_max is the node capacitance (from an AC
run at the frozen points below, averaged over the cycle) times the single-ended amplitude of s1p.
A Fourier series of four harmonics through the 20 samples gives Gamma_rms and the mean of Gamma.
Since the kick is differential and the ring symmetric, the mean comes out near zero. Both signs
are compared by fitting the samples as Gamma(x) plus or minus half a difference curve, which is
what a response that is not linear in the charge would show.

Device noise at frozen points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/jitter_stage.sp`` holds the ring's first stage at twelve equally spaced points of one
cycle of the kick run. Its inputs (s4n and s4p) are held at the levels that the transient gives
there, its outputs carry the second stage and the two buffers of stage 1 with their loads, vctrl
is held at the preset, and vbn is held quiet at the bias cell's level from the same transient. A
``.noise`` run with a current source between s1n and s1p as its input gives ``inoise``, the
differential noise current into the node pair in A/sqrt(Hz), from 1 kHz to 1 GHz. Each point's PSD
is split into a white level W (read at the ring's frequency) and a flicker coefficient A, with
S = W + A / f fitted on the relative error up to the ring's frequency.

The outputs sit at their DC levels for the held inputs, not at the transient's levels, so the
frozen points get the pair's and the tail's bias from the inputs right and the load's voltage only
roughly. The loads' noise is thermal and does not depend on it.

Free-running ring
~~~~~~~~~~~~~~~~~

With the ISF sampled at the same twelve phases, the ring's phase noise follows Hajimiri and Lee
(A General Theory of Phase Noise in Electrical Oscillators, on the impulse sensitivity function and
cyclostationary noise sources), with the noise modulation of each point folded into an effective
ISF:

.. math::

   L(f) = N_{st}\,\frac{\overline{\Gamma^2 S_w} + \overline{\Gamma \sqrt{A}}^{\,2} / f}{2\,q_{max}^2\,(2\pi f)^2}

The four stages are alike and their devices independent, so the sum is the first stage's term
times four, by symmetry, rather than a run of each stage.

Loop and the other sources
~~~~~~~~~~~~~~~~~~~~~~~~~~

The open loop G is ``model_loop.open_loop``, the one the model bench uses, with the PFD's sampling
delay of half a reference period. Its terms come from runs of the same bench where they can:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Where it comes from
   * - Kvco
     - the kick run itself: its first level sits 20 mV under the preset vctrl and its last 20 mV
       over it, and ``measure.oscillator_fit`` gives the local Kvco and the vctrl load
   * - Icp
     - the ``rtl/icp_table.svh`` code of the band and ratio times 1.25 uA (the bench fails if the
       preset's code differs from the table's)
   * - R, C1, C2
     - 20 kOhm, 32 pF and 13 fF as drawn, with the measured vctrl load added to C2
   * - N, delay
     - the ratio, and half of 20 ns

Each source enters the loop where it acts:

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Source
     - Noise
     - Shaping
   * - ring
     - L(f) above
     - 1 / (1 + G)
   * - cp
     - ``.noise`` of the cp at the table code with up and down both on, vctrl held at the preset and
       vbcp held quiet (``benches/jitter_blocks.sp``), output current read through a 0 V source.
       The cp is on only for the PFD's reset overlap, measured by ``model_blocks.pfd_run`` (about
       2.1% of the cycle), which keeps that fraction of the white part and its square of the
       flicker part. It is referred to the PFD input by 2 pi / Icp
     - N G / (1 + G)
   * - lpf
     - ``.noise`` of the lpf cell alone at vctrl, loaded afterwards by the measured vctrl load
       through the filter's own impedance from an AC run of the same deck
     - Kvco / f, then 1 / (1 + G)
   * - bias
     - ``.noise`` of the bias cell on vbn, with the ring and its eight buffers at their operating
       point as its load (the kick run's fixture with vctrl held at the preset), into the ring's
       frequency through df/dvbn, which a short run of the ring with vbn forced 5 mV under and over
       the bias cell's level measures; and the bias cell's part of the cp's noise (the cp run again
       with vbcp from the bias cell, less the quiet run)
     - df/dvbn / f, then 1 / (1 + G); the vbcp part as the cp
   * - ref
     - a -150 dBc/Hz floor at 50 MHz, typed in from the plan, since the reference is off chip
     - N G / (1 + G)

Each shaped source is integrated from 10 kHz to 25 MHz and turned into time at the output
frequency. The bench prints the parts as ``jitter.ring_ps``, ``cp_ps``, ``lpf_ps``, ``bias_ps`` and
``ref_ps``, their RSS as ``jitter.rms_ps`` (the row), and beside them the free-running
``ring_l_1mhz_dbc``, ``gamma_rms``, ``gamma_mean``, ``kick_pct``, ``isf_sign_error_pct``,
``q_max_fc`` and ``kvco_mhz_per_v``. It writes ``phase_noise.dat`` (L of each source against
offset) into its run folder.

Results
-------

The table gives the three runs of the jitter bench in the CI run of commit 2c5e180 (``.ci/run`` on
a clean clone), on the extracted ring with the other cells from their schematics, against the
plan's budget. The three runs took 613 CPU seconds together, 505 of them in the kick transients.

.. list-table::
   :header-rows: 1

   * - Part (ps rms)
     - Plan
     - N = 8
     - N = 10
     - N = 12
   * - ring
     - 4
     - 6.65
     - 6.69
     - 6.57
   * - buffers
     - 1.5
     - not included
     - not included
     - not included
   * - cp (the PFD's edges not included)
     - 3 (cp and PFD)
     - 0.77
     - 0.88
     - 0.97
   * - lpf R
     - 2
     - 1.12
     - 1.45
     - 1.75
   * - bias
     - 1
     - 8.05
     - 8.96
     - 9.41
   * - reference
     - none given
     - 0.21
     - 0.21
     - 0.21
   * - RSS, row ``jitter`` (12 ps or less)
     - 5.6
     - 10.53
     - 11.31
     - 11.65

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 8
     - N = 10
     - N = 12
   * - ring, band, vc0, Icp code
     - 398.1 MHz, 11, 0.546 V, 17
     - 499.3 MHz, 6, 0.560 V, 13
     - 604.3 MHz, 3, 0.608 V, 11
   * - Kvco, vctrl load
     - 117.7 MHz/V, 1266 fF
     - 191.0 MHz/V, 1247 fF
     - 280.0 MHz/V, 1198 fF
   * - df/dvbn
     - 892 MHz/V
     - 1237 MHz/V
     - 1598 MHz/V
   * - free-running L(1 MHz)
     - -101.7 dBc/Hz
     - -99.8 dBc/Hz
     - -98.2 dBc/Hz
   * - Gamma_rms, mean of Gamma
     - 0.511, 0.0014
     - 0.505, 0.0010
     - 0.498, -0.0012
   * - q_max, kick
     - 60.4 fC, 0.99%
     - 47.8 fC, 1.26%
     - 39.4 fC, 1.52%
   * - the two signs of kick differ by
     - 9.2%
     - 7.5%
     - 5.5%
   * - cp on
     - 2.13% of the cycle
     - 2.13%
     - 2.13%

The ISF is close to a sine, with an amplitude of 0.68 to 0.70 in the fundamental, 0.17 in the
third harmonic and under 0.006 in the even ones, and its mean is near zero, as the ring's symmetry
asks. The kicks leave no gap wider than 0.49 rad of the cycle. The kicks are 1 to 1.5% of q_max,
and their two signs differ by 9.2, 7.5 and 5.5% as the kick grows from 0.99 to 1.52% of q_max. A
difference that shrinks with size is no charge-squared term, so this check does not show that the
response is linear. Kicks of both signs at the same phases with two charge sizes would, and that
check is not built yet (DR45 in doc/design_review.rst).

The bias is the largest part, and the ring the second (see doc/failures.rst, Bias noise on vbn).
The plot (``doc/plots/phase_noise_tt.png``, from the N = 10 run) suggests that most of the bias
part lies near and above the loop bandwidth. It does not: split by frequency in the design review's
rerun of this bench at tt, 62% of it lay below the loop's corner (DR44). vbn carries about
16 nV/sqrt(Hz) at 1 MHz and 96 nV/sqrt(Hz) at 10 kHz, mostly flicker, and the replica's tail gives
the largest share. The ring's noise is thermal near the loop bandwidth: its flicker term is near
zero here (see below). The row holds at every ratio as the bench computes it, with 0.35 ps to spare
at N = 12, but the loop gain below is too high and the parts left out can only add to it, so the
row is not shown to hold. A run of the bias noise without its load (the bias cell alone) gave 9.9 ps for the bias
and 12.01 ps in all at N = 12 (commit 0df116a).

.. figure:: plots/phase_noise_tt.png

   Phase noise by source in lock at tt, N = 10: an estimate, from the jitter bench in the CI run
   named in doc/datasheet.rst (``make datasheet``). The dotted line is the free-running ring; the
   vertical lines bound the row's band.

What is left out
----------------

The estimate leaves out the following, each of which can only add jitter:

- The buffers' own noise (cml2cmos and its pre-amplifier): no ``.noise`` of the buffer at its
  switching point is run yet. The plan gives them 1.5 ps.
- The PFD's own flip-flops and reset delay: their edge noise is not simulated. The cp part counts
  only the cp's current noise during the reset overlap.
- Flicker noise in the ring whose effect changes sign over the cycle, such as the tail current as
  the pair steers it. The noise modulation from ``.noise`` carries no sign, and the differential
  ISF has a mean near zero, so the ring's flicker term comes out near zero. Most of it would fall
  inside the loop bandwidth, where the loop suppresses the ring.
- The slow part of a kick's phase shift. The stretches between kicks are about one period long, so
  a shift that builds over tens of nanoseconds (the varactors' AC-coupled gates settle with a time
  constant of about 20 ns) is taken as drift.
- The bias noise that reaches the buffers' own tails through vbn, which moves their delay.

Icp is the table code times the nominal LSB. The cp's charge for a phase error is 0.78 to 0.87 of
its DC current, which lowers the loop gain and lets more of the ring and bias noise through near the
loop bandwidth. With 0.87 of the gain the bench's own equations and spectra give 12.22 ps at N = 10
and 12.60 ps at N = 12, and with 0.78 they give 12.99 and 13.40 ps, all over the 12 ps row (DR43,
by calculation, not a run of the bench). Taking the loop from the same pulse charge as the model's
bandwidth rows is not built yet (``jitter_budget`` in ``signoff/pending``).

Running it
----------

``make jitter`` runs the bench at tt for N = 8, 10 and 12 and remakes ``doc/plots/phase_noise_tt.png``
from the N = 10 run. One run takes about 2.7 CPU minutes, most of it the kick transient.
