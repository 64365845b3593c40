Logic
=====

The logic runs entirely on the 50 MHz reference, which is also the APB clock. It starts the bias,
finds the bank code, closes the loop, watches it for lock and slips, keeps vctrl inside its window
as the die drifts, and trims the duty cycle of the four phases. When enabled, its self-test
monitor then checks the frequency and the duty of the running PLL. Only one piece lives in another
clock domain: a Gray counter clocked by the divided clock ``div``. Registers that change only on an
APB write, and the blocks that idle in lock, are clocked through the kit's latch clock gate. The
RTL is in ``rtl/``, one module a file, under the top ``ambraq_logic``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Function
   * - ``ambraq_sequencer``
     - bias wait, band search, then the closed loop; restarts
   * - ``ambraq_gray_counter``
     - free-running 10-bit Gray count of ``div``, in the ``div`` domain
   * - ``ambraq_gray_sync``
     - that count captured on the falling edge of ref and decoded to binary
   * - ``ambraq_band_search``
     - binary search over the 16 bands and the nearer-band count
   * - ``ambraq_lock_detect``
     - slip count, lock and sticky loss of lock
   * - ``ambraq_drift``
     - drift tracking with the tracking unit and band steps
   * - ``ambraq_duty_trim``
     - successive approximation, then tracking, of one duty trim (four instances)
   * - ``ambraq_monitor``
     - self-test monitor of the divided-clock count and of each phase's duty
   * - ``ambraq_regs``
     - APB registers, and Icp from its constant table or the override
   * - ``ambraq_clock_gate``
     - the kit's ``sg13g2_lgcp_1`` in synthesis, a latch and an AND in simulation

Start-up and band search
------------------------

After reset the sequencer raises ``bias_en`` and waits 50 reference cycles (1 us). During that wait
it holds ``fast`` high with ``track`` low, so the tracking unit settles at its off end before any
frequency is counted.

Band search then raises ``vc_preset``, which holds vctrl at vmid with the cp off, and gives the
preset another 50 cycles. Each step of the search counts the divided clock over 64 reference
cycles. The divided clock runs at f/N, so a ring exactly on target gives a count of 64 at every
ratio. We start at band 8 and keep each trial bit while the count is above 64 (the ring is still
too fast, so a slower band is wanted). After the four steps, the result and its neighbour one band
slower bracket the target. One of them was counted in the search, and one more count is taken on
the other. The band whose count lies nearer 64 is chosen (DR25), so the target lies within half a
band step of vmid. For example, with band 6 at 516 MHz and band 7 at 484 MHz at vmid and a target
of 500 MHz, the search ends on band 6, counts band 7, and keeps whichever is nearer. Ties go to the
faster band. A count resolves 1/64 of the target (1.6%), which is well under the 8 to 9% of a band
step. Every band change is followed by 8 cycles before the next count, for the ring and the
synchroniser.

The whole search takes about 410 cycles (8.2 us). When it is done the band is handed to drift
tracking, ``vc_preset`` falls and ``cp_en`` rises, and ``icp`` follows the table code of the band
and ratio (see Registers).

Crossing from the divided clock
-------------------------------

The counter in the ``div`` domain increments a binary register and keeps a registered Gray copy,
so nothing decoded crosses. Two flops on the falling edge of ref capture it, and the reference
side decodes it to binary. Gray code moves one bit per ``div`` edge, and at 150 MHz at most three
edges fall in one reference cycle, so a capture that meets a moving bit reads one of two
neighbouring counts. The search's counts and the slip counter both use this one synchroniser.

Lock and loss of lock
---------------------

From cp enable the lock detector keeps the difference between the captured divided-clock count
and the number of reference cycles. In lock the loop aligns the rising edges of ``div`` with the
rising edges of ref, so the capture on the falling edge of ref sits half a period (10 ns) away from
any edge that moves, and jitter can't make the count alternate. The detector runs in 32-cycle
windows. A window is clean when the difference held exactly and neither ``vhi`` nor ``vlo`` was
set. ``locked`` rises at the end of the second clean window in a row. After that, any change of
the difference (a single slip) sets ``lol`` and drops ``locked``, and the windows start again.
``lol`` stays set until it is cleared through CONTROL or by a restart. STATUS shows the slip count
since cp enable, and reads 0 while the cp is off (bias wait and band search).

A ratio write, or a write of the restart bit, clears ``locked`` and ``lol``, keeps the bias on and
goes back to band search. The ratio register takes the value of the ``ratio_pin`` input on the
first clock after reset, so the pin gives it its reset value without a pin-dependent reset.

The sequencer also times the lock. A counter starts at reset and again at every restart, and if
lock has not been declared with the cp enabled within 2000 cycles (40 us, twice the lock-time row),
``cal_fail`` is set until the next restart. The loop locks in about 11 us, so by 40 us it has
failed. For example, a cp that delivers no charge leaves vctrl at vmid, so neither comparator
trips and no band step is ever refused, and the ring stays at its band's vmid frequency, up to half
a band step off the target. Where that leaves the ring more than about one count in 64 from the
target, the slip count moves in nearly every window, lock never comes, and only the timeout reports
it. Closer than that, two windows can hold clean, so ``locked`` and then ``ready`` rise and the
timeout stops. Only ``lol`` then reports the fault, at the first slip. Lock seen in the cycle after
a restart is the old lock, so the sequencer counts lock only with the cp enabled.

Drift tracking
--------------

Drift tracking waits for lock, or for 250 cycles (5 us) after cp enable if lock never comes, so it
does not chase vctrl while the loop pulls in from vmid. Then it acts when ``vhi`` or ``vlo`` has
been set for 16 consecutive cycles. ``vhi`` asks for a faster ring, ``vlo`` for a slower one.

If the tracking unit is on the wrong side (``track`` high while a faster ring is wanted, or low
while a slower one is wanted), we flip ``track``. The unit ramps over about 20 us through its
starved driver, and the loop follows. We then give it ``track_time`` cycles (1000 by default) to
reach its end. If the need is still there after that, the unit is at its end and the band steps
by one toward the need: down for ``vhi``, up for ``vlo``. In that same cycle ``track`` flips and
``fast`` is high, so the unit jumps to its other end through its fast drivers (a few ns) while the
bank changes by one LSB, and the total capacitance holds. The ramp then repeats.

A step asked for past band 0 or 15 is refused, the band stays where it is, and ``cal_fail`` is set
until the next search. That is the case of a ring that can't reach the target at all (DR6).

The need is taken from known levels only. An unknown ``vhi`` or ``vlo`` in simulation fails both
branch tests of the drift logic, so the state holds (the persistence count included) rather than
being counted as a step toward an unknown band (DR38).

No real vctrl can trip both comparators, so ``vhi`` and ``vlo`` set together mean a broken
comparator or a railed ladder. Drift tracking takes the pair as no need, so the band and the
tracking unit hold, and 16 such cycles in a row set ``cal_fail`` until the next search (DR37). The
check starts with the preset at the end of the bias wait, because the comparators are not valid
before their bias.

Duty trim
---------

Once locked, four successive approximations run in parallel, one a phase, with the detectors at
vdd/2 (``dsel_hi`` and ``dsel_lo`` low). The trims are 6-bit sign and magnitude codes, where bit 5
set lowers the duty and clear raises it. We search an offset-binary value from 1 to 63 (32 is
code 0), starting at 32 and keeping each trial bit while ``duty_hi`` reads low. Each decision
waits ``duty_settle`` reference cycles (32 by default, 640 ns) for the detector's two 25 ns poles
and its clocked comparator. After the sixth decision the trims track by one LSB a decision, so they
dither by one LSB about the detector's threshold. A trim that ends the search at its range limit
(magnitude 31) or asks past it while tracking sets ``cal_fail``.

``ready`` is ``locked`` with every trim past its search (or the trims forced through APB).

Calibration failure
-------------------

``cal_fail`` is the OR of four sticky causes.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - Cause
     - Set when
     - Cleared by
   * - refused band step
     - drift tracking asks for a band past 0 or 15
     - the next search
   * - trim at its limit
     - a search ends at magnitude 31, or tracking asks past it
     - the next search
   * - lock timeout
     - no lock 2000 cycles after reset or a restart
     - a restart
   * - comparators together
     - ``vhi`` and ``vlo`` both set for 16 cycles, after the bias wait
     - the next search

A restart (the restart bit or a ratio write) always starts a search, so it clears every cause.

Self-test monitor
-----------------

The monitor checks the running PLL against two windows and raises ``mon_flag`` when it leaves
one. It is off after reset. Once it is enabled in MONITOR, it starts at the first ``ready``. From
then on it runs in gates of 256 reference cycles (5.12 us) until it is disabled or band search
restarts. The frequency gate goes on through a loss of lock, so that it still counts the ring whose
frequency error broke the lock. The duty checks run only in a gate that starts with ``ready`` set
and keeps it (see Duty below).

Frequency. Each gate takes the difference of the synchronised divided-clock count (the one that
band search and the lock detector use) over its 256 cycles and compares it with the low and high
limits of MON_WINDOW. In lock the count is exactly 256, because the capture sits half a period away
from the edges that the loop aligns. Out of lock the count can be one off either way, depending on
where the edges fall. The reset window of 254 to 258 therefore passes a locked loop with a count
to spare, and it always flags a ring more than 3/256 (1.2%) off its target, about a seventh of a
band step. An error under 0.4% always passes. For example, with band 0 forced at N = 10 the
ring runs near 680 MHz with vctrl at the rail, and the gate counts 350, so the count is flagged
as high. The gate is 256 cycles so that the 10-bit count cannot wrap, since ``div`` gives at most
768 edges in a gate at 150 MHz.

Duty. Each gate begins with ``tap_cycles`` cycles (8 by default) at the 51.5% tap (``dsel_hi``)
and as many at the 48.5% tap (``dsel_lo``). Each tap is read one cycle after its last. A phase is
outside on the high side when ``duty_hi`` reads 1 at the 51.5% tap, and on the low side when it
reads 0 at the 48.5% tap. The duty window is set by the two taps of the detector. The registers
choose only which phases are checked (the mask) and enable the monitor. We do not reuse
``duty_settle`` here, because it waits for the detector's averaging filter after a trim step. A
tap change only moves the comparator's reference, which settles within a cycle or two, while the
averaged phase stays where it is.

The reading reaches ``duty_hi`` two or three edges after the cycle that selects the tap (the
``dsel`` register, the detector's clocked comparator, and the logic's input register, which
catches the comparator on the same edge once the clock tree delays ref). Reading one cycle after
the tap covers both. A ``tap_cycles`` value under 4 acts as 4.

The duty trims track at vdd/2, so their decisions must never use a reading at a tap. While a tap
is selected, and for four cycles after, every trim decision that falls due waits (the trim's
``hold``). With the default setting that is 20 cycles a gate, so at most one decision a gate is
put off, by 20 cycles at most.

A trim search runs with ``ready`` low and drives trial codes that may lie well outside the window,
so the monitor takes no duty reading then (DR47). A gate selects and reads its taps only if
``ready`` was set at its start and has stayed set. If ``ready`` falls, the taps end and the rest of
the gate is judged on its count alone. Releasing ``trim_force`` in lock is the usual case: the
trims search from mid-range with ``ready`` low while the frequency gate runs on, and the duty
checks resume with the first gate that starts after the search. The tap registers follow
``ready`` one cycle late, and the trims' hold covers that cycle.

Flags. The frequency flags and the eight duty flags in MON_STATUS are sticky, and ``mon_flag`` is
their OR, so a flag raised between two reads of the status is never missed. They are cleared only
by a write of 1 to the clear bit of MONITOR, or by reset, and a flag raised in the cycle of the
clear stays set. A restart or a ratio write does not clear them.

Window writes. Both limits sit in one word, so a write never leaves half a window in place. Each
gate takes the window and ``tap_cycles`` at its start, so a write acts from the next gate and the
gate in progress is judged against the window it started with. For example, a write of 259 to 270
in lock leaves the gate of the write clean and flags the count as low at the end of the gate
after it.

Registers
---------

The register map is in doc/datasheet.rst. Icp comes from a constant table of band and ratio,
``rtl/icp_table.svh``, which ``scripts/icp_table.py`` writes from a table of 16 lines (bands 0 to
15) of three codes (N = 8, 10, 12) or, with ``--runs``, from the model bench's parameters at the
three corners (doc/loop.rst). Icarus takes no array parameter, so the registers read the table's
packed copy through ``icp_table()``. The table costs no flip-flop. The ICP register holds one
override code, which drives the cp at every band and ratio while its override bit is set, and it
reads back the code that drives the cp now. For example, a write of 0x122 drives code 34, and a
write of 0x022 returns to the table.

Clock gating
------------

Each writable register has its own clock gate, enabled by a write of its address, and its flops
load ``pwdata`` with no enable multiplexer. The pulses of CONTROL and MONITOR (restart, clear lol,
clear flags) stay on the free clock, because they fall again in the next cycle. Three blocks that
idle in lock have a gate of their own: band search, clocked from its start until it reports done;
the sequencer, clocked until lock has come or timed out and again at a restart; and the monitor,
clocked while it is enabled or running, and for a clear or a tap's release.

``ambraq_clock_gate`` instantiates ``sg13g2_lgcp_1`` under ``ifdef SYNTHESIS``, which the flow's
slang front end defines, and in simulation it is a latch that is open while the clock is low,
followed by an AND. A gated flop then samples its input in the same time step as the free flops,
before their nonblocking updates, so the two kinds never race. The flow's do-not-use list only
keeps abc and the resizer from choosing the cell, so the instance is kept, placed and timed, and
the clock tree builder gives each gated clock a tree of its own.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Clock
     - Flip-flops
     - Clocked
   * - ``refclk``
     - 188
     - every cycle (the lock detector, drift, trims, comparator inputs, pulses, the Gray capture on
       the falling edge)
   * - band search
     - 82
     - during a search
   * - monitor
     - 71
     - while enabled or running
   * - sequencer
     - 26
     - until lock or timeout, and at a restart
   * - TRIM_FORCE, TIMING, MON_WINDOW, MONITOR, CONTROL, ICP, RATIO
     - 24, 20, 20, 11, 7, 7, 3
     - on a write of the register (RATIO also on the first clock after reset)
   * - ``div``
     - 21
     - the Gray counter

These are the sinks that the clock tree builder found in the flow run below, 480 flip-flops and 10
gates in all, against 748 flip-flops on the free clock before.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Meaning
   * - refclk
     - in
     - 1
     - 50 MHz reference (``ref`` of the IP), also pclk
   * - presetn
     - in
     - 1
     - asynchronous reset, active low
   * - ratio_pin
     - in
     - 2
     - reset value of RATIO
   * - psel, penable, pwrite, paddr, pwdata
     - in
     - 1, 1, 1, 6, 32
     - APB
   * - prdata, pready
     - out
     - 32, 1
     - APB
   * - div
     - in
     - 1
     - divided clock, asynchronous, up to 150 MHz
   * - vhi, vlo
     - in
     - 1 each
     - window comparators (clocked by ref in the analog top)
   * - duty_hi
     - in
     - 4
     - duty detectors of ph0, ph90, ph180, ph270, high when the duty is above the tap
   * - band
     - out
     - 4
     - bank code, 0 fastest
   * - track, fast
     - out
     - 1 each
     - tracking unit ramp (high adds capacitance) and its fast drivers
   * - ratio
     - out
     - 2
     - divider ratio
   * - icp
     - out
     - 6
     - cp code, 1.25 uA LSB
   * - cp_en, vc_preset, bias_en
     - out
     - 1 each
     - cp enable, vctrl preset to vmid, bias enable
   * - trim0 to trim3
     - out
     - 6 each
     - duty trims, bit 5 sign (0 raises the duty), bits 4:0 magnitude
   * - dsel_hi, dsel_lo
     - out
     - 1 each
     - duty detector taps, 51.5% and 48.5%, both low (vdd/2) unless the monitor selects one
   * - locked, lol, ready, cal_fail, mon_flag
     - out
     - 1 each
     - lock, sticky loss of lock, calibration done, calibration failed, sticky self-test flag

Verification
------------

Three benches run as one signoff bench, ``logic``, with no process corner. Each prints its
figures, and ``make logic`` runs them by hand.

The reset test (``tests/logic/reset_tb.sv``, Icarus) resets the logic, runs the sequencer for
about 600 cycles with a divided clock, reads every address, resets it again in the middle of a run
and reads every address once more. It counts each output bit that is X or Z at any edge of ref
from the first reset on, and prints ``reset_unknowns``.

The unknown-level case (``tests/logic/unknown_tb.sv``, Icarus) needs four-state simulation, which
Verilator lacks, and the model does not compile in Icarus. It therefore runs the logic alone with a
divided clock of its own: in band search it runs 6.5% a band faster below band 7.4, so the search
ends in band 7, and with the cp enabled it follows ref 100 ps late, as a loop in lock would. Once
locked, ``vhi`` is X for 20 cycles and then low. Every output bit must stay known at every edge of
ref, lock must hold, and band, track and icp must be as before. Then ``vhi`` is set for 24 cycles,
and the band must step down by one with the unit at its slow end, which shows that drift tracking
still acts. The case prints ``failures``, and signoff judges that line as well as the closed-loop
bench's.

The closed-loop bench (``tests/logic/logic_tb.sv`` and ``logic_case.sv``, Verilator) runs
twenty-one cases in parallel, each with its own logic and its own ``ambraq_model``, and prints the
count of failed checks, with a line for each. The fourteen cases of the loop count in ``failures``
and the seven cases of the monitor in ``monitor_failures``, and no case counts in both. A case that
does not finish counts one failure in its own figure. Once a case has finished it holds its logic
in reset, so that its model's ring stops and the bench's time goes to the drift case. The model runs at its tt parameters, except that
the bench sets the ring itself: RL 1556 Ohm, C0 120 fF, CU 14 fF and a straight varactor of
-50 fF/V that is zero at vmid (the model's tt values). The special plants below move RL from
these, so every target is known without running the ring. Every case
also checks the model's assertions and the lock checks of ``ambraq_checks`` (a slip while locked
must drop lock or raise lol within three cycles).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - What is checked
   * - search_n8, search_n10, search_n12
     - lock within 20 us of reset, the band nearest the target at vmid (within one count), vctrl
       inside the window at lock, ready within 30 us, no cal_fail, lock held, every duty within one
       trim LSB of 50%
   * - half_step
     - as above with 500 MHz half-way between the vmid frequencies of bands 6 and 7
   * - drift_ramp
     - lock at -40 C, then -40 to 125 C and back in 1 ms without a drop of lock, with at least one
       tracking ramp and one band step, fast with every band step, no cal_fail. The ring's
       resistor temperature coefficient is raised to 8e-4/K in this case, so the ramp needs band
       steps in both directions.
   * - duty_trim
     - duty offsets of +1.3, -2.0, +0.5 and -0.25% trimmed to within one LSB after the search and
       while tracking, TRIM reads the trims
   * - trim_range
     - an offset of +5% (past the 31 x 0.14% range) sets cal_fail with trim0 at its limit
   * - band0_short
     - band 0 at most 0.993 of 600 MHz with vctrl at the supply: lock must not assert, or lol
       must follow within 10 us; the band never wraps to 15
   * - vhi_band0
     - band 0 at 600 MHz at vmid and vhi held in band 0: cal_fail set, band held at 0, never 15
   * - ratio_write
     - lock at N=10, STATUS, ICP reads the table code, an override of 34 reaches ``icp`` and reads
       back and lock holds, the override off returns the table code, then a ratio write clears lock
       within 4 cycles and restarts the search, STATUS reads a slip count of 0 in the search, and
       the loop locks again at N=12 in the nearest band
   * - jitter
     - 30 ps rms on the reference edges that the PFD sees: lock held for 5000 cycles with no slip
   * - both_reset
     - ``vhi`` and ``vlo`` held set from reset (the bench sets them over the model's): no lock,
       cal_fail within 2 us of reset and held
   * - both_lock
     - lock at N=12, then both comparators set for 12 cycles raise nothing, and for 20 cycles set
       cal_fail with the band and the tracking unit unchanged; cal_fail holds after they clear,
       and a restart clears it and the loop locks again without it
   * - no_lock
     - the half-step plant with the model's cp at code 0, so it delivers no charge: never locked,
       no ``vhi`` or ``vlo`` with the cp enabled, no lol, cal_fail from 39.9 to 40.1 us after reset
       and held
   * - monitor_in_window
     - duty offsets as in duty_trim, trims searched, the monitor on at its reset settings: five
       gates, each with a count of exactly 256, no flag and 8 cycles at each tap; MONITOR and
       MON_WINDOW read back; the trims go on tracking (more than 10 steps) and every duty ends
       within one LSB of 50%
   * - monitor_fast, monitor_slow
     - two clean gates in lock, then the band forced to 0 at N=10 or to 15 at N=12 with drift
       held: only the high or only the low frequency flag, and a count within what the band gives
       with the varactor at either rail and the tracking unit off or on
   * - monitor_duty_high
     - trims forced with ph90 at 12 LSBs above 50% (51.68%) and ph180 at 10 (51.40%): only ph90's
       high duty flag
   * - monitor_duty_low
     - ph270 at 12 LSBs below 50% and ph0 at 10, ph90 at 12 above but masked: only ph270's low
       duty flag
   * - monitor_write
     - a wider window written in a gate raises nothing; 259 to 270 written in a gate leaves that
       gate clean and flags low at the next; the flag holds until the clear and not after it;
       then 240 to 253 flags high from the next gate
   * - trim_release
     - duty offsets of +1.3, -1.0, +0.5 and -0.25%, trims forced to code 0 from reset and the
       monitor on; trim_force released in lock at 32 points of the gate, 8 cycles apart, each
       after a restart with the trims forced: ready falls, the trims settle within 30 us, and two
       gates later no flag is set, every duty lies within one LSB of 50% and cal_fail is low; no
       tap is selected once ``ready`` has been low for a cycle, and the frequency gate never
       stops

Every monitor case also checks that both taps are never selected at once, and that no trim steps
on a reading that a tap could have moved (a decision taken within four cycles after a tap, where
the return of the trims to mid-range at a restart is no step).
The trim codes of the duty cases come from the model's trim LSB (0.14%), and the case checks
that they lie on the intended sides of 51.5% and 48.5% before it uses them.

The model delays the reference edges that its PFD sees by four times the rms jitter, so that no
edge comes early. The bench gives the logic's reference the same delay, so that the loop aligns
the divided clock to the very edges that the logic samples, as it does on the chip.

The planted fault ``tests/faults/logic_slip_rising_edge.patch`` captures the count on the rising
edge of ref. A patched copy of the present RTL, run with ``signoff sim signoff/ambraq.toml logic
--corner tt``, printed ``failures = 0`` from the unknown-level case (its divided clock follows ref
100 ps late, so a capture on the rising edge still reads steady counts) and ``failures = 15`` and
``monitor_failures = 1`` from the closed-loop bench (the jitter case never locked, and the other
cases lost lock soon after declaring it), so logic_bench and monitor missed.

Two of the new cases were also run against the RTL that they guard, as it was before its fix, in
copies run by hand. The monitor that read duty with ``ready`` low flagged points 24 to 27 of
trim_release (released at gate cycles 194 to 218, where the first trial codes of ph180 and ph270
fall on the next gate's taps), ``monitor_failures = 9``. The drift tracking that counted an X as a
step left band ``xxx0`` and track X in the unknown-level case, ``failures = 3``.

We also planted seven slips of the monitor by hand, each in a copy run with ``make logic-bench``,
and each raised ``monitor_failures``: the trims' hold left unconnected (a trim step on a tap
reading in every monitor case), the window used at once instead of from the next gate, the two
taps swapped, the mask ignored, the count one high, the two frequency flags swapped, and the
clear ignored. None of them is kept as a fault.

``make logic-synth`` runs ``read_slang`` with ``SYNTHESIS`` defined and ``synth`` in Yosys, with
the kit's Liberty read first so that ``sg13g2_lgcp_1`` is a black box, and fails on a warning or a
latch. The generic netlist has 2974 cells, 480 of them flip-flops and 10 of them clock gates.

Results
-------

The figures come from the logic and the model at its tt parameters, not from transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Figure
     - Limit
     - Result
     - Run
   * - logic.reset_unknowns
     - 0
     - 0
     - ``signoff sim signoff/ambraq.toml logic --corner tt -j 1 --out build/sim/logic`` on the
       RTL as committed with this table
   * - logic.failures
     - 0
     - 0 (unknown-level case), 0 (closed-loop bench)
     - same run, 82 s for the three benches (34 s of it the Verilator simulation, 44 s its build)
   * - logic.monitor_failures
     - 0
     - 0
     - same run

In that run every search case locked 10.5 to 11.2 us after reset (ratio_write 8.0 us after its
write), in bands 10, 6 and 4 at N = 8, 10 and 12. The drift case made three band steps and seven
tracking ramps over the 1 ms ramp. With the monitor running in lock, every gate counted 256 and the
trims took 38 steps in five gates. With band 0 forced at N = 10 a gate counted 350 (vctrl 0.006 V),
and with band 15 at N = 12 it counted 146 (vctrl 1.193 V). With both comparators set from reset,
cal_fail rose 1.37 us after reset. With the cp dead and the ring half a band step off, cal_fail
rose 40.009 us after reset, after 84 slips, with vctrl at 0.600 V. The 32 releases of trim_force
fell at gate cycles 3 to 250, 8 apart. The unknown-level case locked in band 7.

An earlier model moved its tracking unit far too slowly under ``fast``, and the drift case caught
it: lock was lost at the first band step, because the bank stepped without the unit's
switch-back.

Physical design
---------------

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in ``$FLOW_HOME``, platform
ihp-sg13g2, SG13G2 standard cells) from synthesis to the final report. ``flow/flow.py`` runs the
flow's own Makefile with ``flow/config.mk`` and ``flow/ambraq.sdc``, then times the routed design
and prints the figures. ``make flow`` runs it into ``build/flow/run`` (``NUM_CORES=3`` for a faster
run by hand), and the signoff bench ``flow`` runs it on one core in its own folder. Nothing of
``$FLOW_HOME`` is copied into the project.

Synthesis reads every ``rtl/*.sv`` through the flow's slang front end
(``SYNTH_HDL_FRONTEND = slang``, the ``read_slang`` built into Yosys) with ``rtl/`` on the include
path for ``icp_table.svh``, so the flow takes the SystemVerilog as it is and a new RTL file needs no
edit. The flow stops after its final report and GDS. Its ``make lvs`` fails as installed, so we
leave it out, and we do not run the flow's KLayout DRC (``make drc``) either. The routing checks
are those of the detailed router and of ``check_antennas``.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Reason
   * - ``CORNERS = slow fast`` with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
     - The stock flow repairs only one corner otherwise. Both lie outside the 1.14 to 1.26 V of
       the supply.
   * - ``ABC_AREA = 1``
     - Everything but the 10-bit ``div`` counter runs at 50 MHz.
   * - ``CORE_UTILIZATION = 30``, ``PLACE_DENSITY = 0.62``, two sites of padding each side of a cell
     - The small cells carry up to four pins on five Metal2 tracks. Without the padding the
       detailed router's first pass left 1600 to 1700 shorts and spacing errors, and the router
       took 11 CPU minutes. With it the router takes under 5. At 35% the gated logic took 527 s
       of detailed routing, where the router cleared its last violation over several passes, and
       the whole flow 637 s. At 30% the flow takes 397 s (run below).
   * - ``HOLD_SLACK_MARGIN = 0.1``, ``SETUP_SLACK_MARGIN = 0.1`` (ns)
     - Repair aims a little past zero at both corners.
   * - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100`` (um), ``CTS_BUF_LIST`` of
       ``sg13g2_buf_2``, ``_4`` and ``_8``
     - The Liberty fanout limit of 8 binds the clock tree too. Left to itself the tree builder
       uses ``sg13g2_buf_16`` alone, which cost 0.5 mW more at typical.
   * - ``MAKE_TRACKS = flow/tracks.tcl``: 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - The platform's own tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
   * - ``FASTROUTE_TCL = flow/fastroute.tcl``: layer adjustment 0.3 on Metal2 to Metal5
     - Leaves room for the detailed router.
   * - ``FILL_CELLS`` of ``sg13g2_fill_1`` and ``_2`` only
     - Decap cells placed after detailed routing are not DRC clean.
   * - ``OR_SEED = 42``
     - Repeatable runs.

The SDC has two clocks. ``ref`` is the 50 MHz reference on ``refclk`` (20 ns), which is also the
APB clock. ``div`` (6.67 ns) covers the divided clock in band search, where band 0 at ff runs the
ring at up to 1.15 GHz, about 144 MHz after the divide by 8. Only the Gray code crosses from ``div``
to ``ref``, so the two clocks are asynchronous and that crossing is not timed. Note that the Gray
bus therefore has no skew bound in the flow. Its ten bits run between neighbouring flops, and we
have not measured their spread.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Ports
     - Delay (ns)
     - Reason
   * - APB inputs, ``prdata``, ``pready``
     - 4 (max), 0 (min)
     - 20% of the reference period outside the block, as in the flow's own example designs
   * - ``vhi``, ``vlo``, ``duty_hi``
     - 8 (max), 0 (min)
     - clocked comparators that resolve after the reference edge
   * - ``presetn``, ``ratio_pin``
     - 4 (max), 0 (min)
     - from the chip's own reference-domain logic
   * - every control output to the analog top
     - 4 (max), 0 (min)
     - 20% of the period, as for APB

Every input has a 0.2 ns transition and every output a 10 fF load. Setup has 0.1 ns of clock
uncertainty. ``set_timing_derate -early 0.95`` and ``-late 1.05`` on cell and net delays apply
in the flow's repair and in the timing below. The tightest path is the STATUS read of the slip count:
it starts at the capture flops on the falling edge of ref, so it has half a period less the output
delay (``gray_sync.stable[9]`` to ``prdata[23]``, the worst setup path at slow in the run below).
The clock gates add latency to their trees, and the tree builder balances the free tree against
them with delay buffers ahead of its root, so these flops now see ref about 1 ns late at slow.

After the flow, the script loads each corner alone in OpenSTA: the final netlist, the SDC, the
parasitics that the flow extracted with OpenRCX (``6_final.spef``) and propagated clocks. It reads
the derate back through ``write_sdc`` and checks that every driver without parasitics drives
nothing (the unused ``pwdata`` bits and the tree builder's dummy loads). ``violations`` adds the
detailed router's DRC count (its report and its log must agree), the antenna nets and pins of the
last ``check_antennas`` and the unrouted signal nets of the final database. A missing or unread
report stops the script with an error.

Power is taken at the typical Liberty (1.2 V, 25 C) with both clocks at 50 MHz (in lock the divided
clock runs at the reference rate), an activity of 0.1 on every data input, and ``presetn`` and
``ratio_pin`` held. OpenSTA gives a gated clock the activity of its clock times the probability of
the gate's enable, as it propagates from those inputs, so the estimate is not a record of lock.
In the placed design of the power bench's run below, read by hand with ``report_power
-instances``, a flip-flop on the free clock took 2.65 uW, one of the monitor's 1.33 uW (its enable
comes out near one half, though the monitor is off in lock), one of the sequencer's lock timer
2.65 to 5.1 uW (its enable comes out near one, though the sequencer idles in lock), one of the
settings 0.07 uW and one of band search nothing. The power bench (``power.total_mw``) can't read the flow bench's results, so
``flow.py power`` (``make flow-power``) runs the same flow up to its clock tree, with the
intermediate timing reports left out, and reports the placed design with its clock tree and wires
estimated from the placement. ``scripts/loop_bench.py power`` prints that as ``logic_mw`` next to
the transistor top's ``analog_mw``, and judges their sum. We take the clock tree in because it is
about a third of the logic's power (0.483 mW of 1.696 in that placed design).

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 40

   * - Figure
     - Limit
     - Result
     - Run
   * - flow.violations
     - 0
     - 0 (DRC 0, antenna 0, unrouted 0)
     - ``signoff sim signoff/ambraq.toml flow --corner tt -j 1 --out build/sim/flow30`` on the
       RTL and flow settings as committed with this table, 397 s on one core (287 s of it detailed
       routing)
   * - flow.setup_slack_ns
     - 0 or more
     - 0.613 (slow); 3.660 fast
     - same run
   * - flow.hold_slack_ns
     - 0 or more
     - 0.106 (fast); 0.254 slow
     - same run
   * - flow.derate_pct
     - 5 or more
     - 5
     - same run
   * - flow.cells, flow.area_um2
     -
     - 4001 cells, 55192 um2
     - same run
   * - flow.power_mw, routed
     -
     - 1.689 mW
     - same run
   * - power.logic_mw, placed with its clock tree
     -
     - 1.696 mW
     - ``signoff sim signoff/ambraq.toml power --corner tt -j 1 --out build/sim/power30`` on the
       same RTL and settings, 340 s for the whole bench
   * - power.total_mw
     - 14 mW or less
     - 5.467 mW (analog top 3.771)
     - same run

The placed estimate lies 0.4% above the routed figure, and both lie under the 2.0 mW that the plan
budgets for the logic. Before the clock gates and the constant Icp table the routed logic took
4.227 mW (doc/failures.rst, Logic power over its budget).
