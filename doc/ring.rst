Ring oscillator
===============

The ring is four ``ring_stage`` cells in a loop with one inversion (``spice/ring.spice``). Each stage
is an NMOS pair with rppd loads of about 1.5 kOhm and an NMOS tail mirrored from the replica bias, so
the swing is held at 0.5 V. Every output carries a varactor on vctrl, a 4-bit binary cmim bank with
NMOS switches, and one tracking unit. There is no fixed capacitor on the outputs any more: the
varactor's own capacitance takes its place.

Varactor
--------

The first loop tuned with an NMOS whose gate sat on the output and whose source and drain sat on
vctrl. It only inverted while the output sat a threshold above vctrl, so its C-V bent over at both
ends of the window and the local Kvco at the window edges fell to 0.09 of the mid value at tt.

Each output now carries three devices in parallel:

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Device
     - Size
     - Connection and role
   * - ``MVN``, ``MVP`` (sg13_lv_pmos)
     - 22u / 1u, 4 fingers
     - gate on the output, source, drain and n-well on vctrl. It sits in accumulation and slides
       towards depletion as vctrl rises, which gives the linear middle of the curve.
   * - ``MNN``, ``MNP`` (sg13_lv_nmos, rfmode=0)
     - 1.5u / 1u
     - gate on the output, source and drain on vctrl. It inverts near vlo and lifts the slope there.
   * - ``MAN``, ``MAP`` (sg13_lv_nmos, rfmode=0)
     - 1.6u / 1u
     - gate AC-coupled through a 120 fF cmim (``CAN``, ``CAP``) and held at vdd by about 170 kOhm
       of rhigh (``RAN``, ``RAP``). It leaves inversion near vhi and lifts the slope there.

Note that the n-well of the PMOS sits on vctrl, so its junction to the substrate is part of the
vctrl load. All three devices see the ring outputs as AC ground at loop frequencies, so vctrl sees
their whole capacitance.

Bank
----

The bank's units are 17 fF of cmim each (1, 2, 4 and 8 units). When a bit is off, its plate is held
at vdd by a PMOS of 0.15u / 2u whose gate is the bit. Switched fully on, it is about 134 kOhm at tt
and 145 kOhm at ss (operating point of the device alone at 10 mV), about 80 times the 1.7 kOhm that
the largest bit presents at wp. The earlier pull-ups (0.3u / 0.5u, gate on the bit) were tens of
kOhm, the order of the bit's own reactance, and made every off bit a lossy RC. The same 0.15u / 2u
device connected as a diode carried only nanoamperes near vdd less a threshold, so after a start
or a band step the off plates crept up for microseconds and the ring's frequency crept with them
(doc/failures.rst, Agreement of the filter charge).

Window
------

The window is set from the new curve as fractions of vdd, and the window comparators, the preset and
the benches use the same fractions:

.. list-table::
   :header-rows: 1

   * - Point
     - Fraction of vdd
     - At 1.2 V
   * - vlo
     - 7/24
     - 0.350 V
   * - vmid
     - 11/24
     - 0.550 V
   * - vhi
     - 15/24
     - 0.750 V

The ring bench keeps them as ``.param vlo={0.291667*vdd}`` and so on, and the model bench reads them
from there. In ``vctrl_window`` the comparators take vhi from tap 15 and vlo from tap 7 of the
24-unit ladder, and the preset divider has 13 units above its output and 11 below. The comparator
inputs now sit on vctrl directly. Their former 25 kOhm and 1 pF filters put about 1.9 pF on vctrl,
and a filter node of only 40 fF took the StrongARM kickback and moved the trip points by 40 to
50 mV. The window bench (``signoff sim signoff/ambraq.toml window --corner CORNER``) gives, with
the targets at the corner's supply in parentheses:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V
     - ss, 1.14 V
     - ff, 1.26 V
   * - vhi trip (V)
     - 0.7518 (0.7500)
     - 0.7124 (0.7125)
     - 0.7871 (0.7875)
   * - vlo trip (V)
     - 0.3506 (0.3500)
     - 0.3327 (0.3325)
     - 0.3686 (0.3675)
   * - preset into 32 pF (V)
     - 0.5497 (0.5500)
     - 0.5211 (0.5225)
     - 0.5796 (0.5775)
   * - vctrl load at vmid (fF)
     - 26.0
     - 26.7
     - 25.5
   * - kickback on 32 pF (mV)
     - 0.12
     - 0.11
     - 0.13

The load is that of both comparators and the preset switch. The old input filters gave 1884 fF at
tt. The bench runs with Gear integration, because with the trapezoidal rule the ss run stopped at
2.73 us on a timestep too small.

At the four crossings of ``crossings/ambraq_crossings.toml`` (``make crossings
CROSSING_BENCHES="stage window"``) the trips stay within 4 mV of their taps and the preset within
4.4 mV of 11/24 of vdd. The least gain at wp there is 1.366 (ff, 125 C, 1.14 V).

Results
-------

Every figure below is from the schematic with estimated wire loads of 3 fF a ring node and
the bank's earlier 3.3 um units, before the ring was drawn. The drawn ring's figures, with its
extracted wiring and 3.0 um units, are in doc/layout.rst (Extraction and the loop).

Stage bench
~~~~~~~~~~~

The stage bench drives one stage from another, loads it with the next stage and two buffer inputs,
and runs an AC analysis at vmid in bands 0 and 15. It prints wp, the frequency where the stage lags
45 degrees, and the gain there (``stage.gain_wp``, row ``stage_gain_wp``, at least 1). The figures
come from ``signoff sim signoff/ambraq.toml stage --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - A0
     - wp band 0 (MHz)
     - wp band 15 (MHz)
     - Gain at wp, band 0
     - Gain at wp, band 15
   * - tt
     - -40
     - 2.668
     - 761.9
     - 311.7
     - 1.743
     - 1.800
   * - tt
     - 125
     - 2.140
     - 749.2
     - 320.1
     - 1.427
     - 1.441
   * - ss
     - -40
     - 2.784
     - 726.2
     - 270.8
     - 1.805
     - 1.871
   * - ss
     - 125
     - 2.201
     - 697.6
     - 275.2
     - 1.464
     - 1.477
   * - ff
     - -40
     - 2.677
     - 814.0
     - 362.6
     - 1.755
     - 1.807
   * - ff
     - 125
     - 2.148
     - 805.3
     - 373.4
     - 1.434
     - 1.449

The gain at wp is 0.65 to 0.67 of A0, not the 0.707 of a single pole, because the stage has more
than one pole.

Ring bench
~~~~~~~~~~

The ring bench runs every band at vlo and then at vhi, with two settling and two counted periods at
each, and predicts each band's period from the band before. It prints the range at the window edges
and the least overlap of neighbouring bands. The bands run in pairs, one transient from the kick for
bands 0 and 1, one for 2 and 3 and so on, and the odd band of a pair follows the even one with bit 0
switched on while the run is stopped; each level's run stops once its two counted periods lie
within it (``benches/ring.sp``). In its first form every band had a transient of its own, which
took a sixth more CPU time. On the extracted ring at tt (``signoff sim signoff/ambraq.toml ring
--corner tt`` on 8ace30e with and without the change) the even bands read within 0.02% of their own
transients, and the odd bands within 0.025% at vlo and 0.02 to 0.16% faster at vhi, where they run
20 to 25 ns later after the kick, while the varactor gates' coupling capacitors settle (doc/model.rst,
Agreement); the least overlap read 7.84% against 7.78% at -40 C and 11.18% against 11.15% at 125 C.
Switching units off within a transient was tried and dropped: an off unit pulls its plates up
through 140 kOhm, far slower than two periods, and band 8 read 1.0% low at vlo after band 7 (doc/failures.rst,
CI time). The figures below come from ``signoff sim signoff/ambraq.toml ring --corner CORNER`` on
the schematic ring with one transient a band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Band 15 slowest (MHz)
     - Band 0 fastest (MHz)
     - Least overlap (%)
   * - tt
     - -40
     - 311.8
     - 937.2
     - 6.76
   * - tt
     - 125
     - 294.9
     - 861.2
     - 10.14
   * - ss
     - -40
     - 273.5
     - 893.3
     - 5.74
   * - ss
     - 125
     - 258.4
     - 810.0
     - 8.27
   * - ff
     - -40
     - 360.5
     - 1002.2
     - 8.20
   * - ff
     - 125
     - 339.2
     - 922.8
     - 12.41

Band 0 reaches 810.0 MHz at ss and 125 C, above the plan's 720 MHz for the schematic, and band 15
comes down to 360.5 MHz at ff and -40 C, under the plan's 370 MHz. The least overlap is 5.74% at ss
and -40 C.

Kvco and vctrl load
~~~~~~~~~~~~~~~~~~~

No row reads the local Kvco of every band or the vctrl load, so they come from their own bench,
``benches/ring_curves.sp``, run by ``make kvco`` (and ``make ring-curves`` for the plot). It steps
vctrl 20 mV either side of vlo, vmid and vhi in every band and takes the vctrl load from the charge
that the vctrl source delivers over three 40 mV steps in band 0. At tt and 27 C
(``signoff sim signoff/ambraq.toml ring_curves --corner tt``, 364 s):

.. list-table::
   :header-rows: 1

   * - Band
     - Kvco at vlo (MHz/V)
     - at vmid
     - at vhi
   * - 0
     - 612.7
     - 552.2
     - 556.9
   * - 7
     - 249.0
     - 206.3
     - 186.7
   * - 15
     - 120.2
     - 93.8
     - 83.8

Over every band, corner and temperature (``make kvco``, and the same bench at tt and 27 C), the
least ratio of edge to mid Kvco and the vctrl load of the eight outputs are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Least edge/mid Kvco
     - Load at vlo (fF)
     - at vmid
     - at vhi
   * - tt
     - -40
     - 0.870
     - 1089
     - 873
     - 700
   * - tt
     - 27
     - 0.876
     - 1158
     - 910
     - 734
   * - tt
     - 125
     - 0.934
     - 1275
     - 985
     - 791
   * - ss
     - -40
     - 0.801
     - 1028
     - 830
     - 660
   * - ss
     - 125
     - 0.868
     - 1198
     - 937
     - 751
   * - ff
     - -40
     - 0.943
     - 1155
     - 915
     - 746
   * - ff
     - 125
     - 0.966
     - 1360
     - 1029
     - 824

A run takes about 6 CPU minutes on the schematic.

On the extracted ring with the tails' substrate ties, at tt and 27 C (``make ring-curves``, 959 s
for the ring_curves run), the local Kvco reads as follows. The least edge-to-mid ratio over every
band is 0.873, and the vctrl load is 1295, 1046 and 868 fF at vlo, vmid and vhi. No other corner
has been run on the extracted ring with this bench.

.. list-table::
   :header-rows: 1

   * - Band
     - Kvco at vlo (MHz/V)
     - at vmid
     - at vhi
   * - 0
     - 465.4
     - 405.2
     - 385.5
   * - 7
     - 229.7
     - 190.3
     - 172.1
   * - 15
     - 129.3
     - 102.0
     - 89.0

.. figure:: plots/tuning_tt.png

   Tuning curves of every band of the extracted ring, loaded by its eight cml2cmos buffers, at tt
   and 27 C, 20 mV either side of vlo, vmid and vhi (``make ring-curves``). The dotted lines are
   vlo and vhi as the window bench's comparators trip at tt in the same target (0.351 and
   0.752 V).

Loop follow-up
--------------

The new varactors load vctrl with about 0.95 pF at vmid, more than the 0.64 pF that C1/50 asks for
with C1 at 32 pF, so the drawn C2 is only 13 fF and C2 is mostly the load (C1/34). Without any
cmim on vctrl the loop bench's operating point failed at ss, which is why those 13 fF stay. The Icp
table and the loop presets come from the model bench's parameters at tt, ss and ff
(``scripts/icp_table.py --runs ... --presets benches/loop_presets.toml``). At a fixed output
frequency Kvco has no band term, so each entry is set from the local Kvco at vmid at the ratio's
frequency, in the band that search selects at each corner at -40 C, the corner's own temperature
and 125 C. The codes run from 12 to 20.

The presets are the selected band, its code and the vctrl where the model's ring runs at the ratio's
frequency:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - N
     - Band
     - Icp code
     - vc0 (V)
   * - loop, tt
     - 10
     - 6
     - 15
     - 0.511
   * - power, tt
     - 12
     - 4
     - 13
     - 0.617
   * - loop, ss
     - 12
     - 2
     - 12
     - 0.554
   * - loop, ff
     - 8
     - 14
     - 20
     - 0.598

With this table the model bench (``signoff sim signoff/ambraq.toml model --corner CORNER``) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth (MHz)
     - Least margin (deg)
     - Loop gain at vlo
     - at vmid
     - at vhi
     - kvco_edges
   * - tt
     - 1.18 to 3.03
     - 60.9
     - 1.33 to 1.48
     - 0.94 to 1.04
     - 0.64 to 0.71
     - 0.838
   * - ss
     - 1.43 to 3.38
     - 58.5
     - 1.42 to 1.46
     - 0.99 to 1.02
     - 0.71 to 0.73
     - 0.841
   * - ff
     - 1.25 to 2.66
     - 61.3
     - 1.44 to 1.48
     - 0.99 to 1.01
     - 0.73 to 0.75
     - 0.891

The ss line comes from a copy of the model bench whose band-15 sweep lasts 64 ns, because the bench's
own 44 ns sweep leaves too few periods near vlo on the new, slower band 15 and its fit stops.

The loop bench (``signoff sim signoff/ambraq.toml loop --corner CORNER``) runs with these presets
and the 13 fF C2:

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset frequency (MHz)
     - Fitted Kvco (MHz/V)
     - Fitted vctrl load (fF)
     - Phase error (ps)
     - Spur (dBc)
     - Count errors
     - Wrong-sign corrections
     - Time (s)
   * - tt
     - 502.4
     - 217.7
     - 960
     - 0.92
     - -47.9
     - 0
     - 2 of 10
     - 758
   * - ss
     - 603.1
     - 381.7
     - 909
     - 39.5
     - -46.5
     - 0
     - 3 of 10
     - 663
   * - ff
     - 399.2
     - 155.1
     - 874
     - 2.59
     - -51.4
     - 0
     - 1 of 6
     - 751

Every start error is 1200.3 ps. The presets put the top within 0.5% of its target before the
loop closes. The wrong-sign corrections are the cp's start after enable (``lock_correction`` in
``signoff/pending``), and the 39.5 ps at ss is the present cp's static offset there.

The loop gain still spans about two to one over the window, although the local Kvco at the edges is
0.8 to 0.9 of the mid value. The ring's frequency is nearly straight in vctrl, and at a fixed output
frequency the loop sees the varactor's slope dC/dvctrl, which goes as Kvco / f^2. In band 0 at tt
the band runs at 696 MHz at vlo and 912 MHz at vhi, so dC/dvctrl at vlo is about 1.5 times that at
vmid and 0.75 times at vhi. A flat dC/dvctrl needs a frequency curve that bends down, with edge Kvco
near 0.76 (vlo) and 1.3 (vhi) of the mid value.

We tried resized varactors on band 0 with vctrl ramped from 0.3 to 0.8 V over 40 ns, in hand runs of
the ring fixture (local slopes from a parabola through the half-periods within 40 mV; not a bench).
The spread is the largest over the smallest dC/dvctrl of vlo, vmid and vhi:

.. list-table::
   :header-rows: 1

   * - PMOS, NMOS slice, AC slice, its cmim
     - tt 27 C: edge/mid Kvco
     - spread
     - ss -40 C: edge/mid Kvco
     - spread
   * - 22u, 1.5u, 1.6u, 9u (this design)
     - 0.94
     - 2.11
     - 0.81
     - 1.46
   * - 16u, 2.5u, 3.5u, 13u
     - 0.83
     - 1.27
     - 0.54
     - 1.40
   * - 19u, 2u, 2.8u, 12u
     - 0.98
     - 1.57
     - 0.66
     - 1.16
   * - 18u, 1.5u, 3.5u, 13u
     - 1.07
     - 1.57
     - 0.73
     - 1.21

The NMOS slice's threshold moves with temperature and process, so a sizing that flattens
dC/dvctrl at tt lowers the edge Kvco at vlo at ss and -40 C. The last line was also run through the
Kvco bench on a copy of the cell (``ring_curves`` at tt and 27 C, and at ss and -40 C), over all 16
bands:

.. list-table::
   :header-rows: 1

   * - Sizing
     - tt 27 C: least edge/mid Kvco
     - largest dC/dvctrl spread
     - ss -40 C: least edge/mid Kvco
     - largest dC/dvctrl spread
   * - this design
     - 0.876
     - 1.97
     - 0.801
     - 1.36
   * - 18u, 1.5u, 3.5u, 13u
     - 1.033
     - 1.44
     - 0.722
     - 1.48

Its bands cover about the same frequencies (band 0 from 682 to 905 MHz, band 15 from 304 to 343 MHz
at tt), and its vctrl load is 1194, 972 and 784 fF at vlo, vmid and vhi at tt. It has not been run at
ff or at 125 C, nor through the ring, model and loop benches, so this design keeps the sizing above.

Band step with switch-back
--------------------------

When drift tracking has ramped the tracking unit fully on, the logic steps the band code by one and
asserts ``fast`` for that reference cycle, so the unit switches off through its fast drivers while
bit 0 of the bank switches on. The ring should then keep its frequency. The ``fast_select`` bench
checks this on transistors (``make fast-select``, or ``signoff sim signoff/ambraq.toml fast_select
--corner C``). No row reads it, so it stays out of CI.

It takes the ring fixture of the model bench (the extracted ring, its bias, the eight buffers and
their 50 fF loads) and adds the codes through 1 kOhm with 100 ps edges. The fixture opens with a
title line, so it can't be included in a deck, and ``scripts/fast_select_measure.py`` joins it with
``benches/fast_select.sp``, runs ngspice and reads the record. The ring sits in band 6 with vctrl
held at 0.559 V through the fixture's 90 Ohm, the tt preset at ratio 10, at every corner. The run
starts from an operating point with ``track`` high, so the unit is fully on, as the starved driver
leaves it at the end of a ramp, and then steps through:

.. list-table::
   :header-rows: 1

   * - From (ns)
     - Band
     - Unit
     - What is read
   * - 0
     - 6
     - on
     - start, then the period before the kept step
   * - 30
     - 7
     - kept on
     - kept step
   * - 60
     - 6
     - on
     - the period before the switch-back
   * - 100
     - 7
     - switched off, ``fast`` high for 20 ns
     - switch-back
   * - 370
     - 6
     - off
     - the period before the plain step
   * - 410 to 440
     - 7
     - off
     - plain step

Each figure is read on s1p - s1n from the last six periods before and after its step. A read fails
if its period still moves by 1% of a band step from one half to the other, or, after the
switch-back, if it starts less than five time constants after ``fast`` falls. The phase is the lag
of the ring's edges behind a clock that keeps the period before the step, 1 us after it. The run
holds 270 ns of the switch-back and 30 ns of the kept and plain steps, and the rest is extrapolated
at the settled period, so the phase is an estimate of what the loop must take out, not a closed-loop
figure. A positive lag means the ring has slowed down. The unit share is the period that the unit
adds in band 6 over the period that bit 0 adds with the unit off, both from settled reads, since the
period follows the node capacitance.

``make fast-select`` on commit 6888065, extracted ring, band 6 at 0.559 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.14 V, 125 C
     - ff, 1.26 V, -40 C
   * - Switch-back: before, after (MHz)
     - 475.87, 474.93
     - 411.41, 412.54
     - 540.80, 537.56
   * - Switch-back: step (%)
     - -0.197
     - +0.273
     - -0.600
   * - Switch-back: largest period change (ps)
     - -32.1
     - -32.1
     - +43.6
   * - Switch-back: phase after 1 us (ps)
     - +2009
     - -2624
     - +5999
   * - Unit kept on: step (%), largest period change (ps)
     - -3.779, +82.6
     - -3.986, +101.0
     - -3.539, +67.9
   * - Unit kept on: phase after 1 us (ps)
     - +37766
     - +39825
     - +35361
   * - Plain step: step (%), largest period change (ps)
     - -4.170, +87.8
     - -4.420, +107.4
     - -3.842, +71.8
   * - Plain step: phase after 1 us (ps)
     - +41671
     - +44172
     - +38397
   * - Unit share
     - 0.953
     - 1.059
     - 0.846
   * - Settling after ``fast`` falls (ns)
     - 29.4
     - 43.8
     - 20.9
   * - Largest move of vbn (mV)
     - +7.9
     - +7.8
     - +8.0
   * - CPU (s)
     - 148
     - 139
     - 227

The switch-back leaves 0.2 to 0.6% of frequency step where a band step alone gives about 4%, so the
unit takes out 85 to 106% of bit 0. The phase that the switch-back costs comes from that rest. Read
by hand from the same records, the lag at the end of the 270 ns is 568, -630 and 1610 ps at tt, ss
and ff, of which the residual step gives 532, -738 and 1614 ps. The ring runs fast while ``fast`` is
high and slow after it falls, and the two nearly cancel (36, 108 and -4 ps).

At tt the unit lies within 5% of bit 0. At ss it is 6% over and at ff 15% short, so a faithful copy
of a bank unit is still needed there.

The model bench reads the unit at 0.60, 0.73 and 0.43 of a bank unit, far below these shares. It
reads the unit over the 12 ns after switching it on, with ``fast`` still high, and the rising edge
of ``fast`` lifts vbn by about 8 mV (doc/failures.rst, Fast edges kick vbn). In our records the
periods from 2 to 14 ns after ``fast`` rises run 0.32, 0.20 and 0.36 of a band step short of the
settled value at tt, ss and ff. Taken off our shares, that gives 0.63, 0.86 and 0.48, so most of the
gap is the reading, not the unit. The model bench also takes the unit in band 7 and the bank unit
from a fit over bands 0, 7 and 15, which we did not repeat here.

The deck keeps the fixture's Gear integration with trtol at 15. With the default the steps fall to
about half the 40 ps cap and a third are rejected, which doubles the run. In hand runs of the
bench's deck with a 110 ns schedule at tt, trtol 15 read every period 0.33% longer than the default
and 0.45% longer than the trapezoidal rule, while the band steps agreed within 0.7% and the unit
share within 0.005. The absolute frequencies above are therefore about 0.4% low. Every node also
carries 10 GOhm to ground (rshunt), because without it the ss run stopped at the plain step back to
band 6 on a timestep too small in the bias ladder, with the trapezoidal rule as well as with Gear at
trtol 15. The ff run takes 227 CPU seconds, over the 3 minutes that we aimed for, because the
switch-back must wait five of the ss time constants.

Only band 6 at one vctrl was run, at the corners' own temperatures. The crossings and other bands
were not run.
